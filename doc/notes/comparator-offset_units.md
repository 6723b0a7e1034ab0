# Comparator offset and the size of its units

The buffer bench splits every matched device of the comparator into units and gives each unit its own 10 mV
sigma threshold offset. With the preamplifier's input pair drawn as eight 4-fin instances a side, and the loads
and latch pair as 1-fin units, the preamplifier's offset over 30 seeds and both comparators came to a sigma of
5.2 mV and a mean plus 3 sigma of 16.2 to 16.4 mV at tt, ss and ff (worst seed 14.4 mV), past the 15 mV that
the drift warning allows. The input pair set nearly all of it: eight offsets a side average to 3.5 mV, so
5 mV between the sides.

The pair is now drawn as 32 one-fin units a side, like the loads, and the latch input pair as twelve. The
netlist merges each side into one 32-fin device, which is the same circuit and takes 28 instances out of
every whole-core deck. The bench gives a sigma of 3.1 to 3.3 mV and a mean plus 3 sigma of about 10 mV, worst
seed 6.6 mV.

Two ways of measuring the offset failed first. A servo that stepped inp against inn once a reference period,
with a shrinking step, aborted with a time step too small at the first clock edge whenever the largest step
was over 4 ps, and at 4 ps thirty comparators would have taken about 40 CPU-minutes. A DC sweep of the whole
comparator with the clock high then spent minutes in gmin stepping, because the output latch holds either
state; a nodeset on the latch made the matrix singular. The bench now sweeps the preamplifier alone, whose
operating point the latch's gates do not change, in about 20 CPU-seconds. The latch's own offset, divided by
the preamplifier's gain of 2 to 2.9, is not in the figure.
