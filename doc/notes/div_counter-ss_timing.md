# Counter timing at the slow corner

The first counter built its next state in three gate levels (borrow, XNOR, reload mux) from rvt devices,
with a 2-fin inverter driving the whole ckb net. At ss (0.665 V, 105 °C) it did not count at 5.5 GHz: the
path from the clock pin through the clock inverters, a flop, the three gates and the master pass gate took
about 140 ps of the 182 ps period, and the clock edges inside the counter were about 25 ps long.

We cut the next state to two levels. Bit 2 is one complex gate on the flop outputs
(`div_counter_aoi2_3`), and bit 3 only clears on a borrow (`div_counter_oai31`), which differs from a true
decrement only in state 0, a state that always reloads. The flops and logic moved to lvt, and the clock tree
became a 2-fin input inverter followed by two 4-fin inverters. The counter now counts at 7 GHz and fails at
8.5 GHz at ss, at both 105 °C and 0 °C (benches/dev/div_counter_fmax.sp).
