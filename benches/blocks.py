"""Block benches for the model: the ring's tuning curves, the pump's currents and the detector's charge."""

import numpy as np

import loopsetup
import measure
import spicelib
from measure import MeasureError

# window of the tuning curves, as shares of vdd, and how far the sweep reaches past it
WINDOW = (0.3, 0.7)
BANDS = 9
REACH = 0.02
GRID_STEP = 0.01
MAX_SPACING = 0.02

# Ring ramp. Vctrl sits RAMP_START at the bottom, then ramps up past the window by RAMP_MARGIN and back.
# The ring follows Vctrl about 0.1 ns late through its bias, so the up and down curves are averaged,
# and the margin keeps the turn out of the bias's memory at the window's ends. At tt and 0 C the mean
# came within 0.08 % of runs held at 0.19 to 0.51 V on bands 0 and 8.
RING_STEP = 2e-12
STEPS_PER_CYCLE = 50
RAMP_START = 0.5e-9
RAMP_MARGIN = 0.06
# ramp time each way for band 0; a band k ramps 2^(k/8) times longer, so every band gives the same
# number of periods a volt
RAMP_TIME = 2.5e-9


def window(corner):
    return WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd


def sweep_grid(corner):
    """Vctrl points of a tuning curve: every GRID_STEP from VL - REACH to VH + REACH."""
    low, high = window(corner)
    count = int(round((high - low + 2 * REACH) / GRID_STEP)) + 1
    return np.linspace(low - REACH, high + REACH, count)


# ring with a Vctrl ramp

def ramp_source(corner, band):
    """PWL Vctrl of the ramp run and the time of its turn."""
    low, high = window(corner)
    bottom, top = low - RAMP_MARGIN, high + RAMP_MARGIN
    ramp = RAMP_TIME * 2 ** (band / 8)
    turn = RAMP_START + ramp
    stop = turn + ramp
    text = f"pwl(0 {bottom:.6g} {RAMP_START:.6e} {bottom:.6g} {turn:.6e} {top:.6g} {stop:.6e} {bottom:.6g})"
    return text, turn, stop


def ring_step(fastest, longest=RING_STEP):
    """longest, or less where the ring runs so fast that it would get fewer than STEPS_PER_CYCLE steps a
    cycle, rounded down to 10 fs."""
    if not fastest > 0:
        raise MeasureError(f"a ring at {fastest} Hz has no cycle to step")
    return min(longest, np.floor(1e14 / (STEPS_PER_CYCLE * fastest)) / 1e14)


def ramp_deck(corner, band, temperature, bias, step=RING_STEP):
    """The ramp run of band, from the bias's operating point bias at the ramp's first voltage."""
    source, turn, stop = ramp_source(corner, band)
    lines = [f".temp {temperature:g}", *loopsetup.oscillator_deck(band, source=source),
             f".ic v(n1)=0 v(n2)={corner.vdd:g} v(n3)=0", *loopsetup.ic_lines(bias), ".options method=trap",
             f".tran {step:g} {stop:.6e} 0 {step:g} uic",
             ".control", "run", "write {raw} v(fclk) v(vctrl)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), turn, stop


def ramp_periods(time, clock, vctrl, level):
    """Every whole period of clock, rising edge to rising edge and falling to falling, as (mid-times,
    Vctrl at the mid-times, frequencies), in time order."""
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges, too few for a period")
    starts = np.concatenate([rises[:-1], falls[:-1]])
    ends = np.concatenate([rises[1:], falls[1:]])
    order = np.argsort(starts + ends)
    starts, ends = starts[order], ends[order]
    mids = 0.5 * (starts + ends)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.shape != np.shape(time) or not np.all(np.isfinite(vctrl)):
        raise MeasureError("Vctrl is garbled or differs in shape from the time")
    return mids, np.interp(mids, time, vctrl), 1 / (ends - starts)


def one_way(volts, freqs, grid, max_spacing=MAX_SPACING):
    """Frequency on the grid from the periods of one ramp direction. The periods must reach past both
    ends of the grid with no gap wider than max_spacing."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    inside = (volts >= grid[0] - max_spacing) & (volts <= grid[-1] + max_spacing)
    volts, freqs = volts[inside], freqs[inside]
    if volts.size < 2 or volts[0] > grid[0] or volts[-1] < grid[-1]:
        raise MeasureError("the ramp's periods do not span the sweep's window")
    widest = np.max(np.diff(volts))
    if widest > max_spacing:
        raise MeasureError(f"the ramp's periods leave a gap of {widest * 1e3:.1f} mV in Vctrl")
    return np.interp(grid, volts, freqs)


def ramp_curve(time, clock, vctrl, level, turn, grid, max_spacing=MAX_SPACING):
    """Tuning curve on the grid from one run whose Vctrl ramps up until turn and down after it: the mean of
    the up and down curves, which cancels the ring's lag behind Vctrl. Also returns half their difference
    as a share of the frequency, the size of that lag."""
    mids, volts, freqs = ramp_periods(time, clock, vctrl, level)
    up = mids < turn
    if not np.any(up) or np.all(up):
        raise MeasureError("the ramp's turn is outside the run's periods")
    rising = one_way(volts[up], freqs[up], grid, max_spacing)
    falling = one_way(volts[~up], freqs[~up], grid, max_spacing)
    mean = 0.5 * (rising + falling)
    if np.any(np.diff(mean) <= 0):
        raise MeasureError("the ring's frequency does not rise with Vctrl across the window")
    return mean, float(np.max(np.abs(falling - rising) / (2 * mean)))


def ramp_run(folder, corner, band, temperature, bias, step=RING_STEP):
    """(frequencies on the sweep grid, up and down split, step) of one ramp run of band at temperature. The run
    repeats at a finer step while the ring's fastest frequency on the grid gets fewer than STEPS_PER_CYCLE
    steps a cycle."""
    grid = sweep_grid(corner)
    name = f"ring_b{band}_t{temperature:g}"
    for _ in range(3):
        deck, turn, stop = ramp_deck(corner, band, temperature, bias, step)
        spicelib.run(folder, name, deck, corner, stop_time=stop)
        data = spicelib.read_raw(folder / f"{name}.raw")
        freqs, split = ramp_curve(data["time"], data["v(fclk)"], data["v(vctrl)"], corner.vdd / 2, turn, grid)
        if ring_step(freqs.max(), longest=np.inf) >= step:
            return freqs, split, step
        step = ring_step(1.02 * freqs.max())
    raise spicelib.SimulationError(f"band {band} at {temperature:g} C still runs faster than "
                                   f"{STEPS_PER_CYCLE} steps a cycle at {step:g} s")


def log_ramp(log, band, temperature, freqs, split, step):
    if log is not None:
        log.write(f"ring band {band} at {temperature:g} C: {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz, "
                  f"up and down {100 * split:.2f} % apart, step {step * 1e12:.2f} ps\n")


def ring_sweep(folder, corner, temps=(0, 105), bands=range(BANDS), log=None):
    """{temp_c: {band: (volts, freqs)}} of the ring with its real loads, one ramp run a band and temperature."""
    grid = sweep_grid(corner)
    sweep = {}
    for temperature in temps:
        sweep[temperature] = {}
        bias = loopsetup.bias_start(folder, corner, window(corner)[0] - RAMP_MARGIN, temperature)
        for band in bands:
            # the fastest bands at ff pass 10 GHz, so they run again at a finer step
            freqs, split, step = ramp_run(folder, corner, band, temperature, bias)
            sweep[temperature][band] = (grid.copy(), freqs)
            log_ramp(log, band, temperature, freqs, split, step)
    return sweep


# pump currents by a DC sweep of Vctrl

PUMP_STEP = 0.005
LADDER = "xladder vlow vmid vhigh vref vdd 0 ladder"


def level_sources(levels, suffix=""):
    """Static logic levels through the logic's source impedance."""
    lines = []
    for name, level in levels.items():
        lines += [f"v{name}{suffix} s_{name}{suffix} 0 {'{vdd}' if level else 0}",
                  f"r{name}{suffix} s_{name}{suffix} {name}{suffix} {loopsetup.LOGIC_IMPEDANCE:g}"]
    return lines


def code_bits(code):
    if not 1 <= code <= 15:
        raise spicelib.SimulationError(f"pump code {code} is not 1 to 15")
    return [(code >> k) & 1 for k in range(4)]


def pump_deck(corner, codes):
    """One pump a code and direction on the one ladder, each on its own probe to the swept Vctrl."""
    low, high = window(corner)
    lines = ["vsupply vdd 0 {vdd}", LADDER, "vsweep vctrl 0 0.35",
             *level_sources({"high": 1, "low": 0})]
    for code in codes:
        bits = " ".join("high" if bit else "low" for bit in code_bits(code))
        for direction, steer in (("up", "high low low high"), ("down", "low high high low")):
            tag = f"{direction}{code}"
            lines += [f"xpump_{tag} {steer} {bits} high vref out_{tag} vdd 0 charge_pump",
                      f"vprobe_{tag} out_{tag} vctrl 0"]
    # whole steps from the bottom, so the last point reaches the top
    start = low - REACH
    stop = start + PUMP_STEP * np.ceil((high + REACH - start) / PUMP_STEP - 1e-9)
    lines += [".options rshunt=1e12", ".control",
              f"dc vsweep {start:.9g} {stop + PUMP_STEP / 4:.9g} {PUMP_STEP:g}", "write {raw}",
              'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def pump_currents(data, codes):
    """{code: {"up": (volts, amps), "down": (volts, amps)}} from the sweep, as magnitudes. The probe reads
    current out of the pump, so up must be positive and down negative everywhere."""
    volts = data.get("v(vctrl)", data.get("v-sweep"))
    if volts is None:
        raise MeasureError("the pump sweep holds no Vctrl")
    result = {}
    for code in codes:
        result[code] = {}
        for direction, sign in (("up", 1), ("down", -1)):
            name = f"i(vprobe_{direction}{code})"
            if name not in data:
                raise MeasureError(f"the pump sweep holds no {name}")
            amps = sign * np.asarray(data[name], dtype=float)
            if amps.shape != volts.shape or not np.all(np.isfinite(amps)):
                raise MeasureError(f"{name} is garbled")
            if np.any(amps <= 0):
                raise MeasureError(f"code {code} {direction}: the current runs the wrong way at "
                                   f"{volts[np.argmin(amps)] * 1e3:.0f} mV")
            result[code][direction] = (np.array(volts, dtype=float), amps)
    return result


def pump_sweep(folder, corner, codes=range(1, 16)):
    """Up and down currents of the pump against Vctrl from VL - REACH to VH + REACH, with the ladder's vref,
    for every code, at the corner's temperature."""
    codes = list(codes)
    spicelib.run(folder, "pump", pump_deck(corner, codes), corner)
    data = spicelib.read_raw(folder / "pump.raw")
    low, high = window(corner)
    volts = data.get("v(vctrl)", data.get("v-sweep"))
    if volts is None or volts[0] > low - REACH + 1e-6 or volts[-1] < high + REACH - 1e-6:
        raise spicelib.SimulationError("the pump sweep does not span the window")
    return pump_currents(data, codes)


# detector and pump: charge a reference cycle against phase error

# At tt the charges at 1 ps steps came within 1 aC of those at 0.5 ps; at 2 ps they moved by 4 aC
DETECTOR_STEP = 1e-12
DETECTOR_START = 2e-9
# cycles run at zero error ahead of the offsets, so the latches and the pump's dump start from a cycle
# like those of lock
WARM_CYCLES = 2
# phase errors of the detector run, with three or more within 5 ps of zero for the slope there
DETECTOR_OFFSETS = np.array([-20, -10, -5, -3, -2, 0, 2, 3, 5, 10, 20]) * 1e-12
# a cycle's charge is integrated from this far ahead of its reference edge to the same point of the next
LEAD = 1e-9


def edge_train(first, delays, period, vdd):
    """PWL of a clock whose k-th rising edge starts at first + k period + delays[k], half a period high."""
    points = []
    for k, delay in enumerate(delays):
        rise = first + k * period + delay
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + loopsetup.REF_EDGE, vdd), (fall, vdd), (fall + loopsetup.REF_EDGE, 0.0)]
    return "pwl(0 0 " + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def detector_errors(offsets, warm_cycles=WARM_CYCLES, closing_zero=True):
    """Phase error of every cycle of the detector run: zeros to warm up, the offsets, and with closing_zero a
    zero again, so that the run shows how much one cycle remembers of the last."""
    closing = [0.0] if closing_zero else []
    return np.concatenate([np.zeros(warm_cycles), np.asarray(offsets, dtype=float), closing])


def detector_deck(corner, errors, code, vctrl, start=DETECTOR_START, tail=0.0):
    """Reference and divided clock through the reference's source impedance into the detector, which drives
    the pump at code into Vctrl held at vctrl through a probe. A positive error makes the divided edge late,
    so the reference leads. The run stops tail short of a whole period after the last edge."""
    period = loopsetup.REF_PERIOD
    stop = start + len(errors) * period - tail
    bits = {f"d{k}": bit for k, bit in enumerate(code_bits(code))}
    lines = ["vsupply vdd 0 {vdd}", LADDER, f"vhold held 0 {vctrl:.6g}",
             f"vref_clock s_ref 0 {edge_train(start, np.zeros(len(errors)), period, corner.vdd)}",
             f"vdiv_clock s_div 0 {edge_train(start, errors, period, corner.vdd)}",
             f"rref s_ref ref {loopsetup.REF_IMPEDANCE}", f"rdiv s_div div {loopsetup.REF_IMPEDANCE}",
             *level_sources(bits | {"cp_en": 1}),
             "xpfd ref div up upb dn dnb vdd 0 pfd",
             "xpump up upb dn dnb d0 d1 d2 d3 cp_en vref out vdd 0 charge_pump",
             "vprobe out held 0",
             ".options method=trap rshunt=1e12",
             f".tran {DETECTOR_STEP:g} {stop:.6e} 0 {DETECTOR_STEP:g}",
             ".control", "run", "write {raw} v(ref) v(div) i(vprobe)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines), stop


def cycle_charges(time, current, edges, lead=LEAD):
    """Charge of current over each reference cycle, from lead ahead of one edge to lead ahead of the next
    (the last cycle runs as long as the period before it)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current differ in shape or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) < 0):
        raise MeasureError("the current or its time is garbled")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("a cycle needs two or more rising reference edges in order")
    bounds = np.append(edges, 2 * edges[-1] - edges[-2]) - lead
    if bounds[0] < time[0] or bounds[-1] > time[-1] * (1 + 1e-9):
        raise MeasureError("a cycle reaches outside the run")
    charge = np.concatenate([[0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(bounds, time, charge))


def detector_charge(folder, corner, offsets_s, code, vctrl=None, log=None, warm_cycles=WARM_CYCLES,
                    closing_zero=True, start=DETECTOR_START, tail=0.0):
    """(offsets, charge into Vctrl a reference cycle) at each phase error, with Vctrl held at vctrl
    (mid-window by default), after warm_cycles at zero error. The first edge comes at start, and the run
    stops tail short of a whole period after the last edge."""
    vctrl = 0.5 * corner.vdd if vctrl is None else vctrl
    offsets = np.asarray(offsets_s, dtype=float)
    errors = detector_errors(offsets, warm_cycles, closing_zero)
    deck, stop = detector_deck(corner, errors, code, vctrl, start=start, tail=tail)
    spicelib.run(folder, "detector", deck, corner, stop_time=stop)
    data = spicelib.read_raw(folder / "detector.raw")
    edges = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    divided = measure.crossings(data["time"], data["v(div)"], corner.vdd / 2)
    if edges.size != errors.size or divided.size != errors.size:
        raise spicelib.SimulationError(f"{edges.size} reference and {divided.size} divided edges in the detector run, "
                                       f"{errors.size} expected")
    charges = cycle_charges(data["time"], data["i(vprobe)"], edges)
    measured = divided - edges
    if np.max(np.abs(measured - errors)) > 0.2e-12:
        raise spicelib.SimulationError("the detector's inputs are not at the intended phase errors")
    measured_charges = charges[warm_cycles:warm_cycles + offsets.size]
    if log is not None:
        after = f" and {charges[-1] * 1e15:.3f} fC after them" if closing_zero else ""
        log.write(f"detector at code {code}, Vctrl {vctrl * 1e3:.0f} mV: zero-error charge "
                  f"{charges[warm_cycles - 1] * 1e15:.3f} fC before the offsets{after}\n")
        for error, charge in zip(offsets, measured_charges):
            log.write(f"  {error * 1e12:+6.1f} ps: {charge * 1e15:+8.3f} fC\n")
    return offsets, measured_charges


def gain_error_pct(offsets, charges, small=(2e-12, 5e-12), large=20e-12):
    """Worst deviation in percent of the gain (Q(e) - Q(0)) / e at every error e from small[0] to small[1]
    either side of zero, from the gain at the same side's large error."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasureError("offsets and charges differ in shape")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or a charge is not a number")

    def at(error):
        hits = np.nonzero(np.abs(offsets - error) < 1e-15)[0]
        if hits.size == 0:
            raise MeasureError(f"no charge at {error * 1e12:+.1f} ps")
        return charges[hits[0]]

    zero = at(0.0)
    worst = 0.0
    for sign in (1, -1):
        reference = (at(sign * large) - zero) / (sign * large)
        if reference <= 0:
            raise MeasureError(f"the charge at {sign * large * 1e12:+.0f} ps has the wrong sign")
        near = [e for e in offsets if sign * e > 0 and small[0] - 1e-15 <= abs(e) <= small[1] + 1e-15]
        if not near:
            raise MeasureError(f"no error from {small[0] * 1e12:g} to {small[1] * 1e12:g} ps on the "
                               f"{'lead' if sign > 0 else 'lag'} side")
        for error in near:
            gain = (at(error) - zero) / error
            worst = max(worst, abs(gain / reference - 1))
    return 100 * worst


def detector_gain_ratio(offsets, charges):
    """The detector and pump's measured gain within 5 ps of zero over their gain at -20 and +20 ps, the factor
    by which the loop in lock sees the pump current."""
    from model.detector import DetectorModel
    from model.errors import ModelError

    try:
        detector = DetectorModel.fit(np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float))
    except ModelError as error:
        raise MeasureError(f"the detector run gives no gain: {error}") from error
    near, far = detector.gain_near_zero(), detector.far_gain()
    if not (near > 0 and far > 0):
        raise MeasureError(f"the detector's charge does not rise with the phase error ({near:.3g} A near zero, "
                           f"{far:.3g} A at 20 ps)")
    return near / far
