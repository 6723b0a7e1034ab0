# The half-period sampling delay overstates the sampled loop's phase loss

The model's open loop carries the detector's sampling as a delay of half a reference period, exp(-s Tref/2),
which takes 360 fc Tref/2 degrees off the phase margin (4.9 deg at 6.8 MHz). We checked that figure against
the exact sampled loop. In the difference-equation loop the pump's charge Icp e_k lands on C2 at each
reference edge, the filter relaxes exactly over the period, and the next divided edge moves by
kvco Tref/N times the area under Vctrl. Its open loop at z = exp(j w Tref) gives these margins:

| Icp, N (Kvco 6 GHz/V, nominal filter) | crossover | no delay | exact sampled loop | Tref/2 delay |
|---|---|---|---|---|
| 18 uA, 24 | 6.8 MHz | 65.4 deg | 64.8 deg | 60.5 deg |
| 40 uA, 20 | 16.1 MHz | 56.9 deg | 55.3 deg | 45.3 deg |
| 8 uA, 30 | 2.7 MHz | 57.0 deg | 56.8 deg | 55.0 deg |

The exact loop loses far less than half a period. A half-period delay is right when the pump's charge
moves the ring's phase in a step at the edge (R alone, no C2). Here C2 spreads the charge over R C1 C2 /
(C1 + C2) = 5.2 ns, more than a period, so the loop's response is already smooth when the next edge samples
it. The cycle-by-cycle plant agrees with the difference equation within 0.1 % of a 20 ps step.

We kept the half-period delay in the model's margins, as the plan asks and because it reads low. Our margin
rows are therefore pessimistic by about 4 deg at the nominal crossover and by about 10 deg near 15 MHz.
The model also gives the exact sampled loop's open loop and margins. A test checks that open loop against
the sum of the continuous open loop over its aliases, and holds its margin between the delayed and the
undelayed model at three loops. The model bench prints the lowest exact margin beside the row's figure as
sampled_margin_min_deg.
