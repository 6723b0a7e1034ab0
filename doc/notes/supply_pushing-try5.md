# supply_pushing, try 5: the second self-biased reference

Change: the diode pair replaced by the self-biased reference vco_bias_self (benches/dev/vco_bias_reference_dc.sp),
whose band-centre current moves -0.8 to +1.1 % per 10 mV of supply in DC against +4.0 to +5.9 % for the diode
pair. Its own low-pass (22 kOhm and a gate capacitor of 9.5 pF) and no fast start.

Figure: supply_pushing_ratio 1.54 at tt, worst on code 8 at 0 C (3.43 with the diode pair). Drift 1.86 %,
coverage 84.9 mV, search margin 87.7 mV. The start from off failed on the bench, since the reference needs
about 1.3 us to settle and the start run is 120 ns long.

Run: the vco bench at tt (benches/vco.py with NBC_CORNER=tt) on the tree of "Benches start vco_bias from its
own operating point" with this subcircuit as vco_bias, by hand.

Kept: no. Its current moves 12.4 % (sigma) under threshold mismatch against 1.7 % for the diode pair (note
on the self-biased band-centre reference), and even with it the row misses, on the fastest and slowest
codes alike, by the ring's own pushing.
