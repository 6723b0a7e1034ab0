"""Supply pushing and mid-window drift of every code at 0 and 105 C on the cells in spice/, against the Kvco of a
finished vco run: python3 benches/dev/push_quick.py TUNING_CSV [CORNER] [op]. Development aid only.

With op, each supply deck starts from the transient's own operating point (ring and bias nodes held by .ic)
instead of uic, for a bias that does not come back from the uic start within the settling time."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402
import tuning  # noqa: E402
import vco  # noqa: E402


def main():
    table = np.genfromtxt(sys.argv[1], delimiter=",", names=True)
    if len(sys.argv) > 2:
        os.environ["NBC_CORNER"] = sys.argv[2]
    if "op" in sys.argv[3:]:
        plain = vco.push_deck

        def from_operating_point(*args):
            text, stop = plain(*args)
            text = text.replace(" uic\n", "\n").replace(".options method=trap\n", ".options method=trap rshunt=1e12\n")
            return text, stop

        vco.push_deck = from_operating_point
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("push_quick")
    window = (0.3 * corner.vdd, 0.7 * corner.vdd)
    mids = {}
    worst = 0
    for temperature in (0, 105):
        states = vco.bias_states(folder, corner, temperature, vco.push_points(corner))
        for code in range(9):
            rows = table[(table["temp_c"] == temperature) & (table["code"] == code)]
            kvco = tuning.two_point_kvco(rows["vctrl_v"], rows["freq_hz"], window)
            low, high = vco.pushed_frequencies(folder, corner, code, temperature, states,
                                               tuning.frequency_at(rows["vctrl_v"], rows["freq_hz"], 0.5 * corner.vdd))
            ratio = tuning.supply_pushing(low, high, vco.PUSH_STEP, kvco)
            mids[(temperature, code)] = 0.5 * (low + high)
            worst = max(worst, ratio)
            print(f"t{temperature} c{code} f {mids[(temperature, code)] / 1e9:.3f} GHz "
                  f"(old {tuning.frequency_at(rows['vctrl_v'], rows['freq_hz'], 0.5 * corner.vdd) / 1e9:.3f}) "
                  f"push {ratio:.3f} signed {(high - low) / 0.02 / kvco:+.3f}", flush=True)
    drifts = [mids[(105, c)] / mids[(0, c)] - 1 for c in range(9)]
    print("drift % " + " ".join(f"{100 * d:+.2f}" for d in drifts))
    print(f"worst push {worst:.3f}, worst drift {100 * max(abs(d) for d in drifts):.2f} %")


if __name__ == "__main__":
    main()
