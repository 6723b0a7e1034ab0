# supply_pushing, try 8: slvt band varactors with starve-node varactors

Change: every band unit switches an slvt varactor pair on out (11 fins, lengths unchanged at 117 to 195 nm and
350 nm on unit 7) and an rvt varactor on top (nmos) and on bottom (pmos) at the unit's length, 9 fins (8 on
unit 7), all from the unit's own ncap_sd and pcap_sd nodes. The fixed load went from 4 to 5 fins. The bias is
unchanged.

Figure: pushing of the ring at a fixed starve current, schematic, in f per volt of supply, and the ring's
frequency at Vctrl = vdd/2:

| Corner, temperature | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C | +0.567 | +0.600 | +0.617 | +0.615 | +0.593 | +0.553 | +0.495 | +0.425 | +0.408 |
| tt, 105 C | +0.384 | +0.410 | +0.424 | +0.426 | +0.416 | +0.393 | +0.360 | +0.316 | +0.317 |
| ss, 0 C | +1.229 | +1.179 | +1.116 | +1.039 | +0.949 | +0.846 | +0.734 | +0.616 | +0.499 |
| ss, 105 C | +0.701 | +0.675 | +0.642 | +0.602 | +0.552 | +0.494 | +0.430 | +0.361 | +0.305 |
| ff, 0 C | +0.093 | +0.214 | +0.314 | +0.397 | +0.453 | +0.485 | +0.492 | +0.473 | +0.570 |
| ff, 105 C | +0.111 | +0.196 | +0.268 | +0.327 | +0.367 | +0.390 | +0.396 | +0.384 | +0.451 |
| tt, 0 C, GHz | 9.712 | 8.943 | 8.209 | 7.508 | 6.848 | 6.227 | 5.649 | 5.114 | 4.460 |
| tt, 105 C, GHz | 9.430 | 8.705 | 8.012 | 7.349 | 6.723 | 6.131 | 5.576 | 5.060 | 4.440 |
| ss, 0 C, GHz | 7.480 | 6.900 | 6.349 | 5.827 | 5.338 | 4.879 | 4.451 | 4.055 | 3.547 |
| ss, 105 C, GHz | 7.484 | 6.928 | 6.399 | 5.895 | 5.420 | 4.971 | 4.549 | 4.156 | 3.663 |
| ff, 0 C, GHz | 11.998 | 11.056 | 10.141 | 9.257 | 8.415 | 7.618 | 6.870 | 6.178 | 5.375 |
| ff, 105 C, GHz | 11.404 | 10.517 | 9.660 | 8.833 | 8.045 | 7.297 | 6.594 | 5.940 | 5.187 |

The drawn ring pushes from code 0 to code 8: tt +0.342 to -1.736 (0 C) and +0.254 to -1.296 (105 C), ss
+0.859 to -1.670 and +0.518 to -1.240, ff -0.050 to -1.838 and +0.019 to -1.387. Its frequencies were 9.703 and
4.448 GHz at tt and 0 C, 7.415 and 3.634 GHz at ss, and 12.058 and 5.103 GHz at ff. The ring draws 0.378 to
0.406 mW at tt and 0 C (0.372 to 0.353 mW before), 0.415 to 0.453 mW at 105 C.

The spread at tt is 0.21 f/V at 0 C and 0.11 f/V at 105 C, against 2.08 and 1.55. At ss code 0 still pushes
0.73 f/V more than code 8, and at ff 0.48 f/V less, which is the spread of code 0's own node over the corners.

The starve nodes cost gain on the current, though. With both starve gate drives moved by 10 mV at a fixed
supply (same deck, tt), the frequency moves 5.18, 5.22 and 5.71 f/V on codes 0, 4 and 8 at 0 C, against 5.84,
8.06 and 9.41 for the drawn ring (3.77, 3.76 and 4.00 against 4.13, 5.49 and 6.39 at 105 C). Every code now
shares code 0's balance of stored charge and starve current, and so also its lower gain.

The vco bench at tt with today's bias:

| Figure | Drawn ring | This try |
|---|---|---|
| cover_margin_mv | 86.4 | 49.6 (7.08 GHz, code 3) |
| search_margin_mv | 90.2 | 37.2 (N = 26 from 0 C, code 5) |
| drift_pct | 2.12 | 2.99 (code 0) |
| gain_ratio_min / gain_ratio_max | 0.674 / 1.163 | 0.552 / 1.226 |
| two-point Kvco at 0 / 105 C (f/V) | 0.79 to 1.33 / 0.57 to 0.91 | 0.68 to 0.76 / 0.50 to 0.54 |
| code 0 / code 8 at mid-window, 0 C (GHz) | 9.723 / 4.467 | 9.732 / 4.465 |
| code 0 / code 8 at mid-window, 105 C (GHz) | 9.517 / 4.524 | 9.442 / 4.444 |
| supply_pushing_ratio | 3.43 (code 0, 105 C) | 3.94 (code 3, 0 C) |
| start_ns | 15.8 | 14.5 |

With today's bias the ratio gets worse, because the bias's own supply term is now added to a ring that
pushes upwards on every code rather than downwards on the slow ones, and the Kvco of the slow codes is lower.
Without the bias term the ring's own figure is +0.54 to +0.90 Kvco at 0 C and +0.58 to +0.84 Kvco at 105 C
(tt, against this try's own two-point Kvco), so the spread over the codes is 0.37 and 0.26 Kvco.

A second vco run at tt had vco_bias's Vctrl path widened by about 35 % (Nn_tune 30 fins rather than 22,
Np_tune 12 rather than 9, nothing else changed): cover_margin_mv 66.9 (7.12 GHz, code 4), search_margin_mv
65.4 (N = 26 from 0 C, code 5), drift_pct 3.10, gain_ratio_min / max 0.544 / 1.225, two-point Kvco 0.82 to
0.91 f/V at 0 C and 0.61 to 0.65 at 105 C, code 0 and code 8 at 9.813 and 4.506 GHz (0 C) and 9.509 and 4.478
GHz (105 C), supply_pushing_ratio 3.17 (code 3, 0 C), 2.87 to 3.17 over every code and both temperatures, and
start_ns 13.4. The bias's supply term now sets nearly the same ratio on every code.

Run: benches/dev/ring_pushing.py at tt, ss and ff, 0 and 105 C, with this ring_stage as spice/ring_stage.sp,
and benches/vco.py at tt on the same tree, once with today's vco_bias and once with the wider Nn_tune and
Np_tune, by hand. The vco bench was not run at ss or ff.

Kept: no. The coverage and search margin fall below 60 mV at tt with today's bias, since the slow codes lose
about 40 % of their gain on the starve current. With the wider tuning devices both pass at tt with 5 to 7 mV
to spare, which is too little to carry to ss and ff without running them, and the Vctrl path is outside the
ring.
