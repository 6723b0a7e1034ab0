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
