Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of failure: ordinary operation,
limits and mode changes, and the budgets. They worked concrete cases through it and reported only faults they
could show. A second reading of the plan added the start-up case at the end of the table. Every case was fixed
in the plan before design work began. The last column says what covers each case in this project today, and
where that is a part still to be built, it says so.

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
     - Comes with the logic and the model: the model bench's search replica at every corner, and the logic
       bench at N = 20 and N = 30 on the model shifted to the ends of the corner spread, with the
       out-of-range reference that must fail. Listed in signoff/pending.
   * - 2
     - The band plan had no room for the off-state capacitance of the switched units, and a band-centre
       current set by an ideal resistor moves the bands by -17 % and +25 %, beyond what eight equal units
       can reach.
     - serious
     - Graded units with equal 9 % steps and a span of 2.0 that counts the off-state residual, a band-centre
       reference of transistors only, a corner spread of at most 12 %, div2 up to 11 GHz and the counter up
       to 5.5 GHz.
     - The vco bench and its coverage row at every corner (81.0, 74.5 and 64.3 mV at tt, ss and ff). The
       top-frequency runs of div2 and the counter are development decks (benches/dev); the crossings have
       not been run yet. The corner spread of the bands is wider than planned, see the datasheet.
   * - 3
     - With band 0 forced at N = 20 the ring runs 7 % fast at Vctrl = 0, Acquire never sees two clean
       windows and waits for ever, and the monitor, then running only in lock, never flags the offset.
     - serious
     - The monitor runs whenever the loop is closed, after one blanking window. Acquire gives up after 8
       windows with lock_failed and alarm. Band above 8 and pump code 0 are refused like an illegal M.
     - Comes with the logic: logic bench cases for manual band 0 at N = 20 and for refused writes. Listed
       in signoff/pending.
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
     - The step is 400 ps in loop_tt. The rest comes with the model (agreement rows, listed in
       signoff/pending).
   * - 6
     - loop_tt at 1 ps steps needs 16 to 33 minutes, and the CI estimate left out the doubled-wire rows and
       the fault runs.
     - serious
     - loop_tt at 50 steps a VCO cycle and 100 reference cycles, loop_short with lead and lag at 50 steps and
       one spur run at 200, and planted faults aimed at short benches. loop_tt measured 72 CPU-minutes, so
       its limit is 90 minutes, and a whole .ci/run took 91 minutes on 8 cores, faults included.
     - The measured CPU time of every bench is in the datasheet.
   * - 7
     - The crossover budget multiplied to 1.72 and 0.53, not 1.75 either way, the zero moves by +56 % and
       -31 %, and the sampled detector costs up to 7.7 degrees at 10.6 MHz.
     - minor
     - Budget redone without the factors that cancel: crossover 3.9 to 10.6 MHz and a phase margin of at
       least 54.8 degrees, about 50 degrees with the sampling delay, which the model carries.
     - Comes with the model: crossover and phase margin rows and a test of the sampling delay against a
       known discrete-time loop. Listed in signoff/pending.
   * - 8
     - A loop pinned at a rail with a 0.15 % offset reads 0 or +1 count a window and stays locked while it
       slips a cycle every 2.7 us.
     - minor
     - The lock detector keeps the running sum of window differences and drops lock at plus or minus 2.
     - Comes with the logic: a logic bench case with a 0.15 % offset. Listed in signoff/pending.
   * - 9
     - With 10 mV sigma on each device a single comparator pair has a 42 mV offset at 3 sigma, against
       15 mV budgeted. At 0.665 V that trips the drift warning during a normal temperature ramp.
     - minor
     - The input pair is made of 8 or more repeated instances a side.
     - spice/comparator.sp is built so. The offset spread over 30 seeds comes with the buffer bench, and the
       ramp case with the logic bench. Listed in signoff/pending.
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
