"""Model bench: the block benches at the corner, the fitted phase-domain model and the loop figures from it."""

import sys
from pathlib import Path

# This script shares its name with the model package. Run as a script, it puts the repository root ahead
# of benches/ on the path, or `import model` would load this file again.
BENCHES = Path(__file__).resolve().parent
if sys.path and Path(sys.path[0] or ".").resolve() == BENCHES:
    sys.path[0] = str(BENCHES.parent)
    sys.path.append(str(BENCHES))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import loopsetup  # noqa: E402
import spicelib  # noqa: E402
from model import Filter  # noqa: E402
from model.calibration import calibrate  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.pump import PumpModel  # noqa: E402
from model.ring import RingModel  # noqa: E402
from model.rows import bench_rows  # noqa: E402

OFFSETS = blocks.DETECTOR_OFFSETS
# the detector runs at the code that the trim gives at N = 24 at the corner's temperature
DETECTOR_N = 24
ROWS = ("crossover_min_mhz", "crossover_max_mhz", "phase_margin_min_deg", "ramp_phase_error_ps", "ramp_slips",
        "lock_time_us", "search_failures", "crossover_min_spread_mhz", "crossover_max_spread_mhz",
        "phase_margin_min_spread_deg")


def detector_code(ring, corner):
    cal = calibrate(ring, DETECTOR_N, corner.temp, corner.vdd, loopsetup.TRIM_TARGET)
    if cal.failed:
        raise ModelError(f"the calibration at N = {DETECTOR_N} and {corner.temp:g} C fails, so no trimmed code "
                         "is there for the detector run")
    return cal.code


def measure_blocks(folder, corner, log):
    sweep = blocks.ring_sweep(folder, corner, log=log)
    pumps = blocks.pump_sweep(folder, corner)
    ring = RingModel.fit(sweep)
    pump = PumpModel.fit(pumps)
    code = detector_code(ring, corner)
    offsets, charges = blocks.detector_charge(folder, corner, OFFSETS, code, log=log)
    return ring, pump, code, offsets, charges


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("model")
    with open(folder / "model.txt", "w") as log:
        ring, pump, code, offsets, charges = measure_blocks(folder, corner, log)
        filter = Filter.at(corner.rscale, corner.cscale)
        detector_gain = blocks.detector_gain_ratio(offsets, charges)
        log.write(f"detector gain near zero over its gain at 20 ps: {detector_gain:.3f}\n")
        rows = bench_rows(ring, pump, filter, corner, loopsetup.TRIM_TARGET, log=log, detector_gain=detector_gain)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ModelError(f"the model gave no {', '.join(missing)}")
    for name, value in rows.items():
        spicelib.figure(name, value)
    spicelib.figure("detector_gain_error_pct", blocks.gain_error_pct(offsets, charges))
    spicelib.figure("detector_code", code)
    spicelib.figure("detector_gain_ratio", detector_gain)
    spicelib.cpu_figure()


def guarded():
    try:
        main()
    except ModelError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    spicelib.main_guard(guarded)
