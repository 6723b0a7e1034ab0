"""Random-jitter estimate at 6.0 GHz, 10 kHz to 125 MHz, from charge kicks, .noise and the loop's shaping."""

import re
import subprocess
import sys

import numpy as np

import blocks
import loopsetup
import measure
import noise
import spicelib

sys.path.insert(0, str(spicelib.ROOT))

N = 24
CARRIER = N / loopsetup.REF_PERIOD
LOW, HIGH = 10e3, 125e6
OFFSETS = np.logspace(np.log10(LOW), np.log10(HIGH), 241)

# kicks
STEPS_PER_CYCLE = 200
KICK_PHASES = 16
# Each step is read at the last edge before the next kick, one to two cycles after its own kick. There it came
# within 3e-5 cycle rms of the edge a cycle later (0.8 % of the rms step, CI run three cycles apart at tt).
KICK_SPACING = 2
WARM_CYCLES = 10
# the clean run's period comes from its last edges before the first kick, as the kick's size does
PERIOD_EDGES = 5
KICK_SHARE = 0.01
# the pulse ramps for one time step, stays flat for one and falls for one
KICK_RAMP_STEPS = 1

# .noise
NOISE_POINTS = 24
NOISE_SWEEP = "dec 5 1k 100meg"
PUMP_SWEEP = "dec 5 1k 1g"
BIAS_SWEEP = "dec 10 1k 1g"
BIAS_STEP_V = 0.01
# KLU breaks .noise, so the noise decks solve with sparse 1.3; rshunt lets their operating points converge past
# the varactors' inner nodes
NOISE_OPTIONS = ".options sparse rshunt=1e12"
KVCO_STEP_V = 0.02
# the held ring is driven through the clean cycle this many times, and the last one is read
DRIVE_CYCLES = 2

# The detector holds up and dn high together for about 29 ps a reference cycle at zero offset (tt, pump as load,
# from the detector's offset bench), and the pump's on-state noise flows for that share of the cycle.
PUMP_ON_TIME = 29e-12
# Stated figure, not simulated: about twenty gates in the divided path and the detector at about 30 fs of thermal
# edge jitter each, added in power and rounded up.
DIVIDER_JITTER = 150e-15

# Detector run. The gain ratio reads the charge at zero, within 5 ps of it and at 20 ps, so the model bench's
# errors serve, without the 10 ps ones. One warm-up cycle at zero error is enough, as on the model bench.
DETECTOR_OFFSETS = np.array([-20, -5, -3, -2, 0, 2, 3, 5, 20]) * 1e-12
DETECTOR_WARM_CYCLES = 1

SOURCES = ("ring", "bias", "pump", "resistor", "divider")


def instance(lines, name):
    """Nets of one instance line of a deck."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name:
            return words[1:-1]
    raise spicelib.SimulationError(f"the deck has no instance {name}")


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise spicelib.SimulationError(f"no subcircuit {name} in the netlist")
    return match[1].replace("\n+", " ").split()


def ring_nets(lines, ring_text):
    """The ring's own nodes and its bias nets, as named in the oscillator deck: the bias nets are those the
    ring shares with its bias block, and the nodes are the rest but the band lines and the supplies."""
    ring = instance(lines, "xring")
    if len(ring) != len(subckt_ports(ring_text, "ring")):
        raise spicelib.SimulationError("the ring's instance and its subcircuit differ in port count")
    shared = set(instance(lines, "xbias")) & set(ring)
    bias = [net for net in ring if net in shared and net not in ("vdd", "0")]
    nodes = [net for net in ring if net not in shared and not re.fullmatch(r"b\d+|vdd|0", net)]
    if len(nodes) < 3 or not bias:
        raise spicelib.SimulationError(f"ring nodes {nodes} and bias nets {bias} can't be a ring")
    return nodes, bias


def run_title():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spicelib.ROOT, capture_output=True,
                                text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit = ""
    return commit or "no git commit"


# impulse sensitivity

class Kicks:
    def __init__(self, nodes, period):
        self.period = period
        self.step = period / STEPS_PER_CYCLE
        self.count = KICK_PHASES * len(nodes)
        self.nodes = [nodes[k % len(nodes)] for k in range(self.count)]
        self.phases = (np.arange(self.count) // len(nodes) + 0.5) / KICK_PHASES
        self.times = (WARM_CYCLES + KICK_SPACING * np.arange(self.count) + self.phases) * period
        # half a cycle more, so that the edge the last kick is read at lies a quarter cycle or more before the end
        self.stop = self.times[-1] + (KICK_SPACING + 0.5) * period
        self.width = 2 * KICK_RAMP_STEPS * self.step
        # a kick's trapezoid (ramp, flat, ramp) carries its charge centred 1.5 ramps after its start
        self.centre = 1.5 * KICK_RAMP_STEPS * self.step

    def sources(self, charge):
        """One PWL current source a node. A zero charge keeps every corner, so the clean run is the same deck as
        the kicked one up to the first kick."""
        ramp = KICK_RAMP_STEPS * self.step
        peak = charge / self.width
        lines = []
        for node in dict.fromkeys(self.nodes):
            points = ["0 0"]
            for time, target in zip(self.times, self.nodes):
                if target == node:
                    points += [f"{time:.6e} 0", f"{time + ramp:.6e} {peak:.6e}", f"{time + 2 * ramp:.6e} {peak:.6e}",
                               f"{time + 3 * ramp:.6e} 0"]
            rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
            lines.append(f"ikick_{node} 0 {node} pwl(" + "\n+ ".join(rows) + ")")
        return lines


def isf_runs(folder, corner, cal, nodes, bias, log):
    """Clean run up to the first kick, then the kicked run. Returns {node: (kick phases, Gamma, q_max)} and the
    clean run's data and edges.

    The free-running ring's edges lie on a straight line once it has warmed up, so the clean run stops at the
    first kick and its edges are continued at its own period. On the clean and kicked runs of CI at tt, run in
    full at three cycles apart, that moved ring_ps by 0.0001 ps. The clean node that each kick's voltage step is
    read against is the kicked node one period earlier, since the accumulated lead of the kicked run made that
    step scatter against the clean run."""
    kicks = Kicks(nodes, 1 / CARRIER)
    traces = " ".join(f"v({net})" for net in nodes + bias) + " i(vring_supply)"
    lines = loopsetup.oscillator_deck(cal.setting.band, source=f"{cal.lock_volts:.9g}", adjuster=True)
    ring_line = next(k for k, line in enumerate(lines) if line.split()[0].lower() == "xring")
    # the ring alone draws from vdd_ring, so that the kick can be sized from its charge a cycle
    lines[ring_line] = " ".join("vdd_ring" if word == "vdd" else word for word in lines[ring_line].split())
    lines.append("vring_supply vdd vdd_ring 0")
    start = " ".join(f"v({node})={corner.vdd if k == 1 else 0:g}" for k, node in enumerate(nodes))
    lines += [".options method=trap", f".ic {start}",
              *loopsetup.ic_lines(loopsetup.bias_start(folder, corner, cal.lock_volts))]
    control = [".control", "run", f"write {{raw}} {traces}", 'echo "ninebandclock run complete"', ".endc"]
    data = {}
    for name, stop in (("clean", kicks.times[0]), ("kicked", kicks.stop)):
        charge = KICK_SHARE * supply_charge(data["clean"], nodes, corner, kicks) if data else 0.0
        tran = f".tran {kicks.step:.6e} {stop:.6e} 0 {kicks.step:.6e} uic"
        spicelib.run(folder, name, "\n".join(lines + kicks.sources(charge) + [tran] + control), corner,
                     stop_time=stop)
        data[name] = spicelib.read_raw(folder / f"{name}.raw")
    # both runs are the same deck up to the first kick
    warm = data["kicked"]["time"] <= data["clean"]["time"][-1]
    shared = np.isin(data["kicked"]["time"][warm], data["clean"]["time"]).mean()
    log.write(f"{shared:.1%} of the kicked run's time points before the first kick are the clean run's\n")
    if shared < 0.9:
        raise spicelib.SimulationError(f"only {shared:.1%} of the kicked run's time points before the first kick "
                                       f"are the clean run's")

    half = corner.vdd / 2
    edges = {name: measure.crossings(data[name]["time"], data[name][f"v({nodes[0]})"], half) for name in data}
    warm_edges = edges["clean"][edges["clean"] < kicks.times[0] - kicks.period / 4]
    continued, period = noise.continued_edges(warm_edges, PERIOD_EDGES, kicks.stop)
    log.write(f"clean period {period * 1e12:.5f} ps from its last {PERIOD_EDGES} edges\n")
    clean = continued[continued < kicks.stop - kicks.period / 4]
    kicked = edges["kicked"][:clean.size]
    if kicked.size != clean.size or np.max(np.abs(kicked - clean)) > kicks.period / 4:
        raise spicelib.SimulationError("a kick moved the ring by more than a quarter cycle, so it is not small")
    phases, steps = noise.kick_response(kicks.times, kicked, clean, kicks.stop)
    phases = (phases + kicks.centre / kicks.period) % 1.0
    # kicks timed on the carrier land at their phases only while the ring runs at the carrier
    slip = noise.phase_slip(phases, kicks.phases)
    log.write(f"kick phases within {slip:.4f} cycle of their intended ones\n")
    if slip > 0.5 / KICK_PHASES:
        raise spicelib.SimulationError(f"the kicks slipped {slip:.3f} cycle from their phases, so the ring ran off "
                                       f"the carrier at the lock voltage")
    log.write(f"kick {charge * 1e18:.1f} aC\n")
    result = {}
    time = data["kicked"]["time"]
    for node in nodes:
        chosen = np.array([target == node for target in kicks.nodes])
        trace = data["kicked"][f"v({node})"]
        capacitance = np.median(noise.kick_capacitance(time, trace, np.interp(time - period, time, trace),
                                                       kicks.times[chosen], 3 * kicks.width / 2, charge))
        cycle = (data["clean"]["time"] >= warm_edges[-2]) & (data["clean"]["time"] <= warm_edges[-1])
        swing = np.ptp(data["clean"][f"v({node})"][cycle])
        q_max = capacitance * swing
        gamma = noise.isf(steps[chosen], charge, q_max)
        result[node] = (phases[chosen], gamma, q_max)
        log.write(f"{node}: C {capacitance * 1e15:.2f} fF, swing {swing * 1e3:.0f} mV, q_max {q_max * 1e15:.2f} fC, "
                  "Gamma " + " ".join(f"{p:.3f}:{g:+.3f}" for p, g in zip(phases[chosen], gamma)) + "\n")
    return result, data["clean"], warm_edges


def supply_charge(data, nodes, corner, kicks):
    """The ring's supply charge a cycle over its last warm cycles, shared among its nodes: the size of the kicks.
    It includes the crowbar current, so it reads somewhat above C V of a node."""
    time = data["time"]
    window = (time > (WARM_CYCLES - 4) * kicks.period) & (time < kicks.times[0] - kicks.period / 4)
    edges = measure.crossings(time[window], data[f"v({nodes[0]})"][window], corner.vdd / 2)
    if edges.size < 2:
        raise spicelib.SimulationError("the ring gave fewer than two edges before the first kick")
    inside = (time >= edges[0]) & (time <= edges[-1])
    charge = abs(np.trapezoid(data["i(vring_supply)"][inside], time[inside])) / (edges.size - 1)
    if charge <= 0:
        raise spicelib.SimulationError("the ring drew no charge from its supply")
    return charge / len(nodes)


# device noise of the ring

def cycle_points(data, edges, nets, points=NOISE_POINTS):
    """Net voltages at points equal steps of the last whole cycle of the clean run before the first kick."""
    period = edges[-1] - edges[-2]
    times = edges[-2] + np.arange(points) / points * period
    return {net: np.interp(times, data["time"], data[f"v({net})"]) for net in nets}


def ring_noise(folder, corner, cal, nodes, bias, points):
    """Short-circuit current noise into each ring node at each point of the cycle, with the ring's nodes and bias
    nets held there by noiseless sources. Returns {node: (white A^2/Hz over the points, flicker A^2 a device
    and point)}."""
    lines = held_ring(cal) + [f"vhold_{net} {net} 0 dc {points[net][0]:.6f} ac 1" for net in nodes + bias]
    for node in nodes:
        lines.append(f"hsense_{node} sense_{node} 0 vhold_{node} 1")
    control = [NOISE_OPTIONS, ".control"]
    for k in range(NOISE_POINTS):
        control += [f"alter vhold_{net} dc={points[net][k]:.6f}" for net in nodes + bias]
        for node in nodes:
            # the trailing 1 lists each device's own noise, so that its flicker can be kept apart
            control += [f"noise v(sense_{node}) vhold_{node} {NOISE_SWEEP} 1", *keep(f"ring_{k}_{node}.raw", "")]
    control += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "ring_noise", "\n".join(lines + control), corner)
    result = {}
    for node in nodes:
        white, flicker = [], {}
        for k in range(NOISE_POINTS):
            path = folder / f"ring_{k}_{node}.raw"
            white.append(noise.white_and_flicker(*spectrum(path))[0])
            data = spicelib.read_raw(path)
            # a device's flicker is exactly 1/f (BSIM-CMG defaults), so K is read at the sweep's first frequency
            for name, trace in data.items():
                if name.endswith("_1overf") and trace[0] > 0:
                    flicker.setdefault(name, np.zeros(NOISE_POINTS))[k] = trace[0] ** 2 * data["frequency"][0]
        if not flicker:
            raise spicelib.SimulationError(f"the noise runs of {node} list no device flicker")
        result[node] = (np.array(white), np.array(list(flicker.values())))
    return result


def held_ring(cal):
    """The ring and the duty adjuster alone, for decks that hold every ring node and bias net by a source
    vhold_NET."""
    lines = bare(loopsetup.oscillator_deck(cal.setting.band, source="0", adjuster=True), ["xring", "xdcc"])
    return [line for line in lines if not line.startswith("vvctrl")]


def ring_bias_currents(folder, corner, cal, nodes, bias, waves, period):
    """Current into each ring node per volt on each bias net (A/V) at the steps of waves over the cycle. The held
    ring of ring_noise is driven through the clean cycle (waves, equal steps of one period), once as it is and once
    with each bias net's hold stepped by BIAS_STEP_V. Returns {net: {node: A/V over the steps}}.

    The currents are read at every step of the run, since they flow in pulses a few steps wide around the
    edges, which 24 points of the cycle would sample unevenly.

    Held at DC points instead, the ring gives the same charge a cycle within 1 % but not at the same moments, and
    the gain weighs the current against a Gamma that changes sign within a few ps. With Gamma placed at the kicks'
    start, the DC points read the gain to vbp at 1.38 of the transient gain where the driven cycle read 0.79 (0.944
    once Gamma sits at the kicks' centre), so the gains come from the driven cycle."""
    lines = held_ring(cal) + driven_holds(nodes + bias, waves, period)
    step = period / len(waves[nodes[0]])
    tran = f"tran {step:.6e} {DRIVE_CYCLES * period:.6e} 0 {step:.6e}"
    traces = " ".join(f"i(vhold_{node})" for node in nodes)
    control = [NOISE_OPTIONS, ".options method=trap", ".control", tran, f"write drive_nominal.raw {traces}",
               "destroy all"]
    for net in bias:
        control += [f"alter vhold_{net} dc={BIAS_STEP_V:g}", tran, f"write drive_{net}.raw {traces}", "destroy all",
                    f"alter vhold_{net} dc=0"]
    control += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "ring_drive", "\n".join(lines + control), corner)
    start = (DRIVE_CYCLES - 1) * period
    samples = len(waves[nodes[0]])
    runs = {name: drive_currents(folder / f"drive_{name}.raw", nodes, start, period, samples)
            for name in ["nominal"] + bias}
    return {net: {node: (runs[net][node] - runs["nominal"][node]) / BIAS_STEP_V for node in nodes} for net in bias}


def driven_holds(nets, waves, period):
    """A hold vhold_NET on every net, a 0 V source in series with a table in time that repeats the net's wave for
    DRIVE_CYCLES periods. A table in a B source sets no breakpoints, where a PWL source's 200 corners a cycle
    took 880 time points a cycle."""
    samples = len(waves[nets[0]])
    times = period * np.arange(DRIVE_CYCLES * samples + 1) / samples
    lines = []
    for net in nets:
        values = np.append(np.tile(waves[net], DRIVE_CYCLES), waves[net][0])
        pairs = [f"{time:.6e}, {value:.6f}" for time, value in zip(times, values)]
        rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines += [f"bwave_{net} wave_{net} 0 v=pwl(time, " + ",\n+ ".join(rows) + ")",
                  f"vhold_{net} {net} wave_{net} dc 0"]
    return lines


def drive_currents(path, nodes, start, period, points=NOISE_POINTS):
    """Hold currents of one driven run at points equal steps of the period from start. A hold source's current
    flows from its node into the source, so it is the current that the ring drives into the node."""
    data = spicelib.read_raw(path)
    if data["time"][-1] < (start + period) * (1 - 1e-6):
        raise spicelib.SimulationError(f"{path} stopped at {data['time'][-1]:.4g} s")
    missing = [node for node in nodes if f"i(vhold_{node})" not in data]
    if missing:
        raise spicelib.SimulationError(f"{path} holds no current of {', '.join(missing)}")
    times = start + np.arange(points) / points * period
    return {node: np.interp(times, data["time"], data[f"i(vhold_{node})"]) for node in nodes}


def bare(lines, blocks):
    """The oscillator deck's sources and the named blocks alone. The dividers and the buffer load the ring with
    gates, which add no noise current to a node held by a source, and with a ring node held the dividers'
    latches made the operating point fail to converge. The duty adjuster loads n2 through its input resistor,
    so the ring's noise runs keep it."""
    return [line for line in lines if line[0].lower() in "vr" or line.split()[0].lower() in blocks]


def keep(path, vectors="frequency onoise_spectrum"):
    """Control lines that write the spectral plot of the .noise just run (every vector where vectors is empty) and
    drop every plot, so that the next .noise is noise1 again."""
    return ["setplot noise1", f"write {path} {vectors}".rstrip(), "destroy all"]


def spectrum(path):
    """Frequencies and one-sided density (unit^2/Hz) of a .noise run written as frequency and onoise_spectrum."""
    data = spicelib.read_raw(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise spicelib.SimulationError(f"{path} holds no noise spectrum")
    return data["frequency"], data["onoise_spectrum"] ** 2


# bias, pump

def ring_gains(folder, corner, cal, nodes, bias, levels):
    """Frequency against Vctrl at the lock voltage (Hz/V), and against each bias net with the bias block replaced by
    sources at levels."""
    start = ".ic " + " ".join(f"v({node})={corner.vdd if k == 1 else 0:g}" for k, node in enumerate(nodes))
    tran = f"tran {loopsetup.TUNE_STEP:g} {loopsetup.TUNE_TIME:g} 0 {loopsetup.TUNE_STEP:g} uic"
    probe = f"v({nodes[0]})"

    base = loopsetup.oscillator_deck(cal.setting.band, source=f"{cal.lock_volts:.9g}", adjuster=True)
    runs = {"low": cal.lock_volts - KVCO_STEP_V, "high": cal.lock_volts + KVCO_STEP_V}
    control = [start, *loopsetup.ic_lines(loopsetup.bias_start(folder, corner, cal.lock_volts)), ".options method=trap",
               ".control"]
    for name, volts in runs.items():
        control += [f"alter vvctrl dc={volts:.6f}", tran, f"write kvco_{name}.raw {probe}"]
    control += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "kvco", "\n".join(base + control), corner)
    freqs = {name: frequency(folder / f"kvco_{name}.raw", probe, corner) for name in runs}
    kvco = (freqs["high"] - freqs["low"]) / (2 * KVCO_STEP_V)

    lines = [line for line in base if line.split()[0].lower() not in ("xbias", "vvctrl")]
    lines += [f"vheld_{net} {net} 0 dc {levels[net]:.6f}" for net in bias]
    control = [start, ".options method=trap", ".control", tran, f"write bias_nominal.raw {probe}"]
    for net in bias:
        control += [f"alter vheld_{net} dc={levels[net] + BIAS_STEP_V:.6f}", tran, f"write bias_{net}.raw {probe}",
                    f"alter vheld_{net} dc={levels[net]:.6f}"]
    control += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "bias_gain", "\n".join(lines + control), corner)
    nominal = frequency(folder / "bias_nominal.raw", probe, corner)
    gains = {net: (frequency(folder / f"bias_{net}.raw", probe, corner) - nominal) / BIAS_STEP_V for net in bias}
    return kvco, nominal, gains


def frequency(path, probe, corner):
    data = spicelib.read_raw(path)
    if data["time"][-1] < loopsetup.TUNE_TIME * (1 - 1e-6):
        raise spicelib.SimulationError(f"{path} stopped at {data['time'][-1]:.3g} s")
    edges = measure.crossings(data["time"], data[probe], corner.vdd / 2)
    return measure.frequency(edges, start=loopsetup.TUNE_SETTLE)


def bias_noise(folder, corner, cal, nodes, bias, gains):
    """Frequency noise of the ring from its bias block (Hz^2/Hz), through the ring's gain to each bias net, with the
    ring's nodes held at mid-supply, the gain from Vctrl to that frequency (Hz/V) and each bias net's own slope
    against Vctrl (V/V), over KVCO_STEP_V either side of the lock voltage as the Kvco is."""
    lines = bare(loopsetup.oscillator_deck(cal.setting.band, source=f"dc {cal.lock_volts:.9g} ac 1", adjuster=True),
                 ["xring", "xbias"])
    lines += [f"vmid_{node} {node} 0 {corner.vdd / 2:g}" for node in nodes]
    # noiseless controlled sources add the nets' voltages weighted by the ring's gains, in GHz to keep the
    # operating point's numbers small
    sums = ["0"] + [f"fsum{k}" for k in range(1, len(bias) + 1)]
    lines += [f"efreq{k} {sums[k]} {sums[k - 1]} {net} 0 {gains[net] / 1e9:.6e}" for k, net in enumerate(bias, 1)]
    control = [NOISE_OPTIONS, ".control", f"noise v({sums[-1]}) vvctrl {BIAS_SWEEP}",
               *keep("bias_noise.raw", "frequency onoise_spectrum inoise_spectrum"),
               f"dc vvctrl {cal.lock_volts - KVCO_STEP_V:.6f} {cal.lock_volts + KVCO_STEP_V:.6f} {KVCO_STEP_V:g}",
               "write bias_slope.raw v(vctrl) " + " ".join(f"v({net})" for net in bias),
               'echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "bias_noise", "\n".join(lines + control), corner)
    data = spicelib.read_raw(folder / "bias_noise.raw")
    freqs, density = spectrum(folder / "bias_noise.raw")
    gain = 1e9 * data["onoise_spectrum"][0] / data["inoise_spectrum"][0]
    sweep = spicelib.read_raw(folder / "bias_slope.raw")
    if any(f"v({net})" not in sweep for net in ["vctrl"] + bias):
        raise spicelib.SimulationError("the bias deck's sweep of Vctrl wrote no bias nets")
    vctrl = sweep["v(vctrl)"]
    if abs(vctrl[-1] - vctrl[0] - 2 * KVCO_STEP_V) > 1e-6:
        raise spicelib.SimulationError("the bias deck's sweep of Vctrl did not cover its span")
    slopes = {net: (sweep[f"v({net})"][-1] - sweep[f"v({net})"][0]) / (vctrl[-1] - vctrl[0]) for net in bias}
    return freqs, 1e18 * density, gain, slopes


def pump_noise(folder, corner, cal):
    """Pump at the lock voltage and the calibrated code: mean of up and down current (A) and the current noise into
    Vctrl (A^2/Hz) with both outputs on and both off."""
    levels = cal.setting.levels()
    lines = ["vsupply vdd 0 {vdd}", f"vhold vctrl 0 dc {cal.lock_volts:.9g} ac 1", "hsense sense 0 vhold 1"]
    lines += [f"v{name} {name} 0 dc {corner.vdd if levels[name] else 0:g}" for name in ("d0", "d1", "d2", "d3", "cp_en")]
    lines += [f"v{name} {name} 0 dc 0" for name in ("up", "upb", "dn", "dnb")]
    lines += ["xpump up upb dn dnb d0 d1 d2 d3 cp_en vref vctrl vdd 0 charge_pump",
              "xladder vlow vmid vhigh vref vdd 0 ladder"]
    states = {"off": (0, 0), "up": (1, 0), "down": (0, 1), "both": (1, 1)}
    control = [NOISE_OPTIONS, ".control"]
    for name, (up, down) in states.items():
        control += [f"alter vup dc={corner.vdd * up:g}", f"alter vupb dc={corner.vdd * (1 - up):g}",
                    f"alter vdn dc={corner.vdd * down:g}", f"alter vdnb dc={corner.vdd * (1 - down):g}",
                    "op", f"write pump_{name}_op.raw i(vhold)", "destroy all"]
        if name in ("off", "both"):
            control += [f"noise v(sense) vhold {PUMP_SWEEP}", *keep(f"pump_{name}.raw")]
    control += ['echo "ninebandclock run complete"', ".endc"]
    spicelib.run(folder, "pump", "\n".join(lines + control), corner)
    current = {name: float(spicelib.read_raw(folder / f"pump_{name}_op.raw")["i(vhold)"][0]) for name in states}
    up, down = abs(current["up"] - current["off"]), abs(current["down"] - current["off"])
    if min(up, down) <= 0:
        raise spicelib.SimulationError("the pump gave no current")
    return 0.5 * (up + down), spectrum(folder / "pump_both.raw"), spectrum(folder / "pump_off.raw")


def output_noise(loop, ring_free, bias_free, pump_density, resistor_density, divider_density):
    """Output phase noise of each source at OFFSETS: the ring's and its bias's free-running L(f) through
    1 / (1 + G), the pump's current density, the filter resistor's voltage density and the dividers' and
    detector's phase density at the reference through their own transfers."""
    flat = np.ones_like(OFFSETS)
    return {"ring": noise.through(ring_free, loop.vco_to_output(OFFSETS)),
            "bias": noise.through(bias_free, loop.vco_to_output(OFFSETS)),
            "pump": noise.shaped(pump_density * flat, loop.pump_to_output(OFFSETS)),
            "resistor": noise.shaped(resistor_density * flat, loop.filter_voltage_to_output(OFFSETS)),
            "divider": noise.shaped(divider_density * flat, loop.ref_to_output(OFFSETS))}


def ratio(value, reference, what):
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise measure.MeasureError(f"{what} can't be compared: {value:.4g} against {reference:.4g}")
    return float(value / reference)


def log_interp(freqs, values, where):
    if where[0] < freqs[0] * (1 - 1e-9) or where[-1] > freqs[-1] * (1 + 1e-9):
        raise spicelib.SimulationError("a noise sweep does not cover the offsets")
    return np.exp(np.interp(np.log(where), np.log(freqs), np.log(values)))


def main():
    from model.loop import Filter, Loop

    corner = spicelib.current_corner()
    folder = spicelib.work_folder("jitter")
    with open(folder / "jitter.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        deck = loopsetup.oscillator_deck(cal.setting.band, source="0", adjuster=True)
        nodes, bias = ring_nets(deck, spicelib.levels_above())
        log.write(f"ring nodes {nodes}, bias nets {bias}\n")

        sensitivity, clean_data, clean_edges = isf_runs(folder, corner, cal, nodes, bias, log)
        cycle = clean_edges[clean_edges < WARM_CYCLES / CARRIER]
        points = cycle_points(clean_data, cycle, nodes + bias)
        device = ring_noise(folder, corner, cal, nodes, bias, points)
        ring_free = np.zeros_like(OFFSETS)
        for node in nodes:
            phases, samples, q_max = sensitivity[node]
            gamma = noise.on_grid(phases, samples, NOISE_POINTS)
            white, flicker = device[node]
            ring_free += noise.ring_phase_noise(OFFSETS, gamma, white, flicker, q_max)
            effective = np.sqrt(np.sum(np.mean(gamma * np.sqrt(flicker), axis=1) ** 2) / np.sum(flicker.mean(axis=1)))
            log.write(f"{node}: Gamma rms {noise.gamma_rms(gamma):.3f}, dc {noise.gamma_dc(gamma):+.4f}, flicker-weighted "
                      f"{effective:.3f}, white {np.sqrt(white.mean()) * 1e12:.2f} pA/rtHz mean, "
                      f"{flicker.shape[0]} flicker sources\n")

        waves = cycle_points(clean_data, cycle, nodes + bias, STEPS_PER_CYCLE)
        currents = ring_bias_currents(folder, corner, cal, nodes, bias, waves, cycle[-1] - cycle[-2])
        fine = {node: noise.on_grid(*sensitivity[node][:2], STEPS_PER_CYCLE) for node in nodes}
        isf_gains = {net: sum(noise.isf_frequency_shift(fine[node], currents[net][node], sensitivity[node][2])
                              for node in nodes) for net in bias}

        levels = {net: float(np.mean(points[net])) for net in bias}
        kvco, nominal, gains = ring_gains(folder, corner, cal, nodes, bias, levels)
        log.write(f"Kvco {kvco / 1e9:.3f} GHz/V, ring on held bias {nominal / 1e9:.4f} GHz, gains "
                  + ", ".join(f"{net} {gain / 1e9:.2f} GHz/V" for net, gain in gains.items()) + "\n")
        bias_freqs, bias_density, bias_gain, bias_slopes = bias_noise(folder, corner, cal, nodes, bias, gains)
        # the bias path's gain from Vctrl must agree with the ring's Kvco, or the gains to the nets are wrong
        gain_ratio = noise.gain_agreement(bias_gain, kvco)
        log.write(f"bias path gain from Vctrl {bias_gain / 1e9:.3f} GHz/V, {gain_ratio:.3f} of the Kvco\n")

        # the sensitivity's own gains test its scale, which the transient gains above can't
        isf_ratios = {net: ratio(isf_gains[net], gains[net], f"the sensitivity's gain to {net}") for net in bias}
        isf_kvco = sum(isf_gains[net] * bias_slopes[net] for net in bias)
        isf_kvco_ratio = ratio(isf_kvco, kvco, "the sensitivity's Kvco")
        log.write("gains from the sensitivity " + ", ".join(
            f"{net} {isf_gains[net] / 1e9:.2f} GHz/V ({isf_ratios[net]:.3f} of the transient gain, bias slope "
            f"{bias_slopes[net]:+.3f} V/V)" for net in bias) + f", Kvco {isf_kvco / 1e9:.3f} GHz/V, "
            f"{isf_kvco_ratio:.3f} of the transient Kvco\n")
        icp, pump_on, pump_off = pump_noise(folder, corner, cal)
        for name, (freqs, density) in (("on", pump_on), ("off", pump_off)):
            log.write(f"pump {name}: " + ", ".join(f"{np.sqrt(log_interp(freqs, density, [f]))[0] * 1e12:.3g} pA/rtHz at "
                                                   f"{f:.0e} Hz" for f in (1e4, 1e6, 1e8)) + "\n")
        log.write(f"Icp {icp * 1e6:.2f} uA\n")

        # the loop in lock sees the detector and pump's gain near zero error, not the pump's own current
        offsets, charges = blocks.detector_charge(folder, corner, DETECTOR_OFFSETS, cal.setting.code,
                                                  vctrl=cal.lock_volts, log=log, warm_cycles=DETECTOR_WARM_CYCLES,
                                                  closing_zero=False)
        detector_ratio = blocks.detector_gain_ratio(offsets, charges)
        loop_icp = icp * detector_ratio
        log.write(f"detector gain near zero over its gain at 20 ps {detector_ratio:.3f}\n")

    loop = Loop(icp=loop_icp, kvco=kvco, n=N, filter=Filter.at(corner.rscale, corner.cscale), ref_period=loopsetup.REF_PERIOD)
    crossover, margin = loop.margins()
    with open(folder / "jitter.txt", "a") as log:
        log.write(f"crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg\n")
    duty = PUMP_ON_TIME / loopsetup.REF_PERIOD
    parts = output_noise(loop, ring_free, noise.frequency_noise(OFFSETS, log_interp(bias_freqs, bias_density, OFFSETS)),
                         duty * log_interp(*pump_on, OFFSETS) + (1 - duty) * log_interp(*pump_off, OFFSETS),
                         noise.resistor_density(loop.filter.r, corner.temp),
                         noise.edge_jitter_density(DIVIDER_JITTER, loopsetup.REF_PERIOD))
    total = sum(parts.values())
    table = np.column_stack([OFFSETS, noise.dbc(ring_free), *(noise.dbc(parts[name]) for name in SOURCES),
                             noise.dbc(total)])
    np.savetxt(folder / "phase_noise.csv", table, delimiter=",", comments="",
               header=f"# estimate, jitter bench at {corner.name}, band {cal.setting.band}, code {cal.setting.code}, "
                      f"{run_title()}, reference noise excluded\n"
                      "offset_hz,ring_free_dbc," + ",".join(f"{name}_dbc" for name in SOURCES) + ",total_dbc")

    print("# estimate from .noise (BSIM-CMG default noise parameters, since the kit's cards carry none) and the ring's "
          "impulse sensitivity; reference noise excluded", flush=True)
    for name in SOURCES:
        spicelib.figure(f"{name}_ps", noise.rms_jitter(OFFSETS, parts[name], CARRIER, LOW, HIGH) * 1e12)
    spicelib.figure("rms_ps", noise.rms_jitter(OFFSETS, total, CARRIER, LOW, HIGH) * 1e12)
    spicelib.figure("l1mhz_dbc", float(noise.dbc(np.interp(1e6, OFFSETS, total))))
    spicelib.figure("ring_free_l1mhz_dbc", float(noise.dbc(np.interp(1e6, OFFSETS, ring_free))))
    spicelib.figure("crossover_mhz", crossover / 1e6)
    spicelib.figure("phase_margin_deg", margin)
    spicelib.figure("kvco_ghz_per_v", kvco / 1e9)
    spicelib.figure("bias_gain_ratio", gain_ratio)
    for net in bias:
        spicelib.figure(f"isf_gain_{net}_ratio", isf_ratios[net])
    spicelib.figure("isf_kvco_ratio", isf_kvco_ratio)
    spicelib.figure("icp_ua", icp * 1e6)
    spicelib.figure("detector_gain_ratio", detector_ratio)
    spicelib.figure("band", cal.setting.band)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
