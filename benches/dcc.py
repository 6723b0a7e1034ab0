"""Duty-cycle corrector bench: duty at fclk against the code over 30 mismatch seeds, the detector's thresholds and
the replay of the logic's two duty searches."""

import numpy as np

import buffer
import dutydetector
import dutysearch
import measure
import mismatch
import spicelib

FREQUENCIES = (5.0e9, 7.5e9)
INPUT_DUTIES = (40, 50, 60)
# Against a period/80 on one deck (tt, 7.5 GHz, 60 % input, 30 seeds) a period/50 moved the duties by up to
# 0.11 % and the steps by 0.03 % a code, and a period/20 by 1.45 % and 1.9 %.
STEPS = 50
TOP = 63
CENTRE = 32

# Each code is held two cycles and the pulse that enters in the second is measured. The chain's latency is about
# a period at 7.5 GHz, and with one cycle a code the repeated code 32 read up to 15 % apart there (tt, 60 %
# input). The code moves at CODE_PHASE of the hold's first cycle, 0.2 of a period before the measured pulse
# starts to rise and a period after its fall passes mid-level (60 % input).
# The first code is 32 from the operating point and sets the latency. Its pulse reads up to 0.4 % off the
# later ones, so it takes no part in the check that code 32 after 31 and after 63 agree within
# SETTLE_TOLERANCE. The measured codes take in both sides of the carry of bits 3, 4 and 5; between them the
# curve is interpolated, and only where the measured codes rise.
CODES = (0, 7, 8, 31, 32, 47, 48, 63)
SEQUENCE = (CENTRE, *CODES, CENTRE)
SETTLE_TOLERANCE = 0.1
CODE_CYCLES = 2
CODE_EDGE = 5e-12
CODE_PHASE = 0.8


class CurveError(measure.MeasureError):
    pass


def input_source(duty_pct, period, vdd):
    """Trapezoid with edges of EDGE_SHARE of the period, duty_pct high between its mid-level crossings."""
    edge = buffer.EDGE_SHARE * period
    high = duty_pct / 100 * period - edge
    if high <= 0:
        raise CurveError(f"a {duty_pct} % input has no room for its edges")
    return f"pulse(0 {vdd:.6g} 0 {edge:.6e} {edge:.6e} {high:.6e} {period:.6e})"


def code_start(index, period):
    return CODE_CYCLES * index * period


def code_sources(codes, period, vdd):
    """One PWL source a code bit, stepping through codes, each held CODE_CYCLES from CODE_PHASE of its first."""
    lines = []
    for bit in range(6):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for index, code in enumerate(codes[1:], 1):
            level = vdd * ((code >> bit) & 1)
            start = code_start(index, period) + CODE_PHASE * period
            points += [(start, points[-1][1]), (start + CODE_EDGE, level)]
        text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"vcode{bit} c{bit} 0 pwl({text})")
    return lines


def deck(corner, netlist, duty_pct, frequency, seeds, codes=SEQUENCE):
    period = 1 / frequency
    # the last pulse leaves the buffer up to 1.3 periods late (ss, 7.5 GHz) and must fall inside the run
    stop = code_start(len(codes), period) + 2 * period
    bits = " ".join(f"c{bit}" for bit in range(6))
    lines = ["vsupply vdd 0 {vdd}", f"vclock source 0 {input_source(duty_pct, period, corner.vdd)}",
             *code_sources(codes, period, corner.vdd)]
    for seed in seeds:
        # every device keeps the mean of its units' offsets, the first-order equal of the split block
        lines += [mismatch.averaged(netlist, "dcc_adjust", seed, f"dcc_adjust_seed{seed}"),
                  mismatch.averaged(netlist, "clock_buffer", seed, f"clock_buffer_seed{seed}"),
                  f"rsource{seed} source in{seed} {buffer.SOURCE_RESISTANCE:g}",
                  f"xadjust{seed} in{seed} adjusted{seed} {bits} vdd 0 dcc_adjust_seed{seed}",
                  f"xbuffer{seed} adjusted{seed} fclk{seed} vdd 0 clock_buffer_seed{seed}",
                  f"cload{seed} fclk{seed} 0 {buffer.loopsetup.LOAD:g}"]
    step = period / STEPS
    saved = " ".join(f"v(fclk{seed})" for seed in seeds)
    # switched-off fingers leave nodes that only leakage holds: the operating point needs a shunt
    lines += [".options method=trap rshunt=1e9", f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".control", "run", f"write {{raw}} {saved}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def latency(time, wave, level, period):
    """Delay from the input's first rising mid-level crossing to the output's first rising crossing. It can
    exceed a period (about 1.0 of one at 7.5 GHz), so the first pulse must not be swallowed, and the sequence
    opens at code 32."""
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
    """{seed: duty at each of codes} from one deck's run."""
    time = data["time"]
    curves = {}
    for seed in seeds:
        wave = data.get(f"v(fclk{seed})")
        if wave is None:
            raise spicelib.SimulationError(f"the run saved no fclk of seed {seed}")
        delay = latency(time, wave, vdd / 2, period)
        rise = buffer.EDGE_SHARE * period / 2 + delay
        curves[seed] = [pulse_duty(time, wave, vdd / 2, code_start(index, period) + period + rise, period)
                        for index in range(len(codes))]
    return curves


def settled_codes(duties, sequence=SEQUENCE, codes=CODES):
    """(duty at each of codes, spread of the duties measured at the code that sequence repeats, leaving out its
    first pulse) from the duties measured along sequence, which is codes between two pulses at one code."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (len(sequence),) or not np.all(np.isfinite(duties)):
        raise CurveError(f"{len(sequence)} duties expected along the code sequence, got {duties.size}")
    if tuple(sequence[1:-1]) != tuple(codes) or sequence[0] != sequence[-1]:
        raise CurveError("the sequence must be the codes between two pulses at one code")
    repeats = [duties[index] for index, code in enumerate(sequence) if code == sequence[0] and index]
    if len(repeats) < 2:
        raise CurveError("the repeated code must also be among the measured codes")
    return list(duties[1:-1]), float(np.ptp(repeats))


def full_curve(codes, duties):
    """Duty for every code 0..63, linear between the measured codes. Raises where the measured codes do not
    rise, since an interpolation there would invent a monotonic curve."""
    codes, duties = np.asarray(codes), np.asarray(duties, dtype=float)
    if codes.shape != duties.shape or codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(duties)):
        raise CurveError("codes and duties are missing, garbled or of different lengths")
    if codes[0] != 0 or codes[-1] != TOP or np.any(np.diff(codes) <= 0):
        raise CurveError("the measured codes must rise from 0 to 63")
    falls = np.nonzero(np.diff(duties) < 0)[0]
    if falls.size:
        raise CurveError(f"duty falls from code {codes[falls[0]]} to {codes[falls[0] + 1]}")
    return list(np.interp(np.arange(TOP + 1), codes, duties))


def falling_steps(codes, duties):
    """Count of adjacent measured codes between which the duty falls."""
    return int(np.sum(np.diff(np.asarray(duties, dtype=float)) < 0))


def largest_step(codes, duties):
    """Largest rise of duty a code between adjacent measured codes (percent of the period)."""
    codes, duties = np.asarray(codes), np.asarray(duties, dtype=float)
    if codes.shape != duties.shape or codes.size < 2 or not np.all(np.isfinite(duties)):
        raise CurveError("codes and duties are missing or garbled")
    return float(np.max(np.diff(duties) / np.diff(codes)))


def ranges(codes, duties):
    """(duty at 32 less duty at 0, duty at 63 less duty at 32), in percent of the period."""
    lookup = dict(zip(codes, duties))
    if not {0, 32, TOP} <= set(lookup):
        raise CurveError("the range needs codes 0, 32 and 63")
    return lookup[32] - lookup[0], lookup[TOP] - lookup[32]


def detector_offsets(levels, vdd):
    """(largest |threshold - 50 %|, largest |mean of the two thresholds - 50 %|) over the seeds, in percent."""
    if not levels:
        raise CurveError("no detector thresholds")
    pairs = 100 * np.asarray(list(levels.values()), dtype=float) / vdd
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
        raise CurveError("the detector thresholds are garbled")
    return float(np.max(np.abs(pairs - 50))), float(np.max(np.abs(pairs.mean(axis=1) - 50)))


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("dcc")
    netlist = spicelib.netlist_text()
    seeds = mismatch.SEEDS
    results, failures = [], []
    nonmonotonic = 0
    step_pct = step_ps = settle_error = 0.0
    range_low = range_high = np.inf
    with open(folder / "dcc.txt", "w") as log:
        levels = dutydetector.thresholds(folder, corner, netlist, log, seeds)
        for frequency in FREQUENCIES:
            period = 1 / frequency
            for duty_in in INPUT_DUTIES:
                name = f"duty{duty_in}_{frequency / 1e9:.1f}ghz".replace(".", "p")
                text, stop = deck(corner, netlist, duty_in, frequency, seeds)
                spicelib.run(folder, name, text, corner, stop_time=stop,
                             title=f"duty against code, {duty_in} % input at {frequency / 1e9:.1f} GHz")
                curves = measured_curves(spicelib.read_raw(folder / f"{name}.raw"), seeds, SEQUENCE, period,
                                         corner.vdd)
                for seed, along in curves.items():
                    log.write(f"{name} seed {seed:2d}: " + " ".join(f"{c}:{d:.2f}" for c, d in zip(SEQUENCE, along))
                              + "\n")
                    duties, spread = settled_codes(along)
                    settle_error = max(settle_error, spread)
                    nonmonotonic += falling_steps(CODES, duties)
                    step = largest_step(CODES, duties)
                    step_pct, step_ps = max(step_pct, step), max(step_ps, step * period * 1e10)
                    low, high = ranges(CODES, duties)
                    range_low, range_high = min(range_low, low), min(range_high, high)
                    low_pct, high_pct = (100 * level / corner.vdd for level in levels[seed])
                    try:
                        if spread > SETTLE_TOLERANCE:
                            raise CurveError(f"code {CENTRE} reads {spread:.3f} % apart along the sequence")
                        replay = dutysearch.replay(full_curve(CODES, duties), low_pct, high_pct)
                    except CurveError as error:
                        # no settled, monotonic curve to search: a failed case, at its worst duty
                        failures.append(name)
                        log.write(f"{name} seed {seed:2d}: {error}\n")
                        results.append(max(duties, key=lambda value: abs(value - 50)))
                        continue
                    if replay["failed"]:
                        failures.append(name)
                    log.write(f"{name} seed {seed:2d}: codes {replay['code_low']} and {replay['code_high']}, "
                              f"applied {replay['code']} at {replay['duty']:.2f} %\n")
                    results.append(replay["duty"])

    low, _, high, _ = measure.extremes(results)
    spicelib.figure("duty_min_pct", low)
    spicelib.figure("duty_max_pct", high)
    spicelib.figure("dcc_step_max_ps", step_ps)
    spicelib.figure("dcc_step_pct_max", step_pct)
    spicelib.figure("dcc_range_low_pct", range_low)
    spicelib.figure("dcc_range_high_pct", range_high)
    spicelib.figure("dcc_nonmonotonic", nonmonotonic)
    spicelib.figure("dcc_settle_error_pct", settle_error)
    spicelib.figure("dcc_failed", len(failures))
    worst, mean = detector_offsets(levels, corner.vdd)
    spicelib.figure("detector_offset_max_pct", worst)
    spicelib.figure("detector_offset_mean_max_pct", mean)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
