# Reset pulse width over the corners

The reset delay cannot be left out. Without it the reset returned before the output latches had fully
switched, and at zero phase the outputs did not rise at all, which is the dead zone. Plain gate delay moves by
a factor of about 1.7 between the slow and fast corners (lvt chain 1.70, slvt 1.63, rvt 1.82), so the window
of 20 to 40 ps leaves little room. We built the detector from slvt devices.

The reset is now taken from up and dn (see the note on taking the reset from the outputs), and the pulse is
the delay of the reset NAND, the latch gate's reset pull-up and the output stage. The pull-up's size trims
it. The reset NAND has two pull-down stacks with the inputs in mirrored order. The first detector's
four-input reset NAND had a single stack at first, and the input that arrived last saw a shorter delay near
the output than near ground, so the overlap was 7 ps longer when ref led than when div led.

## Figures

The buffer bench measures the time that up and dn are both above vdd/2 at zero phase error, with ref and div
through the reference's 200 ohm source impedance and 20 ps edges, and each detector driving a pump at code
8 into Vctrl held at mid-window. Every device of the detector has its own 10 mV sigma offset, over 30 seeds.

| Corner | Nominal (buffer bench) | Nominal, in lock (detector deck) | 30 seeds | Limit |
|---|---|---|---|---|
| tt | 28.02 ps | 27.93 ps | 26.95 to 28.55 ps (seeds 20 and 14) | 20 to 40 ps |
| ss | 37.07 ps | 37.07 ps | 35.62 to 37.77 ps (seeds 20 and 14) | 20 to 40 ps |
| ff | 22.76 ps | 22.67 ps | 21.95 to 23.28 ps (seeds 20 and 17) | 20 to 40 ps |

The buffer bench's figures come from `signoff sim` of that bench at each corner, and the detector deck's
from the model bench's detector run at the trimmed pump code. ff is 1.95 ps inside the limit and ss 2.23 ps.

The pulse follows the wire load. With every wire doubled (the same runs' second pass) it is 29.11 to
30.85 ps at tt, 38.73 to 41.14 ps at ss and 23.50 to 24.90 ps at ff, so ss would pass 40 ps. No row holds
the pulse with doubled wire.

The overlap is longest at zero error. Between 5 and 10 ps of error either way it falls to 26.6 ps at tt,
35.2 ps at ss and 21.7 ps at ff (model bench's detector deck).

## Bench

Every detector in the buffer bench starts idle from an .ic on its latch outputs, since a latch with offsets
may as well settle with its output on, and the first edge pair is measured. The pumps start from their
operating point, as between pulses in lock. This reads 0.09 ps more at tt and ff than the steady cycles of
the detector deck, which come 4 ns after the previous pulse.

The deck runs at fixed 1 ps steps for 0.35 ns. Letting the step grow between edges read the pulse 0.6 ps
long at 5 ps steps and 1.9 ps long at 10 ps, and at 20 ps the run stopped with a time step too small at
the first edge.
