"""Duty-cycle corrector bench: the two chopped duty searches on transistors over 30 seeds, and every code on a
nominal instance."""

import json
import re

import numpy as np

import buffer
import dutydetector
import dutysearch
import measure
import mismatch
import spicelib

FREQUENCIES = (5.0e9, 7.5e9)
INPUT_DUTIES = (40, 50, 60)
BITS = 7
TOP = (1 << BITS) - 1
CENTRE = 64
CHOPS = dutydetector.CHOPS

# Step checked against a period/80 on one held-code deck (tt, 7.5 GHz, 40/50/60 % input, 30 seeds, code 64):
# a period/50 moved the duties by up to 0.10 %, a period/40 by 0.18 % and a period/30 by 0.58 %, for 24.7,
# 21.9 and 26.5 CPU-seconds against 32.5. The edges set the step, not the limit, so coarser steps save little.
STEPS = 50

# Held-code decks: every instance keeps one code from the operating point. At 5.0 GHz the first pulse is read,
# after the input has held low for LEAD_IN of a period, so that the run's first, finer steps are over and the
# edge meets the same steps as every later one. On the step 7 deck at tt (168 instances) that first pulse read
# within 0.0002 % of the second, against up to 0.086 % with no lead-in. At 7.5 GHz the fall before a rise has
# not settled when the rise begins, so the first pulse reads low: 0.008 to 0.016 % at tt near 50 %, more
# at ss (every search there ended one code higher), and 4.6 % at 82 % duty. The second pulse is read there,
# with no lead-in. The second and third pulses agree within 1e-8 %.
FIRST_PULSE_BELOW = 6e9
LEAD_IN = 0.1
# The run is sized from the nominal instance's latency at code 64 (77 ps at tt, 7.5 GHz). In the CI run at
# 28edc68 every read pulse rose within 0.27 of a period of that place and fell at most 0.62 of a period after
# it at every corner and wire load, and 0.71 under the planted detector fault, where the searches reach the
# end codes. The run ends FALL_ROOM of a period and LATENCY_MARGIN after it.
LATENCY_MARGIN = 20e-12
FALL_ROOM = 0.75

# Code sequence of the nominal sweep: each code held three cycles, and the pulse that enters in the last is
# read. With two, code 64 entered from 63 read 0.13 % under its settled duty (ff, 5.0 GHz, nominal).
# The code moves at CODE_PHASE of the hold's first cycle. The centre code, entered from the code below, must
# agree within SETTLE_TOLERANCE with the centre code held twice at the end. The pulse right after the top
# code is left out, because an end code can swallow the pulse and the chain then needs a cycle to recover
# (0.21 % on the strength adjuster at ss, 7.5 GHz).
CODES = tuple(range(TOP + 1))
SEQUENCE = (CENTRE, *CODES, CENTRE, CENTRE)
SETTLE_TOLERANCE = 0.1
CODE_CYCLES = 3
CODE_EDGE = 5e-12
CODE_PHASE = 0.8


class CurveError(measure.MeasureError):
    pass


def input_source(duty_pct, period, vdd, lead=0.0):
    """Trapezoid with edges of EDGE_SHARE of the period, duty_pct high between its mid-level crossings, its
    first rise starting after lead seconds."""
    edge = buffer.EDGE_SHARE * period
    high = duty_pct / 100 * period - edge
    if high <= 0:
        raise CurveError(f"a {duty_pct} % input has no room for its edges")
    return f"pulse(0 {vdd:.6g} {lead:.6e} {edge:.6e} {edge:.6e} {high:.6e} {period:.6e})"


def frequency_tag(frequency):
    return f"{frequency / 1e9:.1f}ghz".replace(".", "p")


def seed_blocks(netlist, seed):
    """The seed's adjuster and buffer, each device at the mean offset of its units."""
    return [mismatch.averaged(netlist, "dcc_adjust", seed, f"dcc_adjust_seed{seed}"),
            mismatch.averaged(netlist, "clock_buffer", seed, f"clock_buffer_seed{seed}")]


def held_name(seed, code):
    return f"dcc_adjust_held_seed{seed}_code{code}"


# In a held deck the code never moves. Each bit's first inverter then only holds the gate of the bit's output
# inverter at a rail, and of the output inverter only the device that is on sets the bit's weight, since the
# off one adds no more than its leakage through the on one. Both are left out, which keeps 23 of an instance's
# 44 transistors and about halves a held deck's CPU at the same time points and Newton iterations. Run by hand
# at tt, every one of the bench's 1,880 held duties read within 0.0001 % of the CI run's at 952bd3e, and
# within 0.0003 % under the planted detector fault, where they span 21 to 83 %.
def held_adjuster(netlist, seed, code):
    """The seed's adjuster holding code, without the first code inverters and without the output inverters'
    off devices. Its ports codeb0 to codeb6 take the complement of the code at the rails."""
    lines = mismatch.averaged(netlist, "dcc_adjust", seed, held_name(seed, code)).splitlines()
    head = lines[0].split()
    if head[4:4 + BITS] != [f"c{bit}" for bit in range(BITS)]:
        raise CurveError(f"dcc_adjust's ports {' '.join(head[2:])} do not hold the code at c0 to c{BITS - 1}")
    kept, first, off = [], 0, 0
    for line in lines[1:]:
        match = mismatch.DEVICE.match(line)
        if match:
            _, drain, gate, source, _, model, _ = match.groups()
            rail = {"nmos": "vss", "pmos": "vdd"}.get(model[:4])
            bit = re.fullmatch(r"c(\d)|codeb(\d)", gate)
            if bit and rail == source:
                number = int(bit[1] or bit[2])
                if bit[1] and drain == f"codeb{number}":
                    first += 1
                    continue
                # a set bit drives code high through the pmos device
                if bit[2] and drain == f"code{number}" and (rail == "vdd") != bool((code >> number) & 1):
                    off += 1
                    continue
        kept.append(line)
    if (first, off) != (2 * BITS, BITS):
        raise CurveError(f"dcc_adjust has {first} of the {2 * BITS} devices of its first code inverters and "
                         f"{off} of the {BITS} off devices of its output inverters")
    if any(re.search(r"\bc\d\b", line) for line in kept):
        raise CurveError("a code input of dcc_adjust drives more than its first inverter")
    head[4:4 + BITS] = [f"codeb{bit}" for bit in range(BITS)]
    return "\n".join([" ".join(head), *kept])


def chain(tag, source, bits, seed, adjuster=None):
    """Source resistance, adjuster, buffer and load of one instance. seed None is the nominal instance."""
    suffix = "" if seed is None else f"_seed{seed}"
    adjuster = adjuster or f"dcc_adjust{suffix}"
    return [f"rsource{tag} {source} in{tag} {buffer.SOURCE_RESISTANCE:g}",
            f"xadjust{tag} in{tag} adjusted{tag} {bits} vdd 0 {adjuster}",
            f"xbuffer{tag} adjusted{tag} fclk{tag} vdd 0 clock_buffer{suffix}",
            f"cload{tag} fclk{tag} 0 {buffer.loopsetup.LOAD:g}"]


def transient(period, stop, saved, held=False):
    step = period / STEPS
    # Nodes that only leakage holds need a shunt for the operating point. KLU cut the operating point of 90
    # instances from 177 to 16 CPU-seconds (Sparse spent it reordering). gmin stepping failed on most held
    # decks before source stepping found the same point, so it is skipped (107 to 32 CPU-seconds a deck).
    options = ".options method=trap rshunt=1e9 klu gminsteps=0"
    if held:
        # The plain Newton start spends its 100 iterations and fails on a held deck before source stepping
        # finds the point, so we go to source stepping at once. Step 1 at 5.0 GHz, tt took 88 iterations
        # to its operating point against 189, and its raw file came out bit for bit the same.
        options += " noopiter"
    return [options, f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            ".control", "run", f"write {{raw}} {saved}", 'echo "ninebandclock run complete"', ".endc"]


# held codes

def held_pulse(period):
    """(lead-in, number of the read pulse), both in periods."""
    return (LEAD_IN, 0) if 1 / period < FIRST_PULSE_BELOW else (0.0, 1)


def held_rise(period, delay):
    """Nominal rise of the read pulse: its input's mid-level crossing plus the nominal latency delay."""
    lead, pulse = held_pulse(period)
    return (lead + buffer.EDGE_SHARE / 2 + pulse) * period + delay


def held_stop(period, delay):
    """The run ends FALL_ROOM of a period and LATENCY_MARGIN after the read pulse's nominal rise."""
    return held_rise(period, delay) + FALL_ROOM * period + LATENCY_MARGIN


def held_deck(corner, netlist, frequency, runs, delay):
    """runs: (seed, input duty, code), each an instance of its own holding the code on its pins. delay is the
    nominal latency."""
    if not runs:
        raise CurveError("a held-code deck needs a run")
    period = 1 / frequency
    lead = held_pulse(period)[0] * period
    lines = ["vsupply vdd 0 {vdd}"]
    for duty in sorted({duty for _, duty, _ in runs}):
        lines.append(f"vclock{duty} source{duty} 0 {input_source(duty, period, corner.vdd, lead)}")
    for seed, code in sorted({(seed, code) for seed, _, code in runs}):
        if not 0 <= code <= TOP:
            raise CurveError(f"code {code} is outside 0..{TOP}")
        lines.append(held_adjuster(netlist, seed, code))
    for seed in sorted({seed for seed, _, _ in runs}):
        lines.append(mismatch.averaged(netlist, "clock_buffer", seed, f"clock_buffer_seed{seed}"))
    for index, (seed, duty, code) in enumerate(runs):
        # the held adjuster takes the code's complement
        bits = " ".join("0" if (code >> bit) & 1 else "vdd" for bit in range(BITS))
        lines += chain(index, f"source{duty}", bits, seed, adjuster=held_name(seed, code))
    stop = held_stop(period, delay)
    lines += transient(period, stop, " ".join(f"v(fclk{index})" for index in range(len(runs))), held=True)
    return "\n".join(lines), stop


def held_duty(time, wave, level, period, delay):
    """Duty of the held instance's read pulse, found a nominal latency delay after its input pulse. The
    instance's own output can't place it, since an end code can swallow the pulse."""
    return pulse_duty(time, wave, level, held_rise(period, delay), period)


def held_duties(data, runs, period, vdd, delay):
    """{run: duty in percent} from a held-code deck's run."""
    out = {}
    for index, run in enumerate(runs):
        wave = data.get(f"v(fclk{index})")
        if wave is None:
            raise spicelib.SimulationError(f"the run saved no fclk of instance {index}")
        out[run] = held_duty(data["time"], wave, vdd / 2, period, delay)
    return out


# code sequence

def code_start(index, period):
    return CODE_CYCLES * index * period


def code_sources(codes, period, vdd):
    """One PWL source a code bit, stepping through codes, each held CODE_CYCLES from CODE_PHASE of its first."""
    lines = []
    for bit in range(BITS):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for index, code in enumerate(codes[1:], 1):
            level = vdd * ((code >> bit) & 1)
            start = code_start(index, period) + CODE_PHASE * period
            points += [(start, points[-1][1]), (start + CODE_EDGE, level)]
        text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"vcode{bit} c{bit} 0 pwl({text})")
    return lines


def sequence_deck(corner, netlist, duty_pct, frequency, seeds, codes=SEQUENCE):
    """Instances stepping together through codes. A seed None is the nominal instance, tagged nominal."""
    period = 1 / frequency
    # the last pulse leaves the buffer up to 1.3 periods late (ss, 7.5 GHz) and must fall inside the run
    stop = code_start(len(codes), period) + 2 * period
    bits = " ".join(f"c{bit}" for bit in range(BITS))
    lines = ["vsupply vdd 0 {vdd}", f"vclock source 0 {input_source(duty_pct, period, corner.vdd)}",
             *code_sources(codes, period, corner.vdd)]
    for seed in seeds:
        if seed is not None:
            lines += seed_blocks(netlist, seed)
        lines += chain(instance_tag(seed), "source", bits, seed)
    lines += transient(period, stop, " ".join(f"v(fclk{instance_tag(seed)})" for seed in seeds))
    return "\n".join(lines), stop


def instance_tag(seed):
    return "nominal" if seed is None else str(seed)


def latency(time, wave, level, period):
    """Delay from the input's first rising mid-level crossing to the output's first rising crossing. It can
    exceed a period (about 1.0 of one at 7.5 GHz), so the first pulse must not be swallowed."""
    first = buffer.EDGE_SHARE * period / 2
    rises = measure.crossings(time, wave, level, "rise")
    rises = rises[rises > first]
    if rises.size == 0:
        raise CurveError("the output never rises")
    return float(rises[0] - first)


def pulse_duty(time, wave, level, rise_at, period):
    """Duty in percent of the output pulse whose rising edge falls within half a period of rise_at. A pulse
    that the chain swallowed reads 0 or 100 from the level it stayed at."""
    time, wave = measure._checked(time, wave)
    if not (time[0] <= rise_at and rise_at + period / 2 <= time[-1]):
        raise CurveError(f"the pulse expected at {rise_at * 1e9:.3f} ns is not inside the run")
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    near = rises[np.abs(rises - rise_at) < period / 2]
    if near.size > 1:
        raise CurveError(f"{near.size} rising edges within half a period of {rise_at * 1e9:.3f} ns")
    if near.size == 0:
        stayed = np.interp(rise_at, time, wave)
        return 100.0 if stayed > level else 0.0
    after = falls[falls > near[0]]
    if after.size == 0 or after[0] > near[0] + period:
        raise CurveError(f"the pulse from {near[0] * 1e9:.3f} ns does not fall within a period")
    return float(100 * (after[0] - near[0]) / period)


def measured_curves(data, seeds, codes, period, vdd):
    """{seed: duty at each of codes} from a sequence deck's run."""
    time = data["time"]
    curves = {}
    for seed in seeds:
        wave = data.get(f"v(fclk{instance_tag(seed)})")
        if wave is None:
            raise spicelib.SimulationError(f"the run saved no fclk of instance {instance_tag(seed)}")
        delay = latency(time, wave, vdd / 2, period)
        rise = buffer.EDGE_SHARE * period / 2 + delay + (CODE_CYCLES - 1) * period
        curves[seed] = [pulse_duty(time, wave, vdd / 2, code_start(index, period) + rise, period)
                        for index in range(len(codes))]
    return curves


def settled_codes(duties, sequence=SEQUENCE, codes=CODES):
    """(duty at each of codes, the centre code's duty within codes less its duty at the end) from the duties
    measured along sequence: the centre code, codes, then the centre code twice."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (len(sequence),) or not np.all(np.isfinite(duties)):
        raise CurveError(f"{len(sequence)} duties expected along the code sequence, got {duties.size}")
    centre = sequence[0]
    if tuple(sequence[1:-2]) != tuple(codes) or sequence[-2:] != (centre, centre) or centre not in codes:
        raise CurveError("the sequence must be the codes between the centre code and the centre code twice")
    inside = duties[1 + list(codes).index(centre)]
    return list(duties[1:-2]), float(abs(inside - duties[-1]))


# curve figures

def checked_curve(codes, duties):
    codes, duties = np.asarray(codes), np.asarray(duties, dtype=float)
    if codes.shape != duties.shape or codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(duties)):
        raise CurveError("codes and duties are missing, garbled or of different lengths")
    if np.any(np.diff(codes) <= 0):
        raise CurveError("the codes must rise")
    return codes, duties


def falling_steps(codes, duties):
    """Count of adjacent codes between which the duty falls."""
    codes, duties = checked_curve(codes, duties)
    return int(np.sum(np.diff(duties) < 0))


def largest_step(codes, duties):
    """Largest change of duty a code between adjacent codes, rise or fall (percent of the period)."""
    codes, duties = checked_curve(codes, duties)
    return float(np.max(np.abs(np.diff(duties)) / np.diff(codes)))


def ranges(codes, duties):
    """(duty at CENTRE less duty at 0, duty at TOP less duty at CENTRE), in percent of the period."""
    codes, duties = checked_curve(codes, duties)
    lookup = dict(zip(codes.tolist(), duties))
    if not {0, CENTRE, TOP} <= set(lookup):
        raise CurveError(f"the range needs codes 0, {CENTRE} and {TOP}")
    return lookup[CENTRE] - lookup[0], lookup[TOP] - lookup[CENTRE]


def threshold_pairs(levels, vdd):
    """Each seed's (chop-low, chop-high) thresholds in percent of vdd, one row a seed."""
    if not levels:
        raise CurveError("no detector thresholds")
    pairs = 100 * np.asarray(list(levels.values()), dtype=float) / vdd
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
        raise CurveError("the detector thresholds are garbled")
    return pairs


def detector_offsets(levels, vdd):
    """(largest |threshold - 50 %|, largest |mean of the two thresholds - 50 %|) over the seeds, in percent."""
    pairs = threshold_pairs(levels, vdd)
    return float(np.max(np.abs(pairs - 50))), float(np.max(np.abs(pairs.mean(axis=1) - 50)))


def worst_comparator_offset(levels, vdd):
    """The comparator offset of the seed whose offset is largest, signed, in percent of duty: half its
    chop-low threshold less its chop-high threshold."""
    pairs = threshold_pairs(levels, vdd)
    offsets = (pairs[:, 0] - pairs[:, 1]) / 2
    return float(offsets[np.argmax(np.abs(offsets))])


def worst_duty(duties):
    """The duty farthest from 50 %."""
    duties = np.asarray(list(duties), dtype=float)
    if duties.size == 0 or not np.all(np.isfinite(duties)):
        raise CurveError("no duties, or duties that are not numbers")
    return float(duties[np.argmax(np.abs(duties - 50))])


# the detector's decision pair

def chop_senses(cases, decisions, found):
    """{chop: True where the whole detector's output turns round the sense its swept thresholds give}. cases
    are (seed, chop, level), decisions each case's outputs. A chop whose outputs neither all follow nor all
    turn round the sweep raises, since no threshold then describes it."""
    if len(cases) != len(decisions) or not cases:
        raise CurveError("the detector check's cases and decisions are missing or do not pair up")
    turned = {}
    for (seed, chop, level), outputs in zip(cases, decisions):
        if chop not in CHOPS or not outputs:
            raise CurveError(f"seed {seed}: a check case with chop {chop!r} and outputs {outputs!r}")
        above = level > found[seed][CHOPS.index(chop)]
        for output in outputs:
            turned.setdefault(chop, set()).add(bool(output) != above)
    if set(turned) != set(CHOPS):
        raise CurveError(f"the detector check covers chop {', '.join(sorted(turned))} only")
    for chop, seen in turned.items():
        if len(seen) != 1:
            raise CurveError(f"with chop {chop} the detector's outputs do not follow its swept threshold")
    return {chop: seen.pop() for chop, seen in turned.items()}


def detector_senses(folder, corner, netlist, log, found, seeds):
    """The whole detectors of seeds decide dutydetector.CHECK_MARGIN either side of each chop's swept
    threshold. The sweep leaves out the latch and the output multiplexer, so the check gives each chop's sense."""
    cases = [(seed, chop, found[seed][index] + sign * dutydetector.CHECK_MARGIN)
             for seed in seeds for index, chop in enumerate(CHOPS) for sign in (1, -1)]
    deck, stop = dutydetector.check_deck(corner, netlist, cases)
    spicelib.run(folder, "detector_check", deck, corner, stop_time=stop,
                 title="detector decisions beside the swept thresholds")
    decisions = dutydetector.read_decisions(spicelib.read_raw(folder / "detector_check.raw"), len(cases),
                                            corner.vdd)
    for (seed, chop, level), outputs in zip(cases, decisions):
        log.write(f"check seed {seed:2d} chop {chop:4s} level {1e3 * (level - found[seed][CHOPS.index(chop)]):+.1f} "
                  f"mV from its threshold: outputs {''.join('H' if output else 'L' for output in outputs)}\n")
    senses = chop_senses(cases, decisions, found)
    for chop, turned in senses.items():
        log.write(f"chop {chop}: the detector {'turns round' if turned else 'follows'} its swept threshold\n")
    return senses


def decides_high(duty, threshold, turned):
    return (duty > threshold) != turned


# the searches

class _Trial(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def trial_code(decisions):
    """(code, done): the code the logic's search tries after the decisions so far (True for duty_high), or the
    code it ends on once every bit is decided. The search itself is dutysearch's, the same rule as the RTL's."""
    if len(decisions) > BITS:
        raise CurveError(f"{len(decisions)} decisions for a search of {BITS} bits")
    made = iter(decisions)

    def decide(code):
        try:
            return bool(next(made))
        except StopIteration:
            raise _Trial(code) from None

    try:
        return dutysearch.search(decide), True
    except _Trial as trial:
        return trial.code, False


def applied_code(code_low, code_high):
    """The code the logic applies: the rounded mean, or CENTRE when either search ended on an end code."""
    if dutysearch.failed(code_low) or dutysearch.failed(code_high):
        return CENTRE
    return dutysearch.mean_code(code_low, code_high)


def check_interface():
    if (dutysearch.BITS, dutysearch.TOP, dutysearch.CENTRE) != (BITS, TOP, CENTRE):
        raise CurveError(f"the replay searches {dutysearch.BITS} bits from {dutysearch.CENTRE}, the bench "
                         f"{BITS} from {CENTRE}")


def run_held(folder, corner, netlist, frequency, runs, delay, name, title):
    deck, stop = held_deck(corner, netlist, frequency, runs, delay)
    spicelib.run(folder, name, deck, corner, stop_time=stop, title=title)
    return held_duties(spicelib.read_raw(folder / f"{name}.raw"), runs, 1 / frequency, corner.vdd, delay)


def searches(folder, corner, netlist, seeds, thresholds, turned, delays, log):
    """Both chopped searches of every seed and case, one held-code deck a step and frequency, then the applied
    codes and their neighbours. delays: {frequency: nominal latency}. Returns ({(seed, frequency, input duty,
    code): duty}, {(seed, frequency, input duty): (code_low, code_high)})."""
    measured = {}
    decisions = {(seed, frequency, duty, chop): [] for seed in seeds for frequency in FREQUENCIES
                 for duty in INPUT_DUTIES for chop in CHOPS}

    def measure_missing(frequency, wanted, name, title):
        runs = sorted({run for run in wanted if (run[0], frequency, *run[1:]) not in measured})
        if runs:
            found = run_held(folder, corner, netlist, frequency, runs, delays[frequency], name, title)
            for (seed, duty, code), value in found.items():
                measured[seed, frequency, duty, code] = value
        log.write(f"{name}: {len(runs)} instances\n")

    for step in range(BITS):
        for frequency in FREQUENCIES:
            wanted = [(seed, duty, trial_code(made)[0]) for (seed, f, duty, _), made in decisions.items()
                      if f == frequency]
            measure_missing(frequency, wanted, f"step{step + 1}_{frequency_tag(frequency)}",
                            f"duty search step {step + 1} at {frequency / 1e9:.1f} GHz")
        for (seed, frequency, duty, chop), made in decisions.items():
            code = trial_code(made)[0]
            threshold = thresholds[seed][CHOPS.index(chop)]
            made.append(decides_high(measured[seed, frequency, duty, code], threshold, turned[chop]))

    ends = {}
    for seed in seeds:
        for frequency in FREQUENCIES:
            for duty in INPUT_DUTIES:
                pair = []
                for chop in CHOPS:
                    code, done = trial_code(decisions[seed, frequency, duty, chop])
                    if not done:
                        raise CurveError(f"seed {seed}: the search with chop {chop} did not end")
                    pair.append(code)
                ends[seed, frequency, duty] = tuple(pair)

    # A failed search applies the centre code, whose duty step 1 measured. Its case fails the duty rows on the
    # worst duty it showed, so its neighbours are not run. With the planted detector fault every case fails,
    # and the two applied decks held 174 instances each before.
    for frequency in FREQUENCIES:
        wanted = []
        for (seed, f, duty), pair in ends.items():
            if f == frequency:
                code = applied_code(*pair)
                around = (code,) if any(dutysearch.failed(end) for end in pair) else (code - 1, code, code + 1)
                wanted += [(seed, duty, near) for near in around if 0 <= near <= TOP]
        measure_missing(frequency, wanted, f"applied_{frequency_tag(frequency)}",
                        f"applied codes and their neighbours at {frequency / 1e9:.1f} GHz")
    return measured, ends


def case_result(measured, seed, frequency, duty, ends, thresholds, turned):
    """(duty at fclk, failed, applied code, local falling steps, local largest step in percent a code) of one
    case. A failed search reads the worst duty its instance showed, so that it fails the row, and has no local
    steps (None), since its neighbours are not run."""
    code_low, code_high = ends
    own = {c: value for (s, f, d, c), value in measured.items() if (s, f, d) == (seed, frequency, duty)}

    def decide(chop):
        threshold = thresholds[CHOPS.index(chop)]
        return lambda code: decides_high(own[code], threshold, turned[chop])

    # the search again, on what was measured: the step bookkeeping must reach the same ends
    again = tuple(dutysearch.search(decide(chop)) for chop in CHOPS)
    if again != (code_low, code_high):
        raise CurveError(f"seed {seed}: the steps ended on {code_low} and {code_high}, the search on the measured "
                         f"codes on {again[0]} and {again[1]}")
    code = applied_code(code_low, code_high)
    failed = dutysearch.failed(code_low) or dutysearch.failed(code_high)
    if not any(turned.values()):
        curve = [own.get(c, float("nan")) for c in range(TOP + 1)]
        replay = dutysearch.replay(curve, *thresholds)
        if (replay["code"], replay["failed"]) != (code, failed):
            raise CurveError(f"seed {seed}: the replay applies {replay['code']}, the bench {code}")
    if failed:
        return worst_duty(own.values()), True, code, None, None
    near = [c for c in (code - 1, code, code + 1) if c in own]
    values = [own[c] for c in near]
    return own[code], False, code, falling_steps(near, values), largest_step(near, values)


def nominal_curves(folder, corner, netlist, log):
    """({frequency: duty at every code}, {frequency: latency}) of the nominal instance at a 50 % input."""
    curves, delays = {}, {}
    for frequency in FREQUENCIES:
        name = f"nominal_{frequency_tag(frequency)}"
        deck, stop = sequence_deck(corner, netlist, 50, frequency, [None])
        spicelib.run(folder, name, deck, corner, stop_time=stop,
                     title=f"nominal duty at every code, 50 % input at {frequency / 1e9:.1f} GHz")
        data = spicelib.read_raw(folder / f"{name}.raw")
        along = measured_curves(data, [None], SEQUENCE, 1 / frequency, corner.vdd)[None]
        delays[frequency] = latency(data["time"], data[f"v(fclk{instance_tag(None)})"], corner.vdd / 2,
                                    1 / frequency)
        duties, spread = settled_codes(along)
        log.write(f"{name}: latency {delays[frequency] * 1e12:.1f} ps, " +
                  " ".join(f"{c}:{d:.3f}" for c, d in zip(CODES, duties)) + "\n")
        if spread > SETTLE_TOLERANCE:
            raise CurveError(f"{name}: code {CENTRE} reads {spread:.3f} % apart along the sequence")
        curves[frequency] = duties
    return curves, delays


def curve_record(corner, command, curve, offset):
    return {"generated_by": command, "corner": corner.name, "frequency_hz": FREQUENCIES[0], "input_duty_pct": 50,
            "codes": list(CODES), "duty_pct": [round(float(value), 4) for value in curve],
            "detector_offset_pct": round(offset, 4)}


def main():
    check_interface()
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("dcc")
    netlist = spicelib.netlist_text()
    seeds = mismatch.SEEDS
    with open(folder / "dcc.txt", "w") as log:
        levels = dutydetector.thresholds(folder, corner, netlist, log, seeds, check=0)
        vmid = dutydetector.MID_SHARE * corner.vdd
        turned = detector_senses(folder, corner, netlist, log, levels,
                                 dutydetector.worst_seeds(levels, vmid, dutydetector.CHECK_SEEDS))
        thresholds = {seed: tuple(100 * level / corner.vdd for level in pair) for seed, pair in levels.items()}
        curves, delays = nominal_curves(folder, corner, netlist, log)
        measured, ends = searches(folder, corner, netlist, seeds, thresholds, turned, delays, log)

        results, failures = [], 0
        nonmonotonic = sum(falling_steps(CODES, curve) for curve in curves.values())
        step_ps = max(largest_step(CODES, curve) * 1e-2 / frequency * 1e12 for frequency, curve in curves.items())
        for (seed, frequency, duty), pair in sorted(ends.items()):
            value, failed, code, falls, step = case_result(measured, seed, frequency, duty, pair, thresholds[seed],
                                                           turned)
            results.append(value)
            failures += failed
            if not failed:
                nonmonotonic += falls
                step_ps = max(step_ps, step * 1e-2 / frequency * 1e12)
            log.write(f"seed {seed:2d} {duty} % at {frequency / 1e9:.1f} GHz: codes {pair[0]} and {pair[1]}, "
                      f"applied {code} at {value:.3f} %{', FAILED' if failed else ''}\n")

    low, _, high, _ = measure.extremes(results)
    spicelib.figure("duty_min_pct", low)
    spicelib.figure("duty_max_pct", high)
    for frequency, curve in curves.items():
        down, up = ranges(CODES, curve)
        tag = frequency_tag(frequency)
        spicelib.figure(f"dcc_range_down_ps_{tag}", down * 1e-2 / frequency * 1e12)
        spicelib.figure(f"dcc_range_up_ps_{tag}", up * 1e-2 / frequency * 1e12)
    spicelib.figure("dcc_step_max_ps", step_ps)
    spicelib.figure("dcc_nonmonotonic", nonmonotonic)
    spicelib.figure("dcc_failed", failures)
    worst, mean = detector_offsets(levels, corner.vdd)
    offset = worst_comparator_offset(levels, corner.vdd)
    spicelib.figure("detector_offset_max_pct", worst)
    spicelib.figure("detector_offset_mean_max_pct", mean)
    spicelib.figure("detector_comparator_offset_pct", offset)
    command = f"NBC_CORNER={corner.name} .venv/bin/python benches/dcc.py"
    record = curve_record(corner, command, curves[FREQUENCIES[0]], offset)
    (folder / f"dcc_curve_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
