# Band-centre current tracks the process too strongly

The band-centre current comes from two slvt diodes in series across the supply, copied four times. It has
no zero-current state and starts as soon as bias_en rises, and its temperature slope (about +10 % from 0 to
105 °C at mid-window) cancels most of the ring's own slowdown when hot, so the mid-window frequency moves
by 3.8 to 4.6 % from 0 to 105 °C at tt.

Across the process corners it does not cancel. At mid-window the ring runs 17 to 24 % slow at ss and 13
to 27 % fast at ff, against the ±12 % budget. Each diode sits near vdd/2, close to threshold, so the
current follows both the threshold shift and the ±5 % supply of the corner (−26 % at ss, +44 % at ff).
The ring's gate and varactor capacitance, which follows the oxide, only takes back part of that.

This is still open. A reference whose current depends less on the threshold (a copy of the ring's
starve device biased well above threshold, or a beta multiplier with a triode load and a start-up) is the
next thing to try, trading against the temperature slope we have now.

The gain also moves with temperature. At tt the two-point Kvco is 1.05 to 1.32 times f per volt at 0 °C
and 0.74 to 0.91 at 105 °C, because both tuning devices sit above their zero-temperature-coefficient
point across the upper half of the window. That is wider than the 0.95 to 1.05 the loop budget allows
for temperature after the trim, and it is open too.
