"""Buffer bench: forwarded-clock duty through the duty adjuster at its centre code, comparator offset, the detector and pump's static phase offset and reset pulse, and pump up/down currents over 30 mismatch seeds."""

import numpy as np

import blocks
import loopsetup
import measure
import mismatch
import spicelib

# duty: 7.5 GHz trapezoid with edges of 35 % of the period, as the ring nodes show, through the source
# resistance of a ring stage, into the duty adjuster at its centre code and the buffer
PERIOD = 1 / 7.5e9
EDGE_SHARE = 0.35
SOURCE_RESISTANCE = 1e3
# Every wave is measured from its own second rising edge. The first output cycle after the operating point
# is up to 0.28 % off at ss with doubled wires, where the first edge comes 1.02 periods in, and the second is
# within 0.002 % of the later ones. Four cycles leave two whole periods at tt and one at ss with doubled wires.
DUTY_CYCLES = 4
# 100 steps a cycle rather than the usual 50, because the buffer's 15 ps edges need them. Against 200 steps,
# 50 moved a seed's duty by up to 0.08 % at tt and 100 by 0.02 %, while duty_high with doubled wires has
# 0.18 % of margin at ss.
DUTY_STEPS = 100
DUTY_CODE = 64

# comparator: the preamplifier's input offset, from a sweep of inp against inn with the clock high (latch in
# reset), where its two outputs cross
TAP_RESISTANCE = 4.2e3
PREAMPLIFIER = ("Nptail", "Nprep", "Npren", "Nloadn", "Nloadp", "Ncrossn", "Ncrossp")
SWEEP_SPAN = 45e-3
SWEEP_STEP = 1e-3
TAPS = {"above": 0.7, "below": 0.3}

# pump: spread and static offset at code 8 and mid-window, up and down at three codes and three Vctrl levels
# (shares of vdd). Every pump keeps its devices whole at the mean offset of their units (mismatch.averaged):
# the split pump took 17.6 s of CPU a seed for the nine points at tt against 0.9 s, and up less down moved by
# at most 0.44 % between the two over 30 seeds (code 8, mid-window).
PUMP_CODE = 8
UPDOWN_CODES = (4, 8, 15)
UPDOWN_SHARES = (0.3, 0.5, 0.7)


def duty_deck(corner, netlist):
    lines = ["vsupply vdd 0 {vdd}", "vbuffer vdd_buffer 0 {vdd}",
             f"vclock source 0 pulse(0 {{vdd}} 0 {EDGE_SHARE * PERIOD:.6e} {EDGE_SHARE * PERIOD:.6e} "
             f"{(0.5 - EDGE_SHARE) * PERIOD:.6e} {PERIOD:.6e})",
             *blocks.level_sources({f"c{k}": (DUTY_CODE >> k) & 1 for k in range(7)})]
    code = " ".join(f"c{k}" for k in range(7))
    for seed in mismatch.SEEDS:
        # the adjuster's devices keep their mean unit offset, since split it would be 360 instances a seed
        lines += [mismatch.averaged(netlist, "dcc_adjust", seed, f"dcc_adjust_seed{seed}"),
                  mismatch.split(netlist, "clock_buffer", seed, f"clock_buffer_seed{seed}"),
                  f"rsource{seed} source in{seed} {SOURCE_RESISTANCE:g}",
                  f"xadjust{seed} in{seed} adjusted{seed} {code} vdd_buffer 0 dcc_adjust_seed{seed}",
                  f"xbuffer{seed} adjusted{seed} out{seed} vdd_buffer 0 clock_buffer_seed{seed}",
                  f"cload{seed} out{seed} 0 {loopsetup.LOAD:g}"]
    step = PERIOD / DUTY_STEPS
    saved = " ".join(["v(in1)", *(f"v(out{seed})" for seed in mismatch.SEEDS)])
    # the adjuster's switched-off fingers leave nodes that only leakage holds, and the operating point of all
    # seeds together fails without a shunt to ground on every node
    lines += [".options method=trap rshunt=1e9", f".tran {step:.4e} {DUTY_CYCLES * PERIOD:.6e} 0 {step:.4e}",
              ".control", "run", f"write {{raw}} {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), DUTY_CYCLES * PERIOD


def settled_duty(time, wave, level):
    """Duty in percent over the whole periods from the wave's second rising edge on, so that its first cycle
    out of the operating point is left out wherever it falls."""
    rises = measure.crossings(time, wave, level, "rise")
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising edges, too few for a whole period after the first cycle")
    return measure.duty_pct(time, wave, level, rises[1])


def duties(folder, corner, netlist, log):
    deck, stop = duty_deck(corner, netlist)
    spicelib.run(folder, "duty", deck, corner, stop_time=stop, title="buffer duty over the seeds")
    data = spicelib.read_raw(folder / "duty.raw")
    source = settled_duty(data["time"], data["v(in1)"], corner.vdd / 2)
    log.write(f"input duty {source:.2f} %\n")
    values = [settled_duty(data["time"], data[f"v(out{seed})"], corner.vdd / 2) for seed in mismatch.SEEDS]
    for seed, value in zip(mismatch.SEEDS, values):
        log.write(f"seed {seed:2d}: duty {value:.2f} %\n")
    return source, values


# Detector and pump at zero phase error and either side of it: every seed's detector drives its own pump at
# PUMP_CODE into Vctrl held at mid-window, one deck a seed, one reference cycle at each phase error. A positive
# error makes the divided edge late, so the reference leads and the pump charges Vctrl. The zero-charge error
# is the static phase offset, and the zero-error cycle gives the reset pulse. Every latch starts idle from an
# .ic on its output, and the pump from its operating point, as in lock between pulses (a warm cycle ahead of
# them moved the charge by 0.1 aC at tt).
OFFSET_ERRORS = np.array([-10e-12, 0.0, 10e-12])
OFFSET_START = 1e-9
# between the paced windows the pump is off and its current a smooth tail of a few nA
OFFSET_MAX_STEP = 50e-12
TAGS = ("nominal", *(f"seed{seed}" for seed in mismatch.SEEDS))

# The kit's devices report no truncation error, so the solver takes the largest step it is allowed. A dummy
# source with a corner every PACE_STEP near each reference edge forces fine steps where the detector and pump
# switch, and OFFSET_MAX_STEP holds between them. After each corner ngspice restarts at a tenth of the step
# and doubles it, so corners every 2 ps still give steps of 0.1 to 0.8 ps. Over the 31 detectors at tt, ss
# and ff the zero-charge error moved by at most 0.03 ps and the reset pulse by 0.01 ps from corners every
# 1 ps, and for two seeds at tt both stayed within 0.03 ps of a run at a fixed 1 ps step. Corners every 3 or
# 4 ps moved the zero-charge error by 0.04 ps, and corners every 2 ps with none at the falling edges stopped
# on a time step too small at a falling edge.
PACE_STEP = 2e-12
PACE_RISE = (10e-12, 130e-12)
PACE_FALL = (10e-12, 50e-12)
# The falling edges carry no charge, since up and dn are both low by then, and want corners only to keep the
# solver going. Corners every 4 ps there left three detectors' zero-charge error and reset pulse at tt the
# same to 0.0001 ps, and every seed's at ss the same to 0.01 ps.
PACE_FALL_STEP = 4e-12


def pace_source(windows, step=PACE_STEP):
    """PWL of a dummy source with a corner every step inside each (start, stop) window, or every window's own
    step where it names one as a third item."""
    points = [(0.0, 0.0)]
    for start, stop, *own in windows:
        step_here = own[0] if own else step
        times = start + step_here * np.arange(int(round((stop - start) / step_here)) + 1)
        points += [(time, 1e-3 * (k % 2)) for k, time in enumerate(times)]
    return "pwl(" + " ".join(f"{time:.9e} {value:g}" for time, value in points) + ")"


def offset_deck(corner, netlist, tag):
    """The tag's detector and pump (nominal, or seedN) and the run's stop time. The pump keeps every device
    whole at the mean offset of its units, as in the pump deck, because units in parallel carry the current
    of one device at their mean offset to first order."""
    period = loopsetup.REF_PERIOD
    stop = OFFSET_START + len(OFFSET_ERRORS) * period
    rises = OFFSET_START + period * np.arange(len(OFFSET_ERRORS))
    windows = [(edge - PACE_RISE[0], edge + PACE_RISE[1], PACE_STEP) for edge in rises]
    windows += [(edge + period / 2 - PACE_FALL[0], edge + period / 2 + PACE_FALL[1], PACE_FALL_STEP)
                for edge in rises]
    bits = {f"d{k}": bit for k, bit in enumerate(blocks.code_bits(PUMP_CODE))}
    lines = ["vsupply vdd 0 {vdd}", blocks.LADDER, f"vhold held 0 {0.5 * corner.vdd:.6g}",
             f"vref_clock s_ref 0 {blocks.edge_train(OFFSET_START, np.zeros(len(OFFSET_ERRORS)), period, corner.vdd)}",
             f"vdiv_clock s_div 0 {blocks.edge_train(OFFSET_START, OFFSET_ERRORS, period, corner.vdd)}",
             f"vpace pace 0 {pace_source(sorted(windows))}", "rpace pace 0 1k",
             *blocks.level_sources(bits | {"cp_en": 1})]
    detector, pump = "pfd", "charge_pump"
    if tag != "nominal":
        seed = int(tag.removeprefix("seed"))
        detector, pump = f"pfd_{tag}", f"charge_pump_{tag}"
        lines += [mismatch.split_tree(netlist, "pfd", seed, detector), mismatch.averaged(netlist, "charge_pump", seed, pump)]
    lines += [f"rref s_ref ref {loopsetup.REF_IMPEDANCE}", f"rdiv s_div div {loopsetup.REF_IMPEDANCE}",
              f"xpfd ref div up upb dn dnb vdd 0 {detector}",
              f"xpump up upb dn dnb d0 d1 d2 d3 cp_en vref out vdd 0 {pump}", "vprobe out held 0",
              f".ic v(xpfd.qrb)={corner.vdd:g} v(xpfd.qdb)={corner.vdd:g}",
              ".options method=trap rshunt=1e12", f".tran {PACE_STEP:g} {stop:.6e} 0 {OFFSET_MAX_STEP:g}",
              ".control", "run", "write {raw} v(ref) v(div) v(up) v(dn) i(vprobe)",
              'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def zero_charge_error(errors, charges):
    """Phase error at which the charge a cycle crosses zero, by linear interpolation between the two errors
    that bracket it, and whether it lies within the errors run. A crossing outside them comes from the two
    nearest errors, so it lies beyond the end one. The charge must rise with the error at every step."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise measure.MeasureError("the phase errors and charges differ in shape or are fewer than two")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a phase error or a charge is not a number")
    if np.any(np.diff(errors) <= 0):
        raise measure.MeasureError("the phase errors are not in rising order")
    if np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("the charge does not rise with the phase error, so up and down are swapped "
                                   "or the pump does not follow the detector")
    # the first error whose charge is not negative closes the bracket
    pair = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, errors.size - 2))
    low, high = errors[pair], errors[pair + 1]
    slope = (charges[pair + 1] - charges[pair]) / (high - low)
    found = low - charges[pair] / slope
    return float(found), bool(errors[0] <= found <= errors[-1])


def largest_offset(offsets):
    """(seed, signed offset) of the seed whose zero-charge error is largest in magnitude."""
    if not offsets:
        raise measure.MeasureError("no static offsets over the seeds")
    values = np.array(list(offsets.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a static offset is missing or not a number")
    seed = list(offsets)[int(np.argmax(np.abs(values)))]
    return seed, float(offsets[seed])


def detector_cycles(folder, corner, netlist, tag, log):
    """(zero-charge error, reset pulse at zero error) of the tag's detector and pump."""
    name = f"offset_{tag}"
    deck, stop = offset_deck(corner, netlist, tag)
    spicelib.run(folder, name, deck, corner, stop_time=stop, title=f"detector and pump at three phase errors, {tag}")
    data = spicelib.read_raw(folder / f"{name}.raw")
    for vector in ("v(ref)", "v(div)", "v(up)", "v(dn)", "i(vprobe)"):
        if vector not in data:
            raise spicelib.SimulationError(f"{tag}: the offset run saved no {vector}")
    time = data["time"]
    edges = measure.crossings(time, data["v(ref)"], corner.vdd / 2)
    divided = measure.crossings(time, data["v(div)"], corner.vdd / 2)
    if edges.size != OFFSET_ERRORS.size or divided.size != OFFSET_ERRORS.size:
        raise spicelib.SimulationError(f"{tag}: {edges.size} reference and {divided.size} divided edges, "
                                       f"{OFFSET_ERRORS.size} expected")
    if np.max(np.abs(divided - edges - OFFSET_ERRORS)) > 0.2e-12:
        raise spicelib.SimulationError(f"{tag}: the detector's inputs are not at the intended phase errors")
    charges = blocks.cycle_charges(time, data["i(vprobe)"], edges)
    offset, inside = zero_charge_error(OFFSET_ERRORS, charges)

    centre = int(np.argmin(np.abs(OFFSET_ERRORS)))
    if OFFSET_ERRORS[centre] != 0:
        raise measure.MeasureError("the phase errors hold no zero-error cycle for the reset pulse")
    span = (time >= edges[centre] - loopsetup.REF_PERIOD / 4) & (time <= edges[centre] + loopsetup.REF_PERIOD / 4)
    pulse = overlap(time[span], data["v(up)"][span], data["v(dn)"][span], corner.vdd / 2,
                    edges[centre] - loopsetup.REF_PERIOD / 8)
    log.write(f"{tag}: charge " + ", ".join(f"{error * 1e12:+.0f} ps {charge * 1e15:+.4f} fC"
                                             for error, charge in zip(OFFSET_ERRORS, charges)) +
              f"; zero charge at {offset * 1e12:+.2f} ps{'' if inside else ' (outside the errors run)'}; "
              f"reset pulse {pulse * 1e12:.2f} ps\n")
    return offset, pulse


def detector_runs(folder, corner, netlist, log, tags=TAGS):
    """{tag: (zero-charge error, reset pulse)} of the nominal detector and pump and of every seed's."""
    return {tag: detector_cycles(folder, corner, netlist, tag, log) for tag in tags}


def overlap(time, up, dn, level, start):
    """Time that up and dn are both above level after start: the reset pulse. Each must be low at start, and
    rise and fall once after it."""
    edges = {}
    for name, wave in (("up", up), ("dn", dn)):
        times, wave = measure._checked(time, wave)
        if not times[0] <= start < times[-1]:
            raise measure.MeasureError(f"{start * 1e9:.3f} ns is outside the run")
        if np.interp(start, times, wave) > level:
            raise measure.MeasureError(f"{name} is high at {start * 1e9:.3f} ns, so its pulse started earlier")
        rises = measure.crossings(times, wave, level, "rise")
        falls = measure.crossings(times, wave, level, "fall")
        rises, falls = rises[rises > start], falls[falls > start]
        if rises.size != 1 or falls.size != 1:
            raise measure.MeasureError(f"{name} rises {rises.size} and falls {falls.size} times after "
                                       f"{start * 1e9:.3f} ns, not once each")
        edges[name] = (rises[0], falls[0])
    width = min(edges["up"][1], edges["dn"][1]) - max(edges["up"][0], edges["dn"][0])
    if width <= 0:
        raise measure.MeasureError("up and dn are never high together")
    return width


def pulse_extremes(widths):
    """(shortest, its seed, longest, its seed) of {seed: pulse}."""
    if not widths:
        raise measure.MeasureError("no reset pulses over the seeds")
    values = np.array(list(widths.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a reset pulse is missing or not a number")
    seeds = list(widths)
    return values.min(), seeds[int(values.argmin())], values.max(), seeds[int(values.argmax())]


def preamplifier(text):
    """The comparator's subcircuit with only its preamplifier's transistors. The latch's gates draw no current,
    so the preamplifier's operating point is the same without it, and the latch's two stable states no longer
    leave the solver to search between them."""
    kept = [line for line in text.splitlines()
            if not line.startswith("N") or line.startswith(PREAMPLIFIER)]
    if sum(line.startswith(PREAMPLIFIER) for line in kept) < len(PREAMPLIFIER):
        raise measure.MeasureError("the comparator has lost its preamplifier devices")
    return "\n".join(kept)


def comparator_deck(corner, netlist):
    lines = ["vsupply vdd 0 {vdd}", "vclock clk 0 {vdd}", "vdifference difference 0 0"]
    for side, share in TAPS.items():
        lines += [f"vtap_{side} tap_{side} 0 {share * corner.vdd:.6g}",
                  f"binp_{side} inp_source_{side} 0 v=v(tap_{side})+v(difference)"]
    for seed in mismatch.SEEDS:
        for side in TAPS:
            tag = f"{side}{seed}"
            lines += [preamplifier(mismatch.split(netlist, "comparator", seed, f"comparator_{tag}", instance=side)),
                      f"rinp_{tag} inp_source_{side} inp_{tag} {TAP_RESISTANCE:g}",
                      f"rinn_{tag} tap_{side} inn_{tag} {TAP_RESISTANCE:g}",
                      f"xcomparator_{tag} clk vdd inp_{tag} inn_{tag} out_{tag} vdd 0 comparator_{tag}"]
    saved = " ".join(f"v(xcomparator_{side}{seed}.ampp) v(xcomparator_{side}{seed}.ampn)"
                     for seed in mismatch.SEEDS for side in TAPS)
    lines += [".options rshunt=1e12", ".control",
              f"dc vdifference {-SWEEP_SPAN:.4g} {SWEEP_SPAN:.4g} {SWEEP_STEP:.4g}",
              f"write {{raw}} v(difference) {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def balance_point(difference, plus, minus):
    """Input difference at which the preamplifier's outputs cross: its input offset. The output that the
    input pair on inp pulls down (ampn) must fall below the other as inp rises, exactly once."""
    difference, plus = measure._checked(difference, plus)
    difference, minus = measure._checked(difference, minus)
    gap = plus - minus
    crossings = measure.crossings(difference, gap, 0.0, "rise")
    if crossings.size != 1 or measure.crossings(difference, gap, 0.0, "fall").size:
        raise measure.MeasureError(f"the preamplifier's outputs cross {crossings.size} times rising in the sweep")
    return float(crossings[0])


def comparator_offsets(folder, corner, netlist, log):
    spicelib.run(folder, "comparator", comparator_deck(corner, netlist), corner, title="comparator offset over the seeds")
    data = spicelib.read_raw(folder / "comparator.raw")
    sweep = data.get("v(difference)")
    if sweep is None:
        raise spicelib.SimulationError("the comparator sweep saved no input difference")
    found = {side: [balance_point(sweep, data[f"v(xcomparator_{side}{seed}.ampp)"],
                                  data[f"v(xcomparator_{side}{seed}.ampn)"]) for seed in mismatch.SEEDS]
             for side in TAPS}
    for k, seed in enumerate(mismatch.SEEDS):
        log.write(f"seed {seed:2d}: preamplifier offset " +
                  ", ".join(f"{side} {found[side][k] * 1e3:+.2f} mV" for side in TAPS) + "\n")
    return found


def pump_points(corner):
    """(code, Vctrl) of every point at which up and down are judged, in the order of the pump deck's select."""
    return [(code, share * corner.vdd) for code in UPDOWN_CODES for share in UPDOWN_SHARES]


def select_source(name, node, values):
    """A source on node that takes values[k] while the swept select sits at k, stepping halfway between."""
    points = []
    for k, value in enumerate(values):
        points += [f"{k - 0.4:g},{value:.6g}", f"{k + 0.4:g},{value:.6g}"]
    return f"b{name} {node} 0 v=pwl(v(select),{','.join(points)})"


def pump_deck(corner, netlist, seed):
    """The seed's pump into a held Vctrl. The outer sweep (select) steps through the codes and Vctrl levels of
    pump_points, and the inner one steers the pump from down alone (steer low) to up alone (steer high)."""
    points = pump_points(corner)
    lines = ["vsupply vdd 0 {vdd}", blocks.LADDER, *blocks.level_sources({"high": 1}),
             "vsteer steer 0 0", "esteer_up s_up 0 steer 0 1", "esteer_upb s_upb 0 vdd steer 1",
             f"rup s_up up {loopsetup.LOGIC_IMPEDANCE:g}", f"rupb s_upb upb {loopsetup.LOGIC_IMPEDANCE:g}",
             "vselect select 0 0", select_source("hold", "held", [vctrl for _, vctrl in points])]
    for k in range(4):
        levels = [corner.vdd * blocks.code_bits(code)[k] for code, _ in points]
        lines += [select_source(f"d{k}", f"s_d{k}", levels), f"rd{k} s_d{k} d{k} {loopsetup.LOGIC_IMPEDANCE:g}"]
    lines += [mismatch.averaged(netlist, "charge_pump", seed, f"charge_pump_seed{seed}"),
              f"xpump up upb upb up d0 d1 d2 d3 high vref out vdd 0 charge_pump_seed{seed}",
              "vprobe out held 0",
              ".options rshunt=1e12", ".control",
              f"dc vsteer 0 {corner.vdd:.6g} {corner.vdd:.6g} vselect 0 {len(points) - 1} 1",
              "write {raw} v(steer) v(held) v(d0) v(d1) v(d2) v(d3) i(vprobe)", 'echo "ninebandclock run complete"',
              ".endc"]
    return "\n".join(lines)


def sweep_currents(data, corner):
    """{(code, Vctrl): (up, down)} from the pump deck's vectors. Each sweep point is told by its own steering,
    Vctrl and bits, and every point of pump_points must appear once steered each way."""
    names = ("v(steer)", "v(held)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "i(vprobe)")
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"the pump sweep saved no {', '.join(missing)}")
    vectors = [np.asarray(data[name], dtype=float) for name in names]
    if len({vector.shape for vector in vectors}) != 1 or not all(np.all(np.isfinite(v)) for v in vectors):
        raise measure.MeasureError("the pump sweep's vectors are garbled")
    steer, held, *bits, probe = vectors
    found = {}
    for k in range(steer.size):
        code = sum(int(bits[bit][k] > corner.vdd / 2) << bit for bit in range(4))
        direction = "up" if steer[k] > corner.vdd / 2 else "down"
        key = (code, round(float(held[k]), 4), direction)
        if key in found:
            raise measure.MeasureError(f"the pump sweep holds code {code} at {held[k] * 1e3:.0f} mV twice")
        # the probe's current flows from the pump into Vctrl, so the down current reads negative
        found[key] = probe[k] if direction == "up" else -probe[k]
    currents = {}
    for code, vctrl in pump_points(corner):
        pair = tuple(found.pop((code, round(vctrl, 4), direction), None) for direction in ("up", "down"))
        if None in pair:
            raise measure.MeasureError(f"the pump sweep misses code {code} at {vctrl * 1e3:.0f} mV")
        currents[(code, vctrl)] = pair
    if found:
        raise measure.MeasureError(f"the pump sweep holds {len(found)} points that were not asked for")
    return currents


def pump_currents(folder, corner, netlist, log, seeds=mismatch.SEEDS):
    """{(seed, code, Vctrl): (up, down)} at every point of pump_points."""
    currents = {}
    for seed in seeds:
        name = f"pump{seed}"
        spicelib.run(folder, name, pump_deck(corner, netlist, seed), corner, title=f"pump up and down, seed {seed}")
        for (code, vctrl), (up, down) in sweep_currents(spicelib.read_raw(folder / f"{name}.raw"), corner).items():
            if not (up > 0 and down > 0):
                raise spicelib.SimulationError(f"seed {seed}, code {code}, {vctrl * 1e3:.0f} mV: up {up:.3g} A and "
                                               f"down {down:.3g} A, not both flowing")
            currents[(seed, code, vctrl)] = (up, down)
            log.write(f"seed {seed:2d}, code {code:2d}, Vctrl {vctrl * 1e3:.0f} mV: pump up {up * 1e6:.3f} uA, "
                      f"down {down * 1e6:.3f} uA, mismatch {mismatch_pct(up, down):+.2f} %\n")
    return currents


def mismatch_pct(up, down):
    """Up less down over their mean, in percent."""
    return 200 * (up - down) / (up + down)


def checked_currents(currents):
    """The seeds' (up, down) pairs as an array, refused if empty, garbled or not all flowing."""
    if not currents:
        raise measure.MeasureError("no pump currents over the seeds")
    try:
        pairs = np.asarray(list(currents.values()), dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"the pump currents are garbled: {error}") from None
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
        raise measure.MeasureError("a pump current is missing or not a number")
    if np.any(pairs <= 0):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return pairs


def worst_mismatch(currents):
    """(seed, up less down in percent) of the seed whose pump currents differ most, either way."""
    checked_currents(currents)
    shares = {seed: mismatch_pct(*pair) for seed, pair in currents.items()}
    seed = max(shares, key=lambda key: abs(shares[key]))
    return seed, shares[seed]


def spread_pct(currents):
    """Three sigma (sample) of the mean of up and down over the seeds, over their mean, in percent."""
    pairs = checked_currents(currents)
    if len(pairs) < 2:
        raise measure.MeasureError("a spread needs two or more seeds")
    means = pairs.mean(axis=1)
    return 300 * np.std(means, ddof=1) / np.mean(means)


def offset_figures(offsets):
    """Worst, sigma, and mean plus 3 sigma of the comparators' offsets, all in mV."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("the comparator offsets are missing or garbled")
    sigma = np.std(offsets)
    return 1e3 * np.max(np.abs(offsets)), 1e3 * sigma, 1e3 * (abs(np.mean(offsets)) + 3 * sigma)


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("buffer")
    netlist = spicelib.netlist_text()
    with open(folder / "buffer.txt", "w") as log:
        source, values = duties(folder, corner, netlist, log)
        low, low_at, high, high_at = measure.extremes(values)
        detectors = detector_runs(folder, corner, netlist, log)
        offsets = comparator_offsets(folder, corner, netlist, log)
        currents = pump_currents(folder, corner, netlist, log)

    spicelib.figure("input_duty_pct", source)
    spicelib.figure("duty_min_pct", low)
    spicelib.figure("duty_max_pct", high)
    spicelib.figure("duty_min_seed", mismatch.SEEDS[low_at])
    spicelib.figure("duty_max_seed", mismatch.SEEDS[high_at])
    shortest, shortest_seed, longest, longest_seed = pulse_extremes(
        {seed: detectors[f"seed{seed}"][1] for seed in mismatch.SEEDS})
    spicelib.figure("reset_pulse_nominal_ps", 1e12 * detectors["nominal"][1])
    spicelib.figure("reset_pulse_min_ps", 1e12 * shortest)
    spicelib.figure("reset_pulse_max_ps", 1e12 * longest)
    spicelib.figure("reset_pulse_min_seed", shortest_seed)
    spicelib.figure("reset_pulse_max_seed", longest_seed)
    seed, offset = largest_offset({seed: detectors[f"seed{seed}"][0] for seed in mismatch.SEEDS})
    spicelib.figure("static_offset_max_ps", 1e12 * abs(offset))
    spicelib.figure("static_offset_signed_ps", 1e12 * offset)
    spicelib.figure("static_offset_seed", seed)
    spicelib.figure("static_offset_nominal_ps", 1e12 * detectors["nominal"][0])
    worst, sigma, spread = offset_figures(np.concatenate([np.asarray(side) for side in offsets.values()]))
    spicelib.figure("comparator_offset_worst_mv", worst)
    spicelib.figure("comparator_offset_sigma_mv", sigma)
    spicelib.figure("comparator_offset_3sigma_mv", spread)
    centre = {seed: currents[(seed, PUMP_CODE, 0.5 * corner.vdd)] for seed in mismatch.SEEDS}
    spicelib.figure("pump_spread_3sigma_pct", spread_pct(centre))
    spicelib.figure("pump_mean_ua", 1e6 * np.mean(checked_currents(centre)))
    (seed, code, vctrl), share = worst_mismatch(currents)
    spicelib.figure("pump_updown_max_pct", abs(share))
    spicelib.figure("pump_updown_seed", seed)
    spicelib.figure("pump_updown_code", code)
    spicelib.figure("pump_updown_vctrl_mv", 1e3 * vctrl)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
