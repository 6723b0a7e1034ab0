# Loop gain fitted from the whole transistor run

loop_tt compares the transistor loop's detector errors after a 400 ps step with the model's step response from the
loop's own pump and ring figures. The agreement figure, the largest difference of the two trajectories, is blind
to the loop gain. The model against itself at tt and N = 24 stays 17 to 19 % from its own step with Icp·Kvco at
0.7 of the fit, and 13 to 14 % at 1.3, so a model 30 % off in gain passes the 20 % row.

loop_tt therefore also prints gain_ratio, the scale on Icp·Kvco whose model step response comes nearest the run's
errors by least squares over all 100 edges. The initial frequency error (fitted over the first 8 cycles) and the
static offset (mean of the last 20 edges) are the same as in the agreement figure. The first cycles show the gain
only through the small area under Vctrl that the first pulses leave, while the swing, ringing and decay of the
whole run follow it closely. The cost over the scale can have a second, shallower minimum where a far-off gain
lines up one swing, so the fit walks a log grid of 49 scales from 0.25 to 4 first and then refines between the
best point's neighbours. A best point at either end of the grid fails the bench, as do a trajectory whose cost does
not move with the gain and one shorter than 30 edges. The whole fit takes about 0.2 s.

## Known answers

The tests make a trajectory with the model itself at N = 24 (17.6 µA, 6 GHz/V, nominal filter, 1.5 ps static
offset) and fit it against the unscaled model with the bench's own functions.

| Icp·Kvco of the trajectory | frequency error | gain_ratio | agreement against the unscaled model |
|---|---|---|---|
| 0.7 | +4 MHz | 0.708 | 17.4 % |
| 0.7 | −6 MHz | 0.702 | 18.7 % |
| 1.0 | +4 MHz | 1.010 | 0.8 % |
| 1.3 | +4 MHz | 1.311 | 13.1 % |

The fit reads about 1 % high. Given the true static offset and frequency error it returns the scale exactly. Most
of the bias comes from the static offset: after 100 cycles the step response is still 2 to 4 ps from its final
value, so the mean of the last 20 edges is not the offset the run settles to. We kept the offset and the
frequency error as the agreement figure takes them, since the bias is well inside the row's ±10 %.

## The run at tt

The whole transistor loop at tt (signoff sim, loop_tt, on the netlists of commit 3136743) locked on band 5 with
pump code 7. Its figures, refitted from that run's errors.csv and log with benches/dev/loop_gain_refit.py:

| figure | value |
|---|---|
| model pump current, mean of up and down | 15.35 µA |
| model ring gain at the lock voltage | 7.327 GHz/V |
| initial frequency error | −8.22 MHz |
| static offset | +1.74 ps |
| agreement_pct | 2.05 % |
| gain over the model's, first 8 cycles | 1.015 |
| gain_ratio, whole run | 1.036 |
| agreement_pct at the fitted gain | 1.19 % |

The cost has one minimum. The RMS difference of the trajectories is 3.4 ps at the model's own gain, 2.6 ps at
1.036 and 27 ps at 0.7, where the agreement figure (19.95 %) would still pass. The loop run took 1404 s of
ngspice CPU and the bench 25.3 CPU-minutes in all.

lock_fit prints the same fit of its own settling run as gain_ratio beside its agreement. It starts the model with
no frequency error, as the run does, and is not a row. At tt (signoff sim, lock_fit, commit 59730c2) it gave
1.0065 with an agreement of 1.77 %, and 1.0048 with 1.73 % with doubled wires, in 2.9 CPU-minutes a run. The
fitted ring runs at the gain that the model is given, so its ratio sees the pump, detector and filter alone. The
whole transistor loop also carries the ring and dividers on transistors, which may account for the rest of its
1.036. No run here separates the two.
