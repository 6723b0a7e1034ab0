# oscillator_gain_knee, try 3: degenerated rvt arms with copies taken back through falling-gain mirrors

Change: the arms of try 2 in rvt at 60 nm, Nn_tune at 133 fins with 250 ohm and Np_tune at 112 fins with 240
ohm. Each arm gets a smaller copy whose current is mirrored back onto vbp against it: an nmos lvt copy (84
fins, 1.2 kohm) into a pmos rvt diode (100 fins) with a pmos slvt output (11 fins) sourcing into vbp, and a
pmos lvt copy (68 fins, 495 ohm) into an nmos lvt diode (100 fins) with an nmos slvt output (30 fins) sinking
from vbp. All mirror devices are 60 nm. The mirrors' gain falls with temperature, which is the point of the
try (see try 3 for the gain against temperature, the same change). The sizes came from a random search on the
DC estimate at tt, then checked at ss.

This try also serves as try 3 for the gain against temperature.

Figures (schematic, vco bench):

| Figure | tt | ss |
|---|---|---|
| gain_ratio_min / max | 0.724 / 1.170 | 0.783 / 1.263 |
| kvco_min / max_fpv_t0 | 0.792 / 1.343 | 0.697 / 1.309 |
| kvco_min / max_fpv_t105 | 0.803 / 1.290 | 0.789 / 1.338 |
| two-point Kvco, 105 over 0 C, by code | 0.960 to 1.014 | 1.022 to 1.133 |
| cover_margin_mv / search_margin_mv | 99.5 / 96.0 | 78.2 / 97.1 |
| drift_pct | 2.43 | 4.27 |
| trim_delta_n24, 0 / 105 C | 174 / 168 | 130 / 141 |
| supply_pushing_ratio | 3.36 | 4.80 |
| start_ns | 15.2 | 25.6 |
| code 0 mid, 0 / 105 C (GHz) | 9.691 / 9.455 | 7.427 / 7.480 |
| code 8 mid, 0 / 105 C (GHz) | 4.442 / 4.477 | 3.642 / 3.797 |

The second cut gave, in the same rows, 0.674 / 1.163, 0.790 / 1.334, 0.566 / 0.909, 0.681 to 0.717, 86.4 /
90.2, 2.12, 172 / 118 and code 0 at 9.723 / 9.517 GHz at tt, and 0.563 / 1.276, 0.779 / 1.428, 0.582 / 0.963,
0.674 to 0.746, 75.3 / 104.6, 5.11, 144 / 102, 4.27, 24.7 and code 0 at 7.434 / 7.525 GHz at ss.

The local Kvco misses by a little at both ends. At tt the top segment at 105 C is 0.72 to 0.75 of the
two-point value, because each arm's slope is set by its resistor and its own 1/gm together, and 1/gm (weak to
moderate inversion near 150 uA) rises with temperature. At ss code 0 at 0 C reaches 1.26 at the top, since its
bottom half still leans on the ring's low-current limit (0.78 at VL). Codes 1 to 8 at ss stay within 0.80 to
1.20.

The pmos starve copy's current noise at mid-window (benches/dev/vco_bias_tune_noise.sp, tt) is 29.7 and 18.3
pA/rtHz at 1 and 10 MHz, against 29.3 and 17.6 with the second cut (30.3 and 18.3 at VL, 28.6 and 18.1 at VH).

Supply pushing rises by about a tenth at ss (4.80 against 4.27), since the larger pmos arms hang from vdd. It
is far over the 1.0 row with either bias.

Runs: benches/dev/mirror_flavours.sp and benches/dev/tune_dc.py (random searches with fixed seeds, 24 to 30
candidates each, at tt, then a check at ss), the vco bench by hand at tt and ss, the noise deck at tt. Not run
at ff.

Kept: no, try 4 refines the sizes.
