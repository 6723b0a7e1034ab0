# The flat tuning path and the whole loop

The tuning path of oscillator_gain_knee-try4 (degenerated rvt arms, each with a copy taken back onto vbp
through a mirror whose gain falls with temperature) was put in vco_bias and taken out again the same day. On
the vco and model benches it did what it was built for, but the whole transistor loop missed a row that the
tree meets.

## What it gave

| Bench, tt unless named | Tree before | With the candidate |
|---|---|---|
| vco: Kvco at 105 C over 0 C (Hz/V), tt / ss / ff | about 0.69 / 0.70 / 0.70 | 0.956-0.980 / 1.048-1.108 / 0.894-0.903 |
| vco: coverage, tt / ss / ff | 86.4 / 75.3 / 73.0 mV | 101.1 / 82.2 / 94.5 mV |
| model: lowest crossover with the pump at 0.9, tt / ss / ff | 3.35 MHz at ss | 3.68 / 3.94 / 3.81 MHz |
| loop_tt: gain_ratio (row agreement_gain, 0.9 to 1.1) | 1.015 | 1.191 |
| loop_tt: initial frequency error | -12.0 MHz | -74.6 MHz |
| loop_tt: static error | 1.63 ps | 5.62 ps |
| loop_tt: wander, agreement | 1.91 ps, 2.40 % | 1.68 ps, 11.2 % |
| loop_short: spur | -61.8 dBc | -48.9 dBc |
| jitter: rms | 3.44 ps | 3.44 ps |
| power | 1.49 mW | 1.58 mW |
| lock_fit: wander, tt / ss / ff | 2.09 / 2.57 / 0.23 ps | 2.07 / 2.58 / 0.30 ps |

The tree's figures are from the CI run at 0e0e392, the candidate's from the benches run by hand on the tree of
"vco_bias: degenerated tuning arms with copies through falling-gain mirrors".

## What went wrong

The loop started 74.6 MHz off its target, so the calibration's lock voltage did not give the carrier in the
loop's own deck, and the gain fitted from the run came out 19 % high. The jitter bench saw the same thing from
another side. Its kicks are timed on the 6.0 GHz carrier at the calibrated lock voltage, and their measured
phases fell back by about 0.013 cycle from one kick on a node to the next, where they should have advanced by
1/16, so the ring ran about 0.8 % slow there. The sensitivity came out wrong with it, and the bias gains taken
from it read 0.17 of the transient gains. The bias alone settles within 1 ns of a uic start from its operating
point, and within 5 ns of a 26 mV step of Vctrl, so a slow bias is not the cause.

What differs is the load on Vctrl. The arms and their copies put 415 fins of gate on Vctrl against 31 before.
The calibration refines its lock voltage in a deck whose Vctrl floats on the filter, and under uic the devices'
internal nodes start at 0 V, so a larger gate kicks Vctrl further in the first steps. The static error of the
locked loop also grew from 1.63 to 5.62 ps, which a larger gate current on Vctrl would give. Neither has been
measured on its own yet. The next try must keep the tuning devices' gate area on Vctrl near today's, for
instance by driving the arms from a buffered copy of Vctrl, and run loop_tt before it lands.

## Fix in the tree

None yet. The candidate is recorded in oscillator_gain_knee-try4 and oscillator_gain_temperature-try3, and
vco_bias keeps the second cut's tuning devices. The jitter bench now fails when its kicks slip more than half
a kick spacing from their phases, so a lock voltage that misses the carrier can't give a sensitivity again.
