"""Buffer bench: forwarded-clock duty through the duty adjuster at its centre code, comparator offset and pump up/down currents over 30 mismatch seeds."""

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
DUTY_CYCLES = 6
DUTY_SKIP = 2
DUTY_STEPS = 200
DUTY_CODE = 64

# comparator: the preamplifier's input offset, from a sweep of inp against inn with the clock high (latch in
# reset), where its two outputs cross
TAP_RESISTANCE = 4.2e3
PREAMPLIFIER = ("Nptail", "Nprep", "Npren", "Nloadn", "Nloadp", "Ncrossn", "Ncrossp")
SWEEP_SPAN = 45e-3
SWEEP_STEP = 1e-3
TAPS = {"above": 0.7, "below": 0.3}

# pump: code 8 at mid-window. One seed a deck, because a deck of all 30 split pumps had not found its
# operating point after 12 CPU-minutes, while a deck of one takes about 4 s.
PUMP_CODE = 8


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


def duties(folder, corner, netlist, log):
    deck, stop = duty_deck(corner, netlist)
    spicelib.run(folder, "duty", deck, corner, stop_time=stop, title="buffer duty over the seeds")
    data = spicelib.read_raw(folder / "duty.raw")
    start = DUTY_SKIP * PERIOD
    source = measure.duty_pct(data["time"], data["v(in1)"], corner.vdd / 2, start)
    log.write(f"input duty {source:.2f} %\n")
    values = [measure.duty_pct(data["time"], data[f"v(out{seed})"], corner.vdd / 2, start) for seed in mismatch.SEEDS]
    for seed, value in zip(mismatch.SEEDS, values):
        log.write(f"seed {seed:2d}: duty {value:.2f} %\n")
    return source, values


# Detector reset pulse at zero phase error: one rising edge of ref and div together through the reference's
# source impedance, every detector driving a pump at PUMP_CODE into Vctrl held at mid-window. Every latch
# starts idle from an .ic on its output, since the operating point may as well leave one waiting with its
# output on, and the pumps start from their operating point, as in lock between pulses.
PULSE_START = 0.1e-9
PULSE_TAIL = 0.25e-9
PULSE_STEP = 1e-12
PULSE_TAGS = ("nominal", *(f"seed{seed}" for seed in mismatch.SEEDS))


def pulse_deck(corner, netlist):
    edge = blocks.edge_train(PULSE_START, np.zeros(1), loopsetup.REF_PERIOD, corner.vdd)
    stop = PULSE_START + PULSE_TAIL
    bits = {f"d{k}": bit for k, bit in enumerate(blocks.code_bits(PUMP_CODE))}
    lines = ["vsupply vdd 0 {vdd}", blocks.LADDER, f"vhold held 0 {0.5 * corner.vdd:.6g}",
             f"vref_clock s_ref 0 {edge}", f"vdiv_clock s_div 0 {edge}",
             *blocks.level_sources(bits | {"cp_en": 1})]
    for tag in PULSE_TAGS:
        detector = "pfd"
        if tag != "nominal":
            detector = f"pfd_{tag}"
            lines.append(mismatch.split_tree(netlist, "pfd", int(tag[4:]), detector))
        lines += [f"rref_{tag} s_ref ref_{tag} {loopsetup.REF_IMPEDANCE}",
                  f"rdiv_{tag} s_div div_{tag} {loopsetup.REF_IMPEDANCE}",
                  f"xpfd_{tag} ref_{tag} div_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd 0 {detector}",
                  f"xpump_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} d0 d1 d2 d3 cp_en vref held vdd 0 charge_pump",
                  f".ic v(xpfd_{tag}.qrb)={corner.vdd:g} v(xpfd_{tag}.qdb)={corner.vdd:g}"]
    saved = " ".join(f"v(up_{tag}) v(dn_{tag})" for tag in PULSE_TAGS)
    lines += [".options method=trap rshunt=1e12", f".tran {PULSE_STEP:g} {stop:.6e} 0 {PULSE_STEP:g}",
              ".control", "run", f"write {{raw}} {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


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


def reset_pulses(folder, corner, netlist, log):
    """{tag: reset pulse in seconds} of the nominal detector and of every seed's."""
    deck, stop = pulse_deck(corner, netlist)
    spicelib.run(folder, "pulse", deck, corner, stop_time=stop, title="detector reset pulse over the seeds")
    data = spicelib.read_raw(folder / "pulse.raw")
    start = PULSE_START / 2
    widths = {}
    for tag in PULSE_TAGS:
        up, dn = data.get(f"v(up_{tag})"), data.get(f"v(dn_{tag})")
        if up is None or dn is None:
            raise spicelib.SimulationError(f"the pulse run saved no up or dn of {tag}")
        widths[tag] = overlap(data["time"], up, dn, corner.vdd / 2, start)
        log.write(f"{tag}: reset pulse {widths[tag] * 1e12:.2f} ps\n")
    return widths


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


def pump_deck(corner, netlist, seed):
    """The seed's pump into Vctrl held mid-window. A two-point sweep of the steering steps it from down
    alone (point 0) to up alone (point 1)."""
    bits = " ".join("high" if bit else "low" for bit in blocks.code_bits(PUMP_CODE))
    lines = ["vsupply vdd 0 {vdd}", blocks.LADDER, *blocks.level_sources({"high": 1, "low": 0}),
             "vsteer steer 0 0", "esteer_up s_up 0 steer 0 1", "esteer_upb s_upb 0 vdd steer 1",
             f"rup s_up up {loopsetup.LOGIC_IMPEDANCE:g}", f"rupb s_upb upb {loopsetup.LOGIC_IMPEDANCE:g}",
             f"vhold held 0 {0.5 * corner.vdd:.6g}",
             mismatch.split(netlist, "charge_pump", seed, f"charge_pump_seed{seed}"),
             f"xpump up upb upb up {bits} high vref out vdd 0 charge_pump_seed{seed}",
             "vprobe out held 0",
             ".options rshunt=1e12", ".control", f"dc vsteer 0 {corner.vdd:.6g} {corner.vdd:.6g}",
             "write {raw} i(vprobe)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def pump_currents(folder, corner, netlist, log, seeds=mismatch.SEEDS):
    """{seed: (up, down)} at code 8, mid-window."""
    currents = {}
    for seed in seeds:
        name = f"pump{seed}"
        spicelib.run(folder, name, pump_deck(corner, netlist, seed), corner, title=f"pump up and down, seed {seed}")
        probe = spicelib.read_raw(folder / f"{name}.raw").get("i(vprobe)")
        if probe is None or len(probe) != 2:
            raise spicelib.SimulationError(f"seed {seed}: the pump deck saved no current at both steering points")
        # the probe's current flows from the pump into Vctrl, so the down current reads negative
        down, up = -float(probe[0]), float(probe[1])
        if not (up > 0 and down > 0):
            raise spicelib.SimulationError(f"seed {seed}: up {up:.3g} A and down {down:.3g} A, not both flowing")
        currents[seed] = (up, down)
        log.write(f"seed {seed:2d}: pump up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, "
                  f"mismatch {mismatch_pct(up, down):+.2f} %\n")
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
        pulses = reset_pulses(folder, corner, netlist, log)
        offsets = comparator_offsets(folder, corner, netlist, log)
        currents = pump_currents(folder, corner, netlist, log)

    spicelib.figure("input_duty_pct", source)
    spicelib.figure("duty_min_pct", low)
    spicelib.figure("duty_max_pct", high)
    spicelib.figure("duty_min_seed", mismatch.SEEDS[low_at])
    spicelib.figure("duty_max_seed", mismatch.SEEDS[high_at])
    shortest, shortest_seed, longest, longest_seed = pulse_extremes(
        {seed: pulses[f"seed{seed}"] for seed in mismatch.SEEDS})
    spicelib.figure("reset_pulse_nominal_ps", 1e12 * pulses["nominal"])
    spicelib.figure("reset_pulse_min_ps", 1e12 * shortest)
    spicelib.figure("reset_pulse_max_ps", 1e12 * longest)
    spicelib.figure("reset_pulse_min_seed", shortest_seed)
    spicelib.figure("reset_pulse_max_seed", longest_seed)
    worst, sigma, spread = offset_figures(np.concatenate([np.asarray(side) for side in offsets.values()]))
    spicelib.figure("comparator_offset_worst_mv", worst)
    spicelib.figure("comparator_offset_sigma_mv", sigma)
    spicelib.figure("comparator_offset_3sigma_mv", spread)
    seed, share = worst_mismatch(currents)
    spicelib.figure("pump_spread_3sigma_pct", spread_pct(currents))
    spicelib.figure("pump_mean_ua", 1e6 * np.mean(checked_currents(currents)))
    spicelib.figure("pump_updown_max_pct", abs(share))
    spicelib.figure("pump_updown_seed", seed)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
