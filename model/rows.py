"""Figures of the model bench from the fitted ring and pump, the filter and the corner."""

import math

import numpy as np

from model import timedomain
from model.calibration import REF_PERIOD, TAPS, calibrate
from model.errors import ModelError
from model.loop import Loop
from model.timedomain import lock_time, temperature_ramp

DIVIDES = range(20, 31, 2)
WINDOW_STEP = 0.02
RAMP_TIME = 1e-3
# pump current against its fit in the spread rows
SPREAD = (0.9, 1.1)

# A calibration that fails leaves its N with no loop, so each row that N bears on gets a figure that fails
# it: no crossover at all for the low row, a crossover at the reference frequency (no sampled loop has one
# there) for the high row, no phase margin, a ramp that slips by a whole reference period and a lock that
# takes the whole run.
FAILED_CROSSOVER_LOW = 0.0
FAILED_CROSSOVER_HIGH = 1 / REF_PERIOD
FAILED_MARGIN = 0.0
FAILED_RAMP_ERROR = REF_PERIOD
FAILED_RAMP_SLIPS = 1


def window_points(vdd, step=WINDOW_STEP):
    """VL to VH every step, VH included"""
    low, high = TAPS["low"] * vdd, TAPS["high"] * vdd
    points = np.arange(low, high - step / 4, step)
    return np.append(points, high)


def window_case(loops):
    """(lowest crossover, highest crossover, lowest margin, exact sampled margin where it is lowest) over
    the loops of a window"""
    cases = [loop.margins() for loop in loops]
    low, high = min(c[0] for c in cases), max(c[0] for c in cases)
    worst = min(c[1] for c in cases)
    exact = loops[[c[1] for c in cases].index(worst)].sampled_margins()[1]
    return low, high, worst, exact


def bench_rows(ring, pump, filter, corner, trim_target, log=None, ramp_time=RAMP_TIME, detector_gain=1.0):
    """Figures of the model bench at the corner (vdd from corner.vdd):

    crossover_min_mhz, crossover_max_mhz, phase_margin_min_deg over every N, with the band and pump code
    that the search and trim give at one temperature end and the loop at either end, at every point of
    the window every 20 mV; ramp_phase_error_ps and ramp_slips over the 1 ms ramps 0 to 105 C and 105 to
    0 C for every N, band and code from the calibration at the starting end; lock_time_us, the longest
    lock after a 1 % step of the reference either way at either end; search_failures, the count of N whose
    search or trim fails at either end.

    detector_gain is the detector and pump's gain within 5 ps of zero error over their gain at 20 ps. It
    scales the pump current in the crossover and phase margin, which are small-signal figures of a loop in
    lock. The ramp and lock-time runs keep the pump's own current, which gives them the lower gain.

    Phase margins carry the detector's sampling delay of Tref / 2. For comparison, sampled_margin_min_deg
    is the exact sampled loop's margin at the point where each case's margin is lowest, the lowest of
    them. The band is the one each N searches to, so the bands covered are those the N reach.

    crossover_min_spread_mhz, crossover_max_spread_mhz and phase_margin_min_spread_deg judge the same cases
    with the pump current at 0.9 of its fit (lowest crossover), at 1.1 (highest) and at both (lowest margin),
    with sampled_margin_min_spread_deg beside the margin.

    A failed calibration at some N and temperature end counts as a failed case of every crossover, margin,
    ramp and lock-time row, with the FAILED_ figures. log, if given, gets a line a case."""
    if not (math.isfinite(detector_gain) and detector_gain > 0):
        raise ModelError(f"a detector gain of {detector_gain} is not a positive number")
    vdd = corner.vdd
    ends = (ring.temps[0], ring.temps[-1])
    points = window_points(vdd)
    crossovers, margins, sampled_margins, ramp_errors, lock_times = [], [], [], [], []
    spread_low, spread_high, spread_margins, spread_sampled = [], [], [], []
    slips = failures = calibrated = 0

    def note(text):
        if log is not None:
            log.write(text + "\n")

    def loops(cal, n, loop_end, scale):
        return [Loop(scale * detector_gain * pump.icp(cal.code, v), ring.gain(cal.band, v, loop_end), n, filter)
                for v in points]

    for n in DIVIDES:
        calibrations = {end: calibrate(ring, n, end, vdd, trim_target) for end in ends}
        for end, cal in calibrations.items():
            note(f"N {n}, trim at {end:g} C: band {cal.band}, counts {cal.counts}, taps {cal.low_count} and "
                 f"{cal.high_count}, code {cal.code}, search_failed {cal.search_failed}, "
                 f"trim_failed {cal.trim_failed}")
        if any(cal.failed for cal in calibrations.values()):
            failures += 1

        for trim_end, cal in calibrations.items():
            if cal.failed:
                for _ in ends:
                    crossovers += [FAILED_CROSSOVER_LOW, FAILED_CROSSOVER_HIGH]
                    margins.append(FAILED_MARGIN)
                    sampled_margins.append(FAILED_MARGIN)
                    spread_low.append(FAILED_CROSSOVER_LOW)
                    spread_high.append(FAILED_CROSSOVER_HIGH)
                    spread_margins.append(FAILED_MARGIN)
                    spread_sampled.append(FAILED_MARGIN)
                ramp_errors.append(FAILED_RAMP_ERROR)
                slips += FAILED_RAMP_SLIPS
                lock_times += [timedomain.LOCK_RUN] * 2
                note(f"N {n}, trim at {trim_end:g} C: calibration failed, so every loop row fails here")
                continue
            calibrated += 1

            for loop_end in ends:
                low, high, worst, exact = window_case(loops(cal, n, loop_end, 1.0))
                crossovers += [low, high]
                margins.append(worst)
                sampled_margins.append(exact)
                note(f"N {n}, trim at {trim_end:g} C, loop at {loop_end:g} C: crossover {low / 1e6:.2f} to "
                     f"{high / 1e6:.2f} MHz, phase margin at least {worst:.1f} deg ({exact:.1f} deg in the "
                     f"exact sampled loop there)")

                weak, strong = (window_case(loops(cal, n, loop_end, scale)) for scale in SPREAD)
                spread_low.append(weak[0])
                spread_high.append(strong[1])
                lower = weak if weak[2] <= strong[2] else strong
                spread_margins.append(lower[2])
                spread_sampled.append(lower[3])
                note(f"N {n}, trim at {trim_end:g} C, loop at {loop_end:g} C, pump at {SPREAD[0]:g} and "
                     f"{SPREAD[1]:g}: crossover {weak[0] / 1e6:.2f} to {strong[1] / 1e6:.2f} MHz, phase margin "
                     f"at least {lower[2]:.1f} deg ({lower[3]:.1f} deg in the exact sampled loop there)")

            start = trim_end
            stop = ends[1] if start == ends[0] else ends[0]
            error, slipped = temperature_ramp(ring, pump, filter, vdd, n, cal.band, cal.code, start, stop,
                                              duration=ramp_time)
            ramp_errors.append(error)
            slips += slipped
            note(f"N {n}, ramp {start:g} to {stop:g} C: largest error {error * 1e12:.2f} ps, {slipped} slips")

            for step in (0.01, -0.01):
                taken = lock_time(ring, pump, filter, vdd, start, n, cal.band, cal.code, step)
                lock_times.append(taken)
                note(f"N {n} at {start:g} C, reference step {step:+.0%}: lock in {taken * 1e6:.3f} us")

    if not calibrated:
        raise ModelError("no N calibrated at either temperature end, so no loop was judged")
    rows = {"crossover_min_mhz": min(crossovers) / 1e6, "crossover_max_mhz": max(crossovers) / 1e6,
            "phase_margin_min_deg": min(margins), "sampled_margin_min_deg": min(sampled_margins),
            "ramp_phase_error_ps": max(ramp_errors) * 1e12,
            "ramp_slips": slips, "lock_time_us": max(lock_times) * 1e6, "search_failures": failures,
            "crossover_min_spread_mhz": min(spread_low) / 1e6, "crossover_max_spread_mhz": max(spread_high) / 1e6,
            "phase_margin_min_spread_deg": min(spread_margins),
            "sampled_margin_min_spread_deg": min(spread_sampled)}
    for name, value in rows.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
    return rows
