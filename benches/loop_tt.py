"""Whole transistor loop at 6.0 GHz (N = 24) from a 400 ps phase step until settled."""

import numpy as np

import loopsetup
import measure
import spicelib

N = 24
STEP = 400e-12
CYCLES = 100
STEPS_PER_CYCLE = 50


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("loop_tt")
    with open(folder / "loop_tt.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, STEPS_PER_CYCLE, log)
        data, reference, _, errors, slips = loopsetup.loop_run(folder, corner, cal, snap, STEP, CYCLES, STEPS_PER_CYCLE,
                                                               "loop", ["v(xcore.vctrl)"])
    np.savetxt(folder / "errors.csv", np.column_stack([reference[:errors.size], errors]), delimiter=",",
               header="reference_edge_s,detector_error_s", comments="")
    np.savetxt(folder / "vctrl.csv", np.column_stack([data["time"][::50], data["v(xcore.vctrl)"][::50]]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    spicelib.figure("initial_error_ps", errors[0] * 1e12)
    loopsetup.check_initial_error(errors[0], STEP)
    wander, mean = measure.settled(errors)
    spicelib.figure("settled_wander_ps", wander * 1e12)
    spicelib.figure("static_error_ps", abs(mean) * 1e12)
    spicelib.figure("slips", slips)
    spicelib.figure("band", cal.setting.band)
    spicelib.figure("pump_code", cal.setting.code)
    spicelib.figure("delta_count", cal.delta_count)
    spicelib.figure("lock_vctrl_mv", cal.lock_volts * 1e3)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
