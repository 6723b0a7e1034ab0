"""Settling run at 6.0 GHz (N = 24) from a 400 ps phase step: oscillator and dividers fitted at the corner, in
the phase domain, around the transistor detector, pump, filter, ladder, hold switches and comparators."""

import os
import sys

import numpy as np

import blocks
import loopsetup
import lockfit
import measure
import spicelib

N = 24
STEP = 400e-12
CYCLES = 100
# The sweep's points within FIT_SPAN of the calibrated lock voltage are fitted, the fitted lock voltage must lie
# within FIT_REACH of it, and the run must keep Vctrl inside the fitted points.
FIT_SPAN = 0.05
FIT_REACH = 0.04
# Between the edges the detector is idle and only the filter moves, so the step may grow to MAX_STEP. Around
# the divided edges the pacer brings it down to PACER_STEP, the reference source's breakpoints do the same at
# its edges, and the error control keeps it fine through the detector and pump pulses. NBC_STEP_SCALE=0.5
# halves the steps, to check the figures against them.
MAX_STEP = 50e-12
PACER_STEP = 1e-12
DIVIDER_RUN = 6.5e-9
DIVIDER_SETTLE = 1e-9


def tuning_curve(folder, corner, band, lock, log):
    """The calibrated band's tuning curve at the corner's temperature, from the ring sweep, near lock."""
    volts, freqs = blocks.ring_sweep(folder, corner, temps=(corner.temp,), bands=[band])[corner.temp][band]
    near = np.abs(volts - lock) <= FIT_SPAN
    for vctrl, freq in zip(volts[near], freqs[near]):
        log.write(f"tuning point {vctrl * 1e3:.2f} mV: {freq / 1e9:.5f} GHz\n")
    return volts[near], freqs[near]


def divider_delay(folder, corner, band, vctrl, log):
    """Delay from the ring node n1 to the divided edge, on transistors: the ring with its real loads at vctrl,
    div2 and the counter at M = N/2, and div loaded by the detector's input inverter."""
    step = 1 / (50 * N / loopsetup.REF_PERIOD)
    setting = loopsetup.Setting(n=N, band=band)
    lines = loopsetup.oscillator_deck(band, source=f"{vctrl:.9g}")
    lines += [f"v{name} s_{name} 0 {'{vdd}' if level else 0}\nr{name} s_{name} {name} {loopsetup.LOGIC_IMPEDANCE:g}"
              for name, level in setting.levels().items() if name.startswith("m")]
    lines += ["xcount half m0 m1 m2 m3 div vdd 0 div_counter", "xload div divb vdd 0 pfd_inv"]
    kick = {node: value for node, value in loopsetup.ring_kick(corner, vctrl, "").items() if node in ("n1", "n2", "n3")}
    lines += loopsetup.ic_lines(kick | loopsetup.bias_start(folder, corner, vctrl))
    lines += [".options method=trap", f".tran {step:.4e} {DIVIDER_RUN:g} 0 {step:.4e} uic",
              ".control", "run", "write {raw} v(n1) v(half) v(div)", 'echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "divider", "\n".join(lines), corner, stop_time=DIVIDER_RUN)
    data = spicelib.read_raw(folder / "divider.raw")
    half_level = corner.vdd / 2
    ring = measure.crossings(data["time"], data["v(n1)"], half_level, "fall")
    halved = measure.crossings(data["time"], data["v(half)"], half_level)
    divided = measure.crossings(data["time"], data["v(div)"], half_level)
    divided = divided[divided > DIVIDER_SETTLE]
    if divided.size == 0:
        raise spicelib.SimulationError("the counter gave no divided edge in the delay run")
    period = np.diff(ring[ring > DIVIDER_SETTLE]).mean()
    # div2 turns on the falling edge of its clock, the counter on the rising edge of div2's output
    to_half = lockfit.chain_delay(ring, halved[halved > DIVIDER_SETTLE], period)
    to_div = lockfit.chain_delay(halved, divided, 2 * period)
    log.write(f"divider: ring period {period * 1e12:.2f} ps, n1 to half {to_half * 1e12:.2f} ps, "
              f"half to div {to_div * 1e12:.2f} ps\n")
    return to_half + to_div


def settled_bias(folder, corner, setting, vctrl):
    """The bias run of the transistor loop, less the nodes of the oscillator bias, which is not in this core."""
    values = loopsetup.settled_bias(folder, corner, setting, vctrl)
    return {node: value for node, value in values.items()
            if not node.startswith("xcore.xbias.") and node not in ("xcore.vbp", "xcore.vbn")}


def snapshot(folder, corner, cal, subcircuit, vlock, delay, max_step, scale, log):
    """Node voltages SNAPSHOT_LEAD ahead of a reference edge, after SETTLE_CYCLES reference cycles with the pump
    parked and the divided edges on the reference edges."""
    parked = loopsetup.Setting(**{**cal.setting.__dict__, "cp_en": 0})
    first = loopsetup.SNAPSHOT_LEAD
    taken = first + loopsetup.SETTLE_CYCLES * loopsetup.REF_PERIOD - loopsetup.SNAPSHOT_LEAD
    ic = settled_bias(folder, corner, cal.setting, vlock)
    ic |= {"xcore.vctrl": vlock, "xcore.xfilter.zero": vlock, "xcore.xpump.out": vlock,
           "xcore.phase": lockfit.phase_for_error(0.0, first, delay, N)}
    deck = lockfit.deck(parked, subcircuit, first - loopsetup.REF_EDGE / 2, taken, max_step, ic, "all", rest=True,
                        scale=scale)
    spicelib.run(folder, "settle", deck, corner, stop_time=taken)
    data = spicelib.read_raw(folder / "settle.raw")
    values = loopsetup.node_voltages(data, taken, {"vdd", "ref", *loopsetup.INPUTS})
    reference = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    divided = measure.crossings(data["time"], data["v(div)"], corner.vdd / 2)
    errors, _ = measure.pair_edges(reference, divided, loopsetup.REF_PERIOD)
    log.write(f"parked: detector errors {', '.join(f'{e * 1e12:.2f}' for e in errors)} ps, {len(values)} nodes\n")
    return values


def compare(folder, corner, cal, vlock, kvco, errors, static, log):
    """Prints agreement_pct, the largest difference of the model's detector errors from the run's in % of the
    step, and returns the run's loop gain over the model's. The model gets the pump from its block sweep and
    the fitted oscillator's gain, and starts with no frequency error, as the run does."""
    sys.path.insert(0, str(spicelib.ROOT))
    from model.loop import Filter, Loop
    from model.pump import PumpModel
    from model.timedomain import step_response

    # The pump's block deck and reading, without pump_sweep's check that the sweep spans the window: its DC
    # sweep stops one point short of VH + 20 mV where the span is not a whole number of its steps (ss, ff).
    # Only the points around the lock voltage are read here.
    code = cal.setting.code
    spicelib.run(folder, "pump", blocks.pump_deck(corner, [code]), corner)
    sweep = blocks.pump_currents(spicelib.read_raw(folder / "pump.raw"), [code])
    volts = sweep[code]["up"][0]
    if not (volts[0] < vlock - FIT_REACH and volts[-1] > vlock + FIT_REACH):
        raise spicelib.SimulationError(f"the pump sweep from {volts[0] * 1e3:.0f} to {volts[-1] * 1e3:.0f} mV "
                                       f"does not reach {FIT_REACH * 1e3:.0f} mV round the lock voltage")
    pump = PumpModel.fit(sweep)
    up, down = (abs(pump.current(code, vlock, direction)) for direction in ("up", "down"))
    icp = (up + down) / 2
    log.write(f"model: pump code {code} at {vlock * 1e3:.1f} mV: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA; "
              f"ring gain {kvco / 1e9:.3f} GHz/V; static offset {static * 1e12:+.3f} ps\n")
    loop_filter = Filter.at(corner.rscale, corner.cscale)

    def modelled_at(scale):
        loop = Loop(scale * icp, kvco, N, loop_filter, loopsetup.REF_PERIOD)
        return np.asarray(step_response(loop, errors[0], 0.0, static, errors.size), dtype=float)

    modelled = modelled_at(1.0)
    np.savetxt(folder / "model_errors.csv", np.column_stack([errors, modelled]), delimiter=",",
               header="settling_run_error_s,model_error_s", comments="")
    spicelib.figure("model_pump_ua", icp * 1e6)
    spicelib.figure("agreement_pct", measure.trajectory_difference(errors, modelled, STEP))

    # the same whole-run fit as loop_tt's gain_ratio, printed here for comparison and judged nowhere
    ratio = measure.gain_scale(errors, modelled_at)
    log.write(f"whole run: loop gain {ratio:.4f} of the model's\n")
    return ratio


def main():
    corner = spicelib.current_corner()
    scale = float(os.environ.get("NBC_STEP_SCALE", "1"))
    folder = spicelib.work_folder("lock_fit" if scale == 1 else f"lock_fit_step{scale:g}")
    max_step, pacer_step = MAX_STEP * scale, PACER_STEP * scale
    target = N / loopsetup.REF_PERIOD
    with open(folder / "lock_fit.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)

        # fitted oscillator and dividers
        volts, freqs = tuning_curve(folder, corner, cal.setting.band, cal.lock_volts, log)
        coefficients = lockfit.fit_curve(volts, freqs, cal.lock_volts)
        residual = freqs - lockfit.frequency(coefficients, cal.lock_volts, volts)
        vlock = lockfit.lock_voltage(coefficients, cal.lock_volts, target, FIT_REACH)
        kvco = float(lockfit.gain(coefficients, cal.lock_volts, vlock))
        delay = divider_delay(folder, corner, cal.setting.band, vlock, log)
        log.write(f"fit: lock at {vlock * 1e3:.3f} mV, gain {kvco / 1e9:.4f} GHz/V, worst residual "
                  f"{np.abs(residual).max() / 1e6:.3f} MHz, divider delay {delay * 1e12:.2f} ps\n")

        oscillator = lockfit.oscillator_lines(coefficients, cal.lock_volts, N, delay, pacer_step, corner.vdd)
        subcircuit = lockfit.core_subcircuit((spicelib.ROOT / "spice" / "pll_core.sp").read_text(), oscillator)
        ic = snapshot(folder, corner, cal, subcircuit, vlock, delay, max_step, scale, log)

        # the step: the reference edge at SNAPSHOT_LEAD, the divided edge STEP after it
        first = loopsetup.SNAPSHOT_LEAD
        ic |= {"xcore.vctrl": vlock, "xcore.xfilter.zero": vlock, "xcore.xpump.out": vlock,
               "xcore.phase": lockfit.phase_for_error(STEP, first, delay, N)}
        stop = first + CYCLES * loopsetup.REF_PERIOD + loopsetup.REF_PERIOD / 4
        deck = lockfit.deck(cal.setting, subcircuit, first - loopsetup.REF_EDGE / 2, stop, max_step, ic,
                            "v(ref) v(div) v(xcore.vctrl) v(xcore.phase)", scale=scale)
        spicelib.run(folder, "loop", deck, corner, stop_time=stop)
        data = spicelib.read_raw(folder / "loop.raw")
        half = corner.vdd / 2
        reference = measure.crossings(data["time"], data["v(ref)"], half)
        divided = measure.crossings(data["time"], data["v(div)"], half)
        errors, slips = measure.pair_edges(reference, divided, loopsetup.REF_PERIOD)
        if errors.size < CYCLES:
            raise spicelib.SimulationError(f"{errors.size} detector errors in a run of {CYCLES} reference cycles")
        errors = errors[:CYCLES]
        lowest, highest = data["v(xcore.vctrl)"].min(), data["v(xcore.vctrl)"].max()
        log.write(f"run: {data['time'].size} time points, Vctrl from {lowest * 1e3:.2f} to {highest * 1e3:.2f} mV\n")
        if lowest < volts.min() or highest > volts.max():
            raise spicelib.SimulationError(f"Vctrl ran from {lowest * 1e3:.1f} to {highest * 1e3:.1f} mV, outside the "
                                           f"fitted {volts.min() * 1e3:.1f} to {volts.max() * 1e3:.1f} mV")
        np.savetxt(folder / "errors.csv", np.column_stack([reference[:errors.size], errors]), delimiter=",",
                   header="reference_edge_s,detector_error_s", comments="")

        spicelib.figure("initial_error_ps", errors[0] * 1e12)
        loopsetup.check_initial_error(errors[0], STEP)
        wander, mean = measure.settled(errors)
        spicelib.figure("settled_wander_ps", wander * 1e12)
        spicelib.figure("static_error_ps", abs(mean) * 1e12)
        spicelib.figure("slips", slips)
        spicelib.figure("band", cal.setting.band)
        spicelib.figure("pump_code", cal.setting.code)
        spicelib.figure("kvco_ghz_per_v", kvco / 1e9)
        spicelib.figure("divider_delay_ps", delay * 1e12)
        spicelib.figure("time_points", data["time"].size)

        spicelib.last_figures("gain_ratio", lambda: compare(folder, corner, cal, vlock, kvco, errors, mean, log),
                              "the model comparison")


if __name__ == "__main__":
    spicelib.main_guard(main)
