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
from model.ring import Curve, RingModel  # noqa: E402
from model.rows import DIVIDES, bench_rows  # noqa: E402

# Phase errors of the detector run. The fit and the gain figures read the charge at zero, within 5 ps of it
# and at 20 ps, so the 10 ps errors of blocks.DETECTOR_OFFSETS are left out.
OFFSETS = np.array([-20, -5, -3, -2, 0, 2, 3, 5, 20]) * 1e-12
# One zero-error cycle is enough to warm up: at tt its successor's charge came within 0.01 aC of the
# zero-error cycle amid the offsets (CI at 28edc68).
WARM_CYCLES = 1
# The detector deck starts from its operating point and holds still until the first edge, so the first edge
# comes just after the lead that its cycle is integrated from. The last cycle is read up to a lead before
# the next edge would come, so the run ends there, with 0.1 ns to spare for the edges' own delay.
DETECTOR_START = blocks.LEAD + 0.1e-9
DETECTOR_TAIL = blocks.LEAD - 0.1e-9
TEMPS = (0, 105)
# Fastest frequency of a band over that of the next slower band, 1.069 to 1.139 at tt, ss and ff (band 7
# over band 8 the widest). The first run of a band steps from its neighbour's speed and these bounds.
BAND_RATIO = (1.06, 1.15)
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


class SweptRing(RingModel):
    """The ring model, whose bands are swept at both temperature ends when a search or a loop first asks for
    them. The searches reach only five to seven of the nine bands at a corner, and a band that no N reaches
    bears on no row."""

    def __init__(self, folder, corner, log=None, temps=TEMPS):
        super().__init__({float(temperature): {} for temperature in temps})
        self.folder, self.corner, self.log = folder, corner, log
        # fastest frequency on the grid of every (band, temperature) swept
        self.fastest = {}

    def _curves(self, band):
        if band not in self.curves[self.temps[0]]:
            if band not in range(blocks.BANDS):
                raise ModelError(f"the ring has no band {band}")
            for temperature in self.temps:
                self.sweep(band, temperature)
            self.bands = sorted(self.curves[self.temps[0]])
        return super()._curves(band)

    def sweep(self, band, temperature):
        # loopsetup runs the bias once a folder, corner and temperature
        bias = loopsetup.bias_start(self.folder, self.corner, blocks.window(self.corner)[0] - blocks.RAMP_MARGIN,
                                    temperature)
        step = first_step(self.fastest, band, temperature)
        try:
            freqs, split, step = blocks.ramp_run(self.folder, self.corner, band, temperature, bias, step)
        except spicelib.SimulationError:
            # ASAP7 may fail to converge at the coarser steps of the slow bands
            if step <= blocks.RING_STEP:
                raise
            freqs, split, step = blocks.ramp_run(self.folder, self.corner, band, temperature, bias)
        self.fastest[band, temperature] = float(freqs.max())
        self.curves[temperature][band] = Curve(blocks.sweep_grid(self.corner), freqs,
                                               what=f"band {band} at {temperature:g} C")
        blocks.log_ramp(self.log, band, temperature, freqs, split, step)


def first_step(fastest, band, temperature):
    """Step of a band's first ramp run: 50 steps a cycle of the fastest frequency that the band can have, from
    the same band at the other end (the hot end runs slower at every corner, so the colder one is taken) or
    else from the nearest band swept at this temperature. With nothing swept yet it is blocks.RING_STEP."""
    same = [speed for (swept, _), speed in fastest.items() if swept == band]
    if same:
        return blocks.ring_step(1.02 * max(same), longest=np.inf)
    here = {swept: speed for (swept, at), speed in fastest.items() if at == temperature}
    if not here:
        return blocks.RING_STEP
    nearest = min(here, key=lambda swept: abs(swept - band))
    ratio = BAND_RATIO[1] if band < nearest else 1 / BAND_RATIO[0]
    return blocks.ring_step(1.02 * here[nearest] * ratio ** abs(nearest - band), longest=np.inf)


def trimmed_codes(ring, corner):
    """Pump codes of every calibration that succeeds, over N and both temperature ends. These are the only
    codes whose currents a row reads."""
    codes = set()
    for n in DIVIDES:
        for end in ring.temps:
            cal = calibrate(ring, n, end, corner.vdd, loopsetup.TRIM_TARGET)
            if not cal.failed:
                codes.add(cal.code)
    if not codes:
        raise ModelError("no N calibrates at either temperature end, so no pump code is trimmed")
    return sorted(codes)


def measure_blocks(folder, corner, log):
    ring = SweptRing(folder, corner, log)
    # the calibrations sweep every band that a search or trim reaches
    codes = trimmed_codes(ring, corner)
    code = detector_code(ring, corner)
    pump = PumpModel.fit(blocks.pump_sweep(folder, corner, codes))
    offsets, charges = blocks.detector_charge(folder, corner, OFFSETS, code, log=log, warm_cycles=WARM_CYCLES,
                                              closing_zero=False, start=DETECTOR_START, tail=DETECTOR_TAIL)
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
