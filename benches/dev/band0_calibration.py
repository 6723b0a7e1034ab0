"""Ring sweep of the fast bands at one corner and the calibration counts at N = 30 from it."""

import sys

import blocks
import spicelib
from model.calibration import RANGE_SHARE, TAPS, in_range, trim_code
from model.ring import RingModel
from tuning import divided_count

BANDS = (0, 1)


def main():
    target = int(sys.argv[1]) if len(sys.argv) > 1 else 1200
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("dev/band0_calibration")
    sweep = blocks.ring_sweep(folder, corner, bands=BANDS)
    ring = RingModel.fit(sweep)
    for temp in (0, 105):
        for band in BANDS:
            counts = {tap: divided_count(ring.frequency(band, share * corner.vdd, temp), 30, 512, 4e-9)
                      for tap, share in TAPS.items()}
            low, high = counts["low"], counts["high"]
            delta = high - low
            code, clipped = trim_code(delta, target)
            print(f"{temp:3d} C band {band}: low {low} mid {counts['mid']} high {high} delta {delta} "
                  f"low room {512 - low} need {RANGE_SHARE * delta:.1f} range {in_range(low, high)} "
                  f"code {code} clipped {clipped}", flush=True)
            low_v, high_v = TAPS["low"] * corner.vdd, TAPS["high"] * corner.vdd
            two_point = (ring.frequency(band, high_v, temp) - ring.frequency(band, low_v, temp)) / (high_v - low_v)
            shares = [0.3, 0.33, 0.36, 0.4, 0.45, 0.5, 0.6, 0.7]
            ratios = " ".join(f"{ring.gain(band, x * corner.vdd, temp) / two_point:.2f}" for x in shares)
            print(f"    local over two-point at {shares}: {ratios}", flush=True)


if __name__ == "__main__":
    main()
