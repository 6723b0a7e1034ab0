"""Gain ratio of a finished loop_tt run, from its errors.csv and the pump and ring figures in its log."""

import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

import loop_tt  # noqa: E402
import measure  # noqa: E402
from model.loop import Filter  # noqa: E402


def logged(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"the log holds no {name}")
    return float(found[-1])


def main(folder, command_log, rscale=1.0, cscale=1.0):
    text = Path(command_log).read_text()
    icp = logged(text, "model_pump_ua") * 1e-6
    kvco = logged(text, "model_kvco_ghz_per_v") * 1e9
    errors = np.loadtxt(Path(folder) / "errors.csv", delimiter=",", skiprows=1)[:, 1]
    loop_filter = Filter.at(rscale, cscale)
    _, static = measure.settled(errors)
    freq_error, gain = loop_tt.first_cycles(errors, loop_filter)
    ratio = loop_tt.gain_ratio(errors, icp, kvco, loop_filter, freq_error, static)
    modelled = loop_tt.model_errors(errors, icp, kvco, loop_filter, freq_error, static)
    fitted = loop_tt.model_errors(errors, icp, kvco, loop_filter, freq_error, static, ratio)
    print(f"pump {icp * 1e6:.3f} uA, ring gain {kvco / 1e9:.4f} GHz/V, {errors.size} edges, static offset "
          f"{static * 1e12:+.3f} ps, frequency error {freq_error / 1e6:+.3f} MHz")
    print(f"first cycles' gain over the model's = {gain / (icp * kvco):.4f}")
    print(f"agreement_pct = {measure.trajectory_difference(errors, modelled, loop_tt.STEP):.4g}")
    print(f"agreement_pct at the fitted gain = {measure.trajectory_difference(errors, fitted, loop_tt.STEP):.4g}")
    print(f"gain_ratio = {ratio:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_gain_refit.py BENCH_FOLDER COMMAND_LOG")
    main(sys.argv[1], sys.argv[2])
