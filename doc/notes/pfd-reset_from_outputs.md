# Reset taken from the outputs

The detector is the usual NAND-latch phase-frequency detector, but its reset now comes from up and dn
themselves. A two-input NAND (Xrst, pfd_nand2r) pulls rst low once both outputs are high, and rst sets both
latches back. Because the reset starts only after the lagging output has crossed, the lagging latch has
finished its edge by the time the reset reaches it. The reset NAND, the latch gate's reset pull-up and the
output stage form the delay that keeps both outputs high long enough for the pump to switch, so there is
no separate delay chain.

## Why

The first detector took its reset from the latch's internal nodes (r1, r3, d1, d3) through a four-input
NAND and two inverters. At ff the lagging latch output had reached only about 125 mV of its fall when that
reset pulled it back, against 7 mV for the leading one, so the lagging pulse ended early by an amount that
grew with the phase error. The gain at 2 to 5 ps of error was 17.9, 13.8 and 23.3 % (tt, ss, ff) off the
gain at 20 ps, against the 20 % row. The note on the detector and pump gain near zero has the three tries
made on that detector.

## Circuit

| Part | Devices | Why |
|---|---|---|
| Reset NAND (pfd_nand2r) | two 3+3-fin pull-down stacks, inputs in mirrored order; 1-fin pull-ups | fast fall sets the pulse; the same delay whichever output comes last; slow rise keeps rst low until the latches have settled |
| Latch gate (pfd_nand3) | reset pull-up NPc at 6 fins | trims the pulse: 6 fins gives 28 ps at tt, 7 fins 27 ps, 8 fins 26 ps |
| True output | pass gate (2-fin pmos, 1-fin nmos) and pfd_big | a short chain keeps the loop through the reset short |
| Complement output | pfd_mid and pfd_big | crosses with the true output |

The detector now has 62 transistors against 80 before.

Note that the reset is released by the outputs' fall, not by the latches' internal nodes, so rst must stay
low until r3 and d3 have fallen, or the latch would set again. The 1-fin pull-ups of the reset NAND hold
rst low 11 to 14 ps after the outputs fall, and r3 and d3 fall 12.8 ps (tt), 17.2 ps (ss) and 10.5 ps (ff)
before rst crosses back.

## Results

The figures come from the model bench's detector deck (blocks.detector_deck, blocks.gain_error_pct) run by
benches/dev/pfd_gain.py at pump codes 8 (tt), 13 (ss) and 7 (ff), the codes named in the note on the gain
near zero. The model bench itself, run as a script at commit 0487411, trims to codes one lower on this ring
and gives the last column.

| Corner | Code | Gain error at 2 to 5 ps | Before | Overlap at zero error | Q(0) | Model bench (code) |
|---|---|---|---|---|---|---|
| tt | 8 | 9.33 % | 17.9 % | 27.93 ps | +0.050 fC | 8.98 % (7) |
| ss | 13 | 7.90 % | 13.8 % | 37.07 ps | +0.088 fC | 7.67 % (12) |
| ff | 7 | 12.68 % | 23.3 % | 22.67 ps | +0.038 fC | 12.19 % (6) |

The model bench's loop rows on the same runs: crossover 3.67 to 11.91 MHz at tt, 3.50 to 11.08 MHz at ss
and 4.24 to 12.51 MHz at ff, phase margin at least 53.1, 49.1 and 53.8 degrees. search_failures is 1 at ss,
as before this change (the band plan's case at N = 30).

Q(0) was -0.029 fC at tt before, so the static phase offset changes sign. Interpolated between the
charges at -3 to 0 ps, the loop settles with the divided edge about 2.4 ps early at tt (3.2 ps at ss,
1.6 ps at ff), where it settled 1.4 ps late before. Both pulses are as wide as before within 0.4 ps, so the
change is mostly in the charge that the switches inject, which we did not take apart.

At tt the whole transistor loop (loop_short, run as a script at commit 0487411) counted no extra or missing
divided edge in ten cycles, corrected a 100 ps lead and lag with the right sign (+1.90 and -1.84 mV) and
gave a reference spur of -72.0 dBc, against -61.9 dBc with the first detector. Its 8.1 CPU-minutes are
within the bench's budget. loop_short was not run at ss or ff, nor were loop_tt, lock_fit and jitter.

The crossings of up with upb and of dn with dnb, at the start and the end of the pulse at tt:

| Pair | Start | End | Before |
|---|---|---|---|
| upb against up | +0.19 ps | -0.26 ps | +0.50 / -0.77 ps |
| dnb against dn | +1.23 ps | -1.01 ps | +1.33 / -1.64 ps |

## Variants that did not work

All at tt, zero error, with the pump at code 8:

| Variant | Overlap | Skew | Outcome |
|---|---|---|---|
| Reset NAND on up and dn, old three-inverter output chains | 39.9 ps | -0.8 ps | too long; the loop through the reset had five stages past the latch |
| NOR of the last inverters before the drivers (u2, n2) and an inverter | 42.6 ps | -2.0 ps | the NOR's series pull-ups loaded u2 and were slow |
| Short output chains, reset pull-up NPc at 8 fins, 4-fin pull-ups in the reset NAND | 27.9 ps | +0.7 ps | r3 fell only 2.2 ps before rst returned |
| Pass gate at 1 fin each | 27.4 ps | -1.5 ps | overshot the skew the other way |
