"""Supply power of the whole transistor loop in lock at 7.5 GHz (N = 30) with the 20 fF load."""

import loopsetup
import measure
import spicelib

N = 30
# Reference periods left for the pump's turn-on from the parked snapshot, and periods averaged after them. At tt
# every period from the first came within 0.1 % of the mean of periods 3 to 7.
SKIPPED = 1
AVERAGED = 2


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("power")
    period = loopsetup.REF_PERIOD
    with open(folder / "power.txt", "w") as log:
        cal = loopsetup.calibrate(folder, corner, N, log)
        snap = loopsetup.snapshot(folder, corner, cal, 50, log)
        data, reference, _, errors, slips = loopsetup.loop_run(folder, corner, cal, snap, 0.0, SKIPPED + AVERAGED, 50,
                                                               "power", ["v(vdd)", "i(vsupply)"],
                                                               tail=loopsetup.REF_EDGE + period / N)
        # locked: no slip, and the divided edge never a whole VCO cycle from the reference
        if slips or abs(errors).max() > period / N:
            raise spicelib.SimulationError(f"the loop was not in lock during the power run "
                                           f"({slips} slips, error up to {abs(errors).max() * 1e12:.0f} ps)")
        start = reference[SKIPPED]
        power = measure.average_power(data["time"], data["v(vdd)"], data["i(vsupply)"], start, start + AVERAGED * period)
        for k in range(SKIPPED + AVERAGED):
            share = measure.average_power(data["time"], data["v(vdd)"], data["i(vsupply)"], reference[k],
                                          reference[k] + period)
            log.write(f"reference period {k}: {share * 1e3:.4f} mW\n")
        spicelib.figure("total_mw", power * 1e3)
        spicelib.figure("band", cal.setting.band)
        spicelib.figure("pump_code", cal.setting.code)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
