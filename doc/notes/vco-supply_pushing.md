# Supply pushing of the ring

The specification's supply_pushing row limits how far the ring moves with vdd at fixed Vctrl and code: at
most 1.0 Kvco per volt, worst over the codes and both temperature ends. The vco bench measures it and the
second cut misses it by a factor of four to five.

## Measurement

For every code at 0 and 105 C, the bench runs the oscillator deck twice with every supply of the deck
(the supply source and every high logic level) 10 mV below and above the corner's vdd, Vctrl held by a
source at half the corner's vdd. Each run starts from the bias's operating point at its own supply, and the
ring is timed over 0.6 ns after 0.6 ns of settling (both scaled with the code's period, as the sweep is).
The figure is the magnitude of the frequency change over 20 mV, divided by the code's two-point Kvco in Hz
per volt from the same bench's tuning curve. We take the magnitude because a ring pushed down by the supply
moves the loop as far as one pushed up. Longer runs (1.2 ns settling, 1.5 ns timing) moved the result at
code 4 by 0.06 %. The 36 runs cost about 1 CPU-minute.

## Figures

Second cut, vco bench (every code, 0 and 105 C):

| Corner | supply_pushing_ratio | Worst at | Code 8 at 0 C |
|---|---|---|---|
| tt | 3.88 (3.95 with doubled wire) | code 0, 0 C | 1.61 |
| ss | 5.32 (5.46 with doubled wire) | code 0, 0 C | 1.89 |

At tt and 0 C the ratio falls from 3.95 on code 0 to 1.61 on code 8, and the 105 C values are within 0.15
of those. Most of that spread is the Kvco. In shares of f, code 0 moves 2.8 per volt of supply and code 8
moves 2.2, but code 0's two-point Kvco is 0.72 f per volt against 1.38 on code 8. The diode pair across the
supply moves the starve current by 4.0 to 5.1 % per 10 mV (DC, mid-window), which is the larger part. A
reference that does not follow the supply removes that part only, so the fastest bands need the rest of the
ring's own pushing to be small as well. The note on the self-biased band-centre reference gives the tries,
and the records supply_pushing-try1 to try3 hold them one by one.
