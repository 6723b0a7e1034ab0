"""Behavioural loop at 6.0 GHz from a 400 ps phase step: the sizing run before the transistor loop."""

from pathlib import Path

import measure
import spicelib

REF_PERIOD = 4e-9
STEP = 400e-12


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("loop_behavioural")
    deck = (Path(__file__).parent / "dev" / "loop_behavioural.sp").read_text().split("\n", 1)[1]
    spicelib.run(folder, "loop_behavioural", deck, corner, stop_time=1.2e-6)
    data = spicelib.read_raw(folder / "loop_behavioural.raw")
    half = corner.vdd / 2
    reference = measure.crossings(data["time"], data["v(refa)"], half)
    divided = measure.crossings(data["time"], data["v(diva)"], half)
    errors, slips = measure.pair_edges(reference, divided, REF_PERIOD)
    wander, mean = measure.settled(errors)
    spicelib.figure("initial_error_ps", errors[0] * 1e12)
    spicelib.figure("settled_wander_ps", wander * 1e12)
    spicelib.figure("static_error_ps", abs(mean) * 1e12)
    spicelib.figure("slips", slips)
    peak = errors[1:].min()
    spicelib.figure("undershoot_ps", peak * 1e12)
    settle = reference[next(k for k in range(len(errors)) if all(abs(errors[k:]) < 0.02 * STEP))]
    spicelib.figure("settle_2pct_ns", settle * 1e9)
    with open(folder / "errors.csv", "w") as stream:
        stream.write("time_s,error_s\n")
        stream.writelines(f"{t:.6e},{e:.6e}\n" for t, e in zip(reference, errors))


if __name__ == "__main__":
    spicelib.main_guard(main)
