# The snapshot caught the pump's bias still starting

At ss, loop_short gave the lag the wrong sign: a 100 ps lag moved Vctrl 0.5 mV up against the run in lock,
where the lead moved it 3.3 mV up. Saving the pump's nodes in a short run from the ss snapshot showed why.
The sink bias vbn sat at 126 mV against its settled 262 mV, so the down current was almost off, and the dump
node sat near vdd instead of on Vctrl. Every detector pulse then only shared the switch nodes' charge onto
Vctrl, upwards whichever way the step pointed, and the run in lock climbed about 5 mV each reference edge.

The cause is the bench. The snapshot's runs start from rest and last about 24 ns, and the pump's replica loop
charges its 0.5 pF midpoint capacitor with the source current, so its bias needs about 50 ns at ss to
settle and still had the dump 67 mV off at tt after 25 ns (pump alone from rest, Vctrl held). On the chip
the pump has the 64 reference cycles of bias settling, 256 ns, before the band search, so the circuit is
left as it is.

The snapshot now starts the bias blocks (ladder, pump, ring bias and hold switches) from the end of a run of
their own, 300 ns from rest at the lock voltage with the calibrated pump code. Parked, the pump's output node
floats behind the open output gate and reached 656 mV at ss, so the snapshot sets it on Vctrl as well.
