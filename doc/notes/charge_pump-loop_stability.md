# Replica loop and dump follower rang at the fast corner

At ff the charge per cycle in the loop bench changed by 30 % from one reference cycle to the next, and the dump node swung by 7 mV with a period of about 1.5 ns while nothing was switching. A 2 mV step on a held vctrl showed two causes.

The replica loop oscillated. Its first stage had a mirror load, so both the first stage output and the replica midpoint were high-impedance nodes with poles within a factor of ten of each other, under a loop gain in the thousands. Both loads are now diodes and the second stage mirrors the output branch eight times into the sink master. The midpoint is the only slow node, with 0.5 pF on it, and the loop gain of about 25 still holds the midpoint within 5 mV of vctrl (16 mV at the top of the window at ss, where the amplifier is short of headroom).

The dump follower rang at code 1. Its output device then carried only two units, so the output pole fell below the unity-gain frequency. The output sink now has four base units on top of the enabled code, the first stage tail is two units and the Miller capacitor is 60 fF, for about 1 Grad/s unity gain. Both loops settle without ringing after the step at every corner with codes 1 and 15.

## Long mirrors

The mirrors built from long one-fin units put about 2 pF of gate on vbn, which sits inside the replica
loop, and the replica itself grew to 16 units with a sink master of three. With 0.5 pF on the midpoint
the loop would cross over near 1 Grad/s, far above the pole at vbn. The midpoint capacitor Cxrc is now
3 pF. A 2 mV step on vctrl (codes 1 and 15, mid-window and near both ends of the window) then settles
within about 40 ns at every corner, with one overshoot of about a quarter of the step at ff and less at
tt and ss. A 2 mV step on vref moves the pump current to its new value within about 40 ns.
