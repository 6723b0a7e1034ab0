Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of failure: ordinary operation,
limits and mode changes, and the budgets. They worked concrete cases through it and reported only faults they
could show. A second reading of the plan added the start-up case (10). Every case was fixed in the plan before
design work began. After the first whole transistor loop, its netlists, its CI run and its tuning curves were
read again, with the search and trim rules replayed on the measured curves, and cases 11 to 22 came from that
reading. Cases 27 to 34 came from a third reading, of the built design once every row of the specification
read met: a fresh-clone CI run, the netlists with short block runs, an independent jitter estimate and the
model refitted against an exact sampled loop. Cases 35 to 40 came from a reading of the control logic, with
about thirty cases worked through its RTL, and of the plan for the duty-cycle corrector. Cases 41 to 49 came
from a fourth reading: a fresh-clone CI run, the pump and detector over 30 seeds that the project had not run,
36 logic cases written outside the project, and a reading of the revised plan. Cases 50 to 55 came from a
fifth reading, of the oscillator: its supply pushing on every code with the bias's and the ring's supplies moved
apart, its gain across the window and over temperature, and the checks of the jitter bench. The last column says
what covers each case in this project today. Where a case is still open, it says so and the row is in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 0 C and N = 20, code 8 holds 5.0 GHz 68 mV inside the window, but the search counts 278 against
       256. The old search limit of 20 counts fails the start-up although the band is fine. The same happens
       at ss for N = 30 on code 0.
     - serious
     - search_limit defaults to 31 counts (12 %), inside the 14 % reach of the full window.
     - The search_replica row (model bench, every corner, every N, trim at either temperature end) and the
       logic bench's spread cases at N = 20 and 30 with every band moved by -20 % and +20 %, the measured
       spread, beyond the plan's 12 %. The replica's failure at ss, N = 30, is case 27, and the logic case
       at +20 % and N = 20 is case 19.
   * - 2
     - The band plan had no room for the off-state capacitance of the switched units, and a band-centre
       current set by an ideal resistor moves the bands by -17 % and +25 %, beyond what eight equal units
       can reach.
     - serious
     - Graded units with equal 9 % steps and a span of 2.0 that counts the off-state residual, a band-centre
       reference of transistors only, a corner spread of at most 12 %, div2 up to 11 GHz and the counter up
       to 5.5 GHz.
     - The vco bench and its coverage row at every corner. The top-frequency runs of div2 and the counter
       are development decks (benches/dev). The crossings have not been run yet, and the corner spread of
       the bands is still wider than planned (case 13).
   * - 3
     - With band 0 forced at N = 20 the ring runs 7 % fast at Vctrl = 0, Acquire never sees two clean
       windows and waits for ever, and the monitor, then running only in lock, never flags the offset.
     - serious
     - The monitor runs whenever the loop is closed, after one blanking window. Acquire gives up after 8
       windows with lock_failed and alarm. Band above 8 and pump code 0 are refused like an illegal M.
     - Logic bench cases manual_band0 (flagged, lock_failed set) and illegal_writes.
   * - 4
     - A loop deck that presets only codes and Vctrl leaves the counter, div2 and the detector latches in any
       state, so the first divided edge can come up to 4 ns off and the intended step is not what runs.
     - serious
     - Every loop run starts from a steady-state snapshot of every node, taken while the detector is idle a
       nanosecond ahead of a reference edge. The reference delay sets the lead or lag against the divided
       edge that the snapshot holds. The run prints the initial error it measured and fails if it is more
       than 10 % off.
     - loop_tt and loop_short print initial_error_ps and fail off the step (benches/loopsetup.py).
       tests/test_loopsetup.py shows that a snapshot 100 ps off the real divided edge fails the run.
   * - 5
     - A 1 mV error in the preset Vctrl is a 250 kHz step at the detector and a 20 ps error peak 44 ns in,
       the whole agreement limit on a 100 ps step, while the model starts in lock.
     - serious
     - The model starts from the measured initial phase and frequency errors of the transistor run and
       carries its static offset. The step is 400 ps.
     - The step is 400 ps in loop_tt. The agreement rows of loop_tt and lock_fit start the model from the
       transistor run's measured errors, and a model test reproduces a known initial frequency error.
   * - 6
     - loop_tt at 1 ps steps needs 16 to 33 minutes, and the CI estimate left out the doubled-wire rows and
       the fault runs.
     - serious
     - loop_tt at 50 steps a VCO cycle and 100 reference cycles, loop_short with lead and lag at 50 steps and
       one spur run at 200, and planted faults aimed at short benches. loop_tt measured 72 CPU-minutes, so
       its limit is 90 minutes, and a whole .ci/run took 91 minutes on 8 cores, faults included.
     - Every bench prints cpu_minutes, and the datasheet gives them with the wall time of the CI run.
       Case 11 has the later budget.
   * - 7
     - The crossover budget multiplied to 1.72 and 0.53, not 1.75 either way, the zero moves by +56 % and
       -31 %, and the sampled detector costs up to 7.7 degrees at 10.6 MHz.
     - minor
     - Budget redone without the factors that cancel: crossover 3.9 to 10.6 MHz and a phase margin of at
       least 54.8 degrees, about 50 degrees with the sampling delay, which the model carries.
     - The crossover and phase margin rows of the model bench, and a test of the sampling delay against
       the exact discrete-time loop (the exact loop loses less than the delay of Tref / 2 that the rows
       carry).
   * - 8
     - A loop pinned at a rail with a 0.15 % offset reads 0 or +1 count a window and stays locked while it
       slips a cycle every 2.7 us.
     - minor
     - The lock detector keeps the running sum of window differences and drops lock at plus or minus 2.
     - Logic bench case slip_0p15: locked falls.
   * - 9
     - With 10 mV sigma on each device a single comparator pair has a 42 mV offset at 3 sigma, against
       15 mV budgeted. At 0.665 V that trips the drift warning during a normal temperature ramp.
     - minor
     - The input pair is made of 8 or more repeated instances a side.
     - spice/comparator.sp has single devices in its preamplifier loads, so this case is open
       (comparator_offset in signoff/pending). The logic bench's ramp case runs with recalibration on and a
       comparator offset applied in the plant. The offset spread over 30 seeds comes with the buffer bench.
   * - 10
     - No bench starts the oscillator bias from its off state. A self-biased reference can rest at zero
       current, and every loop deck starts from a running ring, so a bias that never starts would pass
       every row while on the chip every search count is 0.
     - serious
     - vco_bias takes its band-centre current from a diode stack across the supply, which has no
       zero-current state, so it needs no start-up circuit.
     - The bias_start row of the project's configuration: the vco bench starts the ring from every node
       discharged with hold_mid on, at 0 and 105 C at every corner, and requires its period to settle
       within the 576 reference cycles of bias and hold settling (3.0 ns at tt and ss). The 8 ns start
       runs do not reach the settling of Vctrl through the hold, whose time constant is about 0.3 us.
   * - 11
     - CI took 98 of its 120 minutes with only vco, loop_tt, loop_short, power and one fault. A time point of
       the whole core costs 22 to 30 ms of CPU, signoff runs a bench again for each doubled-wire row, and
       loop_tt with the fault reruns after it is the longest path. The model, lock_fit, jitter, logic and
       reset benches would take CI past its time.
     - serious
     - Every run's time points are counted (rusage tranpoints) and budgeted at 30 ms. The bias run takes
       200 ps steps, the snapshot settles from the align run's last state, the spur is fitted jointly with
       the drift over two reference periods, and the power run averages periods 1 and 2. loop_tt keeps its
       100 cycles. Matched units stay merged into one device a node.
     - Every bench prints cpu_minutes. The CI run's wall time and each bench's CPU time are in the
       datasheet (doc/notes/loop-bench_time.md has the runs cut).
   * - 12
     - The first ring and its bias drew 124 uW. The estimate at tt gave L(1 MHz) = -71.8 dBc/Hz and 5.2 ps
       from the ring alone after the loop, and the unfiltered bias added 3.9 to 4.9 ps, about 7 ps against
       the 5 ps row.
     - serious
     - The second cut scales the ring's devices by eight, with 80 nm starve devices and a 1:1 mirror in
       vco_bias. Ring and bias draw about 0.70 mW at tt.
     - The jitter row (bench jitter, tt) and its doubled-wire stretch row. The row is met, but ring and
       bias together still take more than their 2.5 ps share (oscillator_noise_budget, open).
   * - 13
     - The bands ran 17 to 24 % slow at ss and 13 to 27 % fast at ff against 12 %. Coverage held at ff by
       4 mV over its 60 mV, and with every wire load doubled it was 5.5 mV at ss.
     - serious
     - The larger ring makes the wire a small share of each node, the complementary tuning pair widens the
       slow bands' reach, and the band plan spans 2.18 at tt, centred so that code 0 holds 7.5 GHz at ss
       and code 8 holds 5.0 GHz at ff. The current's own spread (-21 % and +20 % at mid-window) is not
       cut.
     - The coverage row and its doubled-wire stretch row (vco bench, every corner). The spread itself
       stays open with cases 1 and 19.
   * - 14
     - At ff, N = 22, a search at 0 C picks band 8, which at 105 C needs Vctrl 16 mV above VH, because
       the band drifted 6.5 % over temperature.
     - serious
     - The band-centre current copies an lvt diode, which sits below its zero-temperature-coefficient
       point, so it rises with temperature and holds the bands.
     - search_margin and search_margin_2x rows: the vco bench replays the search at 0 and 105 C for every
       N and prints the worst Vctrl margin at the other end. The drift itself is still 5.5 % at ss
       (oscillator_drift, open).
   * - 15
     - Below about 0.28 V the tuning device turned off, so the gain at VL was 0.45 to 0.85 of the two-point
       value, and at ss, 0 C, N = 26 the crossover at VL was 2.95 MHz.
     - serious
     - A pmos tuning device with Vctrl on its gate, beside the nmos, keeps the summed slope near flat.
       The model fits every band every 20 mV from VL - 20 mV to VH + 20 mV and judges the loop at every
       20 mV of the window.
     - crossover_low, crossover_high and phase_margin (model bench, every corner). The knee at ss is
       smaller but not gone (oscillator_gain_knee, open).
   * - 16
     - The two-point gain at 105 C was 0.74 to 0.90 of f per volt against 1.05 to 1.31 at 0 C, so a trim
       at one end and a loop at the other moved the crossover by 0.7 to 1.4.
     - serious
     - Not fixed in vco_bias (0.68 to 0.83 at 105 C against 0 C). The crossover was re-centred from the
       measured gain factors, and the rows judge the trim at either end with the loop at the other.
     - The model bench's crossover and margin rows, both ways (oscillator_gain_temperature, open).
   * - 17
     - The detector's reset pulse was 20.6 ps at ff, at the bottom of its range, and no bench looked at
       the detector and pump near zero error.
     - serious
     - The model bench measures the charge a cycle from -20 to +20 ps at every corner. There is no dead
       zone, but the gain within 5 ps of zero is 27 to 54 % above the gain at 20 ps.
     - detector_gain row (model bench, every corner). The crossover and margin rows carry the measured
       gain near zero. Met since the reset is taken from the outputs (case 32).
   * - 18
     - At tt, 105 C, code 0 reached only 9.8 % above mid-window, but the search accepted 12 %, so a 340 MHz
       reference at N = 30 passed the search and ended in lock_failed, never search_failed.
     - serious
     - After the trim, 512 must lie at least 0.21 of the count difference inside the low and high counts,
       or the calibration reports search_failed. The model's replica uses the same rule.
     - Logic bench cases out_of_range_fast (just past code 0 at VH, 105 C) and out_of_range_slow (just
       below code 8 at VL, 0 C), and the search_replica row.
   * - 19
     - With every band 20 % fast (the measured ff spread) the search at N = 20 ends on code 8, and 512 lies
       32 counts above the low count against the 42 that the range check asks for.
     - serious
     - The range check stays as it is. The last band unit (b7) is drawn 320 nm long against the grading's
       213 nm, so band 8 sits 3.3 % lower at tt, and the case locks on code 8. The ff coverage and search
       margins fall to 79.4 and 74.4 mV.
     - Logic bench case spread_ff_n20; coverage and search_margin at ff.
   * - 20
     - The benches trimmed to 1336 and the register's reset value was about 1150, so the RTL and the
       benches would pick pump codes 14 % apart.
     - minor
     - One trim target, in the RTL's reset value and the benches. It is 1170, which lets band 0 at ss and
       105 C trim to code 15 (case 27) and keeps the crossover within its rows over the corners.
     - tests/test_logic.py checks that the RTL's reset value equals the benches' constant.
   * - 21
     - The node filter in the loop setup and the run names in the vco bench were written twice.
     - minor
     - One helper each.
     - The duplicates listing of the change.
   * - 22
     - ``make`` ran for about an hour and printed nothing until it ended, and the README listed a
       tests/cases folder that was not in the tree.
     - minor
     - Every ngspice run prints a progress line with its name and the simulated time reached. tests/cases
       holds the test inputs written here.
     - tests/test_spicelib.py reads a recorded progress log from tests/cases.
   * - 23
     - The buffer bench splits the pump's mirror units with 10 mV of offset each. At code 8 and
       mid-window the up and down currents then differ by up to 57 % at tt, 46 % at ss and 60 % at ff (one
       seed of 30), and that seed's pump gives 7.7 and 4.3 uA where the nominal pump gives about 17.6.
     - serious
     - The pump's mirrors are rebuilt from long one-fin units (case 28), and the worst seed's up and down
       now differ by under 5 %.
     - pump_updown and pump_spread rows of the buffer bench at every corner, ``make pump_spur`` (recorded in
       the datasheet).
   * - 24
     - Drawn as eight 4-fin instances a side, the comparator's preamplifier pair gave a mean plus 3 sigma
       of 16.2 to 16.4 mV over the 30 seeds, against 15 mV.
     - minor
     - The pair is drawn as 32 one-fin units a side, merged in the netlist, like its loads. About 10 mV.
     - comparator_offset row (buffer bench, every corner). The logic bench's drift cases use the bench's
       worst offset.
   * - 25
     - At the crossing of the ff process with 105 C and 0.665 V, the band searched at 0 C for N = 28 runs
       4.4 % faster at 105 C, and the search margin falls to 34 mV.
     - serious
     - None yet. The lvt reference's current rises with temperature at the low supply. A band-centre
       reference whose slope follows neither the threshold nor the supply is the fix that the drift note
       names.
     - vco bench at ff_hot_low (``make crossing-ff_hot_low``), crossing_ff_hot_low in signoff/pending.
   * - 26
     - The trim's pump code pick formed sixteen products and comparisons in one cycle, for a result used
       once a start. It was half of the logic's 3,935 cells.
     - minor
     - A five-step restoring division gives the same code in the same cycle, in 2,776 cells in all (note
       logic-pump_code_area). It is now the longest path, with 214 ps of setup slack at the slow corner. The
       flow's CPU time stayed near 12 minutes, since the router's repair iterations set it.
     - tests/test_pump_code.py proves the two equal for every input. The logic bench and the reset test
       run on the new code, and the flow bench prints the cell count and its own CPU time.
   * - 27
     - At ss and N = 30 the calibration failed at both temperature ends. At 0 C band 0 locked 16 counts
       above the low tap count against the 18.5 that the range check asks for, and at 105 C its count
       difference of 75 asked for pump code 16. The model's crossover, margin, ramp and lock-time rows
       skipped a failed calibration, so at ss they reported five N of six and read as met.
     - serious
     - A calibration that fails at some N and temperature end now gives every row that N bears on a
       figure that fails it: a crossover of 0 MHz for the low row and 250 MHz for the high row, a margin
       of 0 deg, a ramp error of a whole reference period with a slip, and a lock time of the whole run.
       Every ring stage carries an always-on varactor pair, so band 0 at ss stays current-controlled near
       VL, and the trim target is 1170 (note ring_stage-fixed_load). N = 30 then calibrates at ss at both
       ends, to codes 11 and 15.
     - tests/test_model_rows.py (a failure at the first and the last N and at either end fails every
       row). search_replica and the model bench's loop rows at every corner.
   * - 28
     - The pump's reference amplifier was four single devices, with 19 mV sigma of offset on a 140 mV
       reference, so the pump current spread by about 21 % sigma over 30 seeds. The gain trim measures
       Kvco/N alone and passed this straight to the loop bandwidth.
     - serious
     - The amplifier's pair and loads and every mirror are built from long one-fin units (pmos 800 nm,
       nmos 1000 nm, DAC unit of 16 fins), merged in the netlist and split by the mismatch benches. The
       model also judges crossover and margin with the pump at 0.9 and 1.1 of its fit.
     - pump_spread (buffer bench, every corner, 3 sigma at most 10 %), crossover_low_spread,
       crossover_high_spread and phase_margin_spread (model bench).
   * - 29
     - Up and down currents differed by up to 79 % (one seed of 30 at tt), a static phase offset of
       about 20 ps by estimate, at the lock-error limit.
     - serious
     - The matched units of case 28.
     - pump_updown (buffer bench, every corner, worst seed at most 10 %), and ``make pump_spur`` with the
       worst seed's pump.
   * - 30
     - At tt, band 4 and mid-window, 10 mV on vdd moved the ring by 153 MHz, 1.9 times its Kvco, through
       the bias's two diodes across the supply and through the ring itself. 1 mV of supply ripple at the
       reference frequency would give a spur of about -31 dBc. No bench looked at the supply.
     - serious
     - The vco bench now moves every supply by 10 mV both ways at every code and both temperature ends.
       Its worst figure is 3.9 times Kvco at code 0 and 0 C, falling to 1.6 at code 8. The row was tried
       five times and not met (records supply_pushing-try1 to try5). The second self-biased band-centre
       reference moves only -0.8 to +1.1 % per 10 mV and brings the ratio to 1.54 at tt, but its current
       moves 12.4 % (sigma) under mismatch against 1.7 % for the diode pair, so it is not kept. The ring's
       own pushing differs by about 2 Kvco between the codes, so a bias term that is the same for every
       code cannot bring every code within 1.0. Case 50 has the later tries.
     - supply_pushing row (vco bench, every corner), open in signoff/pending.
   * - 31
     - The jitter estimate of 4.66 ps left 0.7 dB to the 5 ps row, so 16 % more thermal noise than the
       models' defaults would fail it.
     - serious
     - Ring and bias are drawn 1.5 times wider at the same lengths, which takes their shares to 0.8 of
       their former values at 1.35 mW at 7.5 GHz. The reference branch reaches Nn_ref through a low-pass
       of 4 MOhm and 2.5 pF (16 kHz), bypassed for 28 to 65 ns after bias_en rises, which takes the bias
       share at tt from 2.50 to 1.94 ps. Every deck from rest starts the bias from its operating point
       with the bypass timer running (note vco_bias-reference_lowpass).
     - jitter row (jitter bench, tt), and ``make jitter_corners`` for ss and ff, recorded in the datasheet.
       The bench also holds the bias path's gain from Vctrl within 15 % of the transient Kvco.
   * - 32
     - The detector took its reset from the latch's internal nodes, so at ff the lagging output was still
       falling when the reset arrived, and its gain at 2 to 5 ps of error was 23.3 % off the gain at 20 ps.
       The reset overlap had never been run under mismatch.
     - moderate
     - The reset is a two-input NAND of up and dn, so it starts only once both outputs have switched. The
       buffer bench runs the reset pulse over 30 seeds.
     - detector_gain (model bench, every corner), reset_pulse_low and reset_pulse_high (buffer bench, every
       corner).
   * - 33
     - The agreement row passed a model whose loop gain was 30 % off, since the model against itself at
       0.7 and 1.3 of the gain stays 18.6 and 14.2 % from the unscaled step response.
     - moderate
     - loop_tt fits the loop gain of its own transistor run over the whole settled trajectory, by least
       squares on a scale of the model's Icp times Kvco, and prints the ratio.
     - agreement_gain (loop_tt, tt, 0.9 to 1.1). tests/test_model_gain.py shows that a model trajectory at
       0.7 of the gain fits 0.70 and fails the row while its agreement figure still passes.
   * - 34
     - The judged phase margin carries a delay of half a reference period and reads 7.5 to 7.9 deg below
       the exact sampled loop at the worst points.
     - minor
     - The conservative figure stays the judged one. The model bench prints the exact sampled margin beside
       it, also with the pump at 0.9 and 1.1, and the datasheet quotes both.
     - sampled_margin_min_deg and sampled_margin_min_spread_deg of the model bench.
   * - 35
     - Manual band 3 at N = 24 with recalibrate_on_drift set: the lock point lies below VL, so the drift
       warning reruns the calibration, which manual mode skips, and the loop opens and closes every 2053
       cycles for ever (14 warnings in 30,000 cycles).
     - moderate
     - Manual mode masks recalibrate_on_drift, so a drift warning only flags (note logic-manual_recalibrate).
     - Logic bench case manual_recalibrate: the loop never reopens.
   * - 36
     - locked, cp_en, hold_* and bias_en were decodes of a binary state. CLOSE to ACQUIRE could pass through
       the LOCKED code, and HIGH_SETTLE to HIGH_COUNT flips four state bits, so a hold switch, cp_en or
       locked could glitch.
     - moderate
     - The sequencer computes its next state in one block and loads every output to the core, and locked,
       into a flip-flop from it (note logic-registered_outputs).
     - tests/test_netlist.py: on the synthesised netlist every such output bit is driven by a flip-flop's Q.
       The same check lists 13 bits on the earlier RTL and flags a decoded output in a test case.
   * - 37
     - A reference that stops froze the logic with locked high and the pump on. A watchdog that samples the
       reference in the divided-clock domain reads a constant in lock and would cut every lock 256 ns after
       it settles.
     - moderate
     - A flip-flop toggles on every falling reference edge and is seen through two flip-flops on div. After
       64 divided edges without a change the watchdog clears cp_en and locked through their asynchronous
       clear and sets ref_lost.
     - Logic bench: 1 ms in lock with div at 0, +-5 ps and 2 ns (both sides) from the reference keeps
       ref_lost clear; the reference stopped high and stopped low sets it on the 65th and 66th divided edge.
   * - 38
     - The divide register read 15 while the core ran M = 12, and band and pump read what was written, not
       what was in use.
     - minor
     - in_use register (address 9) with M, band and pump code as they drive the core.
     - Logic bench case in_use_readback.
   * - 39
     - A duty loop that steps only when two chopped decisions agree has a dead zone as wide as the offset
       (9.9 mV at 0.665 V, +-1.5 % of duty), so at ss a 50 % input that reaches fclk at 48.7 % never moves.
     - serious
     - Two searches, one with chop low and one with chop high, and the rounded mean of their codes. Tracking
       keeps one code a phase and holds both when the two decisions disagree, since the written rule walks
       them apart (note logic-duty_tracking). That hold leaves a dead zone of about the offset for drift
       after the search.
     - Icarus test of the RTL against the replay on linear and bowed curves with offsets of both signs; the
       logic bench's duty loop (dcc_settle 6.15 us). The dcc rows and the planted fault wait for the
       adjuster and the dcc bench, listed in signoff/pending.
   * - 40
     - A five-bit code with 0.6 % steps reaches only +9.0 and -9.6 % less the end codes, while a 40 to 60 %
       input plus the buffer's +-2 % needs about +-12 %.
     - serious
     - Six bits, centre 32, step at most 0.8 ps and range at least +-12.5 % of the period at 5.0 and 7.5 GHz.
     - Replaced by case 43. The six-bit strength adjuster moved fclk's edge by only about 15 ps at tt and
       12 ps at ff at 5.0 GHz, with steps up to 1.36 ps at ss, 7.5 GHz (notes dcc_adjust-code_bounce and
       dcc_adjust-untrimmed_duty), and 31 codes of 0.8 ps cannot reach 25 ps.
   * - 41
     - Between pulses the pump's switch nodes rest at the dump's voltage, so every pulse shares charge that
       turns the dump follower's offset into static phase offset, about 1.1 ps a mV at ss. The follower's
       pair were single devices (dump 11 mV sigma from Vctrl), seeds outside the project settled at -32.4
       and +16.9 ps at ss, and the nominal pump already sat at -3.4 ps at tt and -5.4 ps at ss. No bench ran
       detector and pump together under mismatch.
     - serious
     - Follower pair of 146 and 128 one-fin units with degenerated loads of 64 units, replica amplifier pair
       of 32 units a side, Miller capacitor 100 fF. The dump rests 2 to 4.5 mV below Vctrl, which centres
       the nominal zero-charge point at -0.07, +0.57 and -0.10 ps at tt, ss and ff (note
       charge_pump-static_offset, three tries).
     - Row static_phase_offset and its doubled-wire row (buffer bench: the detector split into units and each
       pump device at the mean offset of its units, 30 seeds, -10, 0 and +10 ps). make pump_spur runs the
       seed of the largest offset.
   * - 42
     - pump_updown was judged at code 8, mid-window only. At VH the up current falls 6.7 % at ss against 4.5 %
       for down, and seeds outside the project reached -9.5 % at code 15, VH, ss.
     - moderate
     - The row is judged at codes 4, 8 and 15 with Vctrl at VL, mid-window and VH.
     - Row pump_updown (buffer bench, worst of the nine points over 30 seeds).
   * - 43
     - Six bits could not give a step of 0.8 ps and a range of 25 ps together (31 steps reach 24.8 ps), and a
       strength adjuster's range follows the corner by 1.8 to 1.9 (12.3 ps at ff, 22.4 ps at ss, 5.0 GHz), so
       a 40 or 60 % input stayed uncorrected. The range was short anyway, since each chopped search must
       also reach the detector's offset: at ff, 5.0 GHz and 40 % input the search needs 26.7 ps.
     - serious
     - Seven bits, centre 64, range at least +-28 ps at 5.0 GHz and +-19 ps at 7.5 GHz. The adjuster is now a
       slicer on n2 whose switching level a binary resistor DAC moves, so each step is a share of the ring's
       edge and so of the period, about 0.24 % at every corner (note dcc_adjust-threshold_slicer, three
       tries, two of them strength adjusters).
     - The dcc bench's nominal sweep of every code (range, step, monotonicity at every corner) and rows
       dcc_duty_low and dcc_duty_high. The step on the ring's own edge at ss and monotonicity under mismatch
       at ss and ff are open, in signoff/pending.
   * - 44
     - A dcc bench that sweeps all 128 codes over 30 seeds takes about 27 CPU-minutes a run, and with it the
       benches' budgets add up past the 600 CPU-minutes that CI has.
     - moderate
     - The two searches run step by step on transistors, each seed at the codes its own search visits, and
       every code runs on one nominal instance. The 30-seed sweep of every code is make dcc_sweep, outside
       CI.
     - The dcc bench's cpu_minutes in every CI run, and the bench table of the datasheet.
   * - 45
     - The duty detector's time constant of 100 ns is 144 ns at ss, so 128 cycles are 3.6 time constants and
       a large trial step leaves 0.9 of a step in the next decision.
     - minor
     - 350 kOhm and 200 fF, 70 ns at tt and 101 ns at ss, so a decision waits 5.1 time constants at ss.
     - The dcc bench's step-by-step searches at ss.
   * - 46
     - Enabling the duty loop while locked ran a whole search whose trial codes reached fclk for 2000 cycles
       with locked high, and after ref_lost the search went on stepping while the loop was parked.
     - moderate
     - A search starts only from the sequencer's duty step, with locked low, and stops with its last code as
       soon as the loop opens (note logic-duty_in_lock).
     - Logic bench cases duty_enabled_in_lock, reference_stops_in_duty_search and lock_lost_in_duty_search.
   * - 47
     - After a failed duty search with track set, tracking started from the end codes and undid the centre
       code while duty_failed stood.
     - minor
     - A search that ends at 0 or 127 applies 64, sets both per-phase codes to 64, holds tracking while
       duty_failed stands, and raises duty_failed and alarm. locked still rises (note logic-duty_failed).
     - Logic bench cases duty_detector_stuck_high, duty_detector_stuck_low, duty_detector_follows_chop and
       duty_detector_stuck_with_track.
   * - 48
     - After a pump code change the down current settles in 41 to 49 ns with a 12 % overshoot, and the
       sequencer changed the code one cycle before cp_en rose.
     - minor
     - A 16-cycle settle step with Vctrl on the high tap follows the trim, so cp_en rises 17 cycles after the
       code changes (note logic-pump_code_lead).
     - Logic bench case pump_code_before_cp_en and the lead checked in every start and recalibration case.
   * - 49
     - A standby written during a drift recalibration's band search would leave through the fast relock on a
       half-searched band, since the calibration-valid bit was still set.
     - serious
     - The calibration-valid bit is cleared at the start of every calibration.
     - Open: standby is not built yet, and its rows are in signoff/pending.
   * - 50
     - The ring pushed 3.43, 4.27 and 2.93 times its Kvco per volt of vdd at tt, ss and ff, worst on code 0.
       The diode pair across the supply moves the starve current 2.6 to 2.8 times harder per volt than Vctrl
       does, which alone gives about 3 on every code, and at a fixed current the ring's own pushing runs from
       +0.47 Kvco on code 0 to -1.31 on code 8. A supply step of 35 mV after calibration would move Vctrl by
       about 120 mV, more than the window keeps.
     - serious
     - A band-centre reference of transistors that does not follow the supply, drawn from matched units, band
       units whose charge a cycle scales with the swing, and one vdd and vss net for bias and ring. The cause
       of the ring's spread was found at a fixed current (note ring_stage-unit_pushing): the charge stored on
       the starve nodes, which each unit dilutes, and rvt varactors whose charge grows faster than the swing.
       Units of slvt varactors with varactors on the starve nodes halve the spread (supply_pushing-try6 to
       try9), and a matched self-biased reference brings the ratio to 1.31 at tt (oscillator_reference-try1
       to try3), but it rests on an ideal resistor and is not in the tree. The diode pair stays.
     - supply_pushing (vco bench, every corner), open in signoff/pending. reference_spread (vco bench, every
       corner) holds the bias's spread over 30 seeds to 3 %. spice/README.md says why bias and ring share
       their supply nets.
   * - 51
     - With the pump at 0.9 of its fit the lowest crossover was 3.02 MHz at ss and 2.92 MHz at the slow, cold
       crossing, because the local Kvco spanned 0.56 to 1.28 of the two-point value across the window at ss
       and the two-point Kvco at 105 C was about 0.7 of its 0 C value.
     - moderate
     - Open. A tuning path with resistors in its arms' sources and a copy of each arm taken back onto vbp
       through a mirror whose gain falls with temperature brought the Kvco at 105 C to 0.89 to 1.11 of its
       0 C value and the lowest crossover with the pump at 0.9 to 3.68, 3.94 and 3.81 MHz at tt, ss and ff
       (oscillator_gain_knee-try1 to try4, oscillator_gain_temperature-try1 to try3). It was taken out again,
       because the whole transistor loop then fitted a loop gain 1.19 times the model's (note
       vco_bias-tuning_candidate_loop).
     - crossover_low_spread and crossover_high_spread (model bench, every corner), the vco bench's
       gain_ratio_min/max and kvco_temperature_ratio_min/max, and the slow, cold crossing, open as
       oscillator_gain_knee, oscillator_gain_temperature and crossing_ss_cold in signoff/pending.
   * - 52
     - The jitter bench's check of the ring's gains to vbp and vbn compared held-bias transient gains with a
       transient Kvco, so it could not test the impulse sensitivity's scale.
     - minor
     - The bench takes the gains from the sensitivity itself: the held ring driven through the clean cycle,
       with each bias net 10 mV higher, gives the current into each node at every step, weighted by Gamma. The
       same check found each kick's phase taken at its start rather than at its charge's centre.
     - isf_gain_vbp_ratio, isf_gain_vbn_ratio and isf_kvco_ratio of the jitter bench (tt).
   * - 53
     - The kit's BSIM-CMG card is one card at l = 21 nm, and the netlists use lengths up to 1000 nm (11
       devices in the pump), whose output resistance, headroom and offsets are extrapolations.
     - minor
     - spice/README.md and the datasheet state it and list every length with the stack of 20 nm gates that a
       layout would draw for it.
     - spice/README.md (Model card and device lengths) and the datasheet.
   * - 54
     - Band units of ideal capacitors carrying half of code 8's charge would make it at least 11 % fast at ff
       (cscale 0.8) on top of the transistors' 12 %, past the 22 % that the span absorbs.
     - serious
     - Units and fixed load stay device capacitance of the kind the node carries. Every try of the units
       used varactors, and a unit of junction capacitance behind a transmission gate stalled the ring and was
       dropped (note ring_stage-unit_pushing).
     - coverage and search_margin (vco bench, every corner).
   * - 55
     - At 0.665 V a band picked 4.5 % from mid-window plus a 3 % drift needs 7.5 % of travel against 7.3 % to
       60 mV inside VH, less where the local gain falls towards VH.
     - moderate
     - The drift target is a reach at the local gain, in practice 2.5 %. The drift is 2.12, 5.11 and 4.38 % at
       tt, ss and ff, and the matched reference's even rise over the corners (1.15 to 1.17) is the fix that
       the tries point to (oscillator_drift-try1 to try3).
     - search_margin (vco bench, every corner, and at the crossings), open as oscillator_drift in
       signoff/pending.
   * - 56
     - The documents gave the vco bench's search margins, whose ring deck lacks the duty adjuster on n2, as the
       core's.
     - minor
     - Each figure says so. With the adjuster, ff gives 61.4 mV.
     - search_margin, open as vco_deck_adjuster in signoff/pending.
