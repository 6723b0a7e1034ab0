# supply_pushing, try 9: a part share of stored charge on the band units

Change: as try 8 with smaller starve-node varactors. Every band unit switches an slvt varactor pair on out (9
fins, lengths unchanged at 117 to 195 nm and 350 nm on unit 7) and an rvt varactor on top (nmos) and on bottom
(pmos) of 5 fins at the unit's length. The fixed load is 5 fins. The bias is unchanged.

Figure: pushing of the ring at a fixed starve current, schematic, in f per volt of supply, with the ring's
frequency at Vctrl = vdd/2:

| Corner, temperature | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C | +0.488 | +0.362 | +0.223 | +0.077 | -0.073 | -0.219 | -0.358 | -0.487 | -0.597 |
| tt, 105 C | +0.335 | +0.262 | +0.179 | +0.089 | -0.006 | -0.102 | -0.195 | -0.286 | -0.355 |
| ss, 0 C | +1.122 | | | | +0.227 | | | | -0.502 |
| ss, 105 C | +0.642 | | | | +0.149 | | | | -0.308 |
| ff, 0 C | +0.032 | | | | -0.263 | | | | -0.631 |
| ff, 105 C | +0.069 | | | | -0.114 | | | | -0.361 |
| tt, 0 C, GHz | 9.865 | 8.999 | 8.187 | 7.427 | 6.729 | 6.087 | 5.501 | 4.971 | 4.342 |
| tt, 105 C, GHz | 9.587 | 8.805 | 8.064 | 7.362 | 6.708 | 6.099 | 5.537 | 5.021 | 4.416 |
| ss, 0 / 105 C, GHz | 7.602 / 7.615 | | | | 5.270 / 5.445 | | | | 3.478 / 3.680 |
| ff, 0 / 105 C, GHz | 12.17 / 11.58 | | | | 8.172 / 7.937 | | | | 5.131 / 5.071 |

Between codes 0 and 8 the pushing spreads by 1.09 and 0.69 f/V at tt (0 and 105 C), 1.62 and 0.95 at ss and
0.66 and 0.43 at ff, about half of the drawn ring's 2.08 and 1.55, 2.53 and 1.76, and 1.79 and 1.41. Against
this try's own two-point Kvco at tt the ring's own pushing runs from +0.68 to -0.53 Kvco at 0 C and from +0.64
to -0.47 Kvco at 105 C (+0.43 to -1.30 and +0.45 to -1.42 for the drawn ring). With both starve gate drives
moved by 10 mV at a fixed supply, codes 0, 4 and 8 move 5.35, 6.84 and 8.07 f/V at 0 C (5.84, 8.06 and 9.41
for the drawn ring). The ring draws 0.376 to 0.384 mW at tt and 0 C and 0.414 to 0.431 mW at 105 C.

The vco bench at tt with today's bias:

| Figure | Drawn ring | This try |
|---|---|---|
| cover_margin_mv | 86.4 | 71.8 (7.05 GHz, code 4) |
| search_margin_mv | 90.2 | 81.4 (N = 28 from 0 C, code 4) |
| drift_pct | 2.12 | 2.91 (code 0) |
| gain_ratio_min / gain_ratio_max | 0.674 / 1.163 | 0.645 / 1.173 |
| two-point Kvco at 0 / 105 C (f/V) | 0.79 to 1.33 / 0.57 to 0.91 | 0.72 to 1.12 / 0.53 to 0.76 |
| code 0 / code 8 at mid-window, 0 C (GHz) | 9.723 / 4.467 | 9.886 / 4.350 |
| code 0 / code 8 at mid-window, 105 C (GHz) | 9.517 / 4.524 | 9.598 / 4.424 |
| supply_pushing_ratio | 3.43 (code 0, 105 C) | 3.69 (code 0, 0 C) |
| start_ns | 15.8 | 14.7 |

With today's bias the ratio is still set by the bias's own supply term on code 0, which now pushes a little
more. A reference without that term and with a common term that centres the ring's own pushing would leave
about ±0.61 Kvco at tt.

Run: benches/dev/ring_pushing.py at tt (every code), ss and ff (codes 0, 4 and 8), 0 and 105 C, and
benches/vco.py at tt, by hand, with this ring_stage. The vco bench was not run at ss or ff.

Kept: yes, as the candidate ring_stage. It halves the spread of the ring's own pushing and keeps the coverage
and search margin above 60 mV at tt with today's bias. Try 8 matches the pushing closely but needs a Vctrl
path with more gain.
