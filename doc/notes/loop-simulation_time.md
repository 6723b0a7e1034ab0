# Whole-loop runs were too slow

The first whole core held 1,076 transistors. A loop run took 55 ms a time point, almost all of it in evaluating
the BSIM-CMG devices (about 13 us a device and Newton iteration, 3.8 iterations a point). At 50 points a VCO
cycle, 120 reference cycles at 6.0 GHz are 144,000 points, which would have taken more than two hours.

Most of the devices were parallel copies of one transistor: the comparator's preamplifier loads, precharge
and latch devices were built from up to 32 one-fin instances, and the pump's binary DAC from repeated
two-device unit cells. Parallel copies on the same nodes are now one device with the fins summed, except where
matching needs them: the comparator keeps 8 instances a side in its input pair and 4 in its latch pair. The
core came down to 655 transistors and about 29 ms a point. The pump's units come back as repeated instances
when the mismatch runs need them.
