"""Supply pushing of the ring alone at a fixed starve current, every code, with loads removed or swapped.
Development aid only: python3 benches/dev/ring_pushing.py --help."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loopsetup  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402
import tuning  # noqa: E402
import vco  # noqa: E402

STEP = 0.01

# devices of ring_stage that each variant leaves out, by instance name
REMOVED = {
    "nofixed": r"N[np]_fixed",
    "nounits": r"N[np]_(cap|ndrive|pdrive|top_cap|bottom_cap)\d",
    "unitcaps": r"N[np]_cap\d",
    "nodecaps": r"N[np]_(top|bottom)_cap\d",
}


def stage_text(path, variants):
    """ring_stage with the variants applied: devices left out, or every junction area of the cell set to 0."""
    lines = []
    for line in Path(path).read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if any(re.fullmatch(REMOVED[v], name) for v in variants if v in REMOVED):
            continue
        if "nojunction" in variants and name.startswith("N"):
            line = re.sub(r"\b(asej|adej|psej|pdej)=\S+", r"\1=0", line)
        lines.append(line)
    return "\n".join(lines)


def use_stage(text):
    """Replace ring_stage in the netlist that every deck of this run reads."""
    plain = spicelib.netlist_text

    def swapped():
        whole = plain()
        found = re.search(r"(?ms)^\*[^\n]*\n\.subckt ring_stage .*?^\.ends ring_stage\s*$", whole)
        if not found:
            raise spicelib.SimulationError("no ring_stage in the netlist")
        return whole[:found.start()] + text + "\n" + whole[found.end():]

    spicelib.netlist_text = swapped


def gate_voltages(folder, corner, temperature):
    """vbp below vdd and vbn above vss at the bias's operating point, Vctrl at mid-supply."""
    state = loopsetup.bias_states(folder, corner, temperature, [("mid", 0.5 * corner.vdd, 0.0)])["mid"]
    return corner.vdd - state["vbp"], state["vbn"]


def ring_deck(corner, code, temperature, gates, loads, frequency, move="dsupply"):
    """The ring at fixed gate drive (vbp a fixed drop below vdd, vbn fixed above vss), run at vdd less and
    more STEP in one deck."""
    source_gate, gate = gates
    step, settle, stop = vco.push_timing(frequency)
    lines = [f".temp {temperature}", ".param dsupply=0 dgate=0", "vsupply vdd 0 {vdd+dsupply}",
             "vring vdd_ring 0 {vdd+dsupply}", f"vvbp vbp 0 {{vdd+dsupply-{source_gate:.9g}-dgate}}",
             f"vvbn vbn 0 {{{gate:.9g}+dgate}}"]
    for k in range(8):
        lines += [f"vb{k} s_b{k} 0 {'{vdd+dsupply}' if k < code else 0}", f"rb{k} s_b{k} b{k} 1k"]
    lines.append("xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd_ring 0 ring")
    if loads:
        lines += ["xdiv2 n1 half halfb vdd 0 div2", "xdummy n3 dummy dummyb vdd 0 div2",
                  "xbuffer n2 fclk vdd 0 clock_buffer", f"cload fclk 0 {loopsetup.LOAD:g}"]
    lines += [f".ic v(n1)=0 v(n2)={corner.vdd:g} v(n3)=0", ".options method=trap", ".control"]
    for label, offset in (("low", -STEP), ("high", STEP)):
        lines += [f"alterparam {move}={offset:g}", "reset", f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic",
                  f"write {{name}}_{label}.raw v(n2) i(vring)", "destroy all"]
    lines += ['echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), settle


def pushed(folder, corner, code, temperature, gates, loads, frequency, move="dsupply"):
    """Frequencies at the supply (or, with move dgate, both starve gate drives) less and more STEP, and the
    ring's mean power."""
    name = f"c{code}_t{temperature}" + ("_gate" if move == "dgate" else "")
    text, settle = ring_deck(corner, code, temperature, gates, loads, frequency, move)
    spicelib.run(folder, name, text.replace("{name}", name), corner)
    freqs, powers = [], []
    for label, offset in (("low", -STEP), ("high", STEP)):
        data = spicelib.read_raw(folder / f"{name}_{label}.raw")
        edges = measure.crossings(data["time"], data["v(n2)"], 0.5 * (corner.vdd + (offset if move == "dsupply" else 0)))
        measured = vco.last_period(edges, settle, data["time"][-1])
        if measured is None:
            raise measure.MeasureError(f"{name}_{label} gave no whole period after its settle")
        freqs.append(measured)
        # ring supply current over the period read
        edges = edges[edges >= settle][-2:]
        inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
        current = np.trapezoid(data["i(vring)"][inside], data["time"][inside]) / (edges[-1] - edges[0])
        powers.append(-current * (corner.vdd + (offset if move == "dsupply" else 0)))
    return freqs, 0.5 * sum(powers)


def kvco_table(path, corner):
    if not path:
        return {}
    table = np.genfromtxt(path, delimiter=",", names=True)
    window = (0.3 * corner.vdd, 0.7 * corner.vdd)
    gains = {}
    for temperature in set(table["temp_c"].astype(int)):
        for code in range(9):
            rows = table[(table["temp_c"] == temperature) & (table["code"] == code)]
            if rows.size:
                gains[(temperature, code)] = tuning.two_point_kvco(rows["vctrl_v"], rows["freq_hz"], window)
    return gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", default="0,105")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7,8")
    parser.add_argument("--stage", default=str(spicelib.ROOT / "spice" / "ring_stage.sp"))
    parser.add_argument("--variant", default="", help="comma list: nofixed, nounits, unitcaps, nodecaps, nojunction, noloads")
    parser.add_argument("--tuning", default="", help="tuning.csv of a vco run, for the pushing in Kvco units")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--gate", action="store_true",
                        help="also move both starve gate drives by STEP, for the ring's gain on its current")
    parser.add_argument("--folder", default="ring_pushing")
    options = parser.parse_args()

    os.environ["NBC_CORNER"] = options.corner
    corner = spicelib.current_corner()
    variants = [v for v in options.variant.split(",") if v]
    use_stage(stage_text(options.stage, variants))
    folder = spicelib.work_folder(options.folder)
    gains = kvco_table(options.tuning, corner)
    temps = [int(t) for t in options.temps.split(",")]
    codes = [int(c) for c in options.codes.split(",")]
    loads = "noloads" not in variants

    gates = {t: gate_voltages(folder, corner, t) for t in temps}
    jobs = {}
    with ThreadPoolExecutor(max_workers=min(2, options.workers)) as pool:
        for t in temps:
            for code in codes:
                # a first guess of the period sets the run's length only
                guess = 6.0e9 / 2 ** (code / 8)
                jobs[(t, code)] = pool.submit(pushed, folder, corner, code, t, gates[t], loads, guess)
                if options.gate:
                    jobs[(t, code, "gate")] = pool.submit(pushed, folder, corner, code, t, gates[t], loads, guess, "dgate")
    print(f"corner {corner.name}, variants {','.join(variants) or 'none'}, stage {options.stage}")
    for t in temps:
        print(f"t{t}: vsg(vbp) {gates[t][0] * 1e3:.1f} mV, vgs(vbn) {gates[t][1] * 1e3:.1f} mV")
        for code in codes:
            (low, high), power = jobs[(t, code)].result()
            mid = 0.5 * (low + high)
            slope = (high - low) / (2 * STEP)
            line = f"t{t} c{code} f {mid / 1e9:.4f} GHz push {slope / 1e9:+.3f} GHz/V {slope / mid:+.3f} f/V ring {power * 1e3:.3f} mW"
            if (t, code) in gains:
                line += f" {slope / gains[(t, code)]:+.3f} Kvco"
            if options.gate:
                (low, high), _ = jobs[(t, code, "gate")].result()
                line += f" gate {(high - low) / (2 * STEP) / mid:.3f} f/V"
            print(line, flush=True)


if __name__ == "__main__":
    spicelib.main_guard(main)
