"""Whole transistor loop at 5.0 GHz (N = 20) from a 400 ps phase step until settled, and the phase-domain model
of the same step from the loop's own measured pump and ring."""

import sys

import numpy as np

import blocks
import loopsetup
import measure
import spicelib

# benches/model.py would shadow the model package
sys.path.insert(0, str(spicelib.ROOT))
from model.loop import Filter, Loop  # noqa: E402
from model.pump import PumpModel  # noqa: E402
from model.timedomain import step_response  # noqa: E402

# The range's lowest frequency: 100 cycles there are 2,000 ring cycles against 2,400 at 6.0 GHz (N = 24), and
# the calibration trims the pump at every N.
N = 20
STEP = 400e-12
# In the model at the pump current and ring gain of the run at tt, the loop's slow closed-loop pole (beside the
# filter zero) decays by e in 21.1 reference cycles, and its tail is what the wander row sees over the last 20.
# From a 400 ps step that takes 100 cycles. A run by hand at tt gave a wander of 1.2 ps over its last 20 cycles,
# and 2.2 and 3.4 ps over the last 20 of its first 90 and 80, against the row's 3 ps.
CYCLES = 100
# The rule for frequency runs. Edges read from every other point of CI's run moved by up to 0.4 ps and the
# wander by 0.5 ps, so the measurement needs this grid as well.
STEPS_PER_CYCLE = 50
# detector errors that the initial frequency error is fitted over
FIT_CYCLES = 8
# ring gain: the sweep's points within this of the lock voltage
GAIN_SPAN = 0.04


def model_errors(errors, icp, kvco, loop_filter, freq_error, static, scale=1.0):
    """The model's detector errors at the run's edges, from its first error, with Icp Kvco scaled by scale"""
    loop = Loop(scale * icp, kvco, N, loop_filter, loopsetup.REF_PERIOD)
    return np.asarray(step_response(loop, errors[0], freq_error, static, errors.size), dtype=float)


def first_cycles(errors, loop_filter):
    """(initial frequency error, gain times current) from the first FIT_CYCLES detector errors"""
    return measure.initial_frequency_error(errors, loopsetup.REF_PERIOD, N, loop_filter.r, loop_filter.c1,
                                           loop_filter.c2, FIT_CYCLES)


def gain_ratio(errors, icp, kvco, loop_filter, freq_error, static):
    """Icp Kvco of the run over the model's, fitted over the whole trajectory with the frequency error of the
    first cycles and the run's static offset"""
    errors = np.asarray(errors, dtype=float)
    return measure.gain_scale(errors, lambda scale: model_errors(errors, icp, kvco, loop_filter, freq_error,
                                                                  static, scale))


def compare(folder, corner, cal, errors, static, log):
    """Prints agreement_pct, the largest difference of the model's detector errors from the transistor loop's
    in % of the step, and returns the fitted loop gain over the model's."""
    band, code, lock = cal.setting.band, cal.setting.code, cal.lock_volts
    pump = PumpModel.fit(blocks.pump_sweep(folder, corner, [code]))
    up, down = (abs(pump.current(code, lock, direction)) for direction in ("up", "down"))
    volts, freqs = blocks.ring_sweep(folder, corner, temps=(corner.temp,), bands=[band])[corner.temp][band]
    kvco = measure.local_slope(volts, freqs, lock, GAIN_SPAN)
    loop_filter = Filter.at(corner.rscale, corner.cscale)
    icp = (up + down) / 2
    spicelib.figure("model_pump_ua", icp * 1e6)
    spicelib.figure("model_kvco_ghz_per_v", kvco / 1e9)

    freq_error, gain = first_cycles(errors, loop_filter)
    modelled = model_errors(errors, icp, kvco, loop_filter, freq_error, static)
    np.savetxt(folder / "model_errors.csv", np.column_stack([errors, modelled]), delimiter=",",
               header="transistor_error_s,model_error_s", comments="")
    spicelib.figure("initial_frequency_error_mhz", freq_error / 1e6)
    spicelib.figure("agreement_pct", measure.trajectory_difference(errors, modelled, STEP))
    log.write(f"pump code {code} at {lock * 1e3:.1f} mV: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA; "
              f"ring gain {kvco / 1e9:.3f} GHz/V; first cycles: frequency error {freq_error / 1e6:+.2f} MHz, "
              f"gain times current {gain / 1e3:.2f} kHz/V A against {kvco * icp / 1e3:.2f} from the blocks\n")

    ratio = gain_ratio(errors, icp, kvco, loop_filter, freq_error, static)
    log.write(f"whole run: loop gain {ratio:.4f} of the model's\n")
    return ratio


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

        spicelib.last_figures("gain_ratio", lambda: compare(folder, corner, cal, errors, mean, log),
                              "the model comparison")


if __name__ == "__main__":
    spicelib.main_guard(main)
