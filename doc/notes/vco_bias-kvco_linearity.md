# Tuning curve bent at both ends of the window

A single slvt tuning device gave an S-shaped f(Vctrl): the local Kvco fell to 0.5 of the two-point value
at the top of the window and was 1.3 times it in the middle. Two effects add up. The ring's gain falls as
its current grows (f goes roughly as the 0.6 power of the current), and the lvt mirror diode left the
tuning device with under 0.1 V of drain headroom at 0.49 V.

We moved the starve devices and their mirror diodes to slvt, which lifts vbp by about 50 mV, and added an
rvt tuning device in parallel. It conducts only across the upper half of the window, where it makes up
for the falling ring gain. The local Kvco now stays within about 0.75 to 1.15 of the two-point value.

The second cut replaced both tuning devices with a complementary lvt pair, which carries the slope down to
VL (see the note on the gain knee at the bottom of the window).
