# Calibration fails at ss on the fast bands

The model bench replays the band search, the gain trim and the range check on the ring fitted at the corner, for every N with the trim at 0 C and at 105 C. With the second cut of the ring and the trim target of 1312, one N fails at ss (search_failures = 1), while tt and ff calibrate every N. At the earlier target of 1336 two N failed, since N = 28 trimmed at 105 C (count difference 86) clipped the code as well.

| N | Trim at | Band | Low and high tap counts | Count difference | Result |
|---|---|---|---|---|---|
| 28 | 105 C | 1 | 484, 570 | 86 | 1312 / 86 = 15.3, so code 15 (fails at 1336; 1200 / 86 = 14.0 at the present target) |
| 30 | 0 C | 0 | 496, 584 | 88 | 512 is 16 counts above the low count, short of 0.21 x 88 = 18.5, so the range check fails |
| 30 | 105 C | 0 | 496, 571 | 75 | 1312 / 75 = 17.5, so the trim fails (1200 / 75 = 16.0 fails too) |

Two things meet here. The ring's gain across the window at ss and 105 C is low on the fast bands, so the count difference falls below the 85 that code 15 needs at the trim target of 1312. At N = 30 and 0 C, a straight line through the tap counts puts 7.5 GHz on band 0 about 48 mV above VL, short of the 56 mV (0.21 of the window) that the range check asks for. The same run gives a crossover of 4.22 to 12.94 MHz and a phase margin of at least 44.7 deg over the N that calibrate.

Both belong to the oscillator (the gain and the reach of band 0 at ss). The range check was not changed. The trim target later moved to 1200 to centre the crossover once the detector's gain near zero was counted, which leaves the same N = 30 failing (both ends). The tuning steps tried in the note on gain against temperature removed the failure, but only with the bands moved up far enough to cost the search margin elsewhere.
