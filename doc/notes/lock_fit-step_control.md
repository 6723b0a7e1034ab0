# The settling run's time step missed the detector edges

lock_fit replaces the ring and the dividers with a phase integrator, so nothing in its deck runs at the VCO's
rate and the step can grow between the detector's pulses. The first deck used a maximum step of 50 ps and
ngspice's default tolerances. Its parked run at tt stopped with "timestep too small" 47 ps after the first
reference and divided edges met: the step had grown to 13 ps as both edges arrived, and the detector's latches
did not converge after it. The truncation-error control had not shortened the step, because the default charge
tolerance (1e-14 C) is about a hundred times the charge that a wire load or a gate of this kit holds. The
deck now sets chgtol to 1e-17 C, and the error control holds the step at 1 to 2 ps through the detector and
pump pulses and lets it grow back to 50 ps between them.

The error control cannot see a divided edge coming, since the only charge on div is the detector's input
gate. A single pacer (an ideal switch whose truncation check shortens the step as its control nears the
threshold) with its threshold 25 ps ahead of each divided rising edge brought the step to 2 ps there, but the
step doubled again after the threshold and crossed the edge itself in 8 to 11 ps. A row of eleven switches on
one control, with thresholds every 4 ps from 25 ps ahead of the edge to 15 ps after it, keeps the step at 4 ps
or less across the edge.

With the switches turning off near the control's trough instead of at the falling edge, a 50 ps step then
landed in the divided clock's falling edge at 3.36 ns, and the detector's input stage stalled the run in the
same way. The control now rises through zero at both edges of the divided clock, so the falling edge is paced
too. At tt the loop run takes about 307 time points a reference cycle.

A run at tt with every step halved (maximum 25 ps, pacer thresholds every 2 ps reaching 0.5 ps, chgtol
1.25e-18 C, set by NBC_STEP_SCALE=0.5) took 512 time points a cycle against 307. On the second cut of the
ring its detector errors were within 0.11 ps of the normal run's at every reference edge and within 0.03 ps
over the last 20, and its figures moved by 0.04 ps or less (wander 1.169 against 1.210 ps, static error 1.836
against 1.847 ps, agreement 2.02 against 2.04 %). The same check on the first ring gave the same spread.
