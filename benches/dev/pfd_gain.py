"""Detector and pump gain near zero as the model bench measures it, with the pulses and crossings of every
cycle: python benches/dev/pfd_gain.py [CORNER] [CODE] [short]. short runs zero-error cycles only."""

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent
sys.path[0:0] = [str(BENCHES.parent), str(BENCHES)]

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402

# detector nodes whose crossings are printed for the last cycle
INTERNAL = ("rst", "qrb", "qdb", "u1", "n1", "ub1", "r1", "r3", "r4", "d3", "d4")


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    code = int(sys.argv[2]) if len(sys.argv) > 2 else 8
    corner = spicelib.corner_from_limits(name)
    folder = spicelib.work_folder(f"dev/pfd_gain/{name}_code{code}")
    short = len(sys.argv) > 3 and sys.argv[3] == "short"
    offsets = np.zeros(1) if short else blocks.DETECTOR_OFFSETS
    errors = blocks.detector_errors(offsets)
    deck, stop = blocks.detector_deck(corner, errors, code, 0.5 * corner.vdd)
    deck = deck.replace("v(ref) v(div) i(vprobe)", "v(ref) v(div) i(vprobe) v(up) v(dn) v(upb) v(dnb) "
                        + " ".join(f"v(xpfd.{node})" for node in INTERNAL))
    spicelib.run(folder, "detector", deck, corner, stop_time=stop)
    data = spicelib.read_raw(folder / "detector.raw")
    time = data["time"]
    half = corner.vdd / 2
    edges = measure.crossings(time, data["v(ref)"], half)
    charges = blocks.cycle_charges(time, data["i(vprobe)"], edges)
    edge = {key: {kind: measure.crossings(time, data[f"v({key})"], half, kind) for kind in ("rise", "fall")}
            for key in ("up", "dn", "upb", "dnb")}
    # ps and fC; the skews are upb's edge less up's at the pulse's start and end, and the same for dn
    print(f"{'error':>7} {'charge':>9} {'overlap':>8} {'up':>7} {'dn':>7} {'upb skew':>13} {'dnb skew':>13}")
    for k, (error, charge) in enumerate(zip(errors, charges)):
        t0, t1 = edges[k] - blocks.LEAD, edges[k] + 3e-9

        def one(key, kind):
            found = edge[key][kind][(edge[key][kind] > t0) & (edge[key][kind] < t1)]
            return found[0] if found.size == 1 else np.nan

        up_rise, up_fall, dn_rise, dn_fall = one("up", "rise"), one("up", "fall"), one("dn", "rise"), one("dn", "fall")
        overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
        skew_up = (one("upb", "fall") - up_rise, one("upb", "rise") - up_fall)
        skew_dn = (one("dnb", "fall") - dn_rise, one("dnb", "rise") - dn_fall)
        skews = " ".join(f"{first * 1e12:+6.2f}/{second * 1e12:+6.2f}" for first, second in (skew_up, skew_dn))
        print(f"{error * 1e12:+7.1f} {charge * 1e15:+9.3f} {overlap * 1e12:8.2f} {(up_fall - up_rise) * 1e12:7.2f} "
              f"{(dn_fall - dn_rise) * 1e12:7.2f} {skews}")
    last = edges[-1]
    for node in ("up", "dn", "upb", "dnb") + tuple(f"xpfd.{n}" for n in INTERNAL):
        wave = data[f"v({node})"]
        marks = [f"{kind[0]} {(t - last) * 1e12:6.1f}" for kind in ("rise", "fall")
                 for t in measure.crossings(time, wave, half, kind) if -0.1e-9 < t - last < 0.5e-9]
        print(f"  {node:10s} " + "  ".join(marks))
    if short:
        return
    inner = charges[blocks.WARM_CYCLES:-1]
    print(f"detector_gain_error_pct = {blocks.gain_error_pct(offsets, inner):.2f}")
    print(f"detector_gain_ratio = {blocks.detector_gain_ratio(offsets, inner):.4f}")


if __name__ == "__main__":
    spicelib.main_guard(main)
