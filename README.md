# ninebandclock

ninebandclock is an integer-N charge-pump PLL on the ASAP7 predictive FinFET kit. It makes the 5.0 to 7.5 GHz
forwarded clock of a die-to-die link from a 250 MHz reference (N even from 20 to 30) at 0.7 V +-5 % and 0 to
105 C. At start-up it picks one of nine ring bands and trims the pump current so that the loop bandwidth is the
same on every band, N and corner. The band then stays fixed while the die heats and cools, and a frequency
monitor watches the divided clock against the reference.

The loop gain is held by measurement rather than by design margin. The ring gain is counted after the divider
while Vctrl is forced to the two ladder taps that also set the comparator window, so the difference of the two
counts is proportional to Kvco/N, and the pump code whose product with that difference is nearest a fixed
target gives a constant Icp*Kvco/N with no knowledge of N. The pump's unit current is a ladder voltage across a
resistor of the filter's kind, so Icp*R holds over the resistor spread, and the supply drops out because the
count difference and the ladder voltage both scale with it. The control logic (rtl/) runs the search, the trim
and a range check at start-up, then watches the closed loop with a frequency monitor, a lock detector and a
drift watch on the two window comparators.

```
 ref 250 MHz --> pfd --up/dn--> charge_pump --> vctrl --+-- loop_filter (R + C1, C2 = C1/20)
                  ^            (dac[3:0], cp_en)        +-- vco_bias --vbp/vbn--> ring (3 stages, band[7:0]) --+--> clock_buffer --> fclk (20 fF)
                  |                                     +-- vctrl_hold <-- ladder taps (hold_low/mid/high)     |
                  |                                     +-- comparator x2 --> above_high, below_low            |
                  +------------ div_counter /M (M = N/2) <---- div2 (TSPC) <--------------------------------------+
```

## Results

| Row | Limit | Figure | Bench | State |
|---|---|---|---|---|
| coverage | at least 60 mV | 81.3 mV tt, 74.5 mV ss, 64.2 mV ff | vco, each corner | met |
| coverage, wire loads doubled (stretch) | at least 60 mV | 80.9 mV tt, 5.5 mV ss, 63.2 mV ff | vco, cwire = 0.3 fF | missed at ss |
| bias start from off (project row) | at most 2304 ns | 3.0 ns tt, 3.0 ns ss, 2.3 ns ff | vco, start runs at 0 and 105 C | met |
| lock_typical_wander | at most 3 ps | 0.88 ps | loop_tt, tt, 100 reference cycles | met |
| lock_typical_error | at most 20 ps | 0.01 ps | loop_tt, tt | met |
| lock_typical_slips | 0 | 0 | loop_tt, tt | met |
| initial error of the 400 ps step | within 10 % | 399.4 ps | loop_tt, tt | met |
| lock_corner_count | 0 | 0 at tt, ss, ff | loop_short, each corner | met |
| lock_corner_sign | 2 | 2 at tt, ss, ff | loop_short, each corner | met |
| reference_spur | at most -35 dBc | -61.2 dBc tt, -59.5 dBc ss, -59.4 dBc ff | loop_short spur run, 200 steps a cycle | met |
| power at 7.5 GHz | at most 14 mW | 0.38 mW | power, tt | met |
| model, jitter, buffer, lock_fit, logic and flow rows | | | not built yet | signoff/pending |

Every figure is from the schematic (transistor-level netlists with estimated wire loads, no layout) and comes
from one `signoff run` of the configuration in a clean clone through .ci/run, on the commit that brought the
bias run into the loop snapshot. Rows not yet met or not yet built are listed in `signoff/pending`, which CI
prints. The datasheet (doc/datasheet.rst) has the tuning curves, the lock transient and the run time of each
bench.

## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | makes the Python venv, runs the whole transistor loop at the typical corner (6.0 GHz, 400 ps step), writes doc/plots/lock_transient.png and prints the result table |
| `make test` | runs the pytest suite and `signoff run` on every configuration in signoff/; CI runs exactly this through .ci/run |

`make vco` writes the tuning curves of one corner (NBC_CORNER=tt, ss or ff), `make jitter` runs the jitter
estimate at tt and writes its phase-noise plot, and `make behavioural` runs the sizing loop with ideal blocks.
Every ngspice run prints a progress line with its name and the simulated time it has reached. A block's development decks sit in benches/dev and run with
`.venv/bin/python benches/devrun.py benches/dev/DECK.sp tt`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under PDK_ROOT (BSIM-CMG
through bsimcmg.osdi), Python 3.11, Icarus Verilog (the logic bench runs cocotb on it), make, and `signoff`, the
sign-off command. `signoff run
signoff/ninebandclock.toml` judges every row of the specification at every corner. Its last line is the verdict,
and only SIGNOFF PASS is signed off. While rows are still pending it ends with SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, pll_core.sp wires them, conventions in spice/README.md |
| benches/ | the bench scripts that signoff runs, their measurement code, and development decks in benches/dev |
| model/ | the phase-domain model: ring, pump and detector fits, the loop, the calibration replica, time-domain runs |
| rtl/ | the control logic in SystemVerilog, top module ninebandclock_logic |
| tests/ | pytest tests, the cocotb logic bench in tests/cocotb, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes of failures met, plots |
