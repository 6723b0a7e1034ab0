# Gain knee at the bottom of the window

The first cut's tuning current came from nmos devices with Vctrl on the gate. Below about 0.28 V they turned
off, so the local Kvco at VL (0.21 V at 0.7 V) was only 0.45 to 0.85 of the two-point value that the trim
measures, and the loop's crossover fell with it.

The second cut adds a pmos with Vctrl on its gate, which takes current away from the vbp diode. The nmos
conducts most near VH and the pmos most near VL, so their summed slope is close to flat across the window,
as in a complementary input stage. Both are lvt at 60 nm (13 and 6 fins), which gave a flatter sum than slvt.

## Tries

The pmos share was set by the fastest band at ss and 0 °C, where the ring runs on the least current. There,
below some current, the stages stop swinging rail to rail (0.17 to 0.48 V on n1 at Vctrl = 0.16 V), and the
frequency stops falling with the current or even rises.

| nmos / pmos fins | tt, 0 °C, codes 0, 4 and 8, local over two-point | ss, 0 °C, code 0 |
|---|---|---|
| 10 / 15 | 0.76 to 1.15 | 10.30, 8.32, 7.36, 7.33 GHz at 0.16, 0.20, 0.25, 0.29 V (falls) |
| 12 / 8 | 0.72 to 1.14 | 7.28 GHz at 0.16 V, 7.24 GHz at 0.20 V, vco bench failed on a falling curve |
| 14 / 4 | 0.53 to 1.25 | rising, 0.37 at the bottom |
| 13 / 6 (kept) | 0.64 to 1.18 | rising, 0.37 to 0.39 at the bottom |

## Result

Local over two-point Kvco across the window, from the vco bench (every code, 0 and 105 °C):

| Corner | Worst low | Worst high | Low without code 0 at 0 °C |
|---|---|---|---|
| tt | 0.64 | 1.18 | 0.70 |
| ss | 0.37 | 1.42 | 0.56 (code 1), 0.64 to 0.68 on codes 2 to 8 |
| ff | 0.74 | 1.14 | 0.74 |

This is better than the first cut at tt and ff but still outside 0.75 to 1.25 at the bottom of the window,
and at ss the fastest band is no better than before. The ss case is a limit of the three-stage ring at its
lowest current, not of the tuning pair. The model's crossover rows use the measured local gain, so they
will show the remaining shortfall.
