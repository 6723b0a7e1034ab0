# The snapshot pulled Vctrl off the lock voltage

The snapshot's settling run first turned the pump on a nanosecond after its first reference edge, to take the
snapshot from a closed loop. The first version wrote that late cp_en as a PWL source and dropped its series
resistor, so the core's cp_en pin floated near 0 V and the pump stayed parked. That run still gave a clean
loop_tt (398 ps first error, 0.35 ps wander). With the resistor put back, the pump came on while the loop was
six cycles out of a start from rest, and the snapshot caught Vctrl 30 mV above the lock voltage and falling
by 1.3 mV a nanosecond (loop_short at tt with doubled wire load). The first detector pulse of every short
run then also carried a charge of about +1.4 fC from the pump's switching, whichever way the step pointed.

The snapshot is now taken with the pump parked in both of its runs, as a snapshot of the ring, the dividers
and the detector at the lock voltage. The loop runs start from it with cp_en high. loop_short reads each
correction against the run in lock from the same snapshot, so any drift that is left and the switching
charge cancel.
