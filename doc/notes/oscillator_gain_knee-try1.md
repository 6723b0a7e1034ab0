# oscillator_gain_knee, try 1: a resistor in the source of each tuning device

Change: Nn_tune (nmos lvt, 60 nm) from 22 to 66 fins with 600 ohm between its source and Nn_tune_en, and
Np_tune (pmos lvt, 60 nm) from 9 to 27 fins with 1.1 kohm between its source and Np_tune_en. Both resistors
are ideal and scaled by rscale. Nn_ref is unchanged. The tries in the note on the gain knee only resized the
bare pair. Here each arm's slope levels off near 1/(R + 1/gm) once it conducts, instead of rising through the
whole window as the bare nmos did (0.40 mA/V at VL to 0.92 mA/V at VH at tt, 0 C, in DC).

This try also serves as try 1 for the gain against temperature.

Figures (schematic, vco bench at tt):

| Figure | Second cut | Try 1 |
|---|---|---|
| gain_ratio_min / max | 0.674 / 1.163 | 0.796 / 1.152 |
| kvco_min / max_fpv_t0 | 0.790 / 1.334 | 0.808 / 1.361 |
| kvco_min / max_fpv_t105 | 0.566 / 0.909 | 0.618 / 0.990 |
| two-point Kvco, 105 over 0 C, by code | 0.681 to 0.717 | 0.727 to 0.765 |
| cover_margin_mv / search_margin_mv | 86.4 / 90.2 | 89.8 / 94.5 |
| drift_pct | 2.12 | 2.18 |
| code 0 mid, 0 / 105 C (GHz) | 9.723 / 9.517 | 9.750 / 9.537 |
| code 8 mid, 0 / 105 C (GHz) | 4.467 / 4.524 | 4.487 / 4.539 |

The pmos starve copy's current noise at mid-window (benches/dev/vco_bias_tune_noise.sp, tt) is 29.3 and 17.7
pA/rtHz at 1 and 10 MHz, against 29.3 and 17.6 with the second cut.

The DC estimate at ss (benches/dev/tune_dc.py on the second cut's vco bench run at ss) gives a local Kvco of
0.66 to 1.19. Its low end is the first segment above VL at 0 C, 0.79 to 0.82 on codes 1 to 8 and 0.66 on code
0, since at ss the pmos arm fades out lower in the window and leaves a shallow dip there.

Runs: benches/dev/vco_bias_tune_dc.sp and benches/dev/tune_dc.py at tt and ss, the vco bench by hand at tt,
and the noise deck at tt. The second cut's vco bench at tt was run in the same way and stopped after its gain
figures, so its pushing and start figures were not taken.

Kept: no. The pmos arm was made stronger for ss in try 2.
