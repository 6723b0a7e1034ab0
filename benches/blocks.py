"""Block benches for the model: the ring's tuning curves, the pump's currents and the detector's charge."""

import numpy as np

import loopsetup
import measure
import spicelib
from measure import MeasureError

# window of the tuning curves, as shares of vdd, and how far the sweep reaches past it
WINDOW = (0.3, 0.7)
REACH = 0.02
GRID_STEP = 0.01
MAX_SPACING = 0.02

# Ring ramp. Vctrl sits RAMP_START at the bottom, then ramps up past the window by RAMP_MARGIN and back.
# The ring follows Vctrl about 0.1 ns late through its bias, so the up and down curves are averaged,
# and the margin keeps the turn out of the bias's memory at the window's ends.
RING_STEP = 2e-12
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


def ramp_deck(corner, band, temperature):
    source, turn, stop = ramp_source(corner, band)
    lines = [f".temp {temperature:g}", *loopsetup.oscillator_deck(band, source=source),
             f".ic v(n1)=0 v(n2)={corner.vdd:g} v(n3)=0", ".options method=trap",
             f".tran {RING_STEP:g} {stop:.6e} 0 {RING_STEP:g} uic",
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


def ring_sweep(folder, corner, temps=(0, 105), bands=range(9), log=None):
    """{temp_c: {band: (volts, freqs)}} of the ring with its real loads, one ramp run a band and temperature."""
    grid = sweep_grid(corner)
    sweep = {}
    for temperature in temps:
        sweep[temperature] = {}
        for band in bands:
            name = f"ring_b{band}_t{temperature:g}"
            deck, turn, stop = ramp_deck(corner, band, temperature)
            spicelib.run(folder, name, deck, corner, stop_time=stop)
            data = spicelib.read_raw(folder / f"{name}.raw")
            freqs, split = ramp_curve(data["time"], data["v(fclk)"], data["v(vctrl)"], corner.vdd / 2, turn, grid)
            sweep[temperature][band] = (grid.copy(), freqs)
            if log is not None:
                log.write(f"ring band {band} at {temperature:g} C: {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz, "
                          f"up and down {100 * split:.2f} % apart\n")
    return sweep
