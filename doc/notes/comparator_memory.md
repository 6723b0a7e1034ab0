# Comparator latch memory

The first comparator drove a NAND set-reset latch straight from the StrongARM nodes x and y. At a common mode of
0.49 V it gave a high output on every sample, whichever way the 2 mV difference pointed. The load that a NAND
input puts on its driver depends on the state the latch holds: with q high the lower device of one NAND is off,
so its series node floats and x sees less gate charge than y. x then fell first every time, which worked like
an offset of a few millivolts in favour of the last decision.

Now x and y each drive one small inverter, whose load does not depend on the latch state, and the inverters feed a
NOR set-reset latch. Both inverters sit at the same state when the decision is made, so the loads are equal. The
decision bench steps the input by +2 mV and -2 mV on alternate samples to catch any return of this.
