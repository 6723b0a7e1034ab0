# Loop rows with the pump at 0.9 and 1.1 of its fit

The gain trim measures Kvco/N and nothing of the pump, so a pump current that is off by mismatch stays off in
the loop. The model bench therefore judges the crossover and the phase margin a second time with the pump current
at 0.9 and 1.1 of its fit, over the same cases as the unspread rows: every N, the trim at either temperature end,
the loop at either end and every point of the Vctrl window every 20 mV. The lowest crossover is taken with the pump
at 0.9, the highest at 1.1, and the lowest margin over both. A loop that crosses near the zero loses margin with
less pump, one that crosses near the filter's pole and the sampling delay with more. A failed calibration fails
these rows as it fails the unspread ones. The extra margin evaluations add about a quarter of a second to a bench
of 6 to 8 CPU-minutes.

The model bench at the three corners (signoff sim, model, commit 59730c2) gave these figures. At ss they are the
N that calibrate (20 to 28), since N = 30 fails its calibration and so fails every loop row there.

| corner, wire load | crossover | crossover, pump 0.9 and 1.1 | margin (exact sampled) | margin, pump 0.9 and 1.1 (exact sampled) |
|---|---|---|---|---|
| tt, 1x | 3.90 to 12.66 MHz | 3.56 to 13.73 MHz | 51.7 deg (59.6) | 49.8 deg (58.3) |
| tt, 2x | 3.90 to 12.46 MHz | 3.56 to 13.52 MHz | 52.1 deg (59.9) | 50.2 deg (58.6) |
| ss, 1x | 3.67 to 11.58 MHz | 3.34 to 12.49 MHz | 48.0 deg (55.5) | 45.8 deg (53.9) |
| ss, 2x | 3.65 to 11.24 MHz | 3.32 to 12.14 MHz | 48.7 deg (56.0) | 46.6 deg (54.5) |
| ff, 1x | 4.53 to 13.48 MHz | 4.16 to 14.69 MHz | 54.8 deg (57.6) | 53.5 deg (56.1) |
| ff, 2x | 4.48 to 13.95 MHz | 4.11 to 15.20 MHz | 54.4 deg (57.4) | 52.8 deg (55.9) |

## crossover_high_spread misses at ff with doubled wires

With every wire load doubled at ff, the highest crossover with the pump at 1.1 is 15.20 MHz against 15 MHz. It
comes from N = 22 trimmed at 105 C with the loop at 0 C, the case that also gives the highest unspread crossover
(13.95 MHz). The ring's gain at 105 C is 0.68 to 0.83 of its gain at 0 C, so the trim at 105 C sees a small count
difference and picks a large pump code, and the loop then runs at 0 C with the larger Kvco. The 1.1 of the pump
adds the last 9 %.

The cause is the ring's gain against temperature, which belongs to the oscillator bias. A flatter gain would
narrow the crossover from both ends. A trim target about 2 % lower would also bring the case under 15 MHz, but it
moves the lowest crossover at ss (3.34 MHz with the pump at 0.9) down by the same share. Neither was tried here.
