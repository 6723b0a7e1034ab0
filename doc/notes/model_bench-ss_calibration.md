# Calibration fails at ss on the fast bands

The model bench replays the band search, the gain trim and the range check on the ring fitted at the corner, for every N with the trim at 0 C and at 105 C. With the second cut of the ring and the trim target of 1312, one N fails at ss (search_failures = 1), while tt and ff calibrate every N. At the earlier target of 1336 two N failed, since N = 28 trimmed at 105 C (count difference 86) clipped the code as well.

| N | Trim at | Band | Low and high tap counts | Count difference | Result |
|---|---|---|---|---|---|
| 28 | 105 C | 1 | 484, 570 | 86 | 1312 / 86 = 15.3, so code 15 (fails at 1336; 1200 / 86 = 14.0 at the present target) |
| 30 | 0 C | 0 | 496, 584 | 88 | 512 is 16 counts above the low count, short of 0.21 x 88 = 18.5, so the range check fails |
| 30 | 105 C | 0 | 496, 571 | 75 | 1312 / 75 = 17.5, so the trim fails (1200 / 75 = 16.0 fails too) |

Two things meet here. The ring's gain across the window at ss and 105 C is low on the fast bands, so the count difference falls below the 85 that code 15 needs at the trim target of 1312. At N = 30 and 0 C, a straight line through the tap counts puts 7.5 GHz on band 0 about 48 mV above VL, short of the 56 mV (0.21 of the window) that the range check asks for. The same run gives a crossover of 4.22 to 12.94 MHz and a phase margin of at least 44.7 deg over the N that calibrate.

Both belong to the oscillator (the gain and the reach of band 0 at ss). The range check was not changed. The trim target later moved to 1200 to centre the crossover once the detector's gain near zero was counted, which leaves the same N = 30 failing (both ends). The tuning steps tried in the note on gain against temperature removed the failure, but only with the bands moved up far enough to cost the search margin elsewhere.

## Failed calibrations in the loop rows

The model bench used to skip a failed calibration, so at ss the crossover, margin, ramp and lock-time rows
covered five of the six N, and the rows read as met while the loop could not start at 7.5 GHz. A failed
calibration at some N and temperature end now counts as a failed case of every row that this N bears on. The
case gives a crossover of 0 MHz to the low rows, a crossover at the reference frequency (250 MHz) to the high
rows, a phase margin of 0 deg, a ramp error of a whole reference period with one slip, and a lock time of the
whole 10 µs run. The same figures go to the spread rows.

The model bench at ss (signoff sim, model, commit 59730c2) now misses every loop row on N = 30, with the figures
of the failed case at both wire loads: crossover 0 and 250 MHz, phase margin 0 deg, ramp error 4000 ps with 2
slips, lock time 10 µs, and the same in the spread rows. The N that calibrate (20 to 28) give these figures:

| figure over N = 20 to 28 at ss | wire load 1x | wire load 2x |
|---|---|---|
| crossover | 3.67 to 11.58 MHz | 3.65 to 11.24 MHz |
| phase margin (exact sampled loop) | 48.0 deg (55.5) | 48.7 deg (56.0) |
| crossover, pump at 0.9 and 1.1 | 3.34 to 12.49 MHz | 3.32 to 12.14 MHz |
| phase margin, pump at 0.9 and 1.1 (exact sampled loop) | 45.8 deg (53.9) | 46.6 deg (54.5) |
| ramp error | 0.24 ps, no slip | 0.23 ps, no slip |
| lock time | 0.558 µs | 0.554 µs |

N = 30 now calibrates at both ends, after a fixed load on the ring and a trim target of 1170 (the note on the ring's fixed load for band 0 at ss). The lowest spread margin comes from N = 28,
trimmed at 105 C with the loop at 0 C and the pump at 1.1. The bench took 6.4 CPU-minutes at each wire load.
