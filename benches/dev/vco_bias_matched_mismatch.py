"""Spread of the band-centre current over 30 seeds, with every device of the bias split into its units:
python3 benches/dev/vco_bias_matched_mismatch.py [CORNER] [--design NAME] [--units drawn|fin] [--reference-only]
[--source FILE] [--temp T] [--workers N].

Each unit instance gets its own threshold offset of sigma 10 mV. With --units drawn the units are those of the
table below (spice/README.md's for the mirrors to the ring, one fin for the reference), and a device that is
not listed is one unit, as in the mismatch benches. With --units fin every device is split into single fins,
which is the model of bias_mismatch.py. --reference-only leaves the mirrors to the ring and the tuning devices
without offsets, so that the reference's own share is seen. One deck a seed, two at a time unless --workers
says otherwise. Each prints the current of a copy of the ring's pmos starve device with its drain at
mid-supply, Vctrl at mid-window."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import mismatch  # noqa: E402
import spicelib  # noqa: E402

SEEDS = range(1, 31)
WORKERS = 2

# units in fins as drawn
MIRRORS = {"Np_bp": 12, "Np_mirror": 12, "Nn_bn": 12}
TUNING = ("Nn_tune", "Np_tune", "Nn_tune_en", "Np_tune_en")
UNITS = {
    "vco_bias": {**MIRRORS, "Np_wide": 1, "Np_core": 1, "Np_follow": 1, "Nn_load": 1, "Nn_div": 1, "Nn_comp": 1,
                 "Nn_ref": 1, "Nn_ref_hot": 1},
    "vco_bias_pair": {**MIRRORS, "Nn_div": 12, "Nn_ref": 12},
}


def source_text(design, source):
    if source:
        return Path(source).read_text()
    if design == "vco_bias":
        return (spicelib.ROOT / "spice" / "vco_bias.sp").read_text()
    return (HERE / "vco_bias_matched_dc.sp").read_text()


def split_copy(text, design, seed, units, reference_only):
    """The design's subcircuit as vco_bias_s<seed>, split into units with their offsets."""
    lines = [line.split(" $ ")[0].rstrip() for line in mismatch.subcircuit(text, design)]
    table = {}
    for line in lines:
        match = mismatch.DEVICE.match(line)
        if not match:
            continue
        fins = int(re.search(r"nfin=(\d+)", line)[1])
        table[match[1]] = 1 if units == "fin" else UNITS.get(design, {}).get(match[1], fins)
    mismatch.UNITS[design] = table
    body = mismatch.split("\n".join(lines), design, seed, name=f"vco_bias_s{seed}")
    if not seed:
        body = re.sub(r" delvtrand=\S+", "", body)
    quiet = {*MIRRORS, *TUNING} if reference_only else set()
    devices = {match[1] for line in lines if (match := mismatch.DEVICE.match(line))}
    out = []
    for line in body.splitlines():
        words = line.split()
        label = words[0] if words else ""
        base = label if label in devices else re.sub(r"_\d+$", "", label)
        if base in quiet:
            line = re.sub(r" delvtrand=\S+", "", line)
        out.append(line)
    return "\n".join(out)


def run_seed(folder, corner, text, design, seed, units, reference_only, temp):
    lines = [split_copy(text, design, seed, units, reference_only),
             "vsupply vdd 0 {vdd}", "vctrl vctrl 0 {0.5*vdd}", f".temp {temp:g}", ".options rshunt=1e12",
             f"xb vctrl vdd vbp vbn vdd 0 vco_bias_s{seed}", "vd d 0 {0.5*vdd}",
             "Np_load d vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n "
             "pdej=19296n",
             ".control", "set num_threads=1", "op", 'echo "current $&i(vd)"', 'echo "ninebandclock run complete"',
             ".endc"]
    log = spicelib.run(folder, f"{design}_{seed}", "\n".join(lines), corner)
    found = re.findall(r"(?m)^current (\S+)", log)
    if len(found) != 1:
        raise spicelib.SimulationError(f"{design} seed {seed}: no current in the log")
    return abs(float(found[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--design", default="vco_bias")
    parser.add_argument("--source")
    parser.add_argument("--units", choices=("drawn", "fin"), default="drawn")
    parser.add_argument("--reference-only", action="store_true")
    parser.add_argument("--temp", type=float, default=0.0)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    corner = spicelib.corner_from_limits(args.corner)
    tag = f"{args.design}_{args.units}{'_ref' if args.reference_only else ''}_t{args.temp:g}"
    folder = spicelib.work_folder(f"dev/vco_bias_matched_mismatch/{corner.name}/{tag}")
    text = source_text(args.design, args.source)
    with ThreadPoolExecutor(args.workers) as pool:
        currents = dict(zip((0, *SEEDS), pool.map(
            lambda seed: run_seed(folder, corner, text, args.design, seed, args.units, args.reference_only,
                                  args.temp), (0, *SEEDS))))
    nominal = currents.pop(0)
    spread = np.array(list(currents.values())) / nominal - 1
    print(f"{args.design} {corner.name} {args.temp:g} C, {args.units} units"
          f"{', reference only' if args.reference_only else ''}: {nominal * 1e6:.1f} uA, "
          f"sigma {100 * spread.std():.2f} %, {100 * spread.min():+.1f} to {100 * spread.max():+.1f} % "
          f"over {len(spread)} seeds")


if __name__ == "__main__":
    spicelib.main_guard(main)
