# Fixed load on the ring for band 0 at ss

At ss the fastest band runs close to the inverters' own speed. Near VL, where the starve current is lowest,
its frequency follows the current only weakly. At 0 C band 0's local gain at VL was about 0.4 of the
two-point value, and the lower half of the window spanned only 29 of the 91 counts between the taps. N = 30
then failed at both temperature ends in the model bench. At 0 C the search picked band 0, whose low tap
count of 498 left 512 only 14 counts inside against the 19 that the range check asks for. At 105 C the count
difference of 76 asked for a pump code past 15.

Every stage now carries an always-on varactor pair on its output (nmos and pmos rvt, 117 nm, 4 fins each,
with the channel inverted through the rail on source and drain). A fixed share of the node's capacitance
makes band 0 more current-controlled, so its low half opens up. To hold the band plan, Nn_ref went from 204
to 216 fins, and Nn_tune went from 20 to 22 fins to recover the hot count difference that the larger
band-centre current takes away. The trim target went from 1200 to 1170.

## Figures of band 0 at ss, N = 30

From the ring sweep of bands 0 and 1 at ss (`benches/dev/band0_calibration.py`), counts over 512
reference cycles at the taps and at mid-window:

| Change | 0 C low / mid / high | 0 C local gain at VL over two-point | 105 C count difference |
|---|---|---|---|
| none | 498 / 527 / 589 | not printed | 76 |
| fixed load of 2 fins | 477 / 511 / 573 | 0.41 | 78 |
| 3 fins | 468 / 503 / 566 | 0.44 | 80 |
| 3 fins, Np_tune 12 fins | 464 / 501 / 566 | 0.41 | 85 |
| 4 fins | 459 / 495 / 559 | 0.49 | 80 |
| 4 fins, Nn_ref 216 | 468 / 506 / 568 | 0.53 | 76 |
| 4 fins, Nn_ref 216, Nn_tune 22 (kept) | 468 / 507 / 573 | 0.52 | 79 |

Two things limit the choice. The crossover rows take the local gain across the whole window, so band 0's
gain at VL and 0 C sets the lowest crossover at N = 30 wherever the loop locks. With 2 fins the model bench
at ss calibrated every N but gave 3.01 MHz there (2.74 MHz with the pump at 0.9). Band 0 must also sit fast
enough that N = 28 picks band 1. With 4 fins and no other change N = 28 picks band 0 at 0 C, whose low tap
count at that N leaves about 10 counts for the range check against 22.

## Results

The model bench at ss, run by hand on the kept sizing:

| Figure | Before | Now |
|---|---|---|
| search_failures | 1 (N = 30) | 0 |
| crossover_min_mhz / crossover_max_mhz | failed case | 3.32 / 10.90 |
| phase_margin_min_deg (exact sampled loop) | failed case | 49.6 (56.7) |
| crossover_min_spread_mhz / crossover_max_spread_mhz | failed case | 3.02 / 11.77 |
| phase_margin_min_spread_deg | failed case | 47.5 |
| ramp_phase_error_ps, ramp_slips | failed case | 0.22, 0 |
| lock_time_us | failed case | 0.554 |

N = 30 now trims band 0 at 0 C to code 11 (taps 468 and 573, 512 lies 44 counts above the low tap against
22 asked) and at 105 C to code 15 (taps 479 and 558, count difference 79). The lowest spread crossover,
3.02 MHz, comes from N = 24 trimmed at 0 C with the loop at 105 C and the pump at 0.9, a case that scales
with the trim target, so the target cannot go much lower.

The vco bench at ss, run by hand on the kept sizing, against the figures in the notes on the ring scaled for noise (coverage, search margin, drift, pushing and start) and on the gain knee and the gain against temperature (gain ratios and Kvco, from the second cut):

| Figure | Before | Now |
|---|---|---|
| cover_margin_mv | 67.9 (code 0) | 75.4 (7.27 GHz, code 1) |
| search_margin_mv | 61.6 (N = 30, band 0) | 105.1 (N = 24 from 105 C, code 3) |
| drift_pct | 5.6 | 5.1 (code 8) |
| gain_ratio_min / gain_ratio_max | 0.37 / 1.42 | 0.56 / 1.28 |
| two-point Kvco at 0 / 105 C (f/V) | 0.64 to 1.44 / 0.53 to 0.98 | 0.78 to 1.42 / 0.58 to 0.96 |
| supply_pushing_ratio | 5.22 | 4.27 |
| start_ns | 4.4 | 4.2 |

The local gain at ss still leaves the ±25 % of the two-point value at both ends of the window, and the
two-point Kvco at 105 C is still 0.68 to 0.83 of its value at 0 C.

With every wire load doubled (cwire = 0.3 fF) the vco bench at ss gives cover_margin_mv 74.6, search_margin_mv
102.4, drift_pct 5.0, supply_pushing_ratio 4.31 and start_ns 4.2.

At ff the bands move down by 2.6 % (code 8) to 4.1 % (code 0) at mid-window and 0 C. The vco bench at ff, run
by hand, gives the following:

| Figure | Before | Now | Now, doubled wire |
|---|---|---|---|
| cover_margin_mv | 78.0 | 76.7 (5.45 GHz, code 8) | 76.9 |
| search_margin_mv | 92.5 | 66.0 (N = 22 from 0 C, code 8) | 63.9 |
| drift_pct | 4.4 | 4.4 | 4.4 |
| supply_pushing_ratio | 3.13 | 2.93 | 2.95 |
| start_ns | 2.5 | 2.5 | 2.6 |

The search margin at ff is now the row with the least room. N = 22 searched at 0 C picks code 8, and at
105 C code 8 holds 5.5 GHz only 66 mV below VH, because the slower bands push 5.5 GHz towards the top of
code 8. A band plan about 2 % faster at ff, or a code 8 a little faster alone, would give it back.

The jitter bench at tt, run by hand, trims band 5 to a Kvco of 7.22 GHz/V with 15.5 uA and a crossover of
7.12 MHz, and gives 3.78 ps (ring 2.52, bias 2.50, pump 0.48, resistor 1.19 ps), against 3.80 ps before.

Not run on this sizing: the vco bench at tt, the model bench at tt and ff and with doubled wire at ss, and the
power bench.
