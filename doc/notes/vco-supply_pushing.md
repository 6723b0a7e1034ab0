# Supply pushing of the ring

The specification's supply_pushing row limits how far the ring moves with vdd at fixed Vctrl and code: at
most 1.0 Kvco per volt, worst over the codes and both temperature ends. The vco bench measures it and the
second cut misses it by a factor of four to five.

## Measurement

For every code at 0 and 105 C, the bench runs the oscillator deck twice with every supply of the deck
(the supply source and every high logic level) 10 mV below and above the corner's vdd, Vctrl held by a
source at half the corner's vdd. Each run starts from the bias's operating point at its own supply, and the
ring is timed over 0.6 ns after 0.6 ns of settling (both scaled with the code's period, as the sweep is), or
over six periods of the swept mid-window frequency after six more where that is longer. The planted starve
fault at ss runs code 8 at 2.5 GHz, where the scaled window held only two edges.
The figure is the magnitude of the frequency change over 20 mV, divided by the code's two-point Kvco in Hz
per volt from the same bench's tuning curve. We take the magnitude because a ring pushed down by the supply
moves the loop as far as one pushed up. Longer runs (1.2 ns settling, 1.5 ns timing) moved the result at
code 4 by 0.06 %. The 36 runs cost about 1 CPU-minute.

## Figures

Second cut, vco bench (every code, 0 and 105 C):

| Corner | supply_pushing_ratio | Doubled wire | Worst at |
|---|---|---|---|
| tt | 3.88 | 3.95 | code 0, 0 C |
| ss | 5.32 | 5.46 | code 0, 0 C |

In the doubled-wire run at tt the ratio falls from 3.95 on code 0 to 1.61 on code 8 at 0 C, and from 3.80 to
1.48 at 105 C. At ss it falls from 5.32 to 1.89 at 0 C. Most of that spread is the Kvco. In shares of f,
code 0 moves about 2.8 per volt of supply and code 8 about 2.2, but code 0's two-point Kvco is 0.72 f per
volt against 1.38 on code 8. The diode pair across the supply moves the starve current by 4.0 to 5.1 % per
10 mV (DC, mid-window), which is the larger part. A reference that does not follow the supply removes that
part only, so the fastest bands need the rest of the ring's own pushing to be small as well. The note on
the self-biased band-centre reference gives the tries, and the records supply_pushing-try1 to try4 hold
them one by one.

With ring and bias 1.5 times wider (the note on the ring's scale for noise) the figures barely move: 3.84 at
tt, 5.22 at ss and 3.13 at ff, with doubled wire 5.31 at ss and 3.16 at ff, worst on code 0 everywhere (at
105 C at ff).
