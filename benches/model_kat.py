"""Known answer of the model: the peak phase margin of the filter with C2 = C1/20, no sampling delay."""

import math
import sys
from pathlib import Path

from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicelib  # noqa: E402
from model import Filter, Loop, ModelError  # noqa: E402
from model.loop import peak_phase_margin  # noqa: E402

KVCO = 6e9
N = 24


def main():
    filter = Filter.at()

    def margin(log_icp):
        return -Loop(math.exp(log_icp), KVCO, N, filter, sampled=False).margins()[1]

    # peak found by search over the pump current, not placed at sqrt(21) by hand
    best = minimize_scalar(margin, bounds=(math.log(1e-7), math.log(1e-3)), method="bounded",
                           options={"xatol": 1e-9})
    if not best.success:
        raise ModelError(f"the search for the peak did not converge: {best.message}")
    crossover, peak = Loop(math.exp(best.x), KVCO, N, filter, sampled=False).margins()
    spicelib.figure("peak_phase_margin_deg", peak)
    spicelib.figure("closed_form_deg", peak_phase_margin(filter.c1, filter.c2))
    spicelib.figure("crossover_over_zero", crossover / filter.zero_hz)
    spicelib.cpu_figure()


if __name__ == "__main__":
    try:
        spicelib.main_guard(main)
    except ModelError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)
