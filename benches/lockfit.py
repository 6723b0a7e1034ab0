"""Phase-domain oscillator and dividers around the transistor detector, pump and filter: fits and deck."""

import math

import numpy as np

import loopsetup
import spicelib
from measure import MeasureError

# blocks of pll_core that the phase integrator and its divided clock stand in for
REPLACED = ("xbias", "xring", "xdiv2", "xdummy", "xdcc", "xbuffer", "xduty", "xcount")
FIT_DEGREE = 2
# divided-clock slope at mid-level matches the reference's 20 ps ramp
EDGE_TIME = loopsetup.REF_EDGE
# The kit's node charges are far below the default chgtol of 1e-14 C, so the truncation-error control would
# never shorten the step at an edge. With 1e-17 C it does, and the step is fine only where something switches.
CHARGE_TOLERANCE = 1e-17
# A switch's truncation check walks the step down as its control nears the threshold, to the time that the
# control takes for 50 mV. A row of such switches on one control, with thresholds every PACER_SPACING from
# 25 ps ahead of each divided edge to 15 ps after it, keeps the step fine across the edge wherever the loop
# has moved it, and costs nothing between the edges.
PACER_FLOOR = 0.05
PACER_SPAN = (-25e-12, 15e-12)
PACER_SPACING = 4e-12
PACER_STEP_NOMINAL = 1e-12


def fit_curve(volts, freqs, centre, degree=FIT_DEGREE):
    """Polynomial coefficients of f against (Vctrl - centre), lowest order first."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape:
        raise MeasureError("a tuning fit needs voltages and frequencies of equal count")
    if volts.size < degree + 2:
        raise MeasureError(f"{volts.size} tuning points, too few for a fit of degree {degree} with a residual")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("a tuning point is not a number")
    order = np.argsort(volts)
    if np.any(np.diff(freqs[order]) <= 0):
        raise MeasureError("the frequency does not rise with Vctrl over the fitted points")
    return np.polynomial.polynomial.polyfit(volts - centre, freqs, degree)


def frequency(coefficients, centre, vctrl):
    return np.polynomial.polynomial.polyval(np.asarray(vctrl, dtype=float) - centre, coefficients)


def gain(coefficients, centre, vctrl):
    slope = np.polynomial.polynomial.polyder(coefficients)
    return np.polynomial.polynomial.polyval(np.asarray(vctrl, dtype=float) - centre, slope)


def lock_voltage(coefficients, centre, target, reach):
    """The Vctrl within reach of centre at which the fitted curve gives target."""
    shifted = np.array(coefficients, dtype=float)
    shifted[0] -= target
    roots = [root.real for root in np.polynomial.polynomial.polyroots(shifted)
             if abs(root.imag) < 1e-12 * max(1.0, abs(root.real)) and abs(root.real) <= reach]
    roots = [root for root in roots if gain(coefficients, centre, centre + root) > 0]
    if len(roots) != 1:
        raise MeasureError(f"the fitted curve reaches {target / 1e9:.4f} GHz at {len(roots)} points within "
                           f"{reach * 1e3:.0f} mV of {centre * 1e3:.1f} mV, not at one")
    return centre + roots[0]


def chain_delay(triggers, outputs, longest):
    """Mean delay from each output edge back to the last trigger edge before it. Every output edge needs a
    trigger edge within longest before it, or the pairing is not trusted."""
    triggers, outputs = np.asarray(triggers, dtype=float), np.asarray(outputs, dtype=float)
    if triggers.ndim != 1 or outputs.ndim != 1 or triggers.size == 0 or outputs.size == 0:
        raise MeasureError("a delay needs trigger and output edges")
    if not (np.all(np.isfinite(triggers)) and np.all(np.isfinite(outputs))):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(triggers) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasureError("edge times must rise")
    index = np.searchsorted(triggers, outputs, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every trigger edge")
    delays = outputs - triggers[index]
    if np.any(delays > longest):
        raise MeasureError(f"an output edge is {delays.max() * 1e12:.1f} ps after its trigger, more than "
                           f"{longest * 1e12:.1f} ps")
    return float(delays.mean())


def core_subcircuit(core_text, oscillator):
    """pll_core with its oscillator, bias and dividers taken out and the lines of oscillator put in, as the
    subcircuit pll_core_fit with the same ports, instances and nets."""
    lines, dropped, opened = [], set(), False
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "pll_core":
            line, opened = line.replace("pll_core", "pll_core_fit", 1), True
        elif words and words[0].lower() in REPLACED:
            dropped.add(words[0].lower())
            continue
        elif words and words[0].lower() == ".ends":
            lines += oscillator
            line = ".ends pll_core_fit"
        lines.append(line)
    if not opened or dropped != set(REPLACED):
        raise spicelib.SimulationError(f"pll_core has changed: replaced {sorted(dropped)} of {list(REPLACED)}")
    return "\n".join(lines)


def oscillator_lines(coefficients, vlock, n, divider_delay, pacer_step, vdd):
    """Phase integrator and divided clock. The node phase holds the VCO's phase in cycles less N times the
    reference phase, so it stays small. div rises through 200 Ohm when the phase passes a multiple of N,
    delayed by divider_delay. The pacer's switches bring the step down to pacer_step around the divided edges,
    with thresholds PACER_SPACING apart at a pacer_step of PACER_STEP_NOMINAL, and closer at a finer one."""
    fref = 1 / loopsetup.REF_PERIOD
    dv = f"(v(vctrl)-{vlock:.9g})"
    poly = "+".join(f"({c:.9g})" + f"*{dv}" * k if k else f"({c - n * fref:.9g})"
                    for k, c in enumerate(coefficients))
    # The delay moves the reference-rate part of the phase only. That is exact in lock, and off by the delay
    # times the frequency error in the first cycles of a step (under 2 ps at 400 ps and 130 MHz).
    divided = f"({fref:.9g}*(time-{divider_delay:.6e})+v(phase)/{n})"
    sharpness = 1 / (math.pi * fref * EDGE_TIME)
    lines = ["* fitted oscillator and dividers",
             f"bphase 0 phase i=1e-12*({poly})",
             "cphase phase 0 1e-12",
             f"bdiv s_div 0 v={vdd / 2:.6g}*(1+tanh({sharpness:.6g}*sin({2 * math.pi:.12g}*{divided})))",
             f"rdiv s_div div {loopsetup.REF_IMPEDANCE}"]

    # The control rises through zero at both edges of the divided clock with a slope that covers 50 mV in
    # pacer_step. The falling edge is paced too, because a 50 ps step into it stalled the detector's input
    # stage. Each switch turns off again near the control's trough, where it hardly moves and costs no steps.
    slope = PACER_FLOOR / pacer_step
    swing = slope / (4 * math.pi * fref)
    lines += ["* step pacing", f"bpace pace 0 v={swing:.6g}*sin({4 * math.pi:.12g}*{divided})"]
    count = int(round((PACER_SPAN[1] - PACER_SPAN[0]) / (PACER_SPACING * pacer_step / PACER_STEP_NOMINAL))) + 1
    for k, offset in enumerate(np.linspace(*PACER_SPAN, count)):
        level = slope * offset
        lines += [f"space{k} pace{k} 0 pace 0 pacer{k}", f"rpace{k} pace{k} 0 1e3",
                  f".model pacer{k} sw(vt={level - 0.45 * swing:.6g} vh={0.45 * swing:.6g} ron=1e6 roff=1e9)"]
    return lines


def phase_for_error(error, first_edge, divider_delay, n):
    """Initial value of the phase node that puts the divided edge error after the reference edge at
    first_edge, with the oscillator at the reference times N."""
    fref = 1 / loopsetup.REF_PERIOD
    cycles = fref * (first_edge + error - divider_delay)
    return n * (round(cycles) - cycles)


def deck(setting, subcircuit, ref_delay, stop, max_step, ic, save, rest=False, scale=1.0):
    """A transient of pll_core_fit with the logic levels of setting and the bench's reference, from ic: from
    rest (uic) with rest, otherwise from an operating point that holds the nodes of ic. The error control is
    tightened with scale, which cuts its steps in proportion (trap's local error goes with the cube of the step)."""
    lines = [subcircuit, "vsupply vdd 0 {vdd}",
             f"vrefgen s_ref 0 pulse(0 {{vdd}} {ref_delay:.6e} {loopsetup.REF_EDGE:g} {loopsetup.REF_EDGE:g} "
             f"{loopsetup.REF_PERIOD / 2 - loopsetup.REF_EDGE:.6e} {loopsetup.REF_PERIOD:g})",
             f"rref s_ref ref {loopsetup.REF_IMPEDANCE}"]
    for name, level in setting.levels().items():
        lines += [f"v{name} s_{name} 0 {'{vdd}' if level else 0}",
                  f"r{name} s_{name} {name} {loopsetup.LOGIC_IMPEDANCE:g}"]
    lines.append("xcore " + " ".join(loopsetup.PORTS) + " vdd 0 pll_core_fit")
    lines += loopsetup.ic_lines(ic)
    lines += [f".options method=trap rshunt=1e12 chgtol={CHARGE_TOLERANCE * scale ** 3:.3g}",
              f".tran {max_step / 10:.4e} {stop:.6e} 0 {max_step:.4e}" + " uic" * rest,
              ".control", "run", f"write {{raw}} {save}", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)
