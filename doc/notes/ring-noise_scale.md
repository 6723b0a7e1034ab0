# Ring and bias scaled for noise

The second cut's jitter estimate at tt was 4.66 ps, with the ring at 3.28 ps and its bias at 3.08 ps against
the plan's 2.5 ps for both. At a fixed frequency both fall as the square root of the device scale, so we drew
every current-carrying device of ring_stage and vco_bias 1.5 times wider. Lengths, the enable inverter and the
1-fin park devices are unchanged.

| Block | Devices | Second cut | Now |
|---|---|---|---|
| ring_stage | Np_starve / Nn_starve | 96 / 72 | 144 / 108 |
| ring_stage | Np_inv, Nn_inv | 48 | 72 |
| ring_stage | band unit varactors / their drivers | 6 / 3 | 9 / 5 |
| vco_bias | Np_bp, Np_mirror / Nn_bn | 96 / 72 | 144 / 108 |
| vco_bias | Np_div, Nn_div, Nn_ref | 120, 40, 136 | 180, 60, 204 |
| vco_bias | Nn_tune, Np_tune | 13, 6 | 20, 9 |
| vco_bias | Np_div_en, Nn_tune_en, Np_tune_en | 8, 16, 24 | 12, 24, 36 |

The band drivers went to 5 fins rather than 4.5, which leaves their on-resistance a little lower against the
varactors. A larger diode-stack enable (48 fins) was tried first, because the enable carries 16 % of the
bias noise, but its smaller drop raised the stack's current and moved every band up by 17 to 29 % at tt, so
it is scaled like the rest.

## Figures

At tt the nine bands at mid-window moved by -0.6 to +0.6 % (supply runs of the vco bench), and the jitter
bench trims the same band and code as before. The figures below are from runs by hand of each bench on this
change (NBC_CORNER set, NBC_CWIRE=0.3e-15 for the doubled wire), against the second cut.

| Figure | Bench, corner | Second cut | Now |
|---|---|---|---|
| rms_ps (ring, bias) | jitter, tt | 4.66 (3.28, 3.08) | 3.80 (2.60, 2.48) |
| total_mw at 7.5 GHz | power, tt | 0.99 | 1.35 |
| cover_margin_mv | vco, tt / ss / ff | 84.4 / 66.6 / 79.4 | 83.9 / 67.9 / 78.0 |
| cover_margin_mv, doubled wire | vco, ss / ff | 65.7 / 79.4 | 64.9 / 78.1 |
| search_margin_mv | vco, tt / ss / ff | 86.2 / 73.6 / 74.4 | 89.5 / 61.6 / 92.5 |
| search_margin_mv, doubled wire | vco, ss / ff | 85.2 / 86.8 | 69.1 / 89.6 |
| drift_pct | vco, tt / ss / ff | 2.2 / 5.8 / 4.4 | 2.2 / 5.6 / 4.4 |
| supply_pushing_ratio | vco, tt / ss / ff | 3.88 / 5.32 / not run | 3.84 / 5.22 / 3.13 |
| start_ns | vco, tt / ss / ff | 3.7 / 4.4 / not run | 3.5 / 4.4 / 2.5 |
| search_failures | model, ss | 1 (N = 30) | 1 (N = 30) |

The second cut's coverage and search margins at ss and ff are those of the datasheet's CI run, its other
figures are from the vco bench on this branch before the change. The supply runs at ss and ff were made
before their length followed the swept frequency (six periods at least), the tt run after it. The search margin at ss fell to 61.6 mV
because band 0 at ss now runs 0.6 % faster, so N = 30 searched at 0 C lands closer to VL at 105 C. It is
the row with the least room left. The model bench at ss still fails N = 30 alone, as before (band 0 at
0 C counts 498 at the low tap, only 14 below the target of 512 and short of the range check, and at 105 C its
count difference of 76 asks for a pump code past 15). Its crossover spans 3.70 to 11.73 MHz and its least phase margin is 47.6 deg.

The planted starve fault now draws 72 of the 144 fins, and the vco bench at ss on the patched copy gives a
coverage margin of -219.9 mV.
