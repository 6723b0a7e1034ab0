# Detector and pump gain near zero phase error

The pump has its own always-on dump gate for each side (dswu behind NNtgu and NPtgu, dswd behind NNtgd and NPtgd, 16 fins each), and the first inverters of the detector's complement chains (Xub1, Xnb1) are pfd_mid at 4:3 fins. This is try 3 below. It lowers the gain near zero at every corner and leaves the reset overlap where it was, but the ff corner still misses the 20 % row.

The model bench drives the detector with the reference and a divided clock through the reference's 200 ohm source impedance, lets it drive the pump at the code that the trim gives at N = 24, and integrates the current into Vctrl, held mid-window, over each reference cycle. One run steps the divided edge through -20 to +20 ps, one cycle each, with zero-error cycles before and after, at a 1 ps step. The gain at an error e is (Q(e) - Q(0)) / e, and each side is compared with the same side's gain at 20 ps, so the pump's up and down mismatch does not count as a dead zone.

## Results

The detector runs below were made with blocks.detector_charge and blocks.gain_error_pct on the committed netlists, at codes 8 (tt), 13 (ss) and 7 (ff). The trim reads only the ring's sweep, and the ring is unchanged, so these are the codes that the model bench uses. The model bench itself was not run.

| Corner | Code | Q(0) | Gain at -20 ps | Gain at -2 ps | Gain at +2 ps | Gain at +20 ps | Worst deviation | Before |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | -0.029 fC | 21.0 uA | 24.8 uA | 24.5 uA | 21.3 uA | 18.0 % | 42.5 % |
| ss | 13 | -0.063 fC | 28.2 uA | 32.1 uA | 31.9 uA | 28.0 uA | 13.8 % | 27.2 % |
| ff | 7 | -0.024 fC | 23.3 uA | 28.8 uA | 28.8 uA | 24.0 uA | 23.3 % | 53.7 % |

The charge at zero error was the same before and after the offset cycles within 1 aC at every corner. Q(0) is now negative at every corner (it was 0.012 fC at tt), so the loop settles with the divided edge about 1.4 ps late at tt (2.2 ps at ss, 1.0 ps at ff).

The change was checked with these runs:

| Check | tt | ss | ff | Limit |
|---|---|---|---|---|
| Up and down overlap (pfd_offsets, 0 to 200 ps either way) | 25.5 to 28.5 ps | 33.9 to 37.5 ps | 20.5 to 22.6 ps | 20 to 40 ps |
| Worst up and down mismatch over the window, codes 1 to 15 (pump sweep) | 1.33 % | 2.63 % | 1.12 % | 3 % |

The overlaps were 25.6 to 28.8, 34.0 to 37.9 and 20.6 to 22.9 ps before (the figures in the reset pulse note), and the pump sweep at ss gave 2.63 % before and after. At tt, loop_short counted no extra or missing divided edge and gave corrections of the right sign from a lead and from a lag, with the reference spur at -61.9 dBc (it was -65 dBc). The pump DAC fault still applies and still takes 4 units from codes 8 to 15 (17.5 uA down to 8.8 uA at code 8, tt). The tests pass. The model bench, loop_tt, lock_fit and the jitter and spur benches at ss and ff were not run on this change.

## Cause

We reran the model bench's detector deck at ff (code 7) with zero-volt sources in series with the up and down switches, and saved the switch currents, the drain nodes pu and pd, out, the dump and the detector's internal nodes. A second deck drove the pump alone from ideal 5 ps edges at a fixed 22 ps overlap, so the pump's share could be told apart from the detector's.

The turn-on transient is real but is not what bends the curve. On every cycle pu jumps by about 20 mV as up rises, and the switched current peaks near twice Icp (43 uA against 20 uA) some 5 ps after the edge. It is back within about 10 % of Icp 12 ps later, at 2 ps of error as at 20 ps, so it mostly cancels in Q(e) - Q(0). Two effects do change with the error.

The first is in the pump. The up and down dump paths shared one node (dsw) behind one always-on gate copy. With both sides idle, their currents cancel in that gate, and with both on, they cancel in the output gate. While only the leading side is on, the output gate carries its current and the dump gate carries the idle side's current, so out rises and dsw falls by Icp times the gate's resistance (about 6 and 7 mV at ff). The idle side's drain node follows dsw over 10 to 20 ps. When that side joins, its sources or sinks are recharged from out, so the lagging pulse carries extra charge that grows with the error and levels off near 20 ps. At ff the lagging pulse lost 0.030 fC at 2 ps of error for a width 1.1 ps shorter, but at 20 ps only 0.034 fC for a width 3.8 ps shorter. Q(e) flattens past a few ps, which reads as too much gain near zero. The pump alone at a fixed overlap gave 38.9 % at ff.

The second is in the detector. The leading output falls later than the lagging one, by 0.4 ps more than at zero error at 2 ps and 1.9 ps more at 20 ps (ff), and the complement outputs add to it. The latch outputs already differ: at ff the lagging qdb had reached only about 125 mV when the reset pulled it back up, against 7 mV for the leading qrb, so it rose 1.8 ps earlier. The heavily loaded first inverter of the complement chain (Xub1, Xnb1) adds a further 2.2 ps on the leading side, against 0.2 ps for the true chain's first inverter. Measured on the switch gates (upb low, dn high), the pulse difference grew 1.38 ps per ps of error near zero and 1.16 ps per ps at 20 ps.

The overlap also shrinks with the error (22.3 ps at zero, 22.0 ps at 2 ps and 19.3 ps at 20 ps at ff). Both pulses end together, so that part cancels in a balanced pump.

## Tries

| Try | Change | tt | ss | ff | Overlap at ff |
|---|---|---|---|---|---|
| 1 | Separate always-on dump gates (16 fins each) for the up and down sides | 20.0 % | 17.1 % | 26.3 % | pulse widths unchanged within 0.05 ps |
| 2 | Try 1, and 10-fin pull-down in the output latch gate (pfd_nand3) | 10.9 % | 9.0 % | 14.9 % | 28.9 to 32.1 ps |
| 3 | Try 1, and the first complement inverter at 4:3 fins (pfd_mid) | 18.0 % | 13.8 % | 23.3 % | 20.5 to 22.6 ps |

Try 1 removes the pump's part. With ideal edges at a fixed overlap the pump's error at ff fell from 38.9 % to 7.9 % (5.9 % with upb 1.3 ps behind up), and the pump sweep's worst up and down mismatch at ff stayed at 1.12 % over every code. At ff the gain was still 30.4 uA at -2 ps against 24.1 uA at -20 ps, and 29.7 uA at +2 ps against 23.7 uA at +20 ps, so the detector's part remained. The change is sound but does not meet the row on its own.

Try 2 meets the row at every corner, but most of the gain comes from a longer overlap. The larger gates load the reset line and the set inputs, and the pfd_offsets bench gave 28.9 to 32.1 ps at ff, against 20.6 to 22.9 ps before. Scaled by the detector's spread of about 1.65 between ss and ff, ss would reach 48 to 53 ps, past the 40 ps limit, so we dropped it without an ss offsets run. Two variants at ff only point the same way. With 10 fins only on the set inputs (NNa, NNb) the overlap grew by about 5 ps, the lead and lag difference did not change, and the error was 21.0 %. With 10 fins and a 6:6 reset driver the error was 17.3 % at an overlap of 24.7 to 28.4 ps in the model deck.

Try 3 halves the complement chain's share (the lead and lag difference of upb against up at the end of a pulse fell from 2.2 ps to 1.2 ps) and keeps the overlap. It is kept, although ff is still at 23.3 %.

To meet the row within the 20 to 40 ps overlap window, the detector still needs a latch whose lagging output finishes its fall before the reset arrives, without a heavier load on the reset line. The ff corner decides it, because its overlap is the shortest.

## Pump of matched units

With the mirrors rebuilt from long one-fin units (see the note on pump currents under mismatch), the same
detector runs (blocks.detector_charge and blocks.gain_error_pct, detector unchanged, the codes above) give:

| Corner | Code | Q(0) | Gain at -20 ps | Gain at +20 ps | Worst deviation | Before |
|---|---|---|---|---|---|---|
| tt | 8 | -0.059 fC | 21.7 uA | 21.5 uA | 12.0 % | 18.0 % |
| ss | 13 | -0.119 fC | 29.4 uA | 28.7 uA | 11.1 % | 13.8 % |
| ff | 7 | -0.054 fC | 24.3 uA | 24.6 uA | 15.1 % | 23.3 % |

The charge at zero error is about twice as negative as before, so the loop would settle with the divided
edge about 2.7 ps late at tt (4.1 ps at ss, 2.2 ps at ff) instead of 1.0 to 2.2 ps. The sources and sinks
now put four times the drain junction on pu and pd, which we expect to be the cause, but we have not
separated it. The model bench itself was not run on this change.
