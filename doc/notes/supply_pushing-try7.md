# supply_pushing, try 7: slvt band varactors

Change: the out varactors of the band units in slvt rather than rvt, 6 fins rather than 9, the lengths
unchanged (117 to 195 nm, unit 7 350 nm). An slvt channel is formed over more of the swing, so its charge
follows the swing more closely. No varactors on top or bottom. The fixed load and the bias are unchanged.

Figure: pushing of the ring at a fixed starve current, tt, schematic, in f per volt of supply:

| Code | 0 | 4 | 8 |
|---|---|---|---|
| 0 C, frequency | 10.34 GHz | 6.882 GHz | 4.478 GHz |
| 0 C, pushing | +0.480 | -0.570 | -1.117 |
| 105 C, frequency | 10.04 GHz | 6.963 GHz | 4.652 GHz |
| 105 C, pushing | +0.330 | -0.356 | -0.791 |

At the same code 8 frequency the drawn rvt units push -1.736 f/V at 0 C, so the spread between codes 0 and 8
falls from 2.08 to 1.60 f/V (1.12 against 1.55 at 105 C). With 9 slvt fins code 8 ran at 3.49 GHz and pushed
-1.31 f/V at 0 C.

Run: benches/dev/ring_pushing.py at tt, 0 and 105 C, with this ring_stage swapped in (--stage). Not run on the
vco bench.

Kept: not on its own. The units still add no stored charge on top and bottom, which leaves most of the
spread, so try 8 takes the slvt varactors together with varactors on the starve nodes.
