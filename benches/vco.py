"""Tuning curves of the ring with its real loads, for all nine codes at 0 and 105 C: coverage, band search replay,
drift, gain and the start from off."""

import numpy as np

import loopsetup
import measure
import mismatch
import spicelib
import tuning

TEMPS = (0, 105)
# sweep points as shares of vdd, a little past the window (0.3 to 0.7 of vdd) at both ends
SHARES = (0.24, 0.3, 0.37, 0.44, 0.5, 0.56, 0.63, 0.7, 0.76)

# Vctrl steps through the points in one run a code. The first code at the cold end runs on fixed times (dwell and
# step grow with the code as its period does), and the first point also covers the start from the kick.
DWELL = 0.8e-9
FIRST_EXTRA = 0.6e-9
STEP = 1.6e-12
GROWTH = 1.09
# share of each dwell left for the bias and ring to settle after a Vctrl step
SETTLE_SHARE = 0.25
# A point is read from the last whole period in its window. A code with a point that gives fewer rising edges
# than this is run again with LONG times the dwell, so that a slow ring is measured rather than lost; one still
# short of them there has stalled.
MIN_EDGES = 2
LONG = 3

# Every other code is planned in periods of its own ring, taken as the code before it over the ratio of the two
# before that (code 0 hot from code 0 cold). The code's fastest point sets a step of 50 a cycle. Over the corners
# and with the starve fault the plan came within -4.8 to +0.6 % of the measured curve, and code 0 ran slower hot
# than cold at its fastest point, so the step is planned 2 % finer. A run that still gives fewer than 50 steps a
# cycle at its fastest point is run again on its own measured curve.
STEPS_A_CYCLE = 50
PLAN_HEADROOM = 1.02
# code 1 follows code 0 alone at the smallest ratio of neighbouring codes seen (1.08, ss hot)
FIRST_RATIO = 1.08
# Each point is read from the last whole period that ends within MEASURE_CYCLES of its settle, three cycles
# after the kick or one and a half after a Vctrl step. At ss and 0 C the bias still moves the period by 0.3 %
# one cycle after a step, so the settle stays. Read this way from the sweeps of the CI run at 952bd3e (tt, ss,
# ff, each also with doubled wires), every point came within 0.074 % of the frequency timed over the 3.25
# periods used before, and cover_margin_mv moved by 0.16 mV at most.
START_CYCLES = 3
SETTLE_CYCLES = 1.5
# 2.15 periods hold MIN_EDGES edges with the ring up to 7 % slower than planned
MEASURE_CYCLES = 2.15

START_AT = 1e-9
# The bias's fast start bypasses its reference low-pass for 28 to 65 ns over the corners. A run of the bias alone
# times its release, and the start run goes START_TAIL past it. After the release C_filt moves only with its
# 10 us time constant, so the ring's period cannot leave its 2 % band later in the run. Cut at 5 rather than
# 10 ns past the release, the start runs of the CI run at 952bd3e gave start_ns within 1.1 ns of their own
# figure at every corner, and each run within 2 ns. The coarse step leaves a ripple of up to 1.7 % on the
# period, and the last period, which sets the band, moves the figure by that much from one cut to another.
FAST_START_STOP = 120e-9
FAST_START_STEP = 100e-12
START_TAIL = 5e-9
# a period within 2 % needs no more than 20 steps a cycle, so the long start run takes three times the sweep's step
START_STEP_SCALE = 3
# a period counts as settled within 2 % of the last one
START_TOLERANCE = 0.02

SEARCH_N = 24
TRIM_CYCLES = 512

# Supply pushing: every supply of the deck moves together by PUSH_STEP either way, with Vctrl held at
# mid-window and the bias started from its operating point at that supply. The ring is read from the last
# whole period within PUSH_CYCLES of the swept mid-window frequency, after PUSH_SETTLE_CYCLES from the kick.
# The low and high runs start alike, so what is left of the start cancels in their difference. Read that way
# from the supply runs of the CI run at 952bd3e (tt, ss, ff, each also with doubled wires), the worst ratio
# moved by 0.4 % at most and no code's by more than 1.5 %, as with three cycles from the kick (1.4 %).
# Raised by PUSH_STEP, the supply runs the ring up to 3 % faster than the swept frequency, so the step is
# planned 6 % finer.
PUSH_STEP = 0.01
PUSH_SETTLE_CYCLES = 2
PUSH_CYCLES = 2.15
PUSH_HEADROOM = 1.06


def fixed_timing(code, stretch=1):
    """Time step and (start, settled, stop) of each point, from the fixed times scaled with the code."""
    scale = GROWTH ** code
    dwell, extra = DWELL * scale * stretch, FIRST_EXTRA * scale
    spans, start = [], 0.0
    for index in range(len(SHARES)):
        stop = start + dwell + (extra if index == 0 else 0.0)
        settled = extra if index == 0 else start + SETTLE_SHARE * dwell
        spans.append((start, settled, stop))
        start = stop
    return STEP * scale, spans


def planned_timing(freqs, stretch=1):
    """Time step and (start, settled, stop) of each point, in periods of the frequencies planned for them."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (len(SHARES),) or not np.all(np.isfinite(freqs) & (freqs > 0)):
        raise measure.MeasureError(f"a plan needs {len(SHARES)} positive frequencies")
    spans, start = [], 0.0
    for index, frequency in enumerate(freqs):
        settled = start + (START_CYCLES if index == 0 else SETTLE_CYCLES) / frequency
        stop = settled + MEASURE_CYCLES * stretch / frequency
        spans.append((start, settled, stop))
        start = stop
    return 1 / (STEPS_A_CYCLE * PLAN_HEADROOM * freqs.max()), spans


def planned_freqs(curves, temperature, code):
    """Frequencies to plan code's points for, from the codes measured before it, or None for the first code."""
    here = {c: np.asarray(freqs) for c, (_, freqs) in curves.get(temperature, {}).items()}
    if code >= 2 and {code - 1, code - 2} <= set(here):
        return here[code - 1] ** 2 / here[code - 2]
    if code == 1 and 0 in here:
        return here[0] / FIRST_RATIO
    colder = [t for t in curves if t < temperature and code in curves[t]]
    if code == 0 and colder:
        return np.asarray(curves[max(colder)][0][1])
    return None


def staircase(corner, spans):
    points = []
    for (start, _, stop), share in zip(spans, SHARES):
        volts = share * corner.vdd
        points += [f"{start + 1e-12:.6e} {volts:.6g}", f"{stop:.6e} {volts:.6g}"]
    return f"pwl(0 {SHARES[0] * corner.vdd:.6g} " + " ".join(points) + ")"


def deck(corner, code, temperature, bias, step, spans):
    stop = spans[-1][2]
    lines = [f".temp {temperature}", *loopsetup.oscillator_deck(code, source=staircase(corner, spans)),
             f".ic v(n1)=0 v(n2)={corner.vdd:g} v(n3)=0", *loopsetup.ic_lines(bias), ".options method=trap",
             f".tran {step:.4g} {stop:.6e} 0 {step:.4g} uic", ".control", "run",
             "write {raw} v(fclk) v(vlow) v(vhigh)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def last_period(edges, start, stop):
    """Frequency of the last whole period between start and stop, or None with fewer than MIN_EDGES edges
    there."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the edges are garbled")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < MIN_EDGES:
        return None
    return 1 / (inside[-1] - inside[-2])


def read_sweep(folder, name, corner, spans):
    """Frequency at each point and the ladder's window, from one code's raw file. Points with too few edges
    come back as None."""
    stop = spans[-1][2]
    data = spicelib.read_raw(folder / f"{name}.raw")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spicelib.SimulationError(f"{name} stopped at {data['time'][-1]:.3g} s")
    edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
    freqs = [last_period(edges, settled, end) for _, settled, end in spans]
    return freqs, (float(data["v(vlow)"][-1]), float(data["v(vhigh)"][-1]))


def sweep(folder, corner, code, temperature, bias, plan=None):
    """Vctrl, frequency at each point and the ladder's window of one code, planned for the frequencies plan
    or on the fixed times where plan is None."""
    def timing(stretch):
        return fixed_timing(code, stretch) if plan is None else planned_timing(plan, stretch)

    base = f"c{code}_t{temperature}"
    runs = [(base, timing(1)), (base + "_long", timing(LONG))]
    while runs:
        name, (step, spans) = runs.pop(0)
        text, stop = deck(corner, code, temperature, bias, step, spans)
        spicelib.run(folder, name, text, corner, stop_time=stop)
        freqs, window = read_sweep(folder, name, corner, spans)
        if None in freqs:
            continue
        if step * max(freqs) * STEPS_A_CYCLE > 1 + 1e-9 and not name.endswith("_fine"):
            runs = [(base + "_fine", planned_timing(freqs))]
            continue
        return np.array([share * corner.vdd for share in SHARES]), np.array(freqs), window
    raise measure.MeasureError(f"code {code} at {temperature} C gave fewer than {MIN_EDGES} edges at some point "
                               f"even over {LONG} times the dwell")


def fast_start_release(folder, corner, temperature):
    """Time after bias_en rises at which the bias's fast start releases its bypass, from a run of the bias
    alone from every node discharged."""
    name = f"fast_start_t{temperature}"
    mid = loopsetup.TAPS["hold_mid"] * corner.vdd
    edge = loopsetup.REF_EDGE
    lines = [f".temp {temperature}", "vsupply vdd 0 {vdd}",
             f"ven s_bias_en 0 pwl(0 0 {START_AT:.6e} 0 {START_AT + edge:.6e} {{vdd}})",
             f"ren s_bias_en bias_en {loopsetup.LOGIC_IMPEDANCE:g}", f"vvctrl vctrl 0 {mid:.6g}",
             "xbias vctrl bias_en vbp vbn vdd 0 vco_bias", ".options method=trap",
             f".tran {FAST_START_STEP:g} {FAST_START_STOP:g} 0 {FAST_START_STEP:g} uic", ".control", "run",
             "write {raw} v(bias_en) v(xbias.fast)", 'echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, name, "\n".join(lines), corner, stop_time=FAST_START_STOP)
    data = spicelib.read_raw(folder / f"{name}.raw")
    return release_time(data, corner.vdd / 2)


def release_time(data, level):
    """Time from bias_en's rise to the fall of the fast-start node, which must have risen first."""
    enable = measure.crossings(data["time"], data["v(bias_en)"], level)
    fast = data["v(xbias.fast)"]
    falling = measure.crossings(data["time"], fast, level, edge="fall")
    if enable.size == 0 or fast.max() < level:
        raise measure.MeasureError("the fast start never turned on")
    falling = falling[falling > enable[0]]
    if falling.size == 0:
        raise measure.MeasureError("the fast start did not release within the run")
    return float(falling[0] - enable[0])


def start_deck(corner, temperature, stop):
    """Every node discharged but Vctrl, hold_mid on, slowest band, bias_en rising at START_AT.

    Vctrl and the filter's inner node start at the mid tap. From 0 V they creep up through the hold switch with
    a time constant of about 0.3 us, which would set the figure by the run's length rather than by the bias."""
    step = START_STEP_SCALE * fixed_timing(8)[0]
    mid = loopsetup.TAPS["hold_mid"] * corner.vdd
    lines = [f".temp {temperature}", *loopsetup.oscillator_deck(8, "hold_mid", bias_from=START_AT),
             f".ic v(vctrl)={mid:.6g} v(xfilter.zero)={mid:.6g}",
             ".options method=trap", f".tran {step:.4g} {stop:.6e} 0 {step:.4g} uic",
             ".control", "run", "write {raw} v(fclk) v(bias_en) v(xbias.fast)", 'echo "ninebandclock run complete"',
             ".endc"]
    return "\n".join(lines)


def start_time(folder, corner, temperature):
    stop = START_AT + fast_start_release(folder, corner, temperature) + START_TAIL
    name = f"start_t{temperature}"
    spicelib.run(folder, name, start_deck(corner, temperature, stop), corner, stop_time=stop)
    data = spicelib.read_raw(folder / f"{name}.raw")
    half = corner.vdd / 2
    # the ring's own load on the bias must not move the release into the tail
    if START_AT + release_time(data, half) > stop - START_TAIL / 2:
        raise measure.MeasureError(f"{name}: the fast start released less than {START_TAIL / 2 * 1e9:g} ns "
                                   "before the end of the run")
    enable = measure.crossings(data["time"], data["v(bias_en)"], half)
    edges = measure.crossings(data["time"], data["v(fclk)"], half)
    return measure.settling_time(edges, START_TOLERANCE) - enable[0]


def push_timing(frequency):
    """Time step, settling time and stop time of a supply run whose ring runs near frequency."""
    if not frequency > 0:
        raise measure.MeasureError("a supply run needs a frequency to be timed by")
    settle = PUSH_SETTLE_CYCLES / frequency
    return 1 / (STEPS_A_CYCLE * PUSH_HEADROOM * frequency), settle, settle + PUSH_CYCLES / frequency


def push_deck(corner, code, temperature, offset, bias, frequency):
    """The oscillator deck with every supply moved by offset and Vctrl held at mid-window, from the bias's
    operating point at that supply."""
    step, _, stop = push_timing(frequency)
    lines = loopsetup.oscillator_deck(code, source=f"{0.5 * corner.vdd:.6g}")
    lines = [line.replace("{vdd}", "{vdd+dsupply}") for line in lines]
    if sum("{vdd+dsupply}" in line for line in lines) < 2:
        raise spicelib.SimulationError("the oscillator deck names no supply to move")
    lines = [f".temp {temperature}", f".param dsupply={offset:g}", *lines,
             f".ic v(n1)=0 v(n2)={corner.vdd + offset:g} v(n3)=0", *loopsetup.ic_lines(bias),
             ".options method=trap", f".tran {step:.4g} {stop:.6e} 0 {step:.4g} uic", ".control", "run",
             "write {raw} v(fclk)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def push_points(corner):
    return [(label, 0.5 * corner.vdd, sign * PUSH_STEP) for label, sign in (("low", -1), ("high", 1))]


def pushed_frequencies(folder, corner, code, temperature, states, frequency):
    """Ring frequency at the supply less and more PUSH_STEP, Vctrl at mid-window; frequency is the swept one
    there, which sets the run's length. A run with fewer than 50 steps a cycle is run again, timed by the
    frequency it gave."""
    freqs = []
    for label, _, offset in push_points(corner):
        name = f"push_c{code}_t{temperature}_{label}"
        timed_by = frequency
        for _ in range(2):
            text, stop = push_deck(corner, code, temperature, offset, states[label], timed_by)
            spicelib.run(folder, name, text, corner, stop_time=stop)
            data = spicelib.read_raw(folder / f"{name}.raw")
            edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
            step, settle, _ = push_timing(timed_by)
            measured = last_period(edges, settle, stop)
            if measured is None:
                raise measure.MeasureError(f"{name} gave fewer than {MIN_EDGES} edges after its settle")
            if step * measured * STEPS_A_CYCLE <= 1 + 1e-9:
                break
            timed_by, name = measured, name + "_fine"
        freqs.append(measured)
    return freqs


def starve_copy(netlist, node, seed):
    """The ring's pmos starve device with its gate on node and its drain held at mid-supply by vdrain{seed}."""
    lines = [line for line in mismatch.subcircuit(netlist, "ring_stage") if line.split()[:1] == ["Np_starve"]]
    if len(lines) != 1:
        raise spicelib.SimulationError("ring_stage holds no single Np_starve")
    _, _, _, source, bulk, *rest = lines[0].split(" $ ")[0].split()
    return [" ".join([f"Ncopy{seed}", f"drain{seed}", node, source, bulk, *rest]),
            f"vdrain{seed} drain{seed} 0 {{vdd/2}}"]


def reference_deck(corner, netlist, temperature, state):
    """Every seed's bias, each device at the mean offset of its units (mismatch.averaged, which ran in a sixth of
    the time of a deck split into 12-fin units), with Vctrl at mid-supply, each driving a starve copy without an
    offset of its own. Every copy starts its operating-point search from the nominal bias's state, without which
    the deck of 30 copies did not converge at ff, 0 C. The state names the bias's nodes as in the oscillator deck
    (xbias.ref_filt), which become xbias{seed}.ref_filt here. Set on nodes that exist, the guesses let the
    operating point converge in six iterations rather than by gmin stepping."""
    lines = [f".temp {temperature}", "vsupply vdd 0 {vdd}", "ven bias_en 0 {vdd}", "vvctrl vctrl 0 {vdd/2}"]
    for seed in mismatch.SEEDS:
        lines += [mismatch.averaged(netlist, "vco_bias", seed, f"vco_bias_seed{seed}"),
                  f"xbias{seed} vctrl bias_en vbp{seed} vbn{seed} vdd 0 vco_bias_seed{seed}",
                  *starve_copy(netlist, f"vbp{seed}", seed)]
        guesses = {(f"{node}{seed}" if node in ("vbp", "vbn") else f"xbias{seed}.{node.removeprefix('xbias.')}"):
                   value for node, value in state.items() if node != "bias_en"}
        entries = [f"v({node})={value:.6g}" for node, value in guesses.items()]
        lines += [".nodeset " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)]
    saved = " ".join(f"i(vdrain{seed})" for seed in mismatch.SEEDS)
    lines += [".options rshunt=1e12", ".control", "op", f"write {{raw}} {saved}",
              'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def reference_spread(folder, corner, temperature):
    """Sigma over the mean, in percent, of the starve current that the band-centre reference sets at
    mid-window, over the seeds."""
    name = f"reference_t{temperature}"
    folder = folder / "reference"
    folder.mkdir(exist_ok=True)
    state = loopsetup.bias_states(folder, corner, temperature, [("mid", 0.5 * corner.vdd, 0.0)])["mid"]
    spicelib.run(folder, name, reference_deck(corner, spicelib.netlist_text(), temperature, state), corner)
    data = spicelib.read_raw(folder / f"{name}.raw")
    missing = [seed for seed in mismatch.SEEDS if f"i(vdrain{seed})" not in data]
    if missing:
        raise spicelib.SimulationError(f"{name}.raw holds no current for seeds {missing}")
    return tuning.spread_sigma_pct([float(data[f"i(vdrain{seed})"][0]) for seed in mismatch.SEEDS])


def trim_delta(curves, windows, temperature, n=SEARCH_N):
    """Count difference of the trim (hold_high less hold_low) on the band that the search picks for n."""
    vl, vh = windows[temperature]
    mids = tuning.mid_frequencies(curves, windows, temperature)
    counts = {code: tuning.divided_count(f, n, 256) for code, f in mids.items()}
    code, _ = tuning.search_band(counts.get, 256)
    volts, freqs = curves[temperature][code]
    low = tuning.divided_count(tuning.frequency_at(volts, freqs, vl), n, TRIM_CYCLES)
    high = tuning.divided_count(tuning.frequency_at(volts, freqs, vh), n, TRIM_CYCLES)
    return high - low


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("vco")
    curves, windows, rows, states = {}, {}, [], {}
    for temperature in TEMPS:
        curves[temperature] = {}
        points = [("sweep", SHARES[0] * corner.vdd, 0.0), *push_points(corner)]
        operating = loopsetup.bias_states(folder, corner, temperature, points)
        states[temperature] = {label: loopsetup.from_rest(folder, corner, temperature, operating[label], vctrl, offset)
                               for label, vctrl, offset in points}
        for code in range(9):
            volts, freqs, windows[temperature] = sweep(folder, corner, code, temperature,
                                                       states[temperature]["sweep"],
                                                       planned_freqs(curves, temperature, code))
            curves[temperature][code] = (volts, freqs)
            rows += [(temperature, code, v, f) for v, f in zip(volts, freqs)]
    np.savetxt(folder / "tuning.csv", np.array(rows), delimiter=",", header="temp_c,code,vctrl_v,freq_hz", comments="")

    # coverage and the band search
    margin, where, code = tuning.cover_margin(curves, windows)
    spicelib.figure("cover_margin_mv", margin * 1e3)
    spicelib.figure("worst_freq_ghz", where / 1e9)
    spicelib.figure("worst_code", code)
    margin, n, start, code = tuning.search_margin(curves, windows)
    spicelib.figure("search_margin_mv", margin * 1e3)
    spicelib.figure("search_worst_n", n)
    spicelib.figure("search_worst_start_c", start)
    spicelib.figure("search_worst_code", code)

    # drift and gain
    drift, code = tuning.band_drift(curves, windows)
    spicelib.figure("drift_pct", drift * 100)
    spicelib.figure("drift_code", code)
    ratios = [tuning.gain_ratios(*curves[t][c], windows[t]) for t in TEMPS for c in range(9)]
    spicelib.figure("gain_ratio_min", min(low for low, _ in ratios))
    spicelib.figure("gain_ratio_max", max(high for _, high in ratios))
    kvcos = {t: {c: tuning.two_point_kvco(*curves[t][c], windows[t]) for c in range(9)} for t in TEMPS}
    low, high = tuning.gain_temperature_ratios(kvcos[TEMPS[0]], kvcos[TEMPS[-1]])
    spicelib.figure("kvco_temperature_ratio_min", low)
    spicelib.figure("kvco_temperature_ratio_max", high)
    for temperature in TEMPS:
        gains = [tuning.two_point_gain(*curves[temperature][c], windows[temperature]) for c in range(9)]
        spicelib.figure(f"kvco_min_fpv_t{temperature}", min(gains))
        spicelib.figure(f"kvco_max_fpv_t{temperature}", max(gains))
        spicelib.figure(f"trim_delta_n{SEARCH_N}_t{temperature}", trim_delta(curves, windows, temperature))
        mids = tuning.mid_frequencies(curves, windows, temperature)
        for code in (0, 8):
            spicelib.figure(f"code{code}_mid_ghz_t{temperature}", mids[code] / 1e9)

    # supply pushing against each code's own two-point Kvco
    ratios = {}
    for temperature in TEMPS:
        mids = tuning.mid_frequencies(curves, windows, temperature)
        for code in range(9):
            low, high = pushed_frequencies(folder, corner, code, temperature, states[temperature], mids[code])
            kvco = tuning.two_point_kvco(*curves[temperature][code], windows[temperature])
            ratios[(temperature, code)] = tuning.supply_pushing(low, high, PUSH_STEP, kvco)
    with open(folder / "pushing.csv", "w") as stream:
        stream.write("temp_c,code,ratio\n")
        stream.writelines(f"{t},{c},{r:.5f}\n" for (t, c), r in sorted(ratios.items()))
    ratio, temperature, code = tuning.worst_pushing(ratios)
    spicelib.figure("supply_pushing_ratio", ratio)
    spicelib.figure("supply_pushing_temp_c", temperature)
    spicelib.figure("supply_pushing_code", code)

    spicelib.figure("reference_sigma_pct", max(reference_spread(folder, corner, t) for t in TEMPS))
    spicelib.figure("start_ns", max(start_time(folder, corner, temperature) for temperature in TEMPS) * 1e9)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
