"""Ten reference cycles of the whole transistor loop at 6.0 GHz from lock: a lead, a lag and a spur run."""

import numpy as np

import loopsetup
import measure
import spicelib

N = 24
STEP = 100e-12
CYCLES = 10
# Spur window: two reference periods from the first reference edge. Over one period the fitted quadratic and
# the tone can't be told apart in the ring's own edge-to-edge ripple.
SPUR_PERIODS = 2
SPUR_STEPS = 200
# read after the first detector pulse and before the second
CORRECTION_READ = 2e-9


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("loop_short")
    period = loopsetup.REF_PERIOD
    with open(folder / "loop_short.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, 50, log)
        read_at = snap.next_div + CORRECTION_READ

        # in lock: the spur run, at 200 steps a cycle, also gives the Vctrl that the corrections are read against
        data, reference, _, errors, _ = loopsetup.loop_run(folder, corner, cal, snap, 0.0, SPUR_PERIODS,
                                                           SPUR_STEPS, "spur", ["v(fclk)", "v(xcore.vctrl)"],
                                                           tail=loopsetup.REF_EDGE + 2 * period / N)
        loopsetup.check_initial_error(errors[0], 0.0, scale=STEP)
        held = np.interp(read_at, data["time"], data["v(xcore.vctrl)"])
        edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
        edges = edges[edges > reference[0]]
        spur = measure.spur_dbc(edges, 1 / period, SPUR_PERIODS)

        # the snapshot is not a settled loop, so Vctrl drifts alike in every run, and the first pulse also
        # carries the pump's switching charge; against the run in lock both cancel
        count_error, right = 0, 0
        for name, step in (("lead", STEP), ("lag", -STEP)):
            # the run ends with the counting window, which starts half a period ahead of the first reference edge
            data, reference, divided, errors, _ = loopsetup.loop_run(
                folder, corner, cal, snap, step, CYCLES, 50, name, ["v(xcore.vctrl)"],
                tail=loopsetup.REF_EDGE - period / 2)
            loopsetup.check_initial_error(errors[0], step, scale=STEP)
            window = reference[0] - period / 2
            if data["time"][-1] < window + CYCLES * period:
                raise spicelib.SimulationError(f"the {name} run ended before its counting window")
            count = measure.count_between(divided, window, window + CYCLES * period)
            count_error = max(count_error, abs(count - CYCLES))
            correction = np.interp(read_at, data["time"], data["v(xcore.vctrl)"]) - held
            right += int(np.sign(correction) == np.sign(step))
            log.write(f"{name}: first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps, "
                      f"{count} divided edges, first correction {correction * 1e3:+.3f} mV\n")
            spicelib.figure(f"{name}_initial_error_ps", errors[0] * 1e12)
            spicelib.figure(f"{name}_correction_mv", correction * 1e3)
        spicelib.figure("count_error", count_error)
        spicelib.figure("right_signs", right)
        spicelib.figure("spur_dbc", spur)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
