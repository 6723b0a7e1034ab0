# dcc_adjust: seven bits and a slicer on n2

The adjuster must move fclk's high time by at least ±28 ps at 5.0 GHz and ±19 ps at 7.5 GHz at every corner,
with no step above 0.8 ps and no falling step. Every try below was run by hand as a nominal sweep of every
code (0 to 127, three periods a code, the last one measured) through the adjuster and clock_buffer into 20 fF,
from the buffer bench's trapezoid (edges 35 % of the period, 50 % duty) through 1 kOhm. The first two tries
used 50 time steps a period and the third 100. Power is the mean supply current of adjuster and buffer over
the whole sweep.

## Try 1: the strength adjuster with a seventh bit

We added 64-fin fingers for c6 to both adjusting stages and kept the fixed parts (commit 40445a7).

| Corner | 5.0 GHz, code 0 / 127 | Steps at 5.0 GHz | 7.5 GHz, code 0 / 127 | Power |
|---|---|---|---|---|
| tt | -29.78 / +28.38 ps (five codes run) | not run | not run | 0.94 mW at 5.0 GHz |
| ss | -44.15 / +42.10 ps | 0.48 to 1.01 ps, 21 over 0.8 | codes 0 to 11 and 122 to 127 swallow the pulse | 1.08 mW |
| ff | -23.16 / +22.90 ps | 0.23 to 0.53 ps | -23.65 / +23.36 ps | 1.72 mW |

The range follows the corner by 1.9 between ss and ff, and the steps at ss grow towards both ends.

## Try 2: fingers starved from a local reference

A diode pair (8 slvt fins each) across the supply set a bias node, every code switch was driven to that node
when on, and the fixed parts (384 fins) were starved the same way, so each finger carried a copy of the
pair's current. This was not committed.

| Corner | Code 32 / 96 at 5.0 GHz | Code 0 / 127 at 5.0 GHz |
|---|---|---|
| tt | -13.45 / +14.07 ps | -27.97 / +27.86 ps |
| ss | -21.70 / +23.61 ps | -47.49 / +62.27 ps |
| ff | -9.75 / +10.02 ps | -20.56 / +20.20 ps |

The range now follows the corner by 2.2, more than with full-swing gates, because the pair's current falls at
ss with both the threshold and the 5 % lower supply. Power rose to 1.35 mW at tt.

Any adjuster that moves the rising and falling delays apart has the same limit. Its step is a share of a
stage delay, so it follows the corner, and it grows towards the end codes as the square of the weaker side's
strength. Keeping the end steps within 10 % of the centre's needs the switched part under about a fifth of
the fixed part, and then ±14 ps a stage at ff needs a stage delay near 40 ps, which does not settle within
the 67 ps half period at ss, 7.5 GHz.

## Try 3: a slicer whose threshold the code moves

The adjuster now sums n2 (through 16 kOhm) and a binary resistor DAC (40.3 kOhm in all, from the code
buffers) at the gate of one inverter, the slicer. The code moves the level on n2's ramp at which the slicer
switches. The ramp takes a fixed share of the period, so the step is a share of the period, and every weight
is a ratio of ideal resistors, which scale together over the corners. The DAC moves the crossing on n2 by
about ±0.21 of the supply, about ±15 % of the period on the bench's trapezoid.

The first version used an rvt slicer of 2 fins into a 4-fin stage. At 5.0 GHz it spanned -30.74 to -35.10 ps
and +30.78 to +34.77 ps over the corners, but at ss, 7.5 GHz the slicer no longer swung fully near the end
codes: -43.51/+63.70 ps, with 35 steps over 0.8 ps and 9.27 ps from 126 to 127. An slvt slicer into a 2-fin
stage fixed that, and a 360 kOhm lean resistor to vss (about seven codes) brought the untrimmed duty at
7.5 GHz from 51.0 to 52.4 % down to 49.3 to 50.8 % over the corners.

The buffer bench's duty deck (code 64, 30 seeds, 7.5 GHz) then read 48.62 to 52.01 % at tt but 46.79 to
51.37 % at ss, since the slicer's offset reaches n2's ramp scaled by 1.44. With the slicer and the stage
after it at 4 fins each, the same deck read 49.40 to 51.87 % (tt), 48.22 to 51.40 % (ss) and 49.84 to
52.09 % (ff). The tapered code buffers below add fins ahead of the slicer in the netlist, so every device
draws other offsets for the same seed, and the buffer bench at commit 0236764 reads:

| Corner | Untrimmed duty, 30 seeds | Lowest, highest seed | Bench CPU |
|---|---|---|---|
| tt | 49.64 to 52.38 % | 2, 12 | 5.58 min |
| ss | 48.72 to 52.28 % | 2, 12 | 4.47 min |
| ff | 49.95 to 52.39 % | 2, 12 | 4.97 min |

The nominal curves of that sizing, with the code buffers of commit 0236764 (see below):

| Corner | 5.0 GHz, code 0 / 127 | Steps | 7.5 GHz, code 0 / 127 | Steps |
|---|---|---|---|---|
| tt | -29.94 / +29.49 ps | 0.44 to 0.50 ps | -21.07 / +21.22 ps | 0.31 to 0.40 ps |
| ss | -30.43 / +30.05 ps | 0.46 to 0.53 ps | -25.76 / +26.45 ps | 0.35 to 0.64 ps |
| ff | -30.11 / +29.86 ps | 0.41 to 0.53 ps | -20.57 / +20.50 ps | 0.31 to 0.35 ps |

No step falls. Adjuster and buffer draw 0.13 to 0.18 mW at 7.5 GHz. At ss, 7.5 GHz the steps grow towards
code 127, where the low pulse is shortest and the slicer's edges take the largest share of it.

## Code settling and monotonicity under mismatch

The carries of every bit (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16, 31 to 32, 63 to 64) and 126 to 127 were
run at tt, 5.0 GHz over the 30 seeds, with the adjuster split into 1-fin units (mismatch.split), clock_buffer
at its averaged offsets, each code held for two periods and the second pulse measured, 50 time steps a period.
The first run read -11.6 ps from 0 to 1 and -5.8 ps from 63 to 64 on seed 1. The code buffers' 1-fin first
inverters drove the wide output inverters (up to 64 fins) so slowly that the MSB had not settled within two
periods. With first inverters of a quarter of the second's fins (commit 0236764), a sweep of every code at
ss, 7.5 GHz with two periods a code agrees with the three-period sweep within 0.15 ps, and every step rises
on every seed:

| Carry | Smallest over 30 seeds | Largest |
|---|---|---|
| 0 to 1 | 0.432 ps | 0.565 ps |
| 1 to 2 | 0.424 ps | 0.574 ps |
| 3 to 4 | 0.429 ps | 0.595 ps |
| 7 to 8 | 0.399 ps | 0.566 ps |
| 15 to 16 | 0.359 ps | 0.488 ps |
| 31 to 32 | 0.341 ps | 0.515 ps |
| 63 to 64 | 0.322 ps | 0.661 ps |
| 126 to 127 | 0.391 ps | 0.611 ps |

Most of the spread between seeds is the coarse time step. Only the code buffers' on-resistances carry
device offsets into the weights, and they are under 1 % of each bit's resistor.

## Hazards

n2 is now loaded by about 52 kOhm to the DAC's level rather than by a 2-fin inverter, so it sources or sinks
up to 7 uA at the end codes. A ring at tt, band 4, Vctrl at mid-supply, ran at 6.7341 GHz with clock_buffer
on n2 and 6.7769 GHz with the adjuster at code 64 (+0.64 %), 6.7842 GHz at code 0 and 6.7692 GHz at code 127.
A 2-fin dummy inverter on n2 took back only 0.24 % of that, and a 2-fin dummy into a 4-fin stage no more, so
it was left out. The oscillator deck of the vco, model, jitter, lock_fit and logic benches loaded n2 with
clock_buffer, so the calibration and lock snapshot of loop_tt started the core about 30 MHz off its lock
and its wander missed 3 ps (3.66 ps in the CI run at 358e291). The calibration's decks and the jitter
bench's now carry the adjuster at code 64 between n2 and the buffer, as pll_core does, and the same ring reads
6.7786 GHz there (by hand, tt); loop_tt's wander is 1.91 ps (CI at 0e0e392). The vco bench and the ring decks
of the model, lock_fit and logic benches still leave it out (vco_deck_adjuster in signoff/pending).

The step depends on the shape of n2's edge, and the ring's own edge is not the bench's trapezoid. Short
whole-core runs from rest (N = 24, band 4, Vctrl starting at mid-supply, 4 ns, loop not yet locked) read the
duty at fclk below. The range is wider than on the bench, and the steps grow towards the end codes, where
the threshold reaches the rounded ends of n2's edge.

| Corner | fclk | Code 0 / 1 | Code 60 / 68 | Code 126 / 127 | Step at 0, centre, 126 |
|---|---|---|---|---|---|
| tt | 6.91 GHz | 26.71 / 27.15 % | 47.61 / 50.12 % | 69.50 / 69.89 % | 0.44, 0.31, 0.39 % |
| ss | 5.59 GHz | 23.54 / 24.13 % | 47.18 / 49.81 % | 70.51 / 70.98 % | 0.59, 0.33, 0.47 % |
| ff | 8.45 GHz | 28.00 / 28.40 % | 47.94 / 50.26 % | 69.12 / 69.51 % | 0.40, 0.29, 0.39 % |

Every step stays under the 0.6 % of the period that the corrected duty allows, but at ss the first step is
1.06 ps and the last 0.84 ps, over the 0.8 ps that the dcc bench checks on its trapezoid. In the core the
search lands near the centre (fclk reads 48.88 % at code 64 at tt), where the steps are about 0.3 % of the
period.
