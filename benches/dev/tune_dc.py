"""Tuning arms of vco_bias estimated in DC: python3 benches/dev/tune_dc.py CORNER BENCH_DIR [ARMS_FILE ...].

BENCH_DIR holds a vco bench run of the cell as it stands in spice/ at CORNER. That run's tuning curves and
the cell's starve current from vco_bias_tune_dc.sp give the ring's frequency against starve current for every
code and temperature. Each ARMS_FILE holds a replacement for the cell's section "band-centre and tuning
currents", whose current then gives estimates of the vco bench's gain figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
PYTHON = sys.executable
TEMPS = (0, 105)
# the vco bench's sweep shares of vdd; the window runs from 0.3 to 0.7
SHARES = np.array([0.3, 0.37, 0.44, 0.5, 0.56, 0.63, 0.7])
ARMS = re.compile(r"(?s)(\* band-centre and tuning currents\n).*?(\n\* mirrors to the ring)")
CELLS = ["ring_stage", "vco_bias", "div2", "div_counter", "pfd", "charge_pump", "loop_filter", "ladder",
         "vctrl_hold", "comparator", "clock_buffer", "dcc_adjust", "duty_detector"]


def netlist(name, arms=None):
    """Leaf cells with the tuning arms replaced by arms (text of the section), written to build/frozen."""
    parts = []
    for cell in CELLS:
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        if cell == "vco_bias" and arms is not None:
            text, count = ARMS.subn(lambda match: match.group(1) + arms.strip("\n") + "\n" + match.group(2), text)
            if count != 1:
                raise SystemExit("the tuning section of vco_bias.sp was not found")
        parts.append(text)
    path = ROOT / "build" / "frozen" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def sweep(path, corner, temperature):
    """(shares, starve copy current in A) from vco_bias_tune_dc.sp on the netlist at path."""
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    out = subprocess.run([PYTHON, str(ROOT / "benches" / "devrun.py"), str(ROOT / "benches" / "dev" / "vco_bias_tune_dc.sp"),
                          corner, f"temp={temperature}", f"netlist={Path(path).stem}"], env=env, capture_output=True, text=True, check=True)
    log = re.search(r"log: (\S+)", out.stdout).group(1)
    rows = [line.split() for line in Path(log).read_text().splitlines() if line.startswith("idc ")]
    shares = np.array([float(row[1]) for row in rows])
    current = np.array([abs(float(row[3])) for row in rows])
    return shares, current


class Ring:
    """log f against log I for every code and temperature, from the present cell's bench and DC sweeps."""

    def __init__(self, corner, bench_dir, base_netlist):
        table = np.loadtxt(Path(bench_dir) / "vco" / "tuning.csv", delimiter=",", skiprows=1)
        vdd = spicelib.corner_from_limits(corner).vdd
        self.curves = {}
        for temperature in TEMPS:
            shares, current = sweep(base_netlist, corner, temperature)
            for code in range(9):
                rows = table[(table[:, 0] == temperature) & (table[:, 1] == code)]
                amps = np.interp(rows[:, 2] / vdd, shares, current)
                self.curves[(temperature, code)] = (np.log(amps), np.log(rows[:, 3]))

    def frequency(self, temperature, code, amps):
        x, y = self.curves[(temperature, code)]
        slope_low = (y[1] - y[0]) / (x[1] - x[0])
        slope_high = (y[-1] - y[-2]) / (x[-1] - x[-2])
        z = np.log(amps)
        inside = np.interp(z, x, y)
        inside = np.where(z < x[0], y[0] + slope_low * (z - x[0]), inside)
        inside = np.where(z > x[-1], y[-1] + slope_high * (z - x[-1]), inside)
        return np.exp(inside)


def figures(ring, currents, vdd):
    """Gain ratios, two-point Kvco (f/V) and its 105 over 0 C ratio, mid-window frequency of every code."""
    volts = SHARES * vdd
    result = {"local": [], "kvco": {}, "mid": {}}
    for temperature in TEMPS:
        shares, amps = currents[temperature]
        at = np.interp(SHARES, shares, amps)
        for code in range(9):
            f = ring.frequency(temperature, code, at)
            two_point = (f[-1] - f[0]) / (volts[-1] - volts[0])
            local = np.diff(f) / np.diff(volts) / two_point
            result["local"].append((local.min(), local.max()))
            mid = f[3]
            result["kvco"][(temperature, code)] = two_point / mid
            result["mid"][(temperature, code)] = mid
    low = min(pair[0] for pair in result["local"])
    high = max(pair[1] for pair in result["local"])
    ratios = [result["kvco"][(105, c)] / result["kvco"][(0, c)] for c in range(9)]
    kvco0 = [result["kvco"][(0, c)] for c in range(9)]
    return low, high, min(ratios), max(ratios), min(kvco0), max(kvco0), result["mid"]


def report(name, ring, path, corner, base_mid=None):
    vdd = spicelib.corner_from_limits(corner).vdd
    currents = {t: sweep(path, corner, t) for t in TEMPS}
    low, high, rlow, rhigh, k0, k1, mid = figures(ring, currents, vdd)
    shares, amps = currents[0]
    mid_amps = [np.interp(0.5, *currents[t]) * 1e6 for t in TEMPS]
    swing = [(np.interp(0.7, *currents[t]) - np.interp(0.3, *currents[t])) * 1e6 for t in TEMPS]
    shift = ""
    if base_mid is not None:
        moves = [mid[key] / base_mid[key] - 1 for key in mid]
        shift = f" mid shift {min(moves) * 100:+.1f} to {max(moves) * 100:+.1f} %"
    print(f"{name} {corner}: local {low:.2f} to {high:.2f}, kvco ratio {rlow:.2f} to {rhigh:.2f}, "
          f"kvco 0C {k0:.2f} to {k1:.2f} f/V, Imid {mid_amps[0]:.0f}/{mid_amps[1]:.0f} uA, "
          f"swing {swing[0]:.0f}/{swing[1]:.0f} uA{shift}", flush=True)
    return mid


def main():
    corner, bench_dir, *files = sys.argv[1:]
    present = netlist("present")
    ring = Ring(corner, bench_dir, present)
    base_mid = report("present", ring, present, corner)
    for index, name in enumerate(files):
        report(Path(name).stem, ring, netlist(f"arms{index}", Path(name).read_text()), corner, base_mid)


if __name__ == "__main__":
    main()
