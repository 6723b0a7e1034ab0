ninebandclock datasheet
=======================

ninebandclock makes a 5.0 to 7.5 GHz forwarded clock from a 250 MHz reference, with N even from 20 to 30, on
the ASAP7 kit at 0.7 V +-5 % and 0 to 105 C. It calibrates its band and loop gain at every start and then holds
one band over temperature while a monitor watches its frequency.

Every figure here is from the schematic: the transistor netlists of spice/ with an estimated 0.15 fF of wire on
every net, ideal resistors and capacitors, and no layout. Unless a figure says otherwise, it comes from one
``signoff run`` of the configuration in a clean clone through .ci/run (the CI run named at the end of this
page), and each names its bench and corner. Model figures come from the phase-domain model fitted to the
transistor benches at the same corner. The jitter figure is an estimate. Rows that are still open are listed in
signoff/pending, which CI prints.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Coverage margin, worst Vctrl distance inside the window
     - at least 60 mV
     - 84.4 mV
     - 66.6 mV
     - 90.7 mV
     - vco
   * - Search margin, band searched at one temperature end held at the other (project row)
     - at least 60 mV
     - 86.1 mV
     - 73.6 mV
     - 92.5 mV
     - vco
   * - Ring start from off, to a period within 2 % (project row)
     - at most 2304 ns
     - 3.6 ns
     - 4.6 ns
     - 2.6 ns
     - vco
   * - Loop crossover, lowest
     - at least 3 MHz
     - 3.90 MHz
     - 3.67 MHz
     - 4.56 MHz
     - model
   * - Loop crossover, highest
     - at most 15 MHz
     - 12.67 MHz
     - 11.55 MHz
     - 13.56 MHz
     - model
   * - Phase margin, lowest
     - at least 45 deg
     - 51.7 deg
     - 48.0 deg
     - 54.8 deg
     - model
   * - Phase error over a 1 ms ramp of 0 to 105 C, either way
     - at most 50 ps
     - 0.10 ps
     - 0.24 ps
     - 0.07 ps
     - model
   * - Cycle slips over the ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Lock time after a 1 % reference step (stretch)
     - at most 1.5 us
     - 0.37 us
     - 0.55 us
     - 0.21 us
     - model
   * - N whose search, trim or range check fails (project row)
     - 0
     - 0
     - 1 (N = 30)
     - 0
     - model
   * - Detector and pump gain at 2 to 5 ps against 20 ps (project row)
     - within 20 %
     - 17.9 %
     - 13.8 %
     - 23.3 % (missed)
     - model
   * - Random jitter, 10 kHz to 125 MHz at 6.0 GHz (estimate)
     - at most 5 ps
     - 4.66 ps
     -
     -
     - jitter
   * - Detector error wander over the last 20 of 100 cycles, peak to peak
     - at most 3 ps
     - 1.14 ps
     -
     -
     - loop_tt
   * - Mean detector error over the last 20 cycles
     - at most 20 ps
     - 1.74 ps
     -
     -
     - loop_tt
   * - Cycle slips after the 400 ps step
     - 0
     - 0
     -
     -
     - loop_tt
   * - Model against transistor loop, largest trajectory difference
     - at most 20 %
     - 2.05 %
     -
     -
     - loop_tt
   * - Wander after the step, fitted oscillator and dividers
     - at most 3 ps
     - 1.59 ps
     - 2.10 ps
     - 0.21 ps
     - lock_fit
   * - Mean error after the step, fitted oscillator and dividers
     - at most 20 ps
     - 0.61 ps
     - 2.28 ps
     - 0.22 ps
     - lock_fit
   * - Model against that loop
     - at most 20 %
     - 1.77 %
     - 2.93 %
     - 1.68 %
     - lock_fit
   * - Divided edges in ten cycles from lock, less ten
     - 0
     - 0
     - 0
     - 0
     - loop_short
   * - Corrections of the right sign after a 100 ps lead and lag
     - 2
     - 2
     - 2
     - 2
     - loop_short
   * - Reference spur at 6.0 GHz
     - at most -35 dBc
     - -62.9 dBc
     - -64.3 dBc
     - -62.2 dBc
     - loop_short
   * - Supply power at 7.5 GHz, 20 fF load, logic not counted
     - at most 14 mW
     - 0.99 mW
     -
     -
     - power
   * - Logic bench: failed cases, cases run
     - 0, at least 6
     - 1, 27
     -
     -
     - logic
   * - Monitor: offsets missed, false flags
     - 0, 0
     - 0, 0
     -
     -
     - logic
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - reset

The rows at tt alone are those the specification judges there. The model's known answer (the filter's peak
phase margin of 65.38 deg against the closed form's 65.38 deg) holds. The buffer's duty cycle and the logic's
flow are not built yet. The failed logic case, the missed detector row and the ss calibration failure are
described below and in signoff/pending.

Doubled wire loads (stretch rows)
---------------------------------

Every wire load doubled to 0.3 fF, from the same CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Coverage margin
     - 84.2 mV
     - 65.8 mV
     - 90.8 mV
   * - Search margin
     - 91.2 mV
     - 85.2 mV
     - 94.8 mV
   * - Crossover, lowest and highest
     - 3.89 to 12.48 MHz
     - 3.66 to 11.20 MHz
     - 4.47 to 13.25 MHz
   * - Phase margin, lowest
     - 52.1 deg
     - 48.8 deg
     - 54.6 deg
   * - Ramp phase error, slips
     - 0.09 ps, 0
     - 0.23 ps, 0
     - 0.08 ps, 0
   * - lock_fit wander, mean error
     - 1.65 ps, 0.54 ps
     - 2.18 ps, 2.28 ps
     - 0.19 ps, 0.36 ps
   * - lock_fit agreement with the model
     - 1.73 %
     - 2.88 %
     - 1.73 %
   * - loop_short count, signs
     - 0, 2
     - 0, 2
     - 0, 2
   * - Reference spur
     - -63.4 dBc
     - -66.0 dBc
     - -61.7 dBc
   * - Jitter estimate
     - 4.66 ps
     -
     -
   * - Power at 7.5 GHz
     - 1.01 mW
     -
     -

Every stretch row is met. The search replica, a project row, fails N = 30 at ss with doubled wire loads as it
does with the normal ones.

Tuning
------

The ring has three current-starved stages with nine bands, set by graded switched varactor units, code 0
fastest. Vctrl tunes each band across the window from 0.3 to 0.7 of vdd, which the comparators watch, and a
frequency counts as covered where one code holds it with Vctrl at least 60 mV inside the window at both 0 and
105 C. The band-centre current comes from an lvt diode that rises with temperature to hold the bands, and Vctrl
adds current through an nmos and takes it away through a pmos, which keeps the gain close to flat across the
window.

.. image:: plots/tuning_curves.png

The tuning curves are from a vco run made by hand at tt on this circuit (``make vco``), and the table from the CI
run.

.. list-table::
   :header-rows: 1

   * - Corner (vco bench)
     - Code 0 / code 8 at mid-window, 0 C
     - Two-point Kvco, 0 C
     - Two-point Kvco, 105 C
     - Drift over 0 to 105 C
     - Local over two-point gain
   * - tt
     - 10.07 / 4.61 GHz
     - 0.72 to 1.35 f/V
     - 0.54 to 0.94 f/V
     - 2.2 %
     - 0.64 to 1.18
   * - ss
     - 7.68 / 3.75 GHz
     - 0.64 to 1.44 f/V
     - 0.53 to 0.98 f/V
     - 5.5 %
     - 0.37 to 1.42
   * - ff
     - 12.60 / 5.31 GHz
     - 0.75 to 1.32 f/V
     - 0.54 to 0.91 f/V
     - 4.4 %
     - 0.74 to 1.14

The gain is given as the frequency's relative change a volt (f/V). Three figures of the oscillator are still
outside the plan, though the rows that depend on them hold: the drift at ss and ff (plan 3 %), the gain at the
bottom of the window at ss (plan 0.75 to 1.25), and the gain at 105 C, 0.68 to 0.83 of its 0 C value (plan
+-10 %). The bands also spread -21 % and +20 % over the corners at mid-window, against 12 %. The design notes in
doc/notes hold the tries made on each.

Calibration
-----------

The control logic calibrates the loop at every start, on the reference clock, by counting the divided clock.
The band search holds Vctrl at mid-window and walks from code 4 towards the band whose count over 256
reference cycles is nearest 256, and fails if the best count is more than search_limit (31, 12 %) away. The
gain trim then holds Vctrl at the two outer ladder taps, counts 512 cycles at each, and sets the pump code to
the integer nearest trim_target / Δcount, where Δcount is the difference of the two counts. Since Δcount is
proportional to Kvco/N, Icp·Kvco/N and with it the loop bandwidth come out about the same on every band, N and
corner, within the pump's code steps. A range check after the trim asks that 512 lies at least 0.21·Δcount
inside both counts, which keeps the lock point 60 mV inside the window, and reports search_failed otherwise. A
failure parks the loop with the pump off and sets alarm. The sequence takes at most 3,927 reference cycles
(15.7 us) from enable to the closed loop.

trim_target resets to 1200. That value centres the crossover over the corners once the detector's measured gain
near zero error is counted. The benches use the same constant and the same rules, through the model's replica
of the logic, so the band and code of every transistor run are those the logic would pick.

At ss one N does not calibrate. At N = 30 and 105 C the fastest band's Δcount of 75 asks for pump code 16, and
at 0 C band 0 holds 7.5 GHz only 48 mV above VL, short of the range check. The logic bench also has one failed
case. With every band 20 % fast (about the ff spread) the search at N = 20 ends on code 8, whose lock point would
sit about 45 mV above VL, and the range check reports search_failed. Both wait for a band-centre current that
follows the process less.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - control
     - 0 enable, 1 start (self-clearing), 2 recalibrate_on_drift, 3 manual
     - 0
   * - 1
     - divide
     - M = N/2, 10 to 15
     - 12
   * - 2
     - band
     - 0 to 8, written by the search or in manual mode
     - 4
   * - 3
     - pump
     - 1 to 15, written by the trim or in manual mode
     - 8
   * - 4
     - trim_target
     - 16 bits
     - 1200
   * - 5
     - search_limit
     - 16 bits
     - 31
   * - 6
     - status
     - 0 busy, 1 locked, 2 lock_lost, 3 lock_failed, 4 drift_warning, 5 monitor_flag, 6 search_failed,
       7 trim_failed
     - 0
   * - 7
     - measure
     - 15:10 last monitor difference (signed), 9:0 last Δcount
     - 0

A write of M outside 10 to 15, a band above 8 or a pump code of 0 is refused and keeps the old value. Status
bits 2 to 7 are sticky, cleared by writing a one, and alarm is their OR. The monitor compares every window of
512 reference cycles with 512 divided edges, from one window after the loop closes, and flags a difference of
2 or more. Lock needs two clean windows in a row and drops when the running sum of differences reaches ±2, so a
loop that slips one cycle every few windows is caught. Four comparator samples in a row outside the window set
drift_warning, and with recalibrate_on_drift set the logic runs both calibrations again.

Loop
----

The pump's unit current is a ladder voltage across a resistor of the filter's kind, so Icp·R holds over the
resistor spread. The detector is a NAND-latch phase-frequency detector whose up and dn overlap for 25.5 to 28.5
ps at tt, 33.9 to 37.5 ps at ss and 20.5 to 22.6 ps at ff (benches/dev/pfd_offsets.sp, run by hand). It has no
dead zone. Its gain within 5 ps of zero error is 1.16, 1.13 and 1.20 times its gain at 20 ps at tt, ss and ff
(model bench), and the model's crossover and margin rows and the jitter estimate count that gain.

.. image:: plots/lock_transient.png

The lock transient is loop_tt's run in the CI run.

loop_tt runs the whole transistor loop at tt and 6.0 GHz (N = 24). The calibration picks band 5 and pump code 7
from a count difference of 164, and the loop locks at Vctrl = 326.3 mV. It starts from a snapshot of every node
in lock with the reference moved 400 ps ahead (399.6 ps measured at the first edge). The error crosses zero
after about 48 ns, undershoots to -37 ps at 81 ns and stays within 1.5 ps of its final value from cycle 78. Over
the last 20 of 100 cycles it is 1.14 ps peak to peak with a mean of 1.74 ps, with no slip. The mean is the
static offset of the detector and pump, whose charge at zero error is slightly negative. The model, started from
the measured initial phase and frequency errors (-8.2 MHz), follows the transistor run within 2.05 % of the step.

loop_short starts every corner's loop from lock and checks ten cycles after a 100 ps lead and a 100 ps lag: no
divided edge is gained or lost, and the first correction has the right sign both ways (+1.96 and -1.88 mV at tt).
Its spur run at 200 steps a cycle gives the reference spur. lock_fit replaces the ring and dividers by their
fitted phase-domain model around the transistor detector, pump and filter, which makes the 400 ps step cheap
enough to run at every corner.

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the random jitter is an estimate. The ring's impulse sensitivity
comes from 48 small charge kicks in one transient, the device noise from .noise at 24 points of the cycle with
BSIM-CMG's default noise parameters (the kit's model cards carry none), and the bias, pump, filter resistor and
a stated 150 fs of divider and detector edge jitter are further sources. The model's closed loop shapes each.
Reference noise is excluded.

.. image:: plots/phase_noise.png

The phase-noise plot is the jitter bench's run in the CI run.

At tt the calibration picks band 5 and pump code 7 at N = 24 (6.0 GHz, Kvco 7.40 GHz/V, Icp 15.4 uA), and with
the detector's gain near zero the loop crosses over at 8.1 MHz with 59 deg of phase margin.

.. list-table::
   :header-rows: 1

   * - Source, 10 kHz to 125 MHz (jitter bench, tt)
     - rms jitter
     - Plan's share
   * - Ring
     - 3.28 ps
     - 2.5 ps with its bias
   * - Ring bias (vco_bias)
     - 3.08 ps
     -
   * - Pump
     - 0.46 ps
     - 2.0 ps with the detector
   * - Filter resistor
     - 1.14 ps
     - 1.0 ps
   * - Dividers and detector (stated 150 fs an edge)
     - 0.06 ps
     - 0.7 ps
   * - Total
     - 4.66 ps
     - 5 ps

The free-running ring gives L(1 MHz) = -75.6 dBc/Hz, and the locked output -94.7 dBc/Hz at 1 MHz. With every wire
load doubled the estimate is 4.66 ps. The row is met, but the ring and its bias together take more than their
share of the plan.

Bench run times
---------------

Each bench prints its own CPU time. The figures below are from the CI run, with eight runs sharing the eight
cores, which makes each run slower than on an idle machine. A time point of the whole core costs about 30 ms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes a run
     - Plan's budget
     - Time-out (minutes)
   * - vco
     - 6
     - 7.5 to 8.5 (2x: 7.0 to 7.8)
     - 10
     - 30
   * - loop_tt
     - 1
     - 50.9
     - 70
     - 85
   * - loop_short
     - 6
     - 13.3 to 14.1 (2x: 17.3 to 19.2)
     - 22
     - 40
   * - power
     - 2
     - 5.3 (2x: 7.8)
     - 12
     - 25
   * - model
     - 6
     - 10.1 to 13.1 (2x: 11.4 to 16.6)
     - 15
     - 40
   * - model_kat
     - 1
     - 0.02
     - seconds
     - 5
   * - jitter
     - 2
     - 8.3 (2x: 9.3)
     - 10
     - 20
   * - lock_fit
     - 6
     - 4.7 to 5.5 (2x: 6.9 to 8.1)
     - 8
     - 20
   * - logic
     - 1
     - 8.5
     - 10
     - 20
   * - reset
     - 1
     - 0.02
     - seconds
     - 5

The doubled-wire runs of loop_short, lock_fit, model and power took 25 to 60 % more CPU time than their first
runs, and those of vco slightly less. They took the same time points (30,534 against 30,690 for lock_fit at tt,
11,801 in both for loop_short's lead run at tt), so the extra time is a slower time point on the loaded machine,
not more work. The
model's ff run with doubled wire (16.6) and lock_fit's tt run with doubled wire (8.1) read over the plan's
budgets, while every first run is inside them. signoff started loop_tt about 11 minutes after the first runs and
ran the fault reruns after it, so loop_tt sets the wall time.

The CI run behind this page is .ci/run in a clean clone of commit 6fbad25, with an empty HOME: the venv, 263
pytest tests and ``signoff run`` with every bench above and the three planted faults. It took 87 minutes of wall
time on 8 cores against the 95 allowed. loop_tt's run of 100 reference cycles took 51 CPU-minutes and, with the
11 minutes before it started, set most of that. The fault reruns took 25 minutes after it, of which the pump
fault's model runs at tt and ss and then at ff took most. The commits after 6fbad25 change only documents,
plots and the wording of signoff/pending.
