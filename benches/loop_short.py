"""Ten reference cycles of the whole transistor loop at 6.0 GHz from lock: a lead, a lag and a spur run."""

import numpy as np

import loopsetup
import measure
import spicelib

N = 24
STEP = 100e-12
CYCLES = 10
SPUR_PERIODS = 6


def short_run(folder, corner, cal, snap, step, steps_per_cycle, name, cycles=CYCLES):
    data, reference, divided, errors, _ = loopsetup.loop_run(folder, corner, cal, snap, step, cycles, steps_per_cycle,
                                                             name, ["v(fclk)", "v(xcore.vctrl)"])
    loopsetup.check_initial_error(errors[0], step)
    window = reference[0] - loopsetup.REF_PERIOD / 2
    count = measure.count_between(divided, window, window + cycles * loopsetup.REF_PERIOD)
    vctrl = data["v(xcore.vctrl)"]
    moved = np.interp(reference[-1], data["time"], vctrl) - np.interp(reference[0], data["time"], vctrl)
    return data, reference, errors, count, moved


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("loop_short")
    with open(folder / "loop_short.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, 50, log)
        count_error, right = 0, 0
        for name, step in (("lead", STEP), ("lag", -STEP)):
            _, _, errors, count, moved = short_run(folder, corner, cal, snap, step, 50, name)
            count_error = max(count_error, abs(count - CYCLES))
            # a leading reference must pull Vctrl up, and the error must shrink
            right += int(np.sign(moved) == np.sign(step) and abs(errors[-1]) < abs(errors[0]))
            log.write(f"{name}: first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps, "
                      f"{count} divided edges, Vctrl moved {moved * 1e3:+.3f} mV\n")
            spicelib.figure(f"{name}_initial_error_ps", errors[0] * 1e12)
        # the spur run at 200 steps a cycle is the costly one, so it runs one cycle past the spur window
        data, reference, _, _, _ = short_run(folder, corner, cal, snap, 0.0, 200, "spur", SPUR_PERIODS + 1)
        edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
        edges = edges[edges > reference[1]]
        spicelib.figure("count_error", count_error)
        spicelib.figure("right_signs", right)
        spicelib.figure("spur_dbc", measure.spur_dbc(edges, 1 / loopsetup.REF_PERIOD, SPUR_PERIODS))


if __name__ == "__main__":
    spicelib.main_guard(main)
