"""Tuning curves of the ring with its real loads, for all nine codes at 0 and 105 C, and the coverage margin."""

import numpy as np

import loopsetup
import measure
import spicelib
import tuning

TEMPS = (0, 105)
VOLTS = np.round(np.linspace(0.16, 0.56, 7), 3)
STOP = loopsetup.TUNE_TIME
SETTLE = loopsetup.TUNE_SETTLE
STEP = loopsetup.TUNE_STEP
# a point whose ring gives fewer rising edges than this after SETTLE in STOP is run again for LONG_STOP,
# so that a slow ring is measured rather than lost; one still short of them there has stalled
MIN_EDGES = 3
LONG_STOP = 4 * STOP
START_AT = 1e-9
START_STOP = 8e-9
# Vctrl creeps up through the hold switch during the start run (0.3 us time constant), so a period
# counts as settled within 2 % of the last one
START_TOLERANCE = 0.02


def deck(corner, code, temperature, points, stop, tag=""):
    lines = [f".temp {temperature}", *loopsetup.oscillator_deck(code, source=0.35),
             f".ic v(n1)=0 v(n2)={corner.vdd:g} v(n3)=0", ".options method=trap", ".control"]
    for k in points:
        lines += [f"alter vvctrl dc={VOLTS[k]}", f"tran {STEP:g} {stop:g} 0 {STEP:g} uic",
                  f"write c{code}_t{temperature}{tag}_{k}.raw v(fclk) v(vlow) v(vhigh)"]
    lines += ['echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def start_deck(temperature):
    """Every node discharged, hold_mid on, slowest band, bias_en rising at START_AT."""
    lines = [f".temp {temperature}", *loopsetup.oscillator_deck(8, "hold_mid", bias_from=START_AT),
             ".options method=trap", f".tran {STEP:g} {START_STOP:g} 0 {STEP:g} uic",
             ".control", "run", "write {raw} v(fclk) v(bias_en)", 'echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def start_time(folder, corner, temperature):
    name = f"start_t{temperature}"
    spicelib.run(folder, name, start_deck(temperature), corner, stop_time=START_STOP)
    data = spicelib.read_raw(folder / f"{name}.raw")
    enable = measure.crossings(data["time"], data["v(bias_en)"], corner.vdd / 2)
    edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
    return measure.settling_time(edges, START_TOLERANCE) - enable[0]


def read_point(folder, name, stop, half):
    """Rising edges of fclk after SETTLE and the ladder's window, from one point's raw file."""
    data = spicelib.read_raw(folder / f"{name}.raw")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spicelib.SimulationError(f"{name} stopped at {data['time'][-1]:.3g} s")
    edges = measure.crossings(data["time"], data["v(fclk)"], half)
    return edges[edges >= SETTLE], (float(data["v(vlow)"][-1]), float(data["v(vhigh)"][-1]))


def sweep(folder, corner, code, temperature):
    name = f"c{code}_t{temperature}"
    points = range(len(VOLTS))
    spicelib.run(folder, name, deck(corner, code, temperature, points, STOP), corner)
    edges, window = {}, None
    for k in points:
        edges[k], window = read_point(folder, f"{name}_{k}", STOP, corner.vdd / 2)
    slow = [k for k in points if edges[k].size < MIN_EDGES]
    if slow:
        spicelib.run(folder, f"{name}_long", deck(corner, code, temperature, slow, LONG_STOP, "_long"), corner)
        for k in slow:
            edges[k], _ = read_point(folder, f"{name}_long_{k}", LONG_STOP, corner.vdd / 2)
    return np.array([measure.frequency(edges[k]) for k in points]), window


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("vco")
    curves, windows, rows = {}, {}, []
    for temperature in TEMPS:
        curves[temperature] = {}
        for code in range(9):
            freqs, windows[temperature] = sweep(folder, corner, code, temperature)
            curves[temperature][code] = (VOLTS, freqs)
            rows += [(temperature, code, v, f) for v, f in zip(VOLTS, freqs)]
    np.savetxt(folder / "tuning.csv", np.array(rows), delimiter=",", header="temp_c,code,vctrl_v,freq_hz", comments="")
    margin, where, code = tuning.cover_margin(curves, windows)
    spicelib.figure("cover_margin_mv", margin * 1e3)
    spicelib.figure("worst_freq_ghz", where / 1e9)
    spicelib.figure("worst_code", code)
    spicelib.figure("start_ns", max(start_time(folder, corner, temperature) for temperature in TEMPS) * 1e9)
    for temperature in TEMPS:
        mid = 0.5 * sum(windows[temperature])
        for code in (0, 8):
            f = tuning.frequency_at(VOLTS, curves[temperature][code][1], mid)
            spicelib.figure(f"code{code}_mid_ghz_t{temperature}", f / 1e9)


if __name__ == "__main__":
    spicelib.main_guard(main)
