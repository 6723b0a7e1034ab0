# supply_pushing, try 4: compensation on the diode pair

Change: the kept diode pair, with the compensation device of tries 2 and 3 (Np_comp, slvt, 40 nm, 48 fins) on the
diode pair's ref_gate and Nn_ref at 160 fins.

Figure: in DC at tt, mid-window, the starve current moves +3.9 % per 10 mV at 0 C, against +5.1 % without the
device. ref_gate rises with the supply, so the device's source-gate voltage hardly grows with it, and the
larger Nn_ref copies more of the pair's own supply dependence. Not run on the vco bench.

Run: the DC loop of benches/dev/vco_bias_self_biased.sp with the kept vco_bias and this device, by hand at tt.

Kept: no.
