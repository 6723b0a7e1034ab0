"""Supply power of the whole transistor loop in lock at 7.5 GHz (N = 30) with the 20 fF load."""

import loopsetup
import measure
import spicelib

N = 30
CYCLES = 8
AVERAGED = 5


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("power")
    with open(folder / "power.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, 50, log)
        data, reference, _, errors, slips = loopsetup.loop_run(folder, corner, cal, snap, 0.0, CYCLES, 50, "power",
                                                               ["v(vdd)", "i(vsupply)"])
        # locked: no slip, and the divided edge never a whole VCO cycle from the reference
        if slips or abs(errors).max() > loopsetup.REF_PERIOD / N:
            raise spicelib.SimulationError(f"the loop was not in lock during the power run "
                                           f"({slips} slips, error up to {abs(errors).max() * 1e12:.0f} ps)")
        start = reference[-AVERAGED - 1]
        power = measure.average_power(data["time"], data["v(vdd)"], data["i(vsupply)"],
                                      start, start + AVERAGED * loopsetup.REF_PERIOD)
        spicelib.figure("total_mw", power * 1e3)
        spicelib.figure("band", cal.setting.band)
        spicelib.figure("pump_code", cal.setting.code)


if __name__ == "__main__":
    spicelib.main_guard(main)
