"""Tuning curves of the ring with its real loads, for all nine codes at 0 and 105 C, and the coverage margin."""

import numpy as np

import loopsetup
import measure
import spicelib
import tuning

TEMPS = (0, 105)
VOLTS = np.round(np.arange(0.13, 0.5701, 0.04), 3)
STOP = 3e-9
SETTLE = 1e-9
STEP = 2e-12


def deck(corner, code, temperature):
    lines = [f".temp {temperature}", "vsupply vdd 0 {vdd}", "vvctrl vctrl 0 0.35",
             "vbias s_bias_en 0 {vdd}", f"rbias s_bias_en bias_en {loopsetup.LOGIC_IMPEDANCE:g}"]
    for k in range(8):
        lines += [f"vb{k} s_b{k} 0 {'{vdd}' if k < code else 0}", f"rb{k} s_b{k} b{k} {loopsetup.LOGIC_IMPEDANCE:g}"]
    lines += ["xladder vlow vmid vhigh vref vdd 0 ladder",
              "xbias vctrl bias_en vbp vbn vdd 0 vco_bias",
              "xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring",
              "xdiv2 n1 half halfb vdd 0 div2",
              "xdummy n3 dummy dummyb vdd 0 div2",
              "xbuffer n2 fclk vdd 0 clock_buffer",
              f"cload fclk 0 {loopsetup.LOAD:g}",
              ".ic v(n1)=0 v(n2)={vdd} v(n3)=0",
              ".options method=trap", ".control"]
    for k, volts in enumerate(VOLTS):
        lines += [f"alter vvctrl dc={volts}", f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                  f"write c{code}_t{temperature}_{k}.raw v(fclk) v(vlow) v(vhigh)"]
    lines += ['echo "ninebandclock run complete"', ".endc"]
    return "\n".join(lines)


def sweep(folder, corner, code, temperature):
    name = f"c{code}_t{temperature}"
    spicelib.run(folder, name, deck(corner, code, temperature), corner)
    freqs, window = [], None
    for k in range(len(VOLTS)):
        data = spicelib.read_raw(folder / f"{name}_{k}.raw")
        if data["time"][-1] < STOP * (1 - 1e-6):
            raise spicelib.SimulationError(f"{name}_{k} stopped at {data['time'][-1]:.3g} s")
        edges = measure.crossings(data["time"], data["v(fclk)"], corner.vdd / 2)
        freqs.append(measure.frequency(edges, start=SETTLE))
        window = (float(data["v(vlow)"][-1]), float(data["v(vhigh)"][-1]))
    return np.array(freqs), window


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
    for temperature in TEMPS:
        mid = 0.5 * sum(windows[temperature])
        for code in (0, 8):
            f = tuning.frequency_at(VOLTS, curves[temperature][code][1], mid)
            spicelib.figure(f"code{code}_mid_ghz_t{temperature}", f / 1e9)


if __name__ == "__main__":
    spicelib.main_guard(main)
