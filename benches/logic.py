"""logic bench: the control logic in Icarus under cocotb, its loop closed around the model fitted here."""

import json
import math
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import blocks
import dutysearch
import loopsetup
import spicelib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = ["nbc_sync.sv", "nbc_div_sampler.sv", "nbc_pump_code.sv", "nbc_sequencer.sv", "nbc_ref_watchdog.sv",
       "nbc_duty.sv", "ninebandclock_logic.sv"]
BENCH_DIR = ROOT / "tests" / "cocotb"
TOPLEVEL = "logic_tb"
CASES = ["start_n20", "start_n22", "start_n24", "start_n26", "start_n28", "start_n30",
         "spread_ss_n20", "spread_ss_n30", "spread_ff_n20", "spread_ff_n30",
         "out_of_range_fast", "out_of_range_slow", "manual_band0", "illegal_writes",
         "offset_plus_0p5", "offset_minus_0p5", "offset_plus_1", "offset_minus_1", "offset_plus_5",
         "offset_minus_5", "slip_0p15", "trim_clipped_low", "trim_clipped_high", "temperature_ramp",
         "drift_warn_only", "drift_recalibrate", "reset_in_calibration",
         "offset_plus_0p5_n20", "offset_minus_0p5_n20", "offset_plus_0p5_n30", "offset_minus_0p5_n30",
         "div_stops", "drift_warn_only_down", "drift_recalibrate_down", "manual_recalibrate",
         "watchdog_in_lock_0", "watchdog_in_lock_plus_5ps", "watchdog_in_lock_minus_5ps", "watchdog_in_lock_2ns",
         "watchdog_in_lock_2ns_early", "watchdog_in_lock_2ns_late", "reference_stops_high", "reference_stops_low",
         "duty_and_spare_registers", "in_use_readback", "duty_input_40_plus", "duty_input_40_minus",
         "duty_input_60_plus", "duty_input_60_minus", "duty_enabled_in_lock", "reference_stops_in_duty_search",
         "lock_lost_in_duty_search", "duty_detector_stuck_high", "duty_detector_stuck_low",
         "duty_detector_follows_chop", "duty_detector_stuck_with_track", "pump_code_before_cp_en"]
# worst comparator offset of the buffer bench's 60 comparators at tt, ss and ff (preamplifier, 6.55 mV at ss),
# in V
COMPARATOR_OFFSET = 0.0066
RAMP_SECONDS = 1e-3
# the adjuster's duty against code and the detector's worst offset, as the dcc bench recorded them
DCC_CURVE_FOLDER = ROOT / "benches" / "recorded"
DCC_CURVE_KEYS = ("generated_by", "corner", "frequency_hz", "input_duty_pct", "codes", "duty_pct",
                  "detector_offset_pct")


class LogicError(RuntimeError):
    pass


# fitted model

def fitted_setup(folder, corner, dcc_curve):
    """Ring and pump swept at the corner by the block benches."""
    with open(folder / "sweeps.log", "w") as log:
        ring = blocks.ring_sweep(folder, corner, log=log)
    return setup_from_sweeps(ring, blocks.pump_sweep(folder, corner), corner, dcc_curve)


def dcc_curve_path(corner):
    """The recorded curve for the corner. NBC_DCC_CURVE names another file for a run by hand."""
    if os.environ.get("NBC_DCC_CURVE"):
        return Path(os.environ["NBC_DCC_CURVE"])
    return DCC_CURVE_FOLDER / f"dcc_curve_{corner.name}.json"


def read_dcc_curve(path, corner_name):
    """The dcc bench's recorded curve: fclk duty (percent) at every code, the input duty and frequency it was
    taken at, and the detector's signed offset (percent of duty). A missing, short or garbled file, or one
    recorded at another corner, raises."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"{path}: no recorded duty curve")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise LogicError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise LogicError(f"{path}: not a JSON object")
    missing = [key for key in DCC_CURVE_KEYS if key not in record]
    if missing:
        raise LogicError(f"{path}: no {', '.join(missing)}")

    def number(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"{path}: {what} is not a number: {value!r}")
        return float(value)

    if not isinstance(record["generated_by"], str) or not record["generated_by"].strip():
        raise LogicError(f"{path}: generated_by is empty")
    if record["corner"] != corner_name:
        raise LogicError(f"{path}: recorded at corner {record['corner']!r}, not {corner_name!r}")
    frequency = number(record["frequency_hz"], "frequency_hz")
    input_duty = number(record["input_duty_pct"], "input_duty_pct")
    offset = number(record["detector_offset_pct"], "detector_offset_pct")
    if not 4.95e9 <= frequency <= 7.55e9:
        raise LogicError(f"{path}: frequency_hz {frequency:g} is outside 5.0 to 7.5 GHz")
    # the dcc bench drives 40 to 60 %, so a fraction in place of a percentage fails here
    if not 30 <= input_duty <= 70:
        raise LogicError(f"{path}: input_duty_pct {input_duty} is outside 30 to 70 %")
    if not -50 < offset < 50:
        raise LogicError(f"{path}: detector_offset_pct {offset} is not a duty error")
    codes, duties = record["codes"], record["duty_pct"]
    if not isinstance(codes, list) or codes != list(range(dutysearch.TOP + 1)):
        raise LogicError(f"{path}: codes are not 0 to {dutysearch.TOP} in order")
    if not isinstance(duties, list) or len(duties) != len(codes):
        raise LogicError(f"{path}: duty_pct does not hold one duty for each of the {len(codes)} codes")
    duties = [number(duty, f"duty_pct[{code}]") for code, duty in enumerate(duties)]
    if not all(10 < duty < 90 for duty in duties):
        raise LogicError(f"{path}: a duty in duty_pct is outside 10 to 90 %")
    return {"path": str(path), "generated_by": record["generated_by"], "corner": corner_name,
            "frequency_hz": frequency, "input_duty_pct": input_duty, "duty_pct": duties,
            "detector_offset_pct": offset}


def setup_from_sweeps(ring_sweep, pump_sweep, corner, dcc_curve):
    """The ring and pump fitted by the model, as the fitted points, with the loop's constants and the duty
    curve."""
    from model.loop import Filter
    from model.pump import PumpModel
    from model.ring import RingModel

    ring = RingModel.fit(ring_sweep)
    pump = PumpModel.fit(pump_sweep)
    filter = Filter.at(corner.rscale, corner.cscale)
    return {
        "root": str(ROOT),
        "corner": corner.name,
        "vdd": corner.vdd,
        "filter": {"r": filter.r, "c1": filter.c1, "c2": filter.c2},
        "ring": {str(temp): {str(band): [curve.volts.tolist(), curve.freqs.tolist()]
                             for band, curve in curves.items()} for temp, curves in ring.curves.items()},
        "pump": {str(code): {direction: [volts.tolist(), amps.tolist()]
                             for direction, (volts, amps) in pair.items()} for code, pair in pump.curves.items()},
        "trim_target": loopsetup.TRIM_TARGET,
        "comparator_offset": COMPARATOR_OFFSET,
        "ramp_seconds": RAMP_SECONDS,
        "dcc_curve": dcc_curve,
    }


# Icarus under cocotb

def run_cases(folder, setup, cases=CASES):
    """Builds the RTL and its testbench and runs the cases. Returns the paths of the case records and of
    cocotb's results file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise spicelib.SimulationError("Icarus (iverilog, vvp) is not on the path")
    from cocotb_tools.runner import get_runner

    setup_path = folder / "setup.json"
    setup_path.write_text(json.dumps(setup))
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    build = folder / "sim_build"

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL] + [BENCH_DIR / "logic_tb.sv"],
                 hdl_toplevel=TOPLEVEL, build_dir=build, build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for folder_path in (str(ROOT / "benches"), str(ROOT), str(BENCH_DIR)):
        if folder_path not in sys.path:
            sys.path.insert(0, folder_path)
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=folder,
                    testcase=list(cases), results_xml=results, log_file=folder / "cases.log",
                    extra_env={"NBC_LOGIC_SETUP": str(setup_path), "NBC_LOGIC_RESULTS": str(records)})
    except SystemExit as error:
        raise spicelib.SimulationError(f"cocotb's run ended with {error.code}") from None
    return records, results


# checks shared by the cases and the tests

FIRST_BAND = 4


def search_walk_problem(codes, band):
    """What is wrong with a band search that visited codes (in order) and picked band, or None. The walk
    starts at code 4 and moves one code a step in one direction, and it ends on the pick or one code past it,
    so it visits no code more than one step faster (lower) than the pick, other than those between code 4 and
    the pick. At picks 0 and 1 no code can be more than one step faster, and only the walk's shape can fail."""
    walk = [code for k, code in enumerate(codes) if k == 0 or code != codes[k - 1]]
    if not walk:
        return "no code visited"
    if walk[0] != FIRST_BAND:
        return f"starts at {walk[0]}"
    fastest = min(walk)
    if fastest < min(FIRST_BAND, band - 1):
        return f"visits code {fastest}, more than one step faster than {band}"
    steps = {b - a for a, b in zip(walk, walk[1:])}
    if not steps <= {1} and not steps <= {-1}:
        return f"not a one-way walk: {walk}"
    direction = 1 if steps == {1} else -1
    if walk[-1] not in (band, band + direction) or (len(walk) == 1 and walk[-1] != band):
        return f"ends at {walk[-1]}, not at {band} or one code past it"
    return None


# results

def rtl_trim_target(path=ROOT / "rtl" / "ninebandclock_logic.sv"):
    """Reset value of trim_target in the RTL, from its one localparam."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"{path}: no such RTL file")
    found = re.findall(r"\bTRIM_TARGET_RESET\s*=\s*16'd(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise LogicError(f"{path}: {len(found)} reset values of trim_target, not one")
    return int(found[0])


def read_records(path):
    """{case: record} from the cases' JSON lines. A line that is not a whole record raises."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"{path}: no case records, so the cases did not run")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, finished, checks = record["case"], record["finished"], record["checks"]
            missed, false_flags = int(record["monitor_missed"]), int(record["monitor_false_flags"])
            if not all(isinstance(check["ok"], bool) and "check" in check for check in checks):
                raise KeyError("ok")
        except (ValueError, KeyError, TypeError) as error:
            raise LogicError(f"{path}:{number}: not a case record ({error})") from None
        if name in records:
            raise LogicError(f"{path}:{number}: case {name} recorded twice")
        if missed < 0 or false_flags < 0:
            raise LogicError(f"{path}:{number}: negative count")
        records[name] = record
    return records


def failed_tests(path):
    """Names of the tests that cocotb's results file lists as failed or errored."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"{path}: no results file, so cocotb did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"{path}: {error}") from None
    failed = set()
    seen = 0
    for test in tree.iter("testcase"):
        seen += 1
        if test.find("failure") is not None or test.find("error") is not None:
            failed.add(test.get("name"))
    if seen == 0:
        raise LogicError(f"{path}: lists no test")
    return failed


def summary(records, failed, cases=CASES):
    """Figures of the bench and the lines that list every miss. A case that did not finish, or that cocotb
    failed, counts once more on top of its failed checks."""
    lines = []
    failures = cases_done = missed = false_flags = 0
    for name in cases:
        record = records.get(name)
        if record is None:
            failures += 1
            lines.append(f"miss: {name} did not run")
            continue
        bad = [check for check in record["checks"] if not check["ok"]]
        failures += len(bad)
        for check in bad:
            lines.append(f"miss: {name}: {check['check']} ({check['detail']})")
        if not record["finished"]:
            failures += 1
            lines.append(f"miss: {name} stopped: {record['error']}")
        elif name in failed and not bad:
            failures += 1
            lines.append(f"miss: {name} failed in cocotb")
        else:
            cases_done += 1
        missed += record["monitor_missed"]
        false_flags += record["monitor_false_flags"]
    unknown = sorted(set(records) - set(cases))
    if unknown:
        raise LogicError(f"records of cases that were not asked for: {unknown}")
    figures = {"failures": failures, "cases": cases_done, "monitor_missed": missed,
               "monitor_false_flags": false_flags}
    return figures, lines


def dcc_settle_us(records):
    """Longest time from frequency lock to the final duty code over the cases that recorded one. Where no case
    reached the end of a duty search, the figure is the longest case's whole run (1 ms), which fails the row, so
    that the bench still prints its other figures and the row never passes on nothing."""
    times = [record["notes"]["dcc_settle_us"] for record in records.values()
             if record["notes"].get("dcc_settle_us") is not None]
    if not times:
        return RAMP_SECONDS * 1e6
    if not all(isinstance(time, (int, float)) and time >= 0 for time in times):
        raise LogicError(f"a settling time is not a number: {times}")
    return max(times)


def main():
    corner = spicelib.current_corner()
    # read first, so that a missing curve fails before the sweeps
    dcc_curve = read_dcc_curve(dcc_curve_path(corner), corner.name)
    print(f"duty curve: {dcc_curve['path']} ({dcc_curve['generated_by']})".replace("=", ":"))
    folder = spicelib.work_folder("logic")
    setup = fitted_setup(folder, corner, dcc_curve)
    records, results = run_cases(folder, setup)
    figures, lines = summary(read_records(records), failed_tests(results))
    # an '=' in a listed miss could read as a figure, so it is printed as ':'
    for line in lines:
        print(line.replace("=", ":"))
    for record in read_records(records).values():
        if record["notes"]:
            print(f"case {record['case']}: {json.dumps(record['notes'])}")
    for name, value in figures.items():
        spicelib.figure(name, value)
    spicelib.figure("dcc_settle_us", dcc_settle_us(read_records(records)))
    spicelib.cpu_figure()


def guarded_main():
    try:
        main()
    except LogicError as error:
        raise spicelib.SimulationError(str(error)) from None


if __name__ == "__main__":
    spicelib.main_guard(guarded_main)
