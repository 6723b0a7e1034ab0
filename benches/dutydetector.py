"""Duty detector thresholds over mismatch seeds, for the benches that replay the duty search."""

import re
from pathlib import Path

import numpy as np

import buffer
import measure
import mismatch
import spicelib

# The threshold is the low-pass level, in volts, at which the detector's output turns high as the level rises.
# With fclk swinging rail to rail the level is the duty at fclk times vdd, so a threshold t stands for a duty
# of t / vdd. It comes from a DC sweep of fclk's level with the clock high, in which the preamplifier's
# outputs balance. The latch's own offset, divided by the preamplifier's gain of 2 to 2.9, is not in it; the
# transient check below samples the whole detector on the worst seeds to see what that leaves out.
MID_SHARE = 0.5
TAP_RESISTANCE = 5e3
SWEEP_SPAN = 20e-3
# The crossing is interpolated between sweep points. At tt over 30 seeds a 4 mV step gave every threshold within
# 8 uV (0.001 % of duty) of a 1 mV step's, for 25 CPU-seconds against 46: the first point's operating point
# takes about 200 of the Newton iterations, each further point about 15.
SWEEP_STEP = 4e-3
# The span is over twice the farthest threshold of the 30 seeds at any corner (7.5 mV), and a threshold outside
# it fails the sweep. Every node's shunt to ground. At the default 1e12 a deck of 30 seeds spent minutes on each
# point of the sweep; at 1e11 it takes about 75 CPU-seconds, and the shunts on lp and its comparator input move the
# thresholds by under 10 uV.
SWEEP_SHUNT = 1e11

# comparator devices dropped from the sweep deck: the latch holds either state, which leaves the DC solver
# searching, and draws no current from the preamplifier
LATCH_FREE = buffer.preamplifier
# detector devices kept in the sweep deck: the chop inverter and the input swap. The output multiplexer hangs
# on the latch's output and is left out with it.
SWEEP_DEVICES = ("Nchop", "Nlpinp", "Nlpinn", "Nmidinp", "Nmidinn")

# transient check: a DC level CHECK_MARGIN either side of the swept threshold, two decisions on the falling
# edges of a 250 MHz clock that starts high
CHECK_SEEDS = 1
CHECK_MARGIN = 3e-3
CLOCK_PERIOD = 4e-9
CLOCK_FALL = 1e-9
CHECK_DECISIONS = 2
CHECK_READ = 1.9e-9
CHECK_STEP = 4e-12
CHOPS = ("low", "high")


def netlist_of(netlist):
    """The netlist as text, from text or from a file's path."""
    if isinstance(netlist, Path) or (isinstance(netlist, str) and "\n" not in netlist):
        path = Path(netlist)
        if not path.is_file():
            raise measure.MeasureError(f"{netlist}: no netlist file")
        return path.read_text()
    return netlist


def subcircuit_name(seed):
    return f"duty_detector_seed{seed}"


def split_detector(netlist, seed):
    """The seed's detector, every transistor with its own offset, its comparator in a copy of its own."""
    return mismatch.split_tree(netlist, "duty_detector", seed, subcircuit_name(seed))


def sweep_detector(netlist, seed):
    """The seed's split detector with only the devices that set its DC balance."""
    text = split_detector(netlist, seed)
    comparator = f"{subcircuit_name(seed)}_xcomparator"
    start = re.search(rf"(?im)^\.subckt\s+{comparator}\s", text)
    end = re.search(rf"(?im)^\.ends\s+{comparator}\s*$", text)
    if not start or not end:
        raise measure.MeasureError(f"seed {seed}: the detector holds no comparator instance")
    comparator_part = LATCH_FREE(text[start.start():end.end()])
    detector_part = text[end.end():]
    kept = [line for line in detector_part.splitlines()
            if not line.startswith("N") or line.startswith(SWEEP_DEVICES)]
    if sum(line.startswith(SWEEP_DEVICES) for line in kept) < len(SWEEP_DEVICES):
        raise measure.MeasureError("the detector has lost its input swap")
    return "\n".join([text[:start.start()].rstrip("\n"), comparator_part, *kept])


def common_sources(corner):
    return ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}", "vchop_low chop_low 0 0", "vchop_high chop_high 0 {vdd}",
            f"vmid_source mid_source 0 {MID_SHARE * corner.vdd:.6g}",
            f"rmid mid_source vmid {{{TAP_RESISTANCE:g}*rscale}}"]


def sweep_deck(corner, netlist, seeds):
    vmid = MID_SHARE * corner.vdd
    lines = [*common_sources(corner), "vclock clk 0 {vdd}", f"vlevel level 0 {vmid:.6g}"]
    for seed in seeds:
        lines.append(sweep_detector(netlist, seed))
        for chop in CHOPS:
            lines.append(f"xdetector_{chop}{seed} clk chop_{chop} en level vmid out_{chop}{seed} vdd 0 "
                         f"{subcircuit_name(seed)}")
    saved = " ".join(f"v(xdetector_{chop}{seed}.xcomparator.ampp) v(xdetector_{chop}{seed}.xcomparator.ampn)"
                     for seed in seeds for chop in CHOPS)
    lines += [f".options rshunt={SWEEP_SHUNT:g}", ".control",
              f"dc vlevel {vmid - SWEEP_SPAN:.6g} {vmid + SWEEP_SPAN:.6g} {SWEEP_STEP:.4g}",
              f"write {{raw}} v(level) {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def flip_level(level, plus, minus, chop):
    """Level at which the detector's output turns high: where the preamplifier's outputs cross. With chop low
    lp drives inp, so ampp rises above ampn as the level rises; with chop high the swap turns that round, and
    the output's xor with chop restores the sense. Either way the sense must cross zero exactly once, rising."""
    if chop not in CHOPS:
        raise measure.MeasureError(f"chop is low or high, not {chop!r}")
    level, plus = measure._checked(level, plus)
    level, minus = measure._checked(level, minus)
    sense = (plus - minus) if chop == "low" else (minus - plus)
    rising = measure.crossings(level, sense, 0.0, "rise")
    falling = measure.crossings(level, sense, 0.0, "fall")
    if rising.size != 1 or falling.size:
        raise measure.MeasureError(f"chop {chop}: the output's sense crosses {rising.size} times rising and "
                                   f"{falling.size} times falling in the sweep, not once rising")
    return float(rising[0])


def parse_sweep(data, seeds):
    """{seed: (level_chop_low, level_chop_high)} from the sweep's vectors."""
    level = data.get("v(level)")
    if level is None:
        raise measure.MeasureError("the detector sweep saved no level")
    found = {}
    for seed in seeds:
        pair = []
        for chop in CHOPS:
            prefix = f"v(xdetector_{chop}{seed}.xcomparator"
            plus, minus = data.get(f"{prefix}.ampp)"), data.get(f"{prefix}.ampn)")
            if plus is None or minus is None:
                raise measure.MeasureError(f"seed {seed}: the sweep saved no preamplifier output with chop {chop}")
            pair.append(flip_level(level, plus, minus, chop))
        found[seed] = tuple(pair)
    return found


def check_deck(corner, netlist, cases):
    """cases: (seed, chop, level) to decide on, each on a detector of its own. The operating point holds every
    output latch in one state, because a few dozen latches, each free to hold either, leave it without
    convergence; the hold is released when the run starts."""
    lines = [*common_sources(corner),
             f"vclock clk 0 pulse({{vdd}} 0 {CLOCK_FALL:.4g} 20p 20p {CLOCK_PERIOD / 2 - 20e-12:.4g} "
             f"{CLOCK_PERIOD:.4g})"]
    for seed in sorted({seed for seed, _, _ in cases}):
        lines.append(split_detector(netlist, seed))
    for k, (seed, chop, level) in enumerate(cases):
        lines += [f"vlevel{k} level{k} 0 {level:.6g}",
                  f"xcheck{k} clk chop_{chop} en level{k} vmid out{k} vdd 0 {subcircuit_name(seed)}",
                  f".ic v(xcheck{k}.xcomparator.q)=0 v(xcheck{k}.xcomparator.qb)={corner.vdd:.6g}"]
    stop = CLOCK_FALL + (CHECK_DECISIONS - 1) * CLOCK_PERIOD + CHECK_READ
    saved = " ".join(f"v(out{k})" for k in range(len(cases)))
    lines += [".options method=trap", f".tran {CHECK_STEP / 4:.4g} {stop:.6g} 0 {CHECK_STEP:.4g}", ".control", "run",
              f"write {{raw}} {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def read_decisions(data, count, vdd):
    """Each case's output just before each next clock edge, True for high. An output that is neither near
    vdd nor near 0 has not decided and fails."""
    time = data.get("time")
    if time is None:
        raise measure.MeasureError("the check run saved no time")
    moments = [CLOCK_FALL + k * CLOCK_PERIOD + CHECK_READ for k in range(CHECK_DECISIONS)]
    decisions = []
    for k in range(count):
        wave = data.get(f"v(out{k})")
        if wave is None:
            raise measure.MeasureError(f"the check run saved no output of case {k}")
        times, wave = measure._checked(time, wave)
        if moments[-1] > times[-1] * (1 + 1e-9):
            raise measure.MeasureError(f"the check run ends at {times[-1] * 1e9:.3f} ns, before its last reading")
        values = np.interp(moments, times, wave)
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            raise measure.MeasureError(f"case {k}: output at {values} V has not settled to a level")
        decisions.append([bool(value > vdd / 2) for value in values])
    return decisions


def worst_seeds(found, vmid, count):
    """The count seeds whose thresholds lie farthest from vmid, either chop, farthest first."""
    distance = {seed: max(abs(level - vmid) for level in pair) for seed, pair in checked(found).items()}
    return sorted(distance, key=lambda seed: -distance[seed])[:count]


def decision_check(folder, corner, netlist, log, found, seeds):
    """Samples the whole detector of each seed in seeds, CHECK_MARGIN above and below each chop's threshold.
    Writes every case to the log and returns the count of decisions that disagree with the sweep."""
    cases = [(seed, chop, found[seed][index] + sign * CHECK_MARGIN)
             for seed in seeds for index, chop in enumerate(CHOPS) for sign in (1, -1)]
    deck, stop = check_deck(corner, netlist, cases)
    spicelib.run(folder, "detector_check", deck, corner, stop_time=stop,
                 title="detector decisions beside the swept thresholds")
    decisions = read_decisions(spicelib.read_raw(folder / "detector_check.raw"), len(cases), corner.vdd)
    vmid = MID_SHARE * corner.vdd
    wrong = 0
    for (seed, chop, level), outputs in zip(cases, decisions):
        above = level > found[seed][CHOPS.index(chop)]
        misses = sum(output != above for output in outputs)
        wrong += misses
        log.write(f"check seed {seed:2d} chop {chop:4s} level {1e3 * (level - vmid):+7.2f} mV from vmid: "
                  f"outputs {''.join('H' if output else 'L' for output in outputs)}, "
                  f"{'agrees' if not misses else 'DISAGREES'} with the sweep\n")
    summary = f"detector check: {len(cases) * CHECK_DECISIONS - wrong} of {len(cases) * CHECK_DECISIONS} " \
              f"decisions agree with the swept thresholds +-{CHECK_MARGIN * 1e3:g} mV (seeds {list(seeds)})"
    log.write(summary + "\n")
    spicelib.progress(summary)
    return wrong


def thresholds(folder, corner, netlist, log, seeds, check=CHECK_SEEDS):
    """{seed: (level_chop_low, level_chop_high)}: the low-pass level in volts at which each seed's detector turns
    its output high, with chop low and with chop high. All seeds sweep in one deck. Then the whole detectors of
    the check worst seeds decide on either side of their thresholds (see decision_check). netlist is the text
    or a path; the seeds' offsets are those that mismatch.split_tree gives the block duty_detector."""
    seeds = list(seeds)
    if not seeds:
        raise measure.MeasureError("no seeds to sweep")
    folder = Path(folder)
    text = netlist_of(netlist)
    spicelib.run(folder, "detector_sweep", sweep_deck(corner, text, seeds), corner,
                 title="duty detector thresholds over the seeds")
    found = parse_sweep(spicelib.read_raw(folder / "detector_sweep.raw"), seeds)
    vmid = MID_SHARE * corner.vdd
    for seed, (low, high) in found.items():
        log.write(f"seed {seed:2d}: threshold chop low {1e3 * (low - vmid):+.2f} mV, chop high "
                  f"{1e3 * (high - vmid):+.2f} mV from vmid ({100 * low / corner.vdd:.3f} and "
                  f"{100 * high / corner.vdd:.3f} % duty)\n")
    if check:
        decision_check(folder, corner, text, log, found, worst_seeds(found, vmid, check))
    return found


def checked(found):
    """The thresholds, refused if empty, garbled or not numbers."""
    if not isinstance(found, dict) or not found:
        raise measure.MeasureError("no detector thresholds")
    out = {}
    for seed, pair in found.items():
        try:
            low, high = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise measure.MeasureError(f"seed {seed}: thresholds {pair!r} are not a pair of numbers") from None
        if not (np.isfinite(low) and np.isfinite(high)):
            raise measure.MeasureError(f"seed {seed}: a threshold is not a number")
        out[seed] = (low, high)
    return out


def decides_high(level, thresholds, chop):
    """Whether a detector with thresholds (level_chop_low, level_chop_high) turns its output high at the
    low-pass level, with chop low (0, False or "low") or high (1, True or "high"). Given {seed: pair}, returns
    {seed: decision}."""
    if isinstance(thresholds, dict):
        return {seed: decides_high(level, pair, chop) for seed, pair in checked(thresholds).items()}
    names = {0: 0, 1: 1, "low": 0, "high": 1}
    if isinstance(chop, bool):
        chop = int(chop)
    if chop not in names:
        raise measure.MeasureError(f"chop is 0, 1, low or high, not {chop!r}")
    low, high = checked({"seed": thresholds})["seed"]
    return bool(level > (low, high)[names[chop]])


def offset_figures(found, vmid, vdd):
    """Figures of the thresholds over the seeds, in mV from vmid and in percent of duty:
    offset_worst: the threshold farthest from vmid, either chop; offset_sigma and offset_3sigma: sample sigma
    and mean plus 3 sigma of each seed's comparator offset, half its chop-low less its chop-high threshold;
    pair_mean and pair_worst: the mean and the farthest of the two thresholds' averages from vmid, the
    residue that the chopped search leaves."""
    found = checked(found)
    if len(found) < 2:
        raise measure.MeasureError("offset figures need two or more seeds")
    seeds = list(found)
    pairs = np.array([found[seed] for seed in seeds]) - vmid
    reach = np.abs(pairs).max(axis=1)
    offsets = (pairs[:, 0] - pairs[:, 1]) / 2
    averages = pairs.mean(axis=1)
    sigma = np.std(offsets, ddof=1)
    worst = int(np.argmax(reach))
    farthest = int(np.argmax(np.abs(averages)))
    figures = {"offset_worst_mv": 1e3 * reach[worst], "offset_worst_seed": seeds[worst],
               "offset_sigma_mv": 1e3 * sigma, "offset_3sigma_mv": 1e3 * (abs(np.mean(offsets)) + 3 * sigma),
               "pair_mean_mv": 1e3 * np.mean(averages), "pair_worst_mv": 1e3 * averages[farthest],
               "pair_worst_seed": seeds[farthest]}
    for name in ("offset_worst", "offset_3sigma", "pair_worst"):
        figures[f"{name}_pct"] = figures[f"{name}_mv"] / 1e3 / vdd * 100
    return figures


# supply current of the nominal detector, en high and en low, clocked, fclk's level at vmid
CURRENT_PERIODS = 3


def current_deck(corner):
    vmid = MID_SHARE * corner.vdd
    lines = ["ven_on en_on 0 {vdd}", "ven_off en_off 0 0", "vchop chop 0 0", f"vlevel level 0 {vmid:.6g}",
             f"vmid_source mid_source 0 {vmid:.6g}", f"rmid mid_source vmid {{{TAP_RESISTANCE:g}*rscale}}",
             f"vclock clk 0 pulse({{vdd}} 0 {CLOCK_FALL:.4g} 20p 20p {CLOCK_PERIOD / 2 - 20e-12:.4g} "
             f"{CLOCK_PERIOD:.4g})"]
    for state in ("on", "off"):
        lines += [f"vsupply_{state} vdd_{state} 0 {{vdd}}",
                  f"xdetector_{state} clk chop en_{state} level vmid out_{state} vdd_{state} 0 duty_detector"]
    stop = CLOCK_FALL + CURRENT_PERIODS * CLOCK_PERIOD
    lines += [".options method=trap", f".tran {CHECK_STEP / 4:.4g} {stop:.6g} 0 {CHECK_STEP:.4g}", ".control", "run",
              "write {raw} i(vsupply_on) i(vsupply_off)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def supply_currents(folder, corner):
    """(en high, en low) supply current of the nominal detector, averaged over its last clock period."""
    deck, stop = current_deck(corner)
    spicelib.run(folder, "detector_current", deck, corner, stop_time=stop, title="duty detector supply current")
    data = spicelib.read_raw(folder / "detector_current.raw")
    out = []
    for state in ("on", "off"):
        current = data.get(f"i(vsupply_{state})")
        if current is None:
            raise measure.MeasureError(f"the current run saved no supply current with en {state}")
        time, current = measure._checked(data["time"], current)
        window = time >= stop - CLOCK_PERIOD
        # the source's current flows into its positive node, so the drawn current reads negative
        out.append(-float(np.trapezoid(current[window], time[window]) / np.ptp(time[window])))
    return tuple(out)


def main():
    """By hand, one corner at a time: thresholds over the 30 seeds, their figures and the supply current."""
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("dutydetector")
    with open(folder / "dutydetector.txt", "w") as log:
        found = thresholds(folder, corner, spicelib.netlist_text(), log, mismatch.SEEDS)
        on, off = supply_currents(folder, corner)
    for name, value in offset_figures(found, MID_SHARE * corner.vdd, corner.vdd).items():
        spicelib.figure(f"detector_{name}", value)
    spicelib.figure("detector_current_en_high_ua", 1e6 * on)
    spicelib.figure("detector_current_en_low_ua", 1e6 * off)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
