# duty_detector: the planted fault in the output multiplexer

The duty detector's output is the comparator's decision xor chop. The multiplexer passes the inverted decision
with chop low and the decision with chop high, and the output inverter restores the sense. The planted fault
(tests/faults/detector_mux_chop_high.patch) feeds the inverted decision to the chop-high pair too, so with
chop high the output says high for a duty below the threshold and low for one above it.

The detector's DC sweep leaves out the latch and the multiplexer, so its thresholds can't see this fault. The
dcc bench therefore takes each chop's sense from the transient check of the worst seed's whole detector, 3 mV
either side of each swept threshold. A chop whose outputs all follow the threshold keeps its sense, one whose
outputs all turn it round is run inverted, and anything else fails the bench. With the fault in, the check
reads chop high turned round, every chop-high search runs to code 0 or 127, and each of those cases counts at
its worst duty.

The patch was applied to a copy of the project at b6cf79d and the dcc bench was run there by hand at tt:

| Figure | With the fault | Without |
|---|---|---|
| duty_min_pct (at least 49) | 21.48 | 49.75 |
| duty_max_pct (at most 51) | 83.33 | 50.11 |
| dcc_failed | 180 of 180 | 0 |

Both rows fail, and the fault is listed against dcc_duty_low. It was not run at ss or ff by hand.
