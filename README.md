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

| Row | Limit | tt / ss / ff | Bench | Source | State |
|---|---|---|---|---|---|
| coverage | at least 60 mV | 84.4 / 66.6 / 79.4 mV | vco | schematic | met |
| search margin (project row) | at least 60 mV | 86.2 / 73.6 / 74.4 mV | vco | schematic | met |
| bias start from off (project row) | at most 2304 ns | 3.7 / 4.4 / 2.7 ns | vco | schematic | met |
| crossover_low | at least 3 MHz | 3.90 / 3.67 / 4.53 MHz | model | model | met |
| crossover_high | at most 15 MHz | 12.66 / 11.58 / 13.48 MHz | model | model | met |
| phase_margin | at least 45 deg | 51.7 / 48.0 / 54.8 deg | model | model | met |
| ramp_phase_error, ramp_slips | at most 50 ps, 0 | 0.10 / 0.24 / 0.09 ps, 0 | model | model | met |
| lock_time (stretch) | at most 1.5 us | 0.37 / 0.56 / 0.21 us | model | model | met |
| search replica (project row) | 0 | 0 / 1 / 0 | model | model | missed at ss, out of reach after three tries |
| detector gain near zero (project row) | within 20 % | 17.9 / 13.8 / 23.3 % | model | model | missed at ff, out of reach after three tries |
| jitter | at most 5 ps | 4.66 ps at tt | jitter | estimate | met |
| lock_typical_wander, error, slips | 3 ps, 20 ps, 0 | 1.14 ps, 1.74 ps, 0 at tt | loop_tt | schematic | met |
| agreement_typical | at most 20 % | 2.05 % at tt | loop_tt | schematic and model | met |
| lock_corner_wander, error | 3 ps, 20 ps | 1.59 / 2.10 / 0.21 ps, 0.61 / 2.28 / 0.22 ps | lock_fit | schematic, ring fitted | met |
| agreement_corner | at most 20 % | 1.77 / 2.94 / 1.68 % | lock_fit | schematic, ring fitted | met |
| lock_corner_count, sign | 0, 2 | 0, 2 at every corner | loop_short | schematic | met |
| reference_spur | at most -35 dBc | -62.9 / -64.3 / -62.2 dBc | loop_short | schematic | met |
| duty_low, duty_high, over 30 mismatch seeds | 47 to 53 % | 49.44-51.68 / 48.00-50.94 / 49.96-51.96 % | buffer | schematic | met |
| comparator offset, mean plus 3 sigma (project row) | at most 15 mV | 9.93 / 9.74 / 9.93 mV | buffer | schematic | met |
| power at 7.5 GHz | at most 14 mW | 0.99 mW at tt | power | schematic | met |
| logic_bench, logic_cases | 0 failed, at least 6 | 0 failed of 27 at tt | logic | RTL on the model | met |
| monitor_detect, monitor_quiet | 0, 0 | 0, 0 at tt | logic | RTL on the model | met |
| reset_known | 0 | 0 at tt | reset | RTL | met |
| model_known_answer | 64.9 to 65.9 deg | 65.38 deg | model_kat | model | met |
| flow_setup, flow_hold, worst of the slow and fast Liberty corners | at least 0 ns | 0.214 ns, 0.011 ns | flow | layout of the logic | met |
| flow_route | 0 | 0 | flow | layout of the logic | met |

The analog figures are from the schematic (transistor netlists with estimated wire loads, no layout) or from
the model fitted to it at the same corner; the logic's flow figures are from its routed layout. All come from
one `signoff run` of the configuration in a clean clone through .ci/run at commit 4403854 (47 minutes wall
time on 8 cores, the four planted faults included, each caught). The buffer bench's figures are over 30
mismatch seeds of 10 mV sigma on every device. All 16 binding rows that have a doubled-wire stretch row hold
with every wire load doubled. The jitter figure is an estimate from device noise, with reference noise
excluded. Every row of the specification is met. Two project rows are missed after three recorded tries each,
and they and the plan budgets not yet met are listed in `signoff/pending`, which CI prints. The datasheet
(doc/datasheet.rst) has the ports, registers, a results table with margins, the tuning curves, the lock
transient, the phase noise by source, the spur, the power, the routed logic, the doubled-wire table, the
matching figures, the crossings and the run time of each bench.

## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | makes the Python venv, runs the whole transistor loop at the typical corner (6.0 GHz, 400 ps step), writes doc/plots/lock_transient.png and prints the result table |
| `make test` | runs the pytest suite and `signoff run` on every configuration in signoff/; CI runs exactly this through .ci/run |

`make vco` writes the tuning curves of one corner (NBC_CORNER=tt, ss or ff), `make jitter` runs the jitter
estimate at tt and writes its phase-noise plot, `make flow` runs the control logic through the stock OpenROAD
flow and writes the picture of the routed logic, and `make behavioural` runs the sizing loop with ideal blocks.
Two runs stay outside CI and are recorded in the datasheet: `make crossings` runs the vco, model and buffer
benches at the four crossings of the specification's ranges and writes doc/crossings.rst, and `make pump_spur`
runs the whole loop's spur at tt with the pump of the worst of the buffer bench's 30 mismatch seeds.
Every ngspice run prints a progress line with its name and the simulated time it has reached. A block's development decks sit in benches/dev and run with
`.venv/bin/python benches/devrun.py benches/dev/DECK.sp tt`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under PDK_ROOT (BSIM-CMG
through bsimcmg.osdi), Python 3.11, Icarus Verilog (the logic bench runs cocotb on it), make, Yosys with its
built-in slang front end, OpenROAD and KLayout with the OpenROAD flow scripts under FLOW_HOME (the flow bench
runs their stock ASAP7 platform), and `signoff`, the sign-off command. `signoff run
signoff/ninebandclock.toml` judges every row of the specification at every corner. Its last line is the verdict,
and only SIGNOFF PASS is signed off. The two project rows that stay missed keep it at SIGNOFF OPEN, so this
IP is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, pll_core.sp wires them, conventions in spice/README.md |
| benches/ | the bench scripts that signoff runs, their measurement code, and development decks in benches/dev |
| model/ | the phase-domain model: ring, pump and detector fits, the loop, the calibration replica, time-domain runs |
| rtl/ | the control logic in SystemVerilog, top module ninebandclock_logic |
| flow/ | the script that runs the stock OpenROAD flow on the logic, its configuration and SDC, and the routed timing script |
| tests/ | pytest tests, the cocotb logic bench in tests/cocotb, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes of failures met, plots |
