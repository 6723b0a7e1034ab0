"""Buffer bench: forwarded-clock duty, comparator offset and pump up/down currents over 30 mismatch seeds."""

import numpy as np

import blocks
import loopsetup
import measure
import mismatch
import spicelib

# duty: 7.5 GHz trapezoid with edges of 35 % of the period, as the ring nodes show, through the source
# resistance of a ring stage
PERIOD = 1 / 7.5e9
EDGE_SHARE = 0.35
SOURCE_RESISTANCE = 1e3
DUTY_CYCLES = 6
DUTY_SKIP = 2
DUTY_STEPS = 200

# comparator: the preamplifier's input offset, from a sweep of inp against inn with the clock high (latch in
# reset), where its two outputs cross
TAP_RESISTANCE = 4.2e3
PREAMPLIFIER = ("Nptail", "Nprep", "Npren", "Nloadn", "Nloadp", "Ncrossn", "Ncrossp")
SWEEP_SPAN = 45e-3
SWEEP_STEP = 1e-3
TAPS = {"above": 0.7, "below": 0.3}

# pump: code 8 at mid-window
PUMP_CODE = 8


def duty_deck(corner, netlist):
    lines = ["vsupply vdd 0 {vdd}", "vbuffer vdd_buffer 0 {vdd}",
             f"vclock source 0 pulse(0 {{vdd}} 0 {EDGE_SHARE * PERIOD:.6e} {EDGE_SHARE * PERIOD:.6e} "
             f"{(0.5 - EDGE_SHARE) * PERIOD:.6e} {PERIOD:.6e})"]
    for seed in mismatch.SEEDS:
        lines += [mismatch.split(netlist, "clock_buffer", seed, f"clock_buffer_seed{seed}"),
                  f"rsource{seed} source in{seed} {SOURCE_RESISTANCE:g}",
                  f"xbuffer{seed} in{seed} out{seed} vdd_buffer 0 clock_buffer_seed{seed}",
                  f"cload{seed} out{seed} 0 {loopsetup.LOAD:g}"]
    step = PERIOD / DUTY_STEPS
    saved = " ".join(["v(in1)", *(f"v(out{seed})" for seed in mismatch.SEEDS)])
    lines += [".options method=trap", f".tran {step:.4e} {DUTY_CYCLES * PERIOD:.6e} 0 {step:.4e}",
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
                      f"xcomparator_{tag} clk inp_{tag} inn_{tag} out_{tag} vdd 0 comparator_{tag}"]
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


def pump_deck(corner, netlist):
    bits = " ".join("high" if bit else "low" for bit in blocks.code_bits(PUMP_CODE))
    lines = ["vsupply vdd 0 {vdd}", blocks.LADDER, *blocks.level_sources({"high": 1, "low": 0})]
    for seed in mismatch.SEEDS:
        lines.append(mismatch.split(netlist, "charge_pump", seed, f"charge_pump_seed{seed}"))
        for direction, steer in (("up", "high low low high"), ("down", "low high high low")):
            tag = f"{direction}{seed}"
            lines += [f"xpump_{tag} {steer} {bits} high vref out_{tag} vdd 0 charge_pump_seed{seed}",
                      f"vprobe_{tag} out_{tag} 0 {0.5 * corner.vdd:.6g}"]
    probes = " ".join(f"i(vprobe_{direction}{seed})" for seed in mismatch.SEEDS for direction in ("up", "down"))
    lines += [".options rshunt=1e12", ".control", "op", f"print {probes}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def pump_currents(folder, corner, netlist, log):
    text = spicelib.run(folder, "pump", pump_deck(corner, netlist), corner, title="pump up and down over the seeds")
    currents = {}
    for seed in mismatch.SEEDS:
        # a probe's current flows into its positive node, so the down current reads negative
        up = spicelib.printed(text, f"i(vprobe_up{seed})")
        down = -spicelib.printed(text, f"i(vprobe_down{seed})")
        if not (up > 0 and down > 0):
            raise spicelib.SimulationError(f"seed {seed}: up {up:.3g} A and down {down:.3g} A, not both flowing")
        currents[seed] = (up, down)
        log.write(f"seed {seed:2d}: pump up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, "
                  f"mismatch {mismatch_pct(up, down):+.2f} %\n")
    return currents


def mismatch_pct(up, down):
    """Up less down over their mean, in percent."""
    return 200 * (up - down) / (up + down)


def worst_mismatch(currents):
    """(seed, up less down in percent) of the seed whose pump currents differ most, either way."""
    if not currents:
        raise measure.MeasureError("no pump currents over the seeds")
    shares = {seed: mismatch_pct(*pair) for seed, pair in currents.items()}
    if not all(np.isfinite(list(shares.values()))):
        raise measure.MeasureError("a pump current is not a number")
    seed = max(shares, key=lambda key: abs(shares[key]))
    return seed, shares[seed]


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
        offsets = comparator_offsets(folder, corner, netlist, log)
        currents = pump_currents(folder, corner, netlist, log)

    spicelib.figure("input_duty_pct", source)
    spicelib.figure("duty_min_pct", low)
    spicelib.figure("duty_max_pct", high)
    spicelib.figure("duty_min_seed", mismatch.SEEDS[low_at])
    spicelib.figure("duty_max_seed", mismatch.SEEDS[high_at])
    worst, sigma, spread = offset_figures(np.concatenate([np.asarray(side) for side in offsets.values()]))
    spicelib.figure("comparator_offset_worst_mv", worst)
    spicelib.figure("comparator_offset_sigma_mv", sigma)
    spicelib.figure("comparator_offset_3sigma_mv", spread)
    seed, share = worst_mismatch(currents)
    spicelib.figure("pump_mismatch_worst_pct", abs(share))
    spicelib.figure("pump_mismatch_seed", seed)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
