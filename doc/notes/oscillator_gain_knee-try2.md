# oscillator_gain_knee, try 2: source resistors sized for ss

Change: try 1 with Nn_tune at 55 fins and 600 ohm and Np_tune at 36 fins and 800 ohm, so that the pmos arm
carries more of the slope at the bottom of the window.

Figures (schematic, vco bench):

| Figure | tt | ss |
|---|---|---|
| gain_ratio_min / max | 0.761 / 1.160 | 0.534 / 1.228 |
| kvco_min / max_fpv_t0 | 0.889 / 1.512 | 0.864 / 1.737 |
| kvco_min / max_fpv_t105 | 0.691 / 1.112 | 0.739 / 1.255 |
| two-point Kvco, 105 over 0 C, by code | 0.736 to 0.777 | 0.723 to 0.855 |
| cover_margin_mv / search_margin_mv | 95.0 / 99.1 | 87.2 / 75.5 |
| drift_pct | 2.26 | 4.66 |
| supply_pushing_ratio | 2.90 | 3.65 |
| code 0 mid, 0 / 105 C (GHz) | 9.628 / 9.410 | 7.389 / 7.456 |

The second cut at ss gave 0.563 / 1.276, 0.779 / 1.428, 0.582 / 0.963, 0.674 to 0.746, 75.3 / 104.6 and 5.11
in the same rows.

At ss every code but code 0 stays at 0.79 or more. Code 0 at 0 C runs at 6.56, 6.62 and 6.78 GHz at 0.24, 0.30
and 0.37 of vdd, so the segment above VL is 0.53 of the two-point slope. That is the ring's own low current
limit from the note on the gain knee (the stages stop swinging rail to rail), which the DC estimate does not
see, because it extrapolates the ring's frequency below the currents that the second cut reached. The second
cut sits on the same limit there (0.56). The tuning arms alone can't lift it without raising the current at
VL, and with Nn_ref fixed that moves every band up.

Runs: benches/dev/tune_dc.py at tt and ss, then the vco bench by hand at tt and ss.

Kept: no. Its two-point Kvco still falls to about 0.74 from 0 to 105 C, and try 3 adds the temperature term.
