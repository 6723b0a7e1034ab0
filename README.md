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
drift watch on the two window comparators. A reference watchdog in the divided-clock domain opens the loop if
the reference stops, and a duty search with a chopped detector on fclk sets the code of the duty adjuster between
the ring and the clock buffer.

```
 ref 250 MHz --> pfd --up/dn--> charge_pump --> vctrl --+-- loop_filter (R + C1, C2 = C1/20)
                  ^            (dac[3:0], cp_en)        +-- vco_bias --vbp/vbn--> ring (3 stages, band[7:0]) --+--> dcc_adjust --> clock_buffer --> fclk (20 fF)
                  |                                     +-- vctrl_hold <-- ladder taps (hold_low/mid/high)     |
                  |                                     +-- comparator x2 --> above_high, below_low            |    duty_detector (chop) <-- fclk
                  +------------ div_counter /M (M = N/2) <---- div2 (TSPC) <--------------------------------------+
```

## Results

| Row | Limit | tt / ss / ff | Bench | Source | State |
|---|---|---|---|---|---|
| coverage | at least 60 mV | 86.3 / 74.7 / 73.0 mV | vco | schematic | met |
| search margin (project row) | at least 60 mV | 89.9 / 104.3 / 76.6 mV, measured without the duty adjuster that pll_core puts on ring node n2. With it, 61.4 mV at ff (vco bench by hand), and tt and ss were not run with it | vco | schematic | met |
| reference spread over 30 seeds (project row) | at most 3 % sigma | 2.53 / 2.79 / 2.31 % | vco | schematic | met |
| bias start from off (project row) | at most 2304 ns | 15.3 / 25.8 / 9.3 ns | vco | schematic | met |
| supply_pushing | at most 1.0 Kvco | 3.43 / 4.25 / 2.93 | vco | schematic | missed at every corner after nine recorded tries |
| crossover_low | at least 3 MHz | 3.41 / 3.35 / 3.89 MHz | model | model | met |
| crossover_high | at most 15 MHz | 11.50 / 10.88 / 12.35 MHz | model | model | met |
| phase_margin | at least 45 deg | 53.8 / 49.6 / 52.4 deg | model | model | met |
| crossover_low_spread, pump at 0.9 | at least 3 MHz | 3.12 / 3.05 / 3.58 MHz | model | model | met |
| crossover_high_spread, pump at 1.1 | at most 15 MHz | 12.50 / 11.76 / 13.47 MHz | model | model | met |
| phase_margin_spread | at least 45 deg | 52.0 / 47.5 / 50.9 deg | model | model | met |
| ramp_phase_error, ramp_slips | at most 50 ps, 0 | 0.08 / 0.21 / 0.12 ps, 0 / 0 / 0 | model | model | met |
| lock_time (stretch) | at most 1.5 us | 0.37 / 0.56 / 0.21 us | model | model | met |
| search replica (project row) | 0 | 0 / 0 / 0 | model | model | met |
| detector gain near zero (project row) | within 20 % | 6.1 / 8.7 / 7.2 % | model | model | met |
| jitter | at most 5 ps | 3.44 ps at tt | jitter | estimate | met |
| lock_typical_wander, error, slips | 3 ps, 20 ps, 0 | 1.17 ps, 1.73 ps, 0 at tt (5.0 GHz) | loop_tt | schematic | met |
| agreement_typical | at most 20 % | 1.87 % at tt | loop_tt | schematic and model | met |
| agreement_gain | 0.9 to 1.1 | 1.006 at tt | loop_tt | schematic and model | met |
| lock_corner_wander, error | 3 ps, 20 ps | 2.09 / 2.57 / 0.23 ps, 0.96 / 5.91 / 0.60 ps | lock_fit | schematic, ring fitted | met |
| agreement_corner | at most 20 % | 3.69 / 3.36 / 5.48 % | lock_fit | schematic, ring fitted | met |
| lock_corner_count, sign | 0, 2 | 0 / 0 / 0, 2 / 2 / 2 | loop_short | schematic | met |
| reference_spur | at most -35 dBc | -61.8 / -72.0 / -57.5 dBc | loop_short | schematic | met |
| duty_low, duty_high, over 30 mismatch seeds, code 64 | 47 to 53 % | 49.63-52.36 / 48.72-52.27 / 49.94-52.38 % | buffer | schematic | met |
| pump_spread, 3 sigma over 30 seeds | at most 10 % | 8.38 / 8.03 / 8.50 % | buffer | schematic | met |
| pump_updown, worst of 30 seeds, codes 4, 8 and 15 at VL, mid-window and VH | at most 10 % | 9.03 / 8.83 / 9.46 % | buffer | schematic | met |
| static_phase_offset, largest of 30 seeds | at most 10 ps | 5.34 / 7.06 / 4.34 ps | buffer | schematic | met |
| comparator offset, mean plus 3 sigma (project row) | at most 15 mV | 9.93 / 9.74 / 9.93 mV | buffer | schematic | met |
| detector reset pulse over 30 seeds (project rows) | 20 to 40 ps | 26.8-28.4 / 35.6-37.8 / 21.8-23.1 ps | buffer | schematic | met |
| power at 7.5 GHz | at most 14 mW | 1.49 mW at tt | power | schematic | met |
| logic_bench, logic_cases | 0 failed, at least 6 | 0 failed of 57 at tt | logic | RTL on the model | met |
| dcc_settle | at most 8 us | 7.17 us at tt | logic | RTL on the model | met |
| dcc_duty_low, dcc_duty_high, 40 to 60 % input, 30 seeds | 49 to 51 % | 49.75-50.11 / 49.74-50.10 / 49.73-50.10 % | dcc | schematic | met |
| monitor_detect, monitor_quiet | 0, 0 | 0, 0 at tt | logic | RTL on the model | met |
| reset_known | 0 | 0 at tt | reset | RTL | met |
| model_known_answer | 64.9 to 65.9 deg | 65.38 deg | model_kat | model | met |
| flow_setup, flow_hold, worst of the slow and fast Liberty corners | at least 0 ns | 0.199 ns, 0.013 ns | flow | layout of the logic | met |
| flow_route | 0 | 0 | flow | layout of the logic | met |

The analog figures are from the schematic (transistor netlists with estimated wire loads, no layout) or from
the model fitted to it at the same corner; the logic's flow figures are from its routed layout. All come from
one `signoff run` of the configuration in a clean clone through .ci/run at commit 7b83b84 (exit code 0,
SIGNOFF OPEN, all five faults caught, 86.5 minutes of wall time on 8 cores: 64 minutes of benches and 22 of
fault reruns; see the datasheet's CI section, which says why that run is past 75 minutes). The buffer and dcc
benches' figures are over 30 mismatch seeds of 10 mV sigma on every device. Every binding row that has a
doubled-wire stretch row holds with every wire load doubled, except supply pushing. The jitter figure is an
estimate from device noise, with reference noise excluded.

One row of the specification is missed. supply_pushing: at fixed Vctrl and code the ring moves 2.9 to 4.3 times
its Kvco per volt of vdd against 1.0, worst on the fastest band, because the band-centre current still comes from
two diodes across the supply and the ring's own pushing differs between the bands. Five tries, two of them
self-biased references, are recorded in doc/notes. It stands in `signoff/pending`, which CI prints, with the
design targets not yet met (among them the duty adjuster's step on the ring's own edge at ss and the dcc bench's
CPU budget), the two crossing misses and the part not built yet, standby. The datasheet (doc/datasheet.rst) has the ports, registers, a results table with
margins, the tuning curves and supply pushing, the lock transient, the phase noise by source, the spur, the
power, the routed logic, the doubled-wire table, the matching figures, the crossings and the run time of each
bench.

## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | makes the Python venv, runs the whole transistor loop at the typical corner (5.0 GHz, 400 ps step), writes doc/plots/lock_transient.png and prints the result table |
| `make test` | runs the pytest suite and `signoff run` on every configuration in signoff/; CI runs exactly this through .ci/run |

`make vco` writes the tuning curves of one corner (NBC_CORNER=tt, ss or ff), `make jitter` runs the jitter
estimate at tt and writes its phase-noise plot, `make jitter_corners` runs it at ss and ff, `make flow` runs the control logic through the stock OpenROAD
flow and writes the picture of the routed logic, and `make behavioural` runs the sizing loop with ideal blocks.
Three runs stay outside CI and are recorded in the datasheet: `make crossings` runs the vco, model and buffer
benches at the four crossings of the specification's ranges and writes doc/crossings.rst, `make pump_spur`
runs the whole loop's spur at tt with the detector and pump of the buffer bench's seed with the largest static
phase offset, and `make dcc_sweep` runs every duty code over 30 seeds at one corner and records the curves in
benches/recorded (the logic bench's duty loop runs on that record).
Every ngspice run prints a progress line with its name and the simulated time it has reached. A block's development decks sit in benches/dev and run with
`.venv/bin/python benches/devrun.py benches/dev/DECK.sp tt`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under PDK_ROOT (BSIM-CMG
through bsimcmg.osdi), Python 3.11, Icarus Verilog (the logic bench runs cocotb on it), make, Yosys with its
built-in slang front end, OpenROAD and KLayout with the OpenROAD flow scripts under FLOW_HOME (the flow bench
runs their stock ASAP7 platform), and `signoff`, the sign-off command. `signoff run
signoff/ninebandclock.toml` judges every row of the specification at every corner. Its last line is the verdict,
and only SIGNOFF PASS is signed off. The two missed rows and the part not built yet keep it at
SIGNOFF OPEN, so this IP is not signed off.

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
