# Search margin at fast process, hot and low supply

The vco bench at the crossing of ff transistors with 105 C and 0.665 V (the crossings runner, ff_hot_low)
gives a search margin of 34.1 mV against 60 mV. Every other figure of the oscillator holds there, and the
coverage margin is 70.9 mV.

At N = 28 the search at 0 C picks code 3, whose mid-window frequency is 7.33 GHz, and the loop would lock with
Vctrl at 299 mV. At 105 C code 3 runs 4.4 % faster, so Vctrl falls to 234 mV, 34 mV above VL. At 0.735 V the
same code drifts the other way, by -2.4 %, and the locked corners never combine the fast process with the low
supply and the hot end. The band-centre current comes from an lvt diode reference, which at the low supply
runs deeper in weak inversion, where its current rises more steeply with temperature (see the note on the
bias's temperature drift).

Not mended. The mend is the one the drift note names: a band-centre reference whose slope follows neither the
threshold nor the supply, with a drift of about 2.5 % or less on code 3 at this crossing. The case stays in
signoff/pending as crossing_ff_hot_low.

With ring and bias drawn 1.5 times wider for noise, the crossings runner (ff_hot_low, vco, commit 7f1c77d)
gives a search margin of 38.1 mV, again at N = 28 from code 3 searched at 0 C, with a coverage margin of
71.2 mV and a band drift of 7.2 %. The case stays open for the same reason.
