"""reset bench: the logic in Icarus, every output checked for X or Z on every cycle after reset."""

import re
import shutil
import subprocess
from pathlib import Path

import spicelib

ROOT = Path(__file__).resolve().parent.parent
RTL = ["nbc_sync.sv", "nbc_div_sampler.sv", "nbc_pump_code.sv", "nbc_sequencer.sv", "nbc_ref_watchdog.sv",
       "nbc_duty.sv", "ninebandclock_logic.sv"]
TESTBENCH = ROOT / "tests" / "cocotb" / "reset_tb.sv"
TIMEOUT = 300


def parse_log(text):
    """(checks, unknown count, names of the outputs seen unknown) from the testbench's log."""
    if "reset_tb done" not in text:
        raise spicelib.SimulationError("the reset run did not reach its end")
    checks = re.findall(r"^reset_tb checks (\d+)$", text, re.M)
    unknown = re.findall(r"^reset_tb unknown (\d+)$", text, re.M)
    names = re.findall(r"^reset_tb unknown output (\w+) at", text, re.M)
    if len(checks) != 1 or len(unknown) != 1:
        raise spicelib.SimulationError("the reset run's log lacks its counts")
    checks, unknown = int(checks[0]), int(unknown[0])
    if checks == 0:
        raise spicelib.SimulationError("the reset run checked no cycle")
    if unknown != len(names):
        raise spicelib.SimulationError(f"the reset run counts {unknown} unknown outputs but names {len(names)}")
    return checks, unknown, names


def run(folder, rtl=ROOT / "rtl"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spicelib.SimulationError(f"{tool} is not on the path")
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    sources = [str(Path(rtl) / name) for name in RTL] + [str(TESTBENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True,
                           timeout=TIMEOUT)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise spicelib.SimulationError(f"iverilog exited with {build.returncode}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT,
                            cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spicelib.SimulationError(f"vvp exited with {result.returncode}")
    return result.stdout


def main():
    folder = spicelib.work_folder("reset")
    try:
        checks, unknown, names = parse_log(run(folder))
    except subprocess.TimeoutExpired:
        raise spicelib.SimulationError(f"the reset run took more than {TIMEOUT} s") from None
    for name in names:
        print(f"unknown after reset: {name}")
    print(f"cycles checked: {checks}")
    spicelib.figure("unknown_outputs", unknown)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
