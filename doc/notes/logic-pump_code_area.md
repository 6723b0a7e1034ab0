# Pump code pick and the logic's size

The first run of the stock flow on the logic synthesised 3,935 cells (469 um^2 at the slow corner), and the
detailed router took 9.5 of the flow's 12.7 CPU-minutes. Half of those cells picked the pump code at the end
of the trim. The sequencer formed (2c - 1) times the count difference for each of the sixteen codes and
compared every product with twice trim_target, all in one cycle, for a result that is used once a start.
With the pick removed, a generic synthesis of the logic fell from 4,240 to 2,060 cells.

The pick is now a five-step restoring division (nbc_pump_code, in the sequencer's file). Code c passes while
(2c - 1) delta < 2 trim_target, so the count of codes passed is (q + 1) / 2 with q = (2 trim_target - 1) / delta
rounded down. Only q up to 31 matters, so a quotient of five bits with a saturation test is enough. A negative
difference or a zero target gives 0 and a zero difference 16, as before. The result is ready in the same
cycle, so the sequencer's timing and every step length are unchanged. Generic synthesis gives 2,534 cells, and
the flow's synthesis on ASAP7 2,776 cells (344 um^2) against 3,935. The five steps are in series, so the
division is now the logic's longest path: 3.85 ns of the 4 ns reference cycle at the slow corner, with 214 ps
of setup slack after routing (flow bench run by hand through signoff sim at 72f5f28's flow settings).

Yosys proves the division equal to the old products for every target and difference (tests/test_pump_code.py,
a SAT proof of about 35 s against the old code kept in tests/cases). The same test shows that the proof finds
a counterexample when the rounding is off by one.

The flow's time did not fall with the cells. The run by hand through signoff sim took 12.3 CPU-minutes in
all, 8.4 of them in the detailed router, against 12.7 and 9.5 for the first run, because the router's time goes
mostly into its repair iterations. Placing at a density of 0.45 rather than the platform's 0.60 took a seventh
off the router's time in a side-by-side pair of runs. The flow bench stays inside its 15-minute budget with
about 3 minutes to spare on this machine.

