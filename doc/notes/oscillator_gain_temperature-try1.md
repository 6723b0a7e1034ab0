# oscillator_gain_temperature, try 1: a resistor in the source of each tuning device

Change: the same as try 1 for the gain knee (Nn_tune 66 fins with 600 ohm, Np_tune 27 fins with 1.1 kohm, both
lvt at 60 nm), which serves for both.

Before the try we split the loss in DC. From the second cut's vco bench run and the starve copy's current
(benches/dev/vco_bias_tune_dc.sp), the ring's df/dI at a fixed starve current falls by 5 to 10 % from 0 to 105
C (tt, codes 0, 4 and 8), and at the current that the band centre needs at 105 C (524 against 456 uA at
mid-window) it is 0.80 to 0.82 of its 0 C value. At ss it is 0.80 to 0.85. So a tuning current whose slope
does not change with temperature, as a source-degenerated device with an ideal resistor would give, still
leaves the ratio at about 0.8. On the same ring curves a straight tuning current with a slope 0.75 mA/V at 0 C
gives 0.80 to 0.84 at tt with the slope held, and 0.96 to 1.01 with the slope 1.2 times larger at 105 C. The
second cut's tuning current between VL and VH falls to 0.85 of its 0 C value (210 to 178 uA).

Figures: with the resistors the swing between VL and VH at tt falls from 212 to 192 uA (DC), since each arm
still has its own 1/gm and its enable device in series with the resistor, both rising with temperature. On the
vco bench at tt (schematic) the two-point Kvco at 105 C over 0 C is 0.727 to 0.765 by code, against 0.681 to
0.717 for the second cut. Kvco is 0.808 to 1.361 f/V at 0 C and 0.618 to 0.990 at 105 C.

Runs: benches/dev/vco_bias_tune_dc.sp and benches/dev/tune_dc.py at tt and ss, the vco bench by hand at tt.

Kept: no. The resistors fix the shape, not the temperature term.
