# dcc bench: cost and code timing

The bench runs the two chopped duty searches the way the logic does, one step at a time. Each step is one
held-code deck a frequency, in which every seed and input duty is an instance of its own that holds the code
its search tries next, wired straight to the rails. The two chops try the same code until the search comes
within the detector's offset of the target, so such an instance is run once for both. After the seventh step
a last deck a frequency runs the applied code and its two neighbours. That makes 16 held-code decks of 90 to
about 110 instances, plus the detector's sweep and check and one nominal instance stepping through every code.

## Reading a held code

The first pulse out of the operating point read 1.2 to 1.8 % of duty low on the strength adjuster (tt,
7.5 GHz, 30 seeds at 40, 50 and 60 % input, code 32), while the second agreed with the third within 0.002 %,
so the bench read the second pulse. On the slicer adjuster the first pulse is good at 5.0 GHz once its edge
meets the same time steps as the later ones. ngspice starts a run with steps fifty times finer than the
limit, and with the input rising at time zero the first pulse read up to 0.086 % off the second (step 7 at
5.0 GHz, tt, 168 instances). With the input held low for a tenth of a period before its first rise, the
first pulse read within 0.0002 % of the second, so the 5.0 GHz decks now read it.

At 7.5 GHz the first pulse reads low, because in the periodic wave the fall before a rise has not settled
when the rise begins. On the step 7 deck at tt it read 0.008 to 0.016 % low (its rise 11 to 22 fs late, its
fall in place), the same for lead-ins of 0.1, 0.2 and 0.3 of a period. Under the planted detector fault it
read 62.39 % against 62.55 % at code 64 and 78.0 % against 82.6 % at code 126, and in a whole run at ss every
one of the 90 searches at 7.5 GHz ended one code higher than in CI. The 7.5 GHz decks therefore still read
the second pulse. The second and third pulses agree within 1e-8 % at both frequencies.

The read pulse is placed by the nominal instance's latency at code 64. An instance's own output can't place
it, because the end codes can swallow the pulse (the strength adjuster at ss, 7.5 GHz read 0 % at codes 0 to
2 and 100 % at 125 to 127).

## Operating point

With ngspice's default sparse solver the operating point of a 90-instance deck took 177 CPU-seconds, 154 of
them reordering the matrix. With KLU it takes 16. On the slicer adjuster, gmin stepping then failed on most
held decks before source stepping found the operating point, so the decks skip it (gminsteps=0). Step 2 at
7.5 GHz, tt went from 107 to 32 CPU-seconds, and all 101 duties came out the same.

## Time step

One held-code deck of the slicer adjuster (tt, 7.5 GHz, 30 seeds at three input duties, code 64) was run at
four steps:

| Step | Largest duty difference from period/80 | CPU-seconds |
|---|---|---|
| period/80 | reference | 32.5 |
| period/50 | 0.10 % | 24.7 |
| period/40 | 0.18 % | 21.9 |
| period/30 | 0.58 % | 26.5 |

The edges set the step, not the limit, so a coarser step saves at most a tenth of the time and costs a fifth
of the 1 % window at period/40. The bench stays at a fiftieth.

## Settle check of the nominal sweep

The nominal sweep holds each code for a few cycles and reads the pulse that enters in the last. The centre
code is read again at the end, held twice, and the two readings must agree within 0.1 %.

The first repeat came straight after code 127. With the strength adjuster at ss, 7.5 GHz it read 0.21 % off,
because code 127 swallows the pulse and the chain needs a cycle to recover. The sequence now ends with the
centre code twice, and the second of the two is compared with the centre code read inside the sweep, entered
from code 63 where all seven bits change.

With two cycles a code, the slicer adjuster at ff, 5.0 GHz read code 64 after 63 at 50.84 % against 50.97 %
settled (steps of 0.115 % into 64 and 0.357 % out of it). The code moves 0.8 of a period into its hold, so
two cycles gave it only 0.375 of a period before the measured pulse. The sweep now holds each code for three
cycles.

## Cost

A held-code deck of 90 instances costs 25 to 55 CPU-seconds with the slicer adjuster, so the bench takes about
10.5 CPU-minutes a run against its budget of 8. It was run by hand at every corner:

| Run | cpu_minutes |
|---|---|
| tt | 10.82 |
| ss | 10.38 |
| ff | 10.46 |
| tt, wires doubled | 10.63 |
| tt, planted detector fault | 16.10 |

With the fault the chop-high searches leave the chop-low ones after the first step, so the decks hold nearly
twice the instances.

## Shorter held runs and a coarser detector sweep

The held-code decks ran a whole period past the read pulse's nominal rise and fall room. Measured on the held
decks of the runs above at every corner, the read pulse's latest fall came 0.43 of a period before the old end
less that period (0.36 with the planted detector fault), so the period was dropped: a deck now ends FALL_ROOM
of a period and LATENCY_MARGIN after the read pulse's nominal rise, 522 ps at 5.0 GHz against 722. A pulse
that still falls outside the run fails the bench, as before.

The detector sweep's crossing is interpolated between its points. At tt over 30 seeds a 4 mV step gave every
threshold within 8 uV of the 1 mV step's, for 25 CPU-seconds against 46.

At tt, by hand, the bench then took 7.88 CPU-minutes against 10.82. Every duty, range, step and count came out
as before; the detector offsets moved by under 0.001 %.

In the clean-clone CI run at 0e0e392 the bench took 7.5 to 7.9 CPU-minutes at the three corners, 7.8 to 8.01
with doubled wires, and 9.7 to 10.7 in the three reruns under the planted detector fault, where a failed search's
neighbours are no longer run. The whole CI run took 72.1 minutes against 75.

## First pulse and shorter tails

The held decks at 5.0 GHz read the first pulse (see above), every held deck ends 20 ps rather than 60 ps past
FALL_ROOM, and the operating point starts with source stepping (option noopiter), because the plain Newton
start spent 100 iterations and failed on every held deck. In the CI run at 28edc68 every read pulse fell at
most 0.62 of a period after its nominal rise (0.71 under the planted detector fault), so an end 0.85 of a
period (5.0 GHz) or 0.9 (7.5 GHz) after it leaves room. The step 1 deck at 5.0 GHz, tt (90 instances), run
with `rusage all`, went from 195 to 115 time points and from 867 to 468 Newton iterations (189 to 88 for the
operating point, 678 to 380 in the transient). A 7.5 GHz deck at tt goes from 217 to 196 time points
(ss 232 to 209).

Run by hand at tt, every figure and every case's codes came out as in the CI run at 28edc68. At ss every
figure came out the same, and two of the 180 cases (seeds 21 and 26, 40 % input at 5.0 GHz) ended their
chop-low search one code higher, so their applied duty read 50.05 and 50.04 % against 49.82 and 49.80 %.
Their decisions lay within the first pulse's small error of the threshold.


## Held adjuster

In a held-code deck the code never moves. Each bit's first inverter then does nothing but hold the gate of
the bit's output inverter at a rail, and of the output inverter only the device that is on sets the bit's
weight, since the off one adds no more than its leakage through the on one. The held decks therefore define
an adjuster for each seed and code they hold (dcc_adjust_held_seedS_codeC) without the first inverters and
without the off devices, and tie the remaining gates to the complement of the code. Every device that is left
keeps its own offset. An instance keeps 23 of its 44 transistors, and a held deck takes about half the CPU at
the same time points and Newton iterations. The nominal sweep keeps the whole adjuster, because its code
moves.

| Held deck at tt | Time points | Newton iterations | Transistors an instance | CPU-seconds |
|---|---|---|---|---|
| step 1, 5.0 GHz, 90 instances, before | 115 | 468 | 44 | 22.2 |
| step 1, 5.0 GHz, after | 115 | 468 | 23 | 12.0 |
| step 7, 5.0 GHz, 168 instances, before | 115 | 479 | 44 | 43.4 |
| step 7, 5.0 GHz, after | 115 | 479 | 23 | 25.9 |
| step 7, 7.5 GHz, 167 instances, before | 196 | 780 | 44 | 72.4 |
| step 7, 7.5 GHz, after | 196 | 780 | 23 | 27.9 |

The iterations were counted with `rusage all` on copies of the decks of the CI run at 952bd3e and of runs
by hand, on the same machine under a load that varied, so the CPU-seconds compare only roughly. The nominal
sweep, the detector sweep and the detector check are unchanged.

Run by hand at tt, every case's codes and every figure came out as in the CI run at 952bd3e. Each of the
1,880 held duties (16 decks) read within 0.0001 % of its CI value, and eight applied duties moved in their
third decimal. Under the planted detector fault every code came out as in CI, and the held duties, which
span 21 to 83 %, read within 0.0003 %. At ff every figure and code came out the same as well. At ss the held
duties read within 0.0002 %, and two searches at 5.0 GHz ended one code higher (seed 22 at 50 % and seed 25
at 60 % input), because the duty at code 66 and 22 moved across the chop-low threshold by 0.00005 and
0.00013 %. Their applied duties read 50.00 and 50.09 % against 49.79 and 49.88 %, and duty_max_pct read
50.0974 against 50.0975.

| Run by hand | cpu_minutes | CI at 952bd3e |
|---|---|---|
| tt | 8.81 | 14.50 |
| ss | 8.75 | 14.12 |
| ff | 8.55 | 14.29 |
| tt, planted detector fault | 10.27 | 16.77 |

The held decks made about four fifths of the bench's cost, so the bench does 38 to 40 % less work. It is still
above its budget of 8 CPU-minutes. The operating point of a held deck (88 to 90 Newton iterations by source
stepping) is the largest part left that no figure reads, but on step 1 at 5.0 GHz a plain Newton start took
569 iterations in all against 468, and gmin stepping 2,447.

## Trials that were not kept

At 7.5 GHz we let the input start high and fall first, so that the read rise follows a fall as in the periodic
wave and the first pulse can be read. The three inputs were piecewise linear and rose on one instant, since
pulse sources lined up this way put their rises a rounding error apart and ngspice then took 262 time points
instead of 171. At tt the first pulse read within 0.00006 % of the second (0.0002 % under the planted detector
fault) in 170 time points against 196. At ss, whose resistors and capacitors are 1.2 times larger, it read
0.015 to 0.04 % high, and 18 of the 90 cases at 7.5 GHz ended on other codes, so the decks still read the
second pulse.

The detector check's 1,753 points are set by its 4 ps limit. At 20 ps it took 291 points for 16 % less CPU,
and at 40 ps two of its four decisions came out wrong, so the check keeps its step. Skipping the plain Newton
start of the detector sweep's operating point saved 17 of its 360 iterations, which is not worth a change.
