"""Spread of the band-centre current under threshold mismatch, for the kept vco_bias and the self-biased one of
benches/dev/vco_bias_reference_dc.sp: python3 benches/dev/bias_mismatch.py [CORNER].

Each device gets one offset of sigma 10 mV over the square root of its fins, which is the spread of the mean
of its single-fin units at the 10 mV a unit that the mismatch benches use. The gate capacitors at 1 um are
left out, since they carry no current. Thirty seeds and the nominal copy share one deck at 0 C; the deck
prints the current of a copy of the ring's pmos starve device with its drain at mid-supply."""

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import mismatch  # noqa: E402
import spicelib  # noqa: E402

SEEDS = range(1, 31)


def subcircuit_text(text, name):
    lines = mismatch.subcircuit(text, name)
    return "\n".join(line.split(" $ ")[0].rstrip() for line in lines)


def with_offsets(text, name, seed):
    generator = np.random.default_rng([seed, 7])
    out = []
    for line in text.splitlines():
        if seed and mismatch.DEVICE.match(line) and "l=1u" not in line:
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            line += f" delvtrand={generator.normal(0.0, 10e-3 / np.sqrt(fins)):.6g}"
        out.append(line)
    return re.sub(rf"\b{name}\b", f"{name}_s{seed}", "\n".join(out))


def main():
    corner = spicelib.corner_from_limits(sys.argv[1] if len(sys.argv) > 1 else "tt")
    folder = spicelib.work_folder(f"dev/bias_mismatch/{corner.name}")
    designs = {"vco_bias": (spicelib.ROOT / "spice" / "vco_bias.sp").read_text(),
               "vco_bias_self": (HERE / "vco_bias_reference_dc.sp").read_text()}
    for name, source in designs.items():
        text = subcircuit_text(source, name)
        lines = ["vsupply vdd 0 {vdd}", "vctrl vctrl 0 {0.5*vdd}", ".temp 0", ".options rshunt=1e12"]
        for seed in (0, *SEEDS):
            lines += [with_offsets(text, name, seed), f"xb{seed} vctrl vdd vbp{seed} vbn{seed} vdd 0 {name}_s{seed}",
                      f"vd{seed} d{seed} 0 {{0.5*vdd}}",
                      f"Np_load{seed} d{seed} vbp{seed} vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 "
                      "adej=1.5552e-13 psej=19296n pdej=19296n"]
        lines += [".control", "set num_threads=1", "op", *[f'echo "current {s} $&i(vd{s})"' for s in (0, *SEEDS)],
                  'echo "ninebandclock run complete"', ".endc"]
        log = spicelib.run(folder, name, "\n".join(lines), corner)
        currents = {int(line.split()[1]): abs(float(line.split()[2])) for line in log.splitlines()
                    if line.startswith("current ")}
        nominal = currents.pop(0)
        spread = np.array(list(currents.values())) / nominal - 1
        print(f"{name} {corner.name}: {nominal * 1e6:.1f} uA, sigma {100 * spread.std():.2f} %, "
              f"{100 * spread.min():+.1f} to {100 * spread.max():+.1f} % over {len(spread)} seeds")


if __name__ == "__main__":
    main()
