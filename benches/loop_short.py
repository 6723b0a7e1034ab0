"""Ten reference cycles of the whole transistor loop at 6.0 GHz from lock: a lead, a lag and a spur run."""

import numpy as np

import loopsetup
import measure
import spicelib

N = 24
STEP = 100e-12
CYCLES = 10
SPUR_PERIODS = 6
# read after the first detector pulse and before the second
CORRECTION_READ = 2e-9


def short_run(folder, corner, cal, snap, step, steps_per_cycle, name, cycles=CYCLES):
    data, reference, divided, errors, _ = loopsetup.loop_run(folder, corner, cal, snap, step, cycles, steps_per_cycle,
                                                             name, ["v(fclk)", "v(xcore.vctrl)"])
    loopsetup.check_initial_error(errors[0], step, scale=STEP)
    window = reference[0] - loopsetup.REF_PERIOD / 2
    count = measure.count_between(divided, window, window + cycles * loopsetup.REF_PERIOD)
    # Vctrl once the first detector pulse is over, at one time for every run from this snapshot
    after_first = np.interp(snap.next_div + CORRECTION_READ, data["time"], data["v(xcore.vctrl)"])
    return data, reference, errors, count, after_first


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("loop_short")
    with open(folder / "loop_short.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, 50, log)

        # in lock: the spur run, at 200 steps a cycle, also gives the Vctrl that the corrections are read against
        data, reference, _, _, held = short_run(folder, corner, cal, snap, 0.0, 200, "spur", SPUR_PERIODS + 1)
        edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
        edges = edges[edges > reference[1]]

        # the snapshot is not a settled loop, so Vctrl drifts alike in every run, and the first pulse also
        # carries the pump's switching charge; against the run in lock both cancel
        count_error, right = 0, 0
        for name, step in (("lead", STEP), ("lag", -STEP)):
            _, _, errors, count, after_first = short_run(folder, corner, cal, snap, step, 50, name)
            count_error = max(count_error, abs(count - CYCLES))
            correction = after_first - held
            right += int(np.sign(correction) == np.sign(step))
            log.write(f"{name}: first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps, "
                      f"{count} divided edges, first correction {correction * 1e3:+.3f} mV\n")
            spicelib.figure(f"{name}_initial_error_ps", errors[0] * 1e12)
            spicelib.figure(f"{name}_correction_mv", correction * 1e3)
        spicelib.figure("count_error", count_error)
        spicelib.figure("right_signs", right)
        spicelib.figure("spur_dbc", measure.spur_dbc(edges, 1 / loopsetup.REF_PERIOD, SPUR_PERIODS))


if __name__ == "__main__":
    spicelib.main_guard(main)
