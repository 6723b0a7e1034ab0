# oscillator_gain_knee, try 4: try 3 resized for tt and ss together

Change: try 3 with Nn_tune at 166 fins and Np_tune at 112 fins (both rvt, 60 nm, 270 ohm each), the nmos arm's
copy at 76 fins and the pmos arm's copy at 61 fins with 544 ohm. The mirrors are as in try 3. The sizes come
from a second random search over the sizes (fixed seed, 30 candidates), each scored on the DC estimate of
benches/dev/tune_dc.py with tt and ss together. This is the sizing now in vco_bias. It serves the gain against
temperature as well (try 3 there is the same scheme).

Figures (schematic, vco bench):

| Figure | tt | ss | ff |
|---|---|---|---|
| gain_ratio_min / max | 0.719 / 1.178 | 0.769 / 1.241 | 0.668 / 1.244 |
| kvco_min / max_fpv_t0 | 0.804 / 1.360 | 0.730 / 1.347 | 0.852 / 1.371 |
| kvco_min / max_fpv_t105 | 0.806 / 1.291 | 0.801 / 1.351 | 0.805 / 1.254 |
| two-point Kvco, 105 over 0 C, by code | 0.950 to 1.003 | 1.003 to 1.098 | 0.915 to 0.944 |
| cover_margin_mv / search_margin_mv | 101.1 / 102.3 | 82.2 / 103.0 | 94.5 / 92.8 |
| drift_pct | 2.28 | 4.59 | 4.47 |
| trim_delta_n24, 0 / 105 C | 177 / 169 | 135 / 144 | 193 / 174 |
| supply_pushing_ratio | 3.30 | 4.57 | 2.45 |
| start_ns | 16.8 | 24.7 | 9.6 |
| code 0 mid, 0 / 105 C (GHz) | 9.726 / 9.504 | 7.446 / 7.517 | 12.063 / 11.524 |
| code 8 mid, 0 / 105 C (GHz) | 4.469 / 4.513 | 3.660 / 3.828 | 5.115 / 5.052 |

For the second cut, in the same rows: tt 0.674 / 1.163, 0.790 / 1.334, 0.566 / 0.909, 0.681 to 0.717, 86.4 /
90.2, 2.12, 172 / 118, code 0 at 9.723 / 9.517 GHz and code 8 at 4.467 / 4.524 GHz (pushing and start not
taken); ss 0.563 / 1.276, 0.779 / 1.428, 0.582 / 0.963, 0.674 to 0.746, 75.3 / 104.6, 5.11, 144 / 102, 4.27,
24.7, code 0 at 7.434 / 7.525 GHz and code 8 at 3.649 / 3.835 GHz. ff 0.725 / 1.147, 0.791 / 1.286, 0.556 /
0.876, 0.682 to 0.703, 73.0 / 76.5, 4.38, 181 / 121, code 0 at 12.076 / 11.547 GHz and code 8 at 5.125 / 5.069
GHz, 2.93, 9.1.

At ss every figure of the local Kvco and of the temperature ratio is inside its target (0.75 to 1.25 and 0.9
to 1.1). At tt and ff the ratio is inside, but the local Kvco is not. Its low end is the top segment of the
window at 105 C (0.72 to 0.75 at tt, 0.67 to 0.71 at ff), and at ff the middle segment at 0 C reaches 1.24. At
ff the lower thresholds let the two arms overlap more around mid-window, so the slope bulges there and the
ends fall back. The falling end at the top is each arm's own 1/gm, which by our estimate is about as large as
its 270 ohm near 150 uA and rises with temperature.

In DC (benches/dev/vco_bias_tune_dc.sp, tt, Vctrl at mid-window) the bias and both starve copies draw 1.627 mA
at 0 C and 1.900 mA at 105 C, against 1.489 and 1.719 mA with the second cut, so the arms and copies cost 0.10
to 0.13 mW. The power bench was not run. The pmos starve copy's current noise at mid-window
(benches/dev/vco_bias_tune_noise.sp, tt) is 29.7 and 18.3 pA/rtHz at 1 and 10 MHz, against 29.3 and 17.6 with
the second cut, so the path adds 1 % at 1 MHz and 4 % at 10 MHz.

An extra nmos sram arm (12 to 80 fins, 400 ohm to 1.5 kohm) that turns on near VH lifted the DC estimate of
the local Kvco at tt to 0.77 to 0.81, but bent the top of code 0 at ss to 1.31 to 1.48. It was not run on the
vco bench.

Note that the copies' mirrors set their gain through a threshold gap, so a threshold offset between diode and
output moves it exponentially (about a third for 10 mV in weak inversion), and the copies take back over half
of the arms' slope. The mismatch bench was not run on this cell, and the copies' mirror devices are not in the
unit table of the circuit conventions.

Runs: benches/dev/tune_dc.py at tt and ss, the vco bench by hand at tt, ss and ff, the noise deck and the DC
deck at tt. The model, loop and power benches and the doubled-wire rows were not run.

Kept: yes, as the candidate. The local Kvco at tt and ff is still short at the top of the window at 105 C.

It went into vco_bias and came out again the same day: the whole transistor loop at tt started 74.6 MHz off
its target and fitted a loop gain 1.19 times the model's, against the row agreement_gain's 0.9 to 1.1 (note on
the flat tuning path and the whole loop).
