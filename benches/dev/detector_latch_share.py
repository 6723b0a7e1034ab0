"""Whole-detector flip levels beside the swept thresholds: python3 benches/dev/detector_latch_share.py CORNER SEED...

Each seed's detector decides at the swept threshold plus k steps, both chops, on the falling edges of the
reference; the first level that reads high on every decision is the whole detector's flip level."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import dutydetector
import spicelib

STEP = 1e-3
REACH = 5


def main():
    corner = spicelib.corner_from_limits(sys.argv[1])
    seeds = [int(word) for word in sys.argv[2:]]
    folder = spicelib.work_folder(f"dev/detector_latch_share/{corner.name}")
    netlist = spicelib.netlist_text()
    vmid = dutydetector.MID_SHARE * corner.vdd
    with open(folder / "latch_share.txt", "w") as log:
        found = dutydetector.thresholds(folder, corner, netlist, log, seeds, check=0)
    offsets = np.arange(-REACH, REACH + 1) * STEP
    cases = [(seed, chop, found[seed][index] + offset) for seed in seeds
             for index, chop in enumerate(dutydetector.CHOPS) for offset in offsets]
    deck, stop = dutydetector.check_deck(corner, netlist, cases)
    spicelib.run(folder, "latch_share", deck, corner, stop_time=stop, title="whole-detector flip levels")
    decisions = dutydetector.read_decisions(spicelib.read_raw(folder / "latch_share.raw"), len(cases), corner.vdd)
    for k, (seed, chop) in enumerate((seed, chop) for seed in seeds for chop in dutydetector.CHOPS):
        row = decisions[k * offsets.size:(k + 1) * offsets.size]
        marks = "".join("H" if all(outputs) else "L" if not any(outputs) else "?" for outputs in row)
        swept = found[seed][dutydetector.CHOPS.index(chop)]
        high = [offset for offset, outputs in zip(offsets, row) if all(outputs)]
        flip = f"{1e3 * (swept + high[0] - vmid):+.2f} mV" if high else "beyond the reach"
        print(f"seed {seed:2d} chop {chop:4s}: swept {1e3 * (swept - vmid):+.2f} mV, whole detector first high at "
              f"{flip} from vmid, decisions from -{REACH} to +{REACH} mV: {marks}")


if __name__ == "__main__":
    spicelib.main_guard(main)
