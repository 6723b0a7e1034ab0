# CI past its time on a slower machine

The clean-clone CI run at 28edc68 took 152.6 minutes and failed on time-outs alone: the flow bench at 25
minutes, the dcc bench under its planted detector fault at 20 and the ring_starve_fins fault at 60. Its
netlists were those of the run at 0e0e392, which passed in 72.1 minutes, but every bench took about twice the
CPU (loop_tt 60.0 against 26.8 CPU-minutes, dcc 16.4 against 7.9, the flow's detailed router 18.7 minutes). A
deck of the dcc bench run by hand later that day on an idle machine took 1.5 times its CPU in that run, so the
cost of a time point drifts over the day by more than the margin the plan left.

Two paths set the wall time. The spec stage cannot end before loop_tt, which starts once the first wave of
runs (vco, model, jitter) has freed a core, and then needs one core for its 100-cycle loop deck. The fault
stage reruns each planted fault's row at the three corners one after another, so the dcc, vco and model benches
count three times there.

## What was cut

Each cut was counted in time points and Newton iterations, not in seconds, and checked by hand against the
figures of the run at 28edc68.

| Bench | Change | Time points |
|---|---|---|
| vco | each code planned in periods of its own ring from the codes before it, at 50 steps a cycle; supply runs over 3 + 4 periods; start runs end 10 ns after the fast start releases, timed by a run of the bias alone | -40 to -42 % a corner, -63 % under the starve fault at ss |
| model | only the bands that a search or trim reaches are swept, each at 50 steps a cycle of its fastest point; the detector run drops its 10 ps errors, one warm-up cycle and the closing one | -37 % at tt, -38 % at ss |
| buffer | detector decks paced every 2 ps at the rising edges and 4 ps at the falling ones, 50 ps between; duty deck 4 cycles at 100 steps, read from each wave's second rise | -56 % |
| dcc | held decks skip the failing Newton start of the operating point (noopiter); the 5.0 GHz decks read the first pulse after a lead-in of a tenth of a period; 20 ps less tail | about -30 % |

By hand at tt every figure of the vco bench moved by less than 0.4 mV or 1 %, but start_ns (15.8 to 15.3 ns,
its own noise). The model's crossover_min at tt fell by 0.8 % (3.439 to 3.411 MHz) because the worst case sits
on band 7 at 105 C, whose local gain moves within a step's numerical scatter. The buffer's figures moved by at
most 0.03 ps and 0.02 %. The dcc bench gave the same figures at tt and ss, and at ss two seeds ended their
chop-low search one code higher.

## What could not be cut

- loop_tt: read back from the run at 28edc68 over its first 90, 80 and 60 cycles, the wander over the last 20
  cycles grows to 2.6, 3.6 and 8.8 ps against the row's 3 ps. The loop's slow pole beside the filter zero decays
  by e in 20.4 reference cycles, so the run keeps its 100 cycles, and its 50 steps a cycle are the rule.
- loop_short: the lead, lag and spur runs already follow the rules (ten cycles at 50 steps, the spur over two
  periods at 200). Trimming their lead-in and tails saved 4 %, which was not taken.
- flow: one site of cell padding made pin access three times faster, but the detailed router's first two
  iterations, 14 of its 18 minutes, stayed, and setup slack fell from 0.199 to 0.172 ns.

The time-outs of the flow (45 minutes), dcc, logic and jitter (30) now allow the slowest machine seen so far.

The clean-clone CI run at 952bd3e took 141.5 minutes (exit code 0, SIGNOFF OPEN, all five faults caught) on a
machine about 1.2 times slower again than at 28edc68: loop_tt took 71.2 CPU-minutes, and the spec stage 86
minutes. The fault stage took 51 minutes, with the dcc bench under its planted fault at 16.0 to 18.0 CPU-minutes
a corner as the longest chain, against 60 minutes cut off by time-outs before. On such a machine CI cannot
finish within 75 minutes while loop_tt runs its 100 cycles on one core.

## Second round

CI's own machine then ran past its 120 minutes on the same commit, so the benches on the two paths were cut
again. loop_tt could not lose cycles: its slow tail is set by the loop, and a smaller frequency error at the
start makes the tail larger, not smaller (the model from a 400 ps step gives a wander of 2.5 ps over the last
20 of 100 cycles with no frequency error, against 1.4 ps from the -12 MHz that the snapshot starts with).

| Bench | Change | Work |
|---|---|---|
| loop_tt | the whole loop at 5.0 GHz (N = 20), the bottom of the range, rather than 6.0 GHz | 101,616 time points against 121,696 |
| jitter | the clean run stops at the first kick, and its edges are continued at the period of its last warm cycles; kicks two cycles apart; the detector run reads only the errors that its gain ratio uses | 76,857 time points against 132,020 |
| dcc | a held-code deck carries only the adjuster devices that its code uses, with their own offsets (23 of 44 transistors an instance) | about 40 % less device evaluation |
| vco | each point read from its last whole period; supply runs settle 2 cycles; start runs end 5 ns after the release; the reference deck's operating-point guesses named on real nodes | -21 % time points, reference deck from 2,088 to 6 iterations |
| model | the long temperature ramps run a batch of reference cycles at a time, with the same arithmetic; the pump swept only at the trimmed codes; the detector deck starts its first edge sooner | Python time at tt from 226 to 79 s |
| all | pytest runs beside sign-off | about 3 minutes of wall time |

At 5.0 GHz the calibration picks band 7 and pump code 7, and loop_tt's wander is 1.17 ps, its mean 1.73 ps,
its agreement with the model 1.87 % and its fitted gain 1.006 (1.91 ps, 1.63 ps, 2.40 % and 1.015 at 6.0 GHz).
Over the last 20 of its first 90 and 80 cycles the wander reads 2.2 and 3.4 ps, so the run keeps 100. Every
other figure that a row judges moved by less than 0.3 %, apart from bias_start at ff (10.35 to 9.33 ns against
a limit of 2304), which moves with the cut of its start run by up to the 1.7 % ripple on the period that sets
its band.

The clean-clone CI run at 7b83b84 took 86.5 minutes (exit code 0, SIGNOFF OPEN, all five faults caught), with
64 minutes of benches and 22 of fault reruns. Its machine was about 1.2 times faster than at 952bd3e (26.6
against 32 ms a time point of the whole core), so on the slower machine the same run would take about 105
minutes. loop_tt, started 12 minutes in, still sets the spec stage, and the flow under its planted fault (20.3
CPU-minutes) and the dcc bench's chain of three corners (22 CPU-minutes) set the fault stage.

The vco bench's reference deck of 30 bias copies had been solving its operating point by gmin stepping
(2,088 iterations at tt, 0 C), because its node guesses were named xbias{seed}.xbias.ref_filt, a level too
deep, and ngspice ignored every one but vbp and vbn. Named xbias{seed}.ref_filt, as the copies are placed, the
guesses let it converge in six iterations, with reference_sigma_pct the same to 1e-5.

A power grid without the platform's M2 rails cut the flow's detailed router by a sixth, but the worst IR drop
on VDD at the slow corner grew from 2.8 to 6.9 mV, so it was not taken. Moving the flow's placement, its
routing layers or ABC's area mapping did not shorten the router.
