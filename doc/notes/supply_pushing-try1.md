# supply_pushing, try 1: self-biased reference

Change: the diode pair of vco_bias replaced by the self-biased reference of the note on the self-biased
band-centre reference (lvt against slvt weak-inversion pair, 64 and 512 fins at 100 nm, Nn_r and Nn_d of
5 and 4 lvt fins at 300 nm, slvt pmos mirror of 8 fins at 100 nm, start-up), Nn_ref 166 fins at 300 nm, no
supply compensation. Tuning pair and mirrors to the ring as in the second cut.

Figure: in DC at tt, mid-window, the starve current moves +1.47 % per 10 mV at 0 C, against +5.1 % with the
diode pair. The row's own figure was not reached: on the vco bench's supply runs the reference did not come
back within the dwell from the uic start, so the ring frequencies were not those of its operating point.

Run: benches/dev/vco_bias_self_biased.sp's DC loop with this sizing, by hand at tt (the deck as committed
holds try 2's sizing).

Kept: no.
