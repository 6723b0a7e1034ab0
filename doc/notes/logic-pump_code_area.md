# Pump code pick and the logic's size

The first run of the stock flow on the logic synthesised 3,935 cells (469 um^2 at the slow corner), and the
detailed router took 9.5 of the flow's 12.3 CPU-minutes. Half of those cells picked the pump code at the end
of the trim. The sequencer formed (2c - 1) times the count difference for each of the sixteen codes and
compared every product with twice trim_target, all in one cycle, for a result that is used once a start.
With the pick removed, a generic synthesis of the logic fell from 4,240 to 2,060 cells.

The pick is now a five-step restoring division (nbc_pump_code, in the sequencer's file). Code c passes while
(2c - 1) delta < 2 trim_target, so the count of codes passed is (q + 1) / 2 with q = (2 trim_target - 1) / delta
rounded down. Only q up to 31 matters, so a quotient of five bits with a saturation test is enough. A negative
difference or a zero target gives 0 and a zero difference 16, as before. The result is ready in the same
cycle, so the sequencer's timing and every step length are unchanged. Generic synthesis gives 2,534 cells.

Yosys proves the division equal to the old products for every target and difference (tests/test_pump_code.py,
a SAT proof of about 35 s against the old code kept in tests/cases). The same test shows that the proof finds
a counterexample when the rounding is off by one.
