"""Decks around pll_core: ring measurements at the corner, band and pump code by the calibration's rules,
the lock voltage, and the steady-state snapshot that every loop run starts from."""

from dataclasses import dataclass, field

import numpy as np

import measure
import spicelib
import tuning

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
REF_IMPEDANCE = 200
LOGIC_IMPEDANCE = 1e3
LOAD = 20e-15
# Default of the trim_target register, the same number as the logic's reset value. 1200 would centre the
# crossover between 3 and 15 MHz on a log scale. It sits 2.5 % lower so that band 0 at ss and 105 C, with a
# count difference near 79 at N = 30, still trims inside code 15 (1170 needs at least 76).
TRIM_TARGET = 1170
# windows of the ladder as shares of vdd
TAPS = {"hold_low": 0.3, "hold_mid": 0.5, "hold_high": 0.7}
TUNE_TIME = 1.6e-9
TUNE_SETTLE = 0.4e-9
TUNE_STEP = 2e-12
# the snapshot is taken this long before a reference edge, while the detector is idle
SNAPSHOT_LEAD = 1e-9
# The align run needs two divided edges past the start from rest, and the settle run two reference edges
# for the detector to leave the state that the align run's divided edges left it in.
ALIGN_CYCLES = 3
ALIGN_START = 2e-9
SETTLE_START = 0.5e-9
SETTLE_CYCLES = 2
SNAPSHOT_WINDOW = 0.1e-9
# The pump's replica and dump loops take about 50 ns from rest at ss (0.5 pF on the replica midpoint),
# longer than the snapshot's runs, so the bias blocks settle first in a run of their own at a coarse step.
BIAS_SETTLE = 300e-9
BIAS_STEP = 200e-12
# nets of pll_core that the bias run drives from sources; the core's own drivers set them in the loop
BIAS_DRIVEN = {"vdd", "vctrl", "up", "upb", "dn", "dnb", "d0", "d1", "d2", "d3", "cp_en", "bias_en",
               "hold_low", "hold_mid", "hold_high"}

PORTS = ("ref div fclk b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 m0 m1 m2 m3 cp_en bias_en "
         "hold_low hold_mid hold_high dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop comparator_en "
         "above_high below_low duty_high").split()
INPUTS = [port for port in PORTS if port not in ("ref", "div", "fclk", "above_high", "below_low", "duty_high")]
# duty adjuster's centre code, which the loop decks hold; the duty search moves fclk's edges, not its frequency
DUTY_CENTRE = 64


@dataclass
class Setting:
    """Codes and levels that the control logic would give the core."""

    n: int
    band: int = 4
    code: int = 8
    cp_en: int = 1
    bias_en: int = 1
    hold: str = ""
    duty: int = DUTY_CENTRE
    chop: int = 0
    comparator_en: int = 1

    def levels(self):
        m = self.n // 2
        levels = {f"b{k}": int(k < self.band) for k in range(8)}
        levels |= {f"d{k}": (self.code >> k) & 1 for k in range(4)}
        levels |= {f"m{k}": (m >> k) & 1 for k in range(4)}
        levels |= {"cp_en": self.cp_en, "bias_en": self.bias_en}
        levels |= {name: int(name == self.hold) for name in TAPS}
        levels |= duty_levels(self.duty)
        levels |= {"chop": self.chop, "comparator_en": self.comparator_en}
        return levels


def duty_levels(code):
    if not 0 <= code <= 127:
        raise spicelib.SimulationError(f"duty code {code} is outside 0 to 127")
    return {f"dcc{k}": (code >> k) & 1 for k in range(7)}


@dataclass
class Calibration:
    setting: Setting
    mid_freqs: dict = field(default_factory=dict)
    tap_freqs: dict = field(default_factory=dict)
    delta_count: int = 0
    lock_volts: float = 0.0


def core_deck(setting, ref_delay, step, corner, stop, start=0.0, ic=None, save="all", rest=False):
    """A transient of pll_core with the logic levels of setting, a reference whose first rising edge starts
    at ref_delay, and the given time step. With rest, the run starts from ic and 0 V elsewhere (uic);
    otherwise from an operating point that holds the nodes of ic."""
    if setting.n % 2 or not 20 <= setting.n <= 30:
        raise spicelib.SimulationError(f"N = {setting.n} is not an even number from 20 to 30")
    lines = ["vsupply vdd 0 {vdd}",
             f"vrefgen s_ref 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:g} {REF_EDGE:g} "
             f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:g})",
             f"rref s_ref ref {REF_IMPEDANCE}"]
    for name, level in setting.levels().items():
        lines += [f"v{name} s_{name} 0 {'{vdd}' if level else 0}", f"r{name} s_{name} {name} {LOGIC_IMPEDANCE:g}"]
    lines.append("xcore " + " ".join(PORTS) + " vdd 0 pll_core")
    lines.append(f"cload fclk 0 {LOAD:g}")
    lines += ic_lines(ic or {})
    if rest:
        # the logic inputs start at their levels, so that no enable glitches low in the first steps
        lines += ic_lines({name: corner.vdd * level for name, level in setting.levels().items() if name not in (ic or {})})
    # rshunt lets the operating point converge past the varactors' inner nodes
    lines += [".options method=trap rshunt=1e12", f".tran {step:.4e} {stop:.6e} {start:.6e} {step:.4e}" + " uic" * rest,
              ".control", "run", f"write {{raw}} {save}" if save != "all" else "write {raw}",
              'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def ring_kick(corner, vctrl, prefix="xcore."):
    """Initial values for a run from rest (uic): the ring's nodes set so that it starts at once, and Vctrl
    with the filter's inner node at vctrl. Every other node starts at 0 V."""
    kick = {"n1": 0.0, "n2": corner.vdd, "n3": 0.0, "vctrl": vctrl, "xfilter.zero": vctrl}
    return {prefix + node: value for node, value in kick.items()}


def ic_lines(values):
    entries = [f"v({node})={value:.9g}" for node, value in values.items()]
    return [".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)]


def bias_states(folder, corner, temperature, points):
    """Node voltages of vco_bias alone at its operating point, for each (label, vctrl, supply offset), named
    as inside xbias of the oscillator deck (every node of xbias, vbp and vbn). temperature None keeps the
    corner's own. Decks that start from rest (uic) take them as .ic, because the band-centre reference sits
    behind a low-pass of a few hundred ns and would otherwise start from 0 V. Note that uic still starts the
    devices' internal nodes at 0 V, so the reference must ride out that first step."""
    name = "bias_op" + (f"_t{temperature:g}" if temperature is not None else "")
    lines = [f".temp {temperature:g}"] if temperature is not None else []
    lines += [".param dsupply=0", "vsupply vdd 0 {vdd+dsupply}", "vvctrl vctrl 0 0", "ven bias_en 0 {vdd+dsupply}",
              "xbias vctrl bias_en vbp vbn vdd 0 vco_bias", ".options rshunt=1e12", ".control"]
    for label, vctrl, offset in points:
        lines += [f"alterparam dsupply={offset:g}", "reset", f"alter vvctrl dc={vctrl:.6g}", "op",
                  f"write {name}_{label}.raw", "destroy all"]
    lines += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, name, "\n".join(lines), corner)
    states = {}
    for label, _, _ in points:
        data = spicelib.read_raw(folder / f"{name}_{label}.raw")
        states[label] = {key[2:-1]: float(value[0]) for key, value in data.items()
                         if key.startswith("v(xbias.") or key in ("v(vbp)", "v(vbn)", "v(bias_en)")}
        if not {"vbp", "vbn"} <= set(states[label]) or len(states[label]) < 4:
            raise spicelib.SimulationError(f"{name}_{label}.raw holds no bias nodes")
    return states


# operating point and C_filt's uic kick of vco_bias alone, by run folder, corner, temperature and Vctrl
BIAS_STARTS = {}
# Under uic the devices' internal nodes start at 0 V. In the first steps they move C_filt, the capacitor of the
# bias's reference low-pass, by about 1.5 mV (mostly Nn_ref's drain charge through its gate), and the filter's
# 10 us time constant would keep that for the whole run and every run after it. A deck from rest therefore
# starts C_filt lower by the kick that a short run of the bias alone shows from the same state.
FILTER_NODE = "xbias.ref_filt"
KICK_RUN = 20e-12
KICK_STEP = 1e-12


def bias_kick(folder, corner, temperature, state, vctrl, offset=0.0):
    """Change of C_filt's voltage over the first KICK_RUN of a uic start of vco_bias alone from state."""
    if FILTER_NODE not in state:
        raise spicelib.SimulationError(f"the bias state has no {FILTER_NODE}")
    name = "bias_kick" + (f"_t{temperature:g}" if temperature is not None else "")
    lines = [f".temp {temperature:g}"] if temperature is not None else []
    lines += [f".param dsupply={offset:g}", "vsupply vdd 0 {vdd+dsupply}", f"vvctrl vctrl 0 {vctrl:.6g}",
              "ven bias_en 0 {vdd+dsupply}", "xbias vctrl bias_en vbp vbn vdd 0 vco_bias",
              *ic_lines({node: value for node, value in state.items() if node != "bias_en"}),
              ".options method=trap", f".tran {KICK_STEP:g} {KICK_RUN:g} 0 {KICK_STEP:g} uic", ".control", "run",
              f"write {{raw}} v({FILTER_NODE})", 'echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, name, "\n".join(lines), corner, stop_time=KICK_RUN)
    data = spicelib.read_raw(folder / f"{name}.raw")
    return float(data[f"v({FILTER_NODE})"][-1]) - state[FILTER_NODE]


def lowered(state, kick):
    return state | {FILTER_NODE: state[FILTER_NODE] - kick}


def from_rest(folder, corner, temperature, state, vctrl, offset=0.0):
    """state with C_filt lowered by its uic kick, for a deck that starts from rest."""
    return lowered(state, bias_kick(folder, corner, temperature, state, vctrl, offset))


def bias_point(folder, corner, vctrl, temperature=None):
    """vco_bias's operating point at vctrl and C_filt's uic kick from it, run once a run folder."""
    key = (str(folder), corner.name, corner.process, corner.vdd, tuple(sorted(corner.params.items())), temperature,
           round(vctrl, 6))
    if key not in BIAS_STARTS:
        state = bias_states(folder, corner, temperature, [("start", vctrl, 0.0)])["start"]
        BIAS_STARTS[key] = state, bias_kick(folder, corner, temperature, state, vctrl)
    return BIAS_STARTS[key]


def bias_start(folder, corner, vctrl, temperature=None, prefix=""):
    """vco_bias's operating point at vctrl, as .ic entries of a deck from rest (C_filt less its kick, see
    from_rest), named with prefix (the bias's nets in a deck of pll_core are xcore.xbias.* and xcore.vbp,
    xcore.vbn)."""
    state = lowered(*bias_point(folder, corner, vctrl, temperature))
    # bias_en is a port, named by the deck itself once the bias sits inside another cell
    return {prefix + node: value for node, value in state.items() if node != "bias_en" or not prefix}


def oscillator_deck(band, hold="", source=None, bias_from=None, adjuster=False):
    """The ring with its real loads (div2 on n1, a dummy div2 on n3, the clock buffer and its 20 fF on n2), its
    bias, and the ladder. Vctrl is the loop filter node, held by the hold switches, or, with source, driven by
    the source vvctrl at that voltage. With bias_from, bias_en rises only at that time.

    In pll_core the duty adjuster comes between n2 and the buffer, and with adjuster it does here too, at its
    centre code. n2 then sees the adjuster's 16 kOhm into its slicer rather than the buffer's 2-fin first stage,
    and the ring runs 0.66 % faster (6.7786 against 6.7341 GHz at tt, band 4, Vctrl at mid-supply; 6.7769 GHz in
    the core). The calibration's decks carry it, so that the loop runs start at the core's own lock voltage, and
    so do the jitter bench's, whose kicks are timed on the carrier at that lock voltage: without it the ring ran
    0.6 % off and a kick missed its node (CI at e17a448). The vco bench and the ring decks of the model, lock_fit
    and logic benches leave it out: its 36 devices made a sweep deck of the vco bench 18 % dearer (19.3 against
    16.4 CPU-seconds at ff, code 4, 0 C), and the start from rest at ff, 0 C then stopped on a time step too
    small at 89.8 of 90 ns."""
    levels = {f"b{k}": int(k < band) for k in range(8)} | {"bias_en": 1}
    levels |= {name: int(name == hold) for name in TAPS}
    if adjuster:
        levels |= duty_levels(DUTY_CENTRE)
    lines = ["vsupply vdd 0 {vdd}"]
    for name, level in levels.items():
        drive = f"{'{vdd}' if level else 0}"
        if name == "bias_en" and bias_from is not None:
            drive = f"pwl(0 0 {bias_from:.6e} 0 {bias_from + REF_EDGE:.6e} {{vdd}})"
        lines += [f"v{name} s_{name} 0 {drive}", f"r{name} s_{name} {name} {LOGIC_IMPEDANCE:g}"]
    lines += ["xladder vlow vmid vhigh vref vdd 0 ladder",
              "xbias vctrl bias_en vbp vbn vdd 0 vco_bias",
              "xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring",
              "xdiv2 n1 half halfb vdd 0 div2",
              "xdummy n3 dummy dummyb vdd 0 div2"]
    if adjuster:
        lines += ["xdcc n2 adjusted dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 vdd 0 dcc_adjust",
                  "xbuffer adjusted fclk vdd 0 clock_buffer"]
    else:
        lines.append("xbuffer n2 fclk vdd 0 clock_buffer")
    lines.append(f"cload fclk 0 {LOAD:g}")
    if source is None:
        lines += ["xfilter vctrl 0 loop_filter",
                  "xhold vctrl vlow vmid vhigh hold_low hold_mid hold_high vdd 0 vctrl_hold"]
    else:
        lines.append(f"vvctrl vctrl 0 {source}")
    return lines


def tune(folder, corner, band, vctrl, hold, name):
    """The ring's frequency at fclk with Vctrl preset on the filter, held there where hold names a tap."""
    lines = oscillator_deck(band, hold, adjuster=True)
    lines += ic_lines(ring_kick(corner, vctrl, "") | bias_start(folder, corner, vctrl))
    lines += [".options method=trap", f".tran {TUNE_STEP:g} {TUNE_TIME:g} 0 {TUNE_STEP:g} uic",
              ".control", "run", "write {raw} v(fclk)", 'echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, name, "\n".join(lines), corner, stop_time=TUNE_TIME)
    data = spicelib.read_raw(folder / f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
    return measure.frequency(edges, start=TUNE_SETTLE)


def calibrate(folder, corner, n, log):
    """Band search at mid-window and the two-point pump trim, both on held Vctrl, then the lock voltage."""
    target = n * (1 / REF_PERIOD)
    cal = Calibration(Setting(n=n))
    mid = TAPS["hold_mid"] * corner.vdd
    band, cal.mid_freqs = tuning.search_band(lambda code: tune(folder, corner, code, mid, "hold_mid", f"band{code}"),
                                             target)
    for code, freq in sorted(cal.mid_freqs.items()):
        log.write(f"band {code}: {freq / 1e9:.4f} GHz at mid-window\n")
    cal.setting.band = band
    for tap, share in TAPS.items():
        cal.tap_freqs[share] = (cal.mid_freqs[band] if tap == "hold_mid"
                                else tune(folder, corner, band, share * corner.vdd, tap, tap))
    low, high = tuning.divided_count(cal.tap_freqs[0.3], n), tuning.divided_count(cal.tap_freqs[0.7], n)
    cal.delta_count = high - low
    cal.setting.code = tuning.pump_code(cal.delta_count, TRIM_TARGET)
    volts = [share * corner.vdd for share in sorted(cal.tap_freqs)]
    freqs = [cal.tap_freqs[share] for share in sorted(cal.tap_freqs)]
    cal.lock_volts = tuning.voltage_for(volts, freqs, target)
    # one more point with the hold released, as in lock, to refine the lock voltage
    near = tune(folder, corner, band, cal.lock_volts, "", "lock_check")
    slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
    cal.lock_volts += (target - near) / slope
    log.write(f"band {band}, counts {low} and {high}, delta {cal.delta_count}, code {cal.setting.code}, "
              f"lock at {cal.lock_volts * 1e3:.2f} mV ({near / 1e9:.4f} GHz before the refinement)\n")
    return cal


def bias_deck(setting, vctrl, bias):
    """The blocks of pll_core that hold no clock (ladder, pump, ring bias and hold switches), named as in
    pll_core, with Vctrl held at vctrl, the pump idle and the logic levels of setting, from rest, the ring bias
    from its operating point bias."""
    levels = setting.levels() | {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.9g}"]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items()
              if name in BIAS_DRIVEN]
    lines += ["xpump up upb dn dnb d0 d1 d2 d3 cp_en vref vctrl vdd 0 charge_pump",
              "xladder vlow vmid vhigh vref vdd 0 ladder",
              "xhold vctrl vlow vmid vhigh hold_low hold_mid hold_high vdd 0 vctrl_hold",
              "xbias vctrl bias_en vbp vbn vdd 0 vco_bias", *ic_lines(bias),
              ".options method=trap", f".tran {BIAS_STEP:g} {BIAS_SETTLE:g} 0 {BIAS_STEP:g} uic",
              ".control", "run", "write {raw}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def node_voltages(data, time, driven):
    """Every node voltage of a raw file at time, for an .ic: the v( vectors, without the simulator's own
    branch nodes (named with #), the bench's source nodes (s_...) and the nets in driven."""
    values = {}
    for name, trace in data.items():
        node = name[2:-1]
        if name.startswith("v(") and "#" not in name and not node.startswith("s_") and node not in driven:
            values[node] = float(np.interp(time, data["time"], trace))
    if not values:
        raise spicelib.SimulationError("the run wrote no node voltage to start from")
    return values


def settled_bias(folder, corner, setting, vctrl):
    """Node voltages of the bias blocks at the end of the bias run, named as inside xcore."""
    deck = bias_deck(setting, vctrl, bias_start(folder, corner, vctrl))
    spicelib.run(folder, "bias", deck, corner, stop_time=BIAS_SETTLE)
    data = spicelib.read_raw(folder / "bias.raw")
    values = {"xcore." + node: value for node, value in node_voltages(data, data["time"][-1], BIAS_DRIVEN).items()}
    if not any(node.startswith("xcore.xpump.") for node in values):
        raise spicelib.SimulationError("the bias run wrote no node of the pump")
    return values


@dataclass
class Snapshot:
    ic: dict
    next_div: float


def snapshot(folder, corner, cal, steps_per_cycle, log):
    """Steady state of the ring, the dividers and the detector at the lock voltage, taken SNAPSHOT_LEAD ahead
    of a reference edge.

    The bias blocks start settled, from a run of their own at the lock voltage. The align run starts the core
    from rest with the reference held low and finds the divided edges. The settle run goes on from the align
    run's last state with the reference on the divided edges for SETTLE_CYCLES reference cycles. Both keep the
    pump parked (cp_en low), so Vctrl stays at the lock voltage. The loop runs start from it with the pump on."""
    step = 1 / (steps_per_cycle * cal.setting.n / REF_PERIOD)
    kick = settled_bias(folder, corner, cal.setting, cal.lock_volts) | ring_kick(corner, cal.lock_volts)
    # the align run starts from rest too, so C_filt goes in less the kick of its first steps
    kick["xcore." + FILTER_NODE] -= bias_point(folder, corner, cal.lock_volts)[1]
    parked = Setting(**{**cal.setting.__dict__, "cp_en": 0})
    # the bench's own sources drive the supply, the reference and the logic inputs, cp_en among them
    driven = {"vdd", "ref", *INPUTS}

    # align: the reference stays low past the end of the run
    stop = ALIGN_CYCLES * REF_PERIOD
    deck = core_deck(parked, 2 * stop, step, corner, stop, ic=kick, rest=True)
    spicelib.run(folder, "align", deck, corner, stop_time=stop)
    data = spicelib.read_raw(folder / "align.raw")
    divided = measure.crossings(data["time"], data["v(div)"], corner.vdd / 2)
    divided = divided[divided > ALIGN_START]
    if divided.size < 2:
        raise spicelib.SimulationError("the divider gave fewer than two edges with the pump parked")
    period = np.diff(divided).mean()
    state = node_voltages(data, stop, driven)
    # After the start from rest the parked ring ran up to 1.2 % off the calibrated frequency (7.5 GHz, tt),
    # so Vctrl had moved; the settle and loop runs start from the measured lock voltage, as the calibration
    # left it.
    state["xcore.vctrl"] = state["xcore.xfilter.zero"] = cal.lock_volts
    log.write(f"parked: divided period {period * 1e9:.4f} ns\n")

    # settle: the first reference edge on the first divided edge after SETTLE_START; its rising edge crosses
    # mid-level half an edge late
    first = divided[-1] - stop
    first += period * np.ceil((SETTLE_START - first) / period)
    delay = first - REF_EDGE / 2
    taken = first + SETTLE_CYCLES * REF_PERIOD - SNAPSHOT_LEAD
    stop = taken + SNAPSHOT_LEAD + REF_PERIOD / 4
    deck = core_deck(parked, delay, step, corner, stop, start=taken - SNAPSHOT_WINDOW, ic=state)
    spicelib.run(folder, "settle", deck, corner, stop_time=stop)
    data = spicelib.read_raw(folder / "settle.raw")
    half = corner.vdd / 2
    reference = measure.crossings(data["time"], data["v(ref)"], half)
    divided = measure.crossings(data["time"], data["v(div)"], half)
    later = reference[reference > taken]
    if later.size == 0 or divided.size == 0:
        raise spicelib.SimulationError("no reference or divided edge after the snapshot")
    next_div = divided[np.argmin(np.abs(divided - later[0]))]
    if abs(next_div - later[0]) > REF_PERIOD / 2:
        raise spicelib.SimulationError("the divided edge was more than half a period from the reference at the snapshot")
    ic = node_voltages(data, taken, driven)
    ic["xcore.vctrl"] = ic["xcore.xfilter.zero"] = cal.lock_volts
    # parked, the pump's output node floats off Vctrl behind the open output gate; in lock it sits on Vctrl
    ic["xcore.xpump.out"] = cal.lock_volts
    log.write(f"snapshot at {taken * 1e9:.4f} ns: reference edge {1e12 * (later[0] - taken):.1f} ps later, "
              f"divided edge {1e12 * (next_div - later[0]):+.1f} ps from it, {len(ic)} nodes\n")
    return Snapshot(ic, next_div - taken)


def loop_run(folder, corner, cal, snap, step, cycles, steps_per_cycle, name, save, tail=REF_PERIOD / 4):
    """The whole loop from the snapshot with the reference moved step ahead of the divided edge, for cycles
    reference cycles and tail past the last. Returns the saved data, the reference and divided edges and the
    detector errors."""
    delay = delay_for_step(snap, step)
    stop = delay + cycles * REF_PERIOD + tail
    time_step = REF_PERIOD / cal.setting.n / steps_per_cycle
    deck = core_deck(cal.setting, delay, time_step, corner, stop, ic=snap.ic, save=" ".join(["v(ref) v(div)", *save]))
    spicelib.run(folder, name, deck, corner, stop_time=stop)
    data = spicelib.read_raw(folder / f"{name}.raw")
    half = corner.vdd / 2
    reference = measure.crossings(data["time"], data["v(ref)"], half)
    divided = measure.crossings(data["time"], data["v(div)"], half)
    errors, slips = measure.pair_edges(reference, divided, REF_PERIOD)
    return data, reference, divided, errors, slips


def delay_for_step(snap, step):
    """The reference delay that makes the first detector error step (positive: the reference leads)."""
    return snap.next_div - step - REF_EDGE / 2


def check_initial_error(measured, intended, scale=None, tolerance=0.1):
    """Design review 4: a loop run is only worth reading if its first detector error is the intended step,
    within tolerance of the step, or of scale (the bench's step size) where the intended step is zero."""
    allowed = tolerance * abs(intended or scale or 0)
    if allowed == 0:
        raise spicelib.SimulationError("a zero step needs the bench's step size to judge its first error by")
    if abs(measured - intended) > allowed:
        raise spicelib.SimulationError(f"initial error {measured * 1e12:.1f} ps is more than {allowed * 1e12:.1f} ps off the "
                                       f"intended {intended * 1e12:.1f} ps, so the snapshot is not the state meant")
