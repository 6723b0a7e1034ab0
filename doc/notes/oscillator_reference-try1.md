# Oscillator reference, try 1: Vgs over R with a pmos copy

Change: the diode pair of vco_bias replaced by an nmos threshold reference. Nn_g (lvt, 100 nm, 96 fins) has
its gate-source voltage across R_ref (7 kOhm times rscale), Nn_f (slvt, 96 fins) follows it and closes the
loop, and a pmos diode Np_d (slvt, 96 fins) in Nn_f's drain feeds Nn_g through Np_m (96 fins). Np_out (slvt,
224 fins) copies the core current into the lvt diode Nn_div (60 fins), and Np_hot (rvt, 480 fins, on Np_d's
gate in weak inversion) adds a share that rises with temperature. The low-pass, fast start, Nn_ref and the
tuning devices were kept. The current rests on a whole Vgs (about 0.3 V), not on a 67 mV difference.

DC figures, schematic, starve copy with its drain at mid-supply and Vctrl at vdd/2 (a development deck of
the vco_bias_matched_dc form with this subcircuit):

| Corner | Starve current at 0 C (uA) | Against tt | Rise 0 to 105 C | Supply, 0 C / 105 C (% per 10 mV) |
|---|---|---|---|---|
| tt | 386.9 | | 0.998 | +0.05 / +0.21 |
| ss | 315.1 | -18.6 % | 1.007 | +0.38 / +0.49 |
| ff | 495.5 | +28.1 % | 0.992 | -0.19 / +0.04 |

Mismatch over 30 seeds at tt and 0 C (benches/dev/vco_bias_matched_mismatch.py on this subcircuit): 4.98 %
sigma with the units as drawn (the mirrors to the ring in 12-fin units, every new device in 1-fin units),
3.56 % with the mirrors and the tuning devices left without offsets, 3.77 % with every device in 1-fin units.

Why it was not kept. The pmos devices that carry the core current to Nn_div (Np_d and Np_out) run in weak
or moderate inversion, since the core leaves them about 0.25 V of source-gate voltage at 0.665 V, and their
offsets reach the current with a gm/I near 20 per volt. Np_hot's share was too small for the rise (1.0
against 1.15). A first sizing with a 48-fin Np_d rose 1.14, but left Nn_f 50 mV of drain-source voltage at
ss, and the supply term rose to +1.2 %. An nmos hot device on the core's gate (Nn_hot, rvt, on Nn_g's
gate) was tried as well. It feeds back through Np_m, and the supply term went to +2.4 to +5.4 %.
