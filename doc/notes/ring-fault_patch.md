# Planted starve fault stalled the fastest band

The coverage fault draws the ring's pmos starve device with fewer fins than its mirror diode. With the second
cut we first drew it at a quarter (24 of 96 fins), as before. The vco bench then stopped at tt: code 0 at 0 °C
gave fewer than three edges at some point even over three times the dwell, so the bench failed instead of
printing a coverage figure, and a crash is no catch for a planted fault. At half the fins (48 of 96) the ring
still runs at every corner and the coverage row fails on its figure:

| Corner | cover_margin_mv | Code 0 / code 8 at mid-window, 0 °C (GHz) |
|---|---|---|
| tt | 59.0 | 7.83 / 3.27 |
| ss | −233.5 | 5.81 / 2.63 |
| ff | 75.0 | 9.91 / 3.75 |

With ring and bias scaled by 1.5 for noise, the patch draws 72 of the 144 fins, the same half.
