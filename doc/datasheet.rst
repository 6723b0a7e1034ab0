ninebandclock datasheet
=======================

ninebandclock is an integer-N charge-pump PLL IP on the ASAP7 kit. It makes the 5.0 to 7.5 GHz forwarded clock
of a die-to-die link from a 250 MHz reference, with N even from 20 to 30, at 0.7 V +-5 % and 0 to 105 C. It
picks its band and trims its loop gain at every start, then holds one band over temperature while a monitor
watches its frequency. The analog core is transistors (spice/), the control logic is SystemVerilog (rtl/).

Every analog figure here is from the schematic: the transistor netlists of spice/ with an estimated 0.15 fF of
wire on every net, ideal resistors and capacitors, and no layout, since nothing analog is drawn on ASAP7. The
control logic's timing, area and power come from its routed layout through the kit's stock OpenROAD flow.
Unless a figure says otherwise, it comes from one ``signoff run`` of the configuration in a clean clone through
.ci/run (the CI run named at the end of this page), and each names its bench and corner. Model figures come
from the phase-domain model fitted to the transistor benches at the same corner. The jitter figure is an
estimate. Rows that are still open are listed in signoff/pending, which CI prints.

Block diagram
-------------

::

   ref 250 MHz --> pfd --up/dn--> charge_pump --> vctrl --+-- loop_filter (R, C1, C2 = C1/20)
                    ^            (dac[3:0], cp_en)        +-- vco_bias --> ring (3 stages, band[7:0]) --+--> dcc_adjust --> clock_buffer --> fclk
                    |                                     +-- vctrl_hold <-- ladder taps (hold_*)       |    (dcc[6:0])                  |
                    |                                     +-- comparator x2 --> above_high, below_low   |   duty_detector <--------------+
                    |                                                          (comparator_en)         |   (chop) --> duty_high
                    +------- div_counter /M (M = N/2) <---- div2 (TSPC) <-------------------------------+
                    |
   ninebandclock_logic (reference clock): register port, band search, gain trim, range check,
   monitor, lock detector, drift watch, duty search, reference watchdog; drives band, dac, m,
   cp_en, bias_en, hold_*, chop, comparator_en and dcc[6:0]; reads div, the two comparators and
   duty_high

The duty adjuster (dcc_adjust) sits between ring node n2 and clock_buffer. It is a slicer: one inverter whose
gate sums n2 through 16 kOhm with a binary resistor DAC driven by the code buffers (40.3 kOhm in all), so the code
moves the level on n2's edge at which the slicer switches. n2's edge takes a fixed share of the period, and the
weights are ratios of resistors that scale together, so each step is about 0.24 % of the period at every corner.
The code is seven bits, 64 is the centre, and a higher code gives a higher duty. A 360 kOhm resistor to vss
centres the untrimmed duty, and at code 64 the untrimmed duty rows hold (see Forwarded clock and matching). Two
strength adjusters were tried first and dropped, because their range followed the corner by 1.9 and 2.2 between
ss and ff, against the 1.8 that a range of 28 ps and a step of 0.8 ps allow (note
dcc_adjust-threshold_slicer). The dcc bench gives the range and step at every corner (see Duty-cycle
correction).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference; clocks the logic and the comparators (falling edge)
   * - rst_n
     - in
     - asynchronous reset, low active, released in step with ref
   * - reg_addr[3:0], reg_wdata[15:0], reg_write
     - in
     - register port, synchronous to ref
   * - reg_rdata[15:0]
     - out
     - register port read data, combinational from reg_addr
   * - fclk
     - out
     - forwarded clock, 5.0 to 7.5 GHz, into 20 fF
   * - locked
     - out
     - two clean monitor windows in a row and the duty search ended, dropped when the running sum of
       differences reaches 2 or the reference stops; from a flip-flop
   * - alarm
     - out
     - OR of the sticky status bits 2 to 9
   * - vdd, vss
     - supply
     - 0.7 V +-5 %

Inside the IP the logic drives the analog core's band[7:0] (thermometer, code 0 fastest), dac[3:0], m[3:0],
cp_en, bias_en, hold_low, hold_mid, hold_high (one or none), chop, comparator_en and dcc[6:0], and reads div,
above_high, below_low and duty_high. Every one of these outputs, and locked, comes straight from a flip-flop,
so a change of state cannot glitch a hold switch, cp_en or bias_en. A test on the synthesised netlist checks
this for every output bit.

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
     - 1170
   * - 5
     - search_limit
     - 16 bits
     - 31
   * - 6
     - status
     - 0 busy, 1 locked, 2 lock_lost, 3 lock_failed, 4 drift_warning, 5 monitor_flag, 6 search_failed,
       7 trim_failed, 8 ref_lost, 9 duty_failed
     - 0
   * - 7
     - measure
     - 15:10 last monitor difference (signed), 9:0 last Δcount
     - 0
   * - 8
     - duty
     - 0 enable, 1 track, 14:8 duty code; reads the code in use, and a write sets the code used in manual mode
     - enable, code 64
   * - 9
     - in_use
     - 3:0 M, 7:4 band, 11:8 pump code, as they drive the core (read only)
     - --

A write of M outside 10 to 15, a band above 8, a pump code of 0 or a duty code above 127 is refused and keeps
the old value, and addresses 10 to 15 read 0. The divide, band and pump registers hold what was written, which
takes effect at the next start, while in_use shows what the core runs with. Status bits 2 to 9 are sticky,
cleared by writing a one, and alarm is their OR. The monitor compares every window of
512 reference cycles with 512 divided edges, from one window after the loop closes, and flags a difference of
2 or more. Lock needs two clean windows in a row and drops when the running sum of differences reaches ±2, so a
loop that slips one cycle every few windows is caught. Four comparator samples in a row outside the window set
drift_warning, and with recalibrate_on_drift set the logic runs both calibrations again. In manual mode no
calibration runs, so a drift warning only flags there.

Once the loop is locked in frequency the sequencer's duty step runs the duty search: a binary search over
seven bits from code 64 with chop low, each bit decided after 128 reference cycles, then the same with chop
high, and the logic applies the rounded mean of the two codes, which takes out the detector's offset. The
search takes 1792 cycles (7.17 us), and locked rises only when it has ended. A search starts only from that
step, so enabling the duty loop while locked waits for the next start. If the loop opens during a search (lock
lost, ref_lost), the search stops and the code on dcc stays until the next start. A search that ends at code 0
or 127 applies code 64 to fclk and to both chopped codes and sets duty_failed and alarm. locked still rises,
since the clock is on frequency, but its duty is not corrected. With track set, the logic then keeps one code
for each chop phase and steps both by one code, at most once every 4096 cycles, when the two chopped decisions
agree. It holds them when they disagree, because stepping each phase towards its own decision at the shared
code walks the two codes apart. Tracking is held while duty_failed stands and after a failed search.

A reference that stops would freeze the logic with the pump on. A watchdog clocked by div sees a flip-flop that
toggles on every falling reference edge, through two synchronising flip-flops, and after 64 divided edges
without a change it clears cp_en and locked at once and sets ref_lost, which holds until the next start.

Results
-------

Each row of the specification and of the project, with its worst figure over the corners at which it is
judged, the margin to its limit (negative where missed), the corner that gave the worst figure, the bench that
made it and whether it is the model, the schematic, an estimate or the logic's layout. The flow rows are
judged once and listed at tt, and their bench times the routed logic at the kit's slow and fast Liberty
corners. Doubled-wire
stretch rows are in their own table below.

.. begin results table

.. Generated by benches/datasheet_tables.py from the values of the CI run at 7b83b84.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Corner
     - Run
     - Source
     - State
   * - coverage
     - >= 60 mV
     - 72.99 mV
     - +12.99
     - ff
     - vco
     - schematic
     - met
   * - crossover_low
     - >= 3 MHz
     - 3.353 MHz
     - +0.3529
     - ss
     - model
     - model
     - met
   * - crossover_high
     - <= 15 MHz
     - 12.35 MHz
     - +2.645
     - ff
     - model
     - model
     - met
   * - phase_margin
     - >= 45 deg
     - 49.61 deg
     - +4.613
     - ss
     - model
     - model
     - met
   * - model_known_answer
     - 64.9 to 65.9 deg
     - 65.38 deg
     - +0.48
     - tt
     - model_kat
     - model
     - met
   * - ramp_phase_error
     - <= 50 ps
     - 0.2094 ps
     - +49.79
     - ss
     - model
     - model
     - met
   * - ramp_slips
     - <= 0
     - 0
     - +0
     - tt
     - model
     - model
     - met
   * - jitter
     - <= 5 ps
     - 3.438 ps
     - +1.562
     - tt
     - jitter
     - estimate
     - met
   * - reference_spur
     - <= -35 dBc
     - -57.48 dBc
     - +22.48
     - ff
     - loop_short
     - schematic
     - met
   * - duty_low
     - >= 47 %
     - 48.72 %
     - +1.722
     - ss
     - buffer
     - schematic
     - met
   * - duty_high
     - <= 53 %
     - 52.38 %
     - +0.6242
     - ff
     - buffer
     - schematic
     - met
   * - power
     - <= 14 mW
     - 1.494 mW
     - +12.51
     - tt
     - power
     - schematic
     - met
   * - lock_typical_wander
     - <= 3 ps
     - 1.171 ps
     - +1.829
     - tt
     - loop_tt
     - schematic
     - met
   * - lock_typical_error
     - <= 20 ps
     - 1.732 ps
     - +18.27
     - tt
     - loop_tt
     - schematic
     - met
   * - lock_typical_slips
     - <= 0
     - 0
     - +0
     - tt
     - loop_tt
     - schematic
     - met
   * - agreement_typical
     - <= 20 %
     - 1.871 %
     - +18.13
     - tt
     - loop_tt
     - schematic
     - met
   * - lock_corner_wander
     - <= 3 ps
     - 2.572 ps
     - +0.4278
     - ss
     - lock_fit
     - schematic, ring fitted
     - met
   * - lock_corner_error
     - <= 20 ps
     - 5.91 ps
     - +14.09
     - ss
     - lock_fit
     - schematic, ring fitted
     - met
   * - agreement_corner
     - <= 20 %
     - 5.484 %
     - +14.52
     - ff
     - lock_fit
     - schematic, ring fitted
     - met
   * - lock_corner_count
     - <= 0
     - 0
     - +0
     - tt
     - loop_short
     - schematic
     - met
   * - lock_corner_sign
     - >= 2
     - 2
     - +0
     - tt
     - loop_short
     - schematic
     - met
   * - monitor_detect
     - <= 0
     - 0
     - +0
     - tt
     - logic
     - RTL on the model
     - met
   * - monitor_quiet
     - <= 0
     - 0
     - +0
     - tt
     - logic
     - RTL on the model
     - met
   * - logic_bench
     - <= 0
     - 0
     - +0
     - tt
     - logic
     - RTL on the model
     - met
   * - logic_cases
     - >= 6
     - 57
     - +51
     - tt
     - logic
     - RTL on the model
     - met
   * - reset_known
     - <= 0
     - 0
     - +0
     - tt
     - reset
     - RTL
     - met
   * - flow_setup
     - >= 0 ns
     - 0.1993 ns
     - +0.1993
     - tt
     - flow
     - layout of the logic
     - met
   * - flow_hold
     - >= 0 ns
     - 0.01284 ns
     - +0.01284
     - tt
     - flow
     - layout of the logic
     - met
   * - flow_route
     - <= 0
     - 0
     - +0
     - tt
     - flow
     - layout of the logic
     - met
   * - supply_pushing
     - <= 1
     - 4.255
     - -3.255
     - ss
     - vco
     - schematic
     - missed, pending
   * - pump_spread
     - <= 10 %
     - 8.5 %
     - +1.5
     - ff
     - buffer
     - schematic
     - met
   * - pump_updown
     - <= 10 %
     - 9.464 %
     - +0.5364
     - ff
     - buffer
     - schematic
     - met
   * - static_phase_offset
     - <= 10 ps
     - 7.058 ps
     - +2.942
     - ss
     - buffer
     - schematic
     - met
   * - crossover_low_spread
     - >= 3 MHz
     - 3.05 MHz
     - +0.04993
     - ss
     - model
     - model
     - met
   * - crossover_high_spread
     - <= 15 MHz
     - 13.47 MHz
     - +1.526
     - ff
     - model
     - model
     - met
   * - phase_margin_spread
     - >= 45 deg
     - 47.53 deg
     - +2.527
     - ss
     - model
     - model
     - met
   * - agreement_gain
     - 0.9 to 1.1
     - 1.006
     - +0.09398
     - tt
     - loop_tt
     - schematic
     - met
   * - dcc_duty_low
     - >= 49 %
     - 49.73 %
     - +0.7319
     - ff
     - dcc
     - schematic
     - met
   * - dcc_duty_high
     - <= 51 %
     - 50.11 %
     - +0.8947
     - tt
     - dcc
     - schematic
     - met
   * - dcc_settle
     - <= 8 us
     - 7.172 us
     - +0.828
     - tt
     - logic
     - RTL on the model
     - met
   * - standby_power
     - <= 30 uW
     - --
     - --
     - --
     - standby
     - --
     - not built
   * - relock_time
     - <= 8 us
     - --
     - --
     - --
     - logic
     - RTL on the model
     - not built
   * - lock_time
     - <= 1.5 us
     - 0.5576 us
     - +0.9424
     - ss
     - model
     - model
     - met (stretch)
   * - bias_start (project row)
     - <= 2304 ns
     - 25.84 ns
     - +2278
     - ss
     - vco
     - schematic
     - met
   * - search_margin (project row)
     - >= 60 mV
     - 76.6 mV
     - +16.6
     - ff
     - vco
     - schematic
     - met, measured without the duty adjuster that pll_core puts on ring node n2. With it, the vco bench at ff and 0.15 fF gave 61.4 mV (by hand, vco_deck_adjuster in signoff/pending), and no other corner or wire load was run with it
   * - reference_spread (project row)
     - <= 3 %
     - 2.794 %
     - +0.2057
     - ss
     - vco
     - schematic
     - met
   * - search_replica (project row)
     - <= 0
     - 0
     - +0
     - tt
     - model
     - model
     - met
   * - detector_gain (project row)
     - <= 20 %
     - 8.745 %
     - +11.26
     - ss
     - model
     - model
     - met
   * - comparator_offset (project row)
     - <= 15 mV
     - 9.934 mV
     - +5.066
     - ff
     - buffer
     - schematic
     - met
   * - reset_pulse_low (project row)
     - >= 20 ps
     - 21.84 ps
     - +1.836
     - ff
     - buffer
     - schematic
     - met
   * - reset_pulse_high (project row)
     - <= 40 ps
     - 37.75 ps
     - +2.248
     - ss
     - buffer
     - schematic
     - met

.. end results table

One row of the specification is missed at every corner: supply_pushing, the ring's frequency change with vdd
at fixed Vctrl and code, at 2.9 to 4.3 times its Kvco against 1.0 (see Supply pushing). It stands in
signoff/pending after nine recorded tries, with the reason. The corrector's rows dcc_duty_low and dcc_duty_high
hold at every corner with the seven-bit adjuster (see Duty-cycle correction), and dcc_settle is met on the logic
bench. Standby is not built yet, so its rows (standby_power, relock_time) are listed in signoff/pending as not built. Every other row of the specification and of the project
holds at every corner at which it is judged.

Tuning
------

The ring has three current-starved stages with nine bands, set by graded switched varactor units, code 0 fastest.
Vctrl tunes each band across the window from 0.3 to 0.7 of vdd, which the comparators watch, and a frequency counts
as covered where one code holds it with Vctrl at least 60 mV inside the window at both 0 and 105 C. The band-centre
current comes from an lvt diode that rises with temperature to hold the bands, and Vctrl adds current through an
nmos and takes it away through a pmos, which keeps the gain close to flat across the window. Every stage also
carries an always-on varactor pair on its output. That fixed share of the node's capacitance keeps band 0
current-controlled at ss near VL, where the fastest band would otherwise run close to the inverters' own speed and
lose its gain. Ring and bias are drawn 1.5 times wider than the second cut for noise (see Jitter estimate). The
diode's gate reaches the band-centre mirror through a low-pass at 16 kHz, which a transmission gate bypasses for 28
to 65 ns after bias_en rises, so the ring at code 8 starts from every node discharged within 15.3, 25.8 and 9.3 ns
at tt, ss and ff.

.. image:: plots/tuning_curves.png

The tuning curves and the table are from the vco bench's runs in the CI run.

.. list-table::
   :header-rows: 1

   * - Corner (vco bench)
     - Code 0 / code 8 at mid-window, 0 C
     - Two-point Kvco, 0 C
     - Two-point Kvco, 105 C
     - Drift over 0 to 105 C
     - Local over two-point gain
   * - tt
     - 9.72 / 4.47 GHz
     - 0.79 to 1.33 f/V
     - 0.57 to 0.91 f/V
     - 2.1 %
     - 0.67 to 1.16
   * - ss
     - 7.43 / 3.65 GHz
     - 0.78 to 1.43 f/V
     - 0.58 to 0.96 f/V
     - 5.1 %
     - 0.56 to 1.28
   * - ff
     - 12.08 / 5.13 GHz
     - 0.79 to 1.29 f/V
     - 0.56 to 0.88 f/V
     - 4.4 %
     - 0.72 to 1.15

The gain is given as the frequency's relative change a volt (f/V). Three figures of the oscillator are still
outside the design targets, though the rows that depend on them hold: the drift at ss and ff (target 2.5 %), the
local gain at the ends of the window (target 0.75 to 1.25 of the two-point value), and the gain at 105 C, about 0.7
of its 0 C value (target +-10 %; 0.686 to 0.702, 0.707 to 0.756 and 0.666 to 0.674 at tt, ss and ff in Hz per
volt, kvco_temperature_ratio_min and _max, CI at 3999068). A
tuning path with resistors in its arms and copies taken back through mirrors whose gain falls with temperature
met the last target on the vco bench and lifted the lowest crossover with the pump at 0.9 to 3.68 MHz or more,
but with its 415 fins of gate on Vctrl the whole transistor loop then fitted a loop gain 1.19 times the model's,
so it is not in the tree (note vco_bias-tuning_candidate_loop). The design notes in doc/notes hold the tries made
on each target.

The vco bench also runs the bias at mid-window over 30 seeds of 10 mV on every unit and prints the spread of the
starve current it sets (row reference_spread, at most 3 %). The diode pair and its mirrors are drawn from 1-fin
units, listed in spice/README.md with every other matched device.

Supply pushing
~~~~~~~~~~~~~~

The vco bench also runs every code at both temperature ends with every supply of its deck 10 mV below and above
vdd, Vctrl held at mid-window, and divides the frequency change a volt by the code's two-point Kvco. The row allows
1.0. The ring moves 3.43, 4.25 and 2.93 times its Kvco at tt, ss and ff, worst on code 0, so the row is missed.
About 3 of it comes through the band-centre diodes across the supply, on every code. The rest is the ring's own
pushing, which at a fixed starve current runs from +0.34 f/V on code 0 to -1.74 f/V on code 8 at tt and 0 C
(note ring_stage-unit_pushing). Charge stored on the starve nodes while the inverter's device is off reaches
the output at each edge and grows with the supply, which pushes code 0 up, and every band unit dilutes that
share. The rvt varactors add the rest, because their charge grows faster than the swing. The row was tried nine
times (records supply_pushing-try1 to try9). Units of slvt varactors with varactors on the starve nodes halve
the spread between the codes (try 9), and a matched self-biased reference took the ratio to 1.31 at tt
(oscillator_reference-try3), but neither is in the tree: the units cost the slow codes their gain with the
diode pair still in place, and the reference rests on an ideal resistor. The reference spur row holds because its
bench runs from a clean supply. A tone of 1 mV on the supply at 250 MHz would give a sideband of about -25 dBc at
this pushing, so the supply of the IP must be filtered well below that until the reference is replaced.

pll_core puts the bias and the ring on one vdd and one vss net. A layout must tie them at the ring, since 10 mV
between the bias's vdd and the ring's moves the pmos starve current by 11 % (tt, 0 C, by hand).

Calibration
-----------

The control logic calibrates the loop at every start, on the reference clock, by counting the divided clock. The
band search holds Vctrl at mid-window and walks from code 4 towards the band whose count over 256 reference cycles
is nearest 256, and fails if the best count is more than search_limit (31, 12 %) away. The gain trim then holds
Vctrl at the two outer ladder taps, counts 512 cycles at each, and sets the pump code to the integer nearest
trim_target / Δcount, where Δcount is the difference of the two counts. Since Δcount is proportional to Kvco/N,
Icp·Kvco/N and with it the loop bandwidth come out about the same on every band, N and corner, within the pump's
code steps. A range check after the trim asks that 512 lies at least 0.21·Δcount inside both counts, which keeps
the lock point 60 mV inside the window, and reports search_failed otherwise. A failure parks the loop with the pump
off and sets alarm. The sequence takes at most 3,927 reference cycles (15.7 us) from enable to the closed loop.

trim_target resets to 1170. At ss and 105 C band 0's Δcount at N = 30 is 79, and 1170 is the largest target that
still gives it code 15. The benches use the same constant and the same rules, through the model's replica of the
logic, so the band and code of every transistor run are those the logic would pick. The replica calibrates every N
at both temperature ends at every corner (search_replica). At ss, N = 30 trims band 0 to code 11 at 0 C and to code
15 at 105 C (model bench by hand on the third cut).

A calibration that fails at some N and temperature end counts as a failed case of every loop row of the model that
this N bears on. The row's figure is then one that fails it (a crossover of 0 MHz for the low row and of 250 MHz
for the high row, a margin of 0 deg, a ramp error of a reference period with a slip, a lock time of the whole run),
never the worst of the cases that calibrated.

The last band unit is drawn longer than the grading asks, so band 8 sits about 4 % lower than an equal step would
put it. With every band 20 % fast, which is more than the ff corner's spread at band 8, the search at N = 20 still
ends on code 8 with its lock point inside the range check, and the logic bench's case of that spread locks.

Loop
----

The pump's unit current is a ladder voltage across a resistor of the filter's kind, so Icp·R holds over the
resistor spread. The reference amplifier's pair and loads and every mirror of the pump are built from long one-fin
units (pmos at 800 nm, nmos at 1000 nm, 16 fins a DAC unit of 2.2 uA at tt), so that 10 mV of offset a unit
averages down. The detector is a NAND-latch phase-frequency detector whose reset is a two-input NAND of its own up
and dn outputs, so the reset starts only once the lagging output has switched. Up and dn overlap for 28.0, 37.0 and
22.7 ps at tt, ss and ff at zero error (buffer bench, nominal devices). It has no dead zone, and its gain within 5
ps of zero error is 1.01, 1.04 and 1.03 times its gain at 20 ps at tt, ss and ff (model bench). The model's
crossover and margin rows and the jitter estimate count that gain.

The model judges the loop at every N, with the band and code of the calibration at either temperature end and the
loop at either end, at every 20 mV of the window. The trim measures Kvco/N and nothing of the pump, so the same
cases are judged again with the pump current at 0.9 and 1.1 of its fit, the pump's 3 sigma spread over mismatch.

.. list-table::
   :header-rows: 1

   * - Model bench
     - tt
     - ss
     - ff
   * - Crossover (rows: 3 to 15 MHz)
     - 3.41 to 11.41 MHz
     - 3.32 to 10.76 MHz
     - 3.86 to 12.38 MHz
   * - Same with the pump at 0.9 and 1.1
     - 3.12 to 12.40 MHz
     - 3.02 to 11.63 MHz
     - 3.56 to 13.51 MHz
   * - Lowest phase margin, judged (exact sampled loop) (row: at least 45 deg)
     - 54.0 (60.4) deg
     - 49.9 (56.9) deg
     - 52.2 (54.7) deg
   * - Same with the pump at 0.9 and 1.1
     - 52.2 (59.1) deg
     - 47.8 (55.4) deg
     - 50.7 (53.0) deg

The judged margin carries the detector's sampling as a delay of half a reference period. The exact sampled loop
(impulse-invariant) at the same point has the margin in brackets, 2.5 to 7.1 deg more. The rows judge the
conservative figure.

.. image:: plots/lock_transient.png

The lock transient is loop_tt's run in the CI run at 7b83b84 (schematic).

loop_tt runs the whole transistor loop at tt and 5.0 GHz (N = 20), the bottom of the range, where its 100
reference cycles are 2,000 ring cycles rather than 2,400 at 6.0 GHz. The calibration picks band 7 and pump code 7
from a count difference of 170, and the loop locks at Vctrl = 326.2 mV. It starts from a snapshot of every node in
lock with the reference moved 400 ps ahead (399.3 ps measured at the first edge), 10.1 MHz below the reference's
multiple. Over the last 20 of 100 cycles the error wanders 1.17 ps peak to peak around a mean of 1.73 ps in
magnitude, with no slip (CI run at 7b83b84). The loop's slow pole beside the filter zero decays by e in about 21
reference cycles, so over the last 20 of the first 90 and 80 cycles the wander still reads 2.2 and 3.4 ps. The buffer bench's static offset of the nominal detector and pump alone is -0.07 ps, and
the rest of the loop's mean has not been broken down.

The calibration's decks carry the duty adjuster on ring node n2 at its centre code, as the core does. In the CI
run at 358e291 they loaded n2 with the buffer's first stages instead, the core's ring ran about 0.6 % faster than
the calibration's, the loop (then at 6.0 GHz) started 30.1 MHz off and its error still moved 3.66 ps over the
last 20 cycles. The
vco bench and the ring decks of the model, lock_fit and logic benches still leave the adjuster out
(vco_deck_adjuster in signoff/pending). The model, started from the measured initial phase and frequency errors,
follows the transistor run within 1.87 % of the step. That
figure alone would not see a loop gain that is off, since a model at 0.7 of the gain stays within 20 % of the
unscaled one. loop_tt therefore also fits the loop gain Icp·Kvco of its own run, by least squares over every
reference edge on a scale of the model's gain, and the fitted gain is 1.006 times the model's (row agreement_gain,
0.9 to 1.1).

loop_short starts every corner's loop from lock and checks ten cycles after a 100 ps lead and a 100 ps lag: no
divided edge is gained or lost, and the first correction has the right sign both ways (+1.81 and -1.99 mV at tt).
Its spur run at 200 steps a cycle gives the reference spur. lock_fit replaces the ring and dividers by their fitted
phase-domain model around the transistor detector, pump and filter, which makes the 400 ps step cheap enough to run
at every corner. It prints the same fitted gain ratio beside its agreement, though that is not a row there (0.978,
1.056 and 0.925 at tt, ss and ff).

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the random jitter is an estimate. The ring's impulse sensitivity comes
from 48 small charge kicks in one transient, the device noise from .noise at 24 points of the cycle with BSIM-CMG's
default noise parameters (the kit's model cards carry none), and the bias, pump, filter resistor and a stated 150
fs of divider and detector edge jitter are further sources. The model's closed loop shapes each. Reference noise is
excluded. The bench also checks its own bias path: the ring's gain to Vctrl through its transient gains at vbp
and vbn must lie within 15 % of the transient Kvco, and it is 0.979 of it. That check can't test the impulse
sensitivity's scale, so the bench also takes the ring's gains to vbp and vbn from the sensitivity itself. The
held ring of the noise runs is driven through the clean cycle, once as it is and once with each bias net 10 mV
higher, and the change of the current into each node at every step of the cycle, weighted by the sensitivity,
gives the gain. It reads 0.958 and 1.054 of the transient gains to vbp and vbn, and through the bias's own
slopes 0.997 of the transient Kvco (isf_gain_vbp_ratio, isf_gain_vbn_ratio, isf_kvco_ratio, CI at 7b83b84). Each
kick is placed at its charge's centre, 1.5 time steps after its start, and the bench fails if the kicks slip
more than half a kick spacing from the phases they were timed for, as they do when the ring runs off the
carrier at the calibrated lock voltage.

.. image:: plots/phase_noise.png

The phase-noise plot is the jitter bench's run in the CI run at 0e0e392.

At tt the calibration picks band 5 at N = 24 (6.0 GHz, Kvco 7.12 GHz/V, Icp 15.5 uA), and with the detector's gain
near zero the loop crosses over at 7.1 MHz with 60 deg of phase margin.

.. list-table::
   :header-rows: 1

   * - Source, 10 kHz to 125 MHz (jitter bench, tt, CI at 7b83b84)
     - rms jitter
     - Design target
   * - Ring, with the adjuster's input resistor on n2
     - 2.55 ps
     - 2.5 ps with its bias
   * - Ring bias (vco_bias)
     - 1.92 ps
     -
   * - Pump
     - 0.47 ps
     - 0.5 ps with the detector
   * - Filter resistor
     - 1.17 ps
     - 1.0 ps
   * - Dividers and detector (stated 150 fs an edge)
     - 0.05 ps
     - 0.06 ps
   * - Total
     - 3.44 ps
     - 4.0 ps (row: 5 ps)

The free-running ring gives L(1 MHz) = -78.2 dBc/Hz, and the locked output
-94.2 dBc/Hz at 1 MHz. With every wire load doubled the estimate is
3.42 ps. The jitter bench's decks carry the duty adjuster on n2, as the core does, and its 16 kOhm input resistor
is in the ring's noise runs; without it the CI run at 358e291 gave 3.40 ps (ring 2.52 ps). The total keeps a margin of about 30 % to the row, more than the room that 16 % more thermal noise than
the models' defaults would take. Ring and bias are 1.5 times wider than in the second cut, and the bias's reference
branch reaches Nn_ref through a low-pass at 16 kHz (4 MOhm and 2.5 pF, bypassed for the first 28 to 65 ns after
bias_en rises), which takes the bias share from 2.50 ps to the figure above. A first cut of 150 kOhm and 2 pF
doubled it instead, since below its pole the resistor's own noise reaches the ring (note
vco_bias-reference_lowpass). Ring and bias together are still above their 2.5 ps target (oscillator_noise_budget in
signoff/pending).

``make jitter_corners`` runs the same estimate at ss and ff outside CI. At 5f313df (run by hand, beside the
first clean-clone CI run of this cut) it gives 3.95 ps at ss (ring 3.36, bias 1.66 ps) and 2.66 ps at ff (ring
1.70, bias 1.64 ps).

Reference spur
--------------

loop_short's spur run holds the locked transistor loop at 6.0 GHz (N = 24) for two reference periods at 200 steps a
VCO cycle. The forwarded clock's rising edges are fitted by a quadratic in the edge count together with tones at
the reference frequency and its next harmonics, and the tone's excess phase gives the narrow-band FM sideband. It
gives -61.8, -72.0 and -57.5 dBc at tt, ss and ff against -35 dBc, and -62.1, -83.8 and -57.4 dBc with every wire
load doubled. With
the detector and pump of the seed with the largest static offset of the buffer bench's 30 (seed 26, -5.33 ps at
tt), the whole loop at tt gives -70.10 dBc, keeps its count over ten cycles and corrects both ways by +1.79 and
-1.92 mV (``make pump_spur``, run by hand on the pump of commit cfa1fe4, before the seven-bit adjuster joined the
core). loop_short starts from the same kind of snapshot as loop_tt. In the CI run at 358e291, whose
calibration left the adjuster out (see Loop), the spur read -46.7, -51.5 and -49.9 dBc; with the adjuster in the
calibration it reads the figures above. How much of the spread between corners is the run's remaining frequency
settling has not been separated. The spur bench runs from a clean supply (see Supply pushing).

Power
-----

The power bench runs the whole transistor loop in lock at 7.5 GHz (N = 30) at tt, with the forwarded clock into its
20 fF load, the duty adjuster at code 64 and the detector running, and averages the supply power over two
reference periods after the pump has turned on. It gives 1.49 mW against the 14 mW row and the 5 mW design
target, and 1.51 mW with doubled wire loads. The adjuster and buffer draw 0.13 to 0.18 mW of it at
7.5 GHz (nominal runs by hand, note dcc_adjust-threshold_slicer). The logic
is not in that figure. Its own estimate comes from the flow below.

Control logic layout
--------------------

The logic goes through the kit's stock OpenROAD flow scripts by one short script, flow/run_flow.sh, which the
flow bench runs in CI. Synthesis uses the slow Liberty corner (0.63 V, 100 C), and the flow repairs timing at
the slow and fast (0.77 V, 25 C) corners together. The SDC (flow/ninebandclock_logic.sdc, in ps and fF) sets
the reference at 4 ns, the divided clock at 1.8 ns (the counter's top input of 5.5 GHz at M = 10), a 5 %
derate early and late on cells and nets, and bounds the Gray count's crossing and the asynchronous inputs by a
period each. flow/sta.tcl then reads the same SDC afresh onto the routed layout and its extracted parasitics
at both corners, with clocks propagated. The flow's own ``make lvs`` fails as installed and is not used, so no
LVS of the logic is run. The figures below come from one flow bench run by hand at tt on the logic with the
seven-bit duty search (12.2 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Figure (flow bench, layout)
     - Slow corner
     - Fast corner
   * - Worst setup slack (row: at least 0)
     - 199.3 ps
     - 481.4 ps
   * - Worst hold slack (row: at least 0)
     - 26.9 ps
     - 12.8 ps
   * - Power, vectorless (OpenSTA's default activity)
     - 0.43 mW
     - 0.71 mW
   * - Violations after detailed routing (row: 0)
     - 0
     -
   * - Cells, without fillers, decaps, taps and tie cells
     - 3,646
     -
   * - Cell area, and die
     - 455 um^2 in 1,363 um^2
     -

In the run before the registered outputs, the watchdog and the duty search, the flow placed 275 tie-high cells,
about one a register, since the kit's register with an asynchronous reset also has a set input to hold off, and
the worst setup path was the trim's pump code division, 3.85 ns of the 4 ns reference cycle at the slow corner.
The paths of this run were not read again. The power figure uses OpenSTA's default switching activity, not the
activity of a simulation, so it is only the flow's estimate. At the fast corner it is above the design target
of 0.5 mW for the logic (logic_power_budget in signoff/pending), and it is not in the power row.

.. image:: plots/logic_layout.png

The picture is the flow's own image of the routed logic before these repairs, made smaller (``make flow``); it was not made again for this run.

A planted fault gives the divided clock's period as 1.8, in ns, in the ps SDC. The flow then cannot meet the
counter's timing, and the flow bench's setup slack falls below zero (-0.765 ns in the CI run), which fails
flow_setup.

Forwarded clock and matching
----------------------------

The clock buffer is four inverters tapered from the duty adjuster into the 20 fF forwarded-clock load. The duty
rows below are untrimmed, with the adjuster at its centre code 64 ahead of every seed's buffer. Every matched
device of the buffer, the comparator and the pump is drawn as repeated units, and the netlists merge each into one
device so that the loop runs stay lean. The buffer bench gives every unit its own threshold offset, with a 10 mV
sigma, for 30 fixed seeds (units in spice/README.md). The buffer, the comparator and the detector are split down
to every device. The pump keeps each merged device whole at the mean offset of its units, because 30 split pumps
at nine points cost 8.8 CPU-minutes against 0.9. Run side by side at tt, code 8, mid-window, the two gave a spread
of 6.98 and 6.90 % and every seed's up/down within 0.44 % (note charge_pump-static_offset). The buffer is driven at
7.5 GHz by a 50 % trapezoid whose edges take 35 % of the period, as the ring nodes' do, through 1 kohm.

The static phase offset is the phase error at which the detector and pump at code 8, Vctrl at mid-window,
deliver no net charge in a reference cycle, found between runs at -10, 0 and +10 ps. Its sign is the divided
edge's time less the reference edge's. The detector's reset pulse is taken from the same runs at zero error, with
ref and div through the reference's source impedance. Up and down are taken at codes 4, 8 and 15, each with Vctrl
at VL, mid-window and VH.

.. list-table::
   :header-rows: 1

   * - Figure over 30 seeds (buffer bench)
     - Limit
     - tt
     - ss
     - ff
   * - Duty cycle, lowest and highest, adjuster at code 64
     - 47 to 53 %
     - 49.64 to 52.38 %
     - 48.72 to 52.28 %
     - 49.95 to 52.39 %
   * - Same with every wire load doubled
     - 47 to 53 % (stretch)
     - 49.73 to 52.61 %
     - 48.86 to 52.82 %
     - 49.98 to 52.49 %
   * - Comparator offset, mean plus 3 sigma of both comparators' preamplifiers (project row)
     - at most 15 mV
     - 9.93 mV
     - 9.74 mV
     - 9.93 mV
   * - Detector reset pulse, shortest and longest (project rows)
     - 20 to 40 ps
     - 26.8 to 28.4 ps
     - 35.6 to 37.7 ps
     - 21.8 to 23.1 ps
   * - Static phase offset of detector and pump, largest over the seeds
     - at most 10 ps
     - 5.33 ps
     - 7.06 ps
     - 4.35 ps
   * - Same with every wire load doubled
     - at most 10 ps (stretch)
     - 5.44 ps
     - 7.21 ps
     - 4.44 ps
   * - Static phase offset of the nominal detector and pump
     - 
     - -0.07 ps
     - 0.57 ps
     - -0.10 ps
   * - Pump current, mean of up and down at code 8, mid-window
     - 
     - 17.69 uA
     - 13.84 uA
     - 23.45 uA
   * - Pump current, 3 sigma over the mean
     - at most 10 %
     - 8.38 %
     - 8.03 %
     - 8.50 %
   * - Pump up less down over their mean, worst seed and worst of codes 4, 8 and 15 at VL, mid-window and VH
     - at most 10 %
     - 9.03 %
     - 8.83 %
     - 9.46 %

The duty spread comes mostly from the adjuster's slicer, whose offset reaches n2's ramp scaled by the slope, so the
lowest seed at ss has the least margin (note dcc_adjust-threshold_slicer). The comparator figure covers the
preamplifier, whose input pair is 32 one-fin units a side. The latch's own offset, divided by the preamplifier's
gain of 2 to 2.9, is not in it. The logic bench's drift cases apply the bench's worst offset, 6.6 mV, on the side
of the window that Vctrl comes nearest.

The static offset is set by the dump follower. Between pulses the pump's switch nodes rest at the dump's
voltage, so every pulse shares charge that turns the dump's offset from Vctrl into phase offset, about 1 ps a mV.
The follower's input pair is 146 units on the dump side against 128 on the Vctrl side, which holds the dump about
3.5 mV below Vctrl and centres the nominal offset, and its loads are degenerated one-fin units, which brings the
dump's spread to 1.9 mV sigma at ss. The worst seed sets both the static offset and the up/down row at every
corner, at code 4 with Vctrl at VH for the latter.

The pump's spread over 30 seeds is a sample estimate, known to about a tenth of itself. Most of it moves up and
down together, which is the reference amplifier's offset and the master mirror, and the crossover and margin rows
judge the loop with the pump at 0.9 and 1.1 of its fit to cover it. With every wire load doubled the reset
pulse's longest seed at ss reaches 41.0 ps, past 40 ps. No doubled-wire row covers the reset
pulse, and a longer pulse only adds to the spur, which stays far inside its row.

Duty-cycle correction
---------------------

The duty search runs after frequency lock. The detector compares a low-pass of fclk (350 kOhm and 200 fF, 70 ns
at tt) with the ladder's mid tap through a comparator whose inputs chop swaps, and the logic searches the seven
bits once with chop low and once with chop high and applies the rounded mean of the two codes, which takes out
the comparator's offset. Each bit waits 128 reference cycles, 5.1 time constants at ss, so the code is final
1792 cycles (7.17 us) after the search starts.

The dcc bench runs both searches step by step on transistors. Every seed and input duty is an instance of the
adjuster, the clock buffer and the 20 fF load, held at the code its own search tries, one short deck a step for
all of them, and each decision compares the measured duty with that seed's detector thresholds for the chop
phase. A full transistor run of the worst seed's detector sets the sense of each chop phase, so a fault in the
output multiplexer reaches the searches. Two more decks run the applied codes and their neighbours; a search
that fails applies the centre code, which step 1 ran, and its neighbours are not run. One nominal
instance steps through all 128 codes at both frequencies for the range, the step and monotonicity. The input is
the buffer bench's trapezoid (edges 35 % of the period) at 40, 50 and 60 % duty.

.. list-table::
   :header-rows: 1

   * - Figure (dcc bench)
     - Limit or target
     - tt
     - ss
     - ff
   * - Corrected duty over 40, 50 and 60 % input, 5.0 and 7.5 GHz, 30 seeds
     - 49 to 51 %
     - 49.75 to 50.11 %
     - 49.74 to 50.10 %
     - 49.73 to 50.10 %
   * - Same with every wire load doubled
     - 49 to 51 % (stretch)
     - 49.77 to 50.11 %
     - 49.74 to 50.10 %
     - 49.75 to 50.15 %
   * - Searches that ended at code 0 or 127
     - 
     - 0
     - 0
     - 0
   * - Range, code 0 and code 127 against 64, 5.0 GHz
     - at least 28 ps each way
     - -30.6 / +28.7 ps
     - -30.3 / +30.2 ps
     - -30.1 / +29.7 ps
   * - Range, 7.5 GHz
     - at least 19 ps each way
     - -21.1 / +21.1 ps
     - -25.7 / +26.3 ps
     - -20.6 / +20.5 ps
   * - Largest step, nominal instance, both frequencies
     - at most 0.8 ps
     - 0.67 ps
     - 0.63 ps
     - 0.70 ps
   * - Falling steps
     - 0
     - 0
     - 0
     - 0
   * - Worst seed's comparator offset, as duty
     - 
     - -1.05 %
     - -1.12 %
     - -1.00 %
   * - CPU-minutes a run
     - 8 (budget)
     - 7.9
     - 7.5
     - 7.7

The range is a share of the period, so at 7.5 GHz it is about two thirds of the range at 5.0 GHz, and it follows
the corner little. The dcc bench keeps to its CPU budget of 8 minutes at every corner but reaches 8.01 at tt with
doubled wires and 9.7 to 10.7 under the planted detector fault, and the 0.8 ps step target is not met on the
ring's own edge at ss, nor at ss with doubled wires on the bench (0.89 ps; see signoff/pending).

``make dcc_sweep`` runs every code over 30 seeds at one corner, outside CI. Its run at tt (recorded in
benches/recorded/dcc_sweep_tt.txt, from commit 5bb35de) spans -29.6 to -31.0 and +28.3 to +29.8 ps at 5.0 GHz and
-20.7 to -21.4 and +20.8 to +21.9 ps at 7.5 GHz, with no falling step on any seed and a largest step of 0.805 ps
(seed 17, 5.0 GHz). The nominal curve at 5.0 GHz and the worst seed's comparator offset of that run are what the
logic bench's duty loop runs against (benches/recorded/dcc_curve_tt.json).

.. image:: plots/duty_code.png

The plot is drawn from that recorded sweep by ``benches/plots.py duty`` (schematic).

Doubled wire loads
------------------

No analog block is drawn on ASAP7, so the 0.15 fF on every net stands in for layout. CI runs every bench that
has a doubled-wire stretch row a second time with 0.3 fF on every net. The table sets the worst figure of each
binding row, with its margin to the limit in brackets, at 0.15 fF beside the same at 0.3 fF at each corner, and
each cell names the bench that made it in the CI run. A dash marks a corner at which the specification does not
judge the row.

.. begin doubled-wire table

.. Generated by benches/datasheet_tables.py from the values of the CI run at 7b83b84. Schematic
   figures, except where the row names the model or the estimate.

.. list-table::
   :header-rows: 2

   * - Row
     - Limit
     - tt
     - tt
     - ss
     - ss
     - ff
     - ff
   * -
     -
     - 0.15 fF
     - 0.3 fF
     - 0.15 fF
     - 0.3 fF
     - 0.15 fF
     - 0.3 fF
   * - coverage
     - >= 60 mV
     - 86.33 (+26.3), vco
     - 86.09 (+26.1), vco
     - 74.74 (+14.7), vco
     - 74.81 (+14.8), vco
     - 72.99 (+13), vco
     - 73.01 (+13), vco
   * - crossover_low
     - >= 3 MHz
     - 3.41 (+0.41), model
     - 3.45 (+0.45), model
     - 3.353 (+0.353), model
     - 3.353 (+0.353), model
     - 3.893 (+0.893), model
     - 3.905 (+0.905), model
   * - crossover_high
     - <= 15 MHz
     - 11.5 (+3.5), model
     - 11.5 (+3.5), model
     - 10.88 (+4.12), model
     - 10.97 (+4.03), model
     - 12.35 (+2.65), model
     - 12.53 (+2.47), model
   * - phase_margin
     - >= 45 deg
     - 53.81 (+8.81), model
     - 53.81 (+8.81), model
     - 49.61 (+4.61), model
     - 49.39 (+4.39), model
     - 52.37 (+7.37), model
     - 52.42 (+7.42), model
   * - ramp_phase_error
     - <= 50 ps
     - 0.07623 (+49.9), model
     - 0.08196 (+49.9), model
     - 0.2094 (+49.8), model
     - 0.1999 (+49.8), model
     - 0.1215 (+49.9), model
     - 0.1268 (+49.9), model
   * - ramp_slips
     - <= 0
     - 0 (+0), model
     - 0 (+0), model
     - 0 (+0), model
     - 0 (+0), model
     - 0 (+0), model
     - 0 (+0), model
   * - jitter
     - <= 5 ps
     - 3.438 (+1.56), jitter
     - 3.42 (+1.58), jitter
     - --
     - --
     - --
     - --
   * - reference_spur
     - <= -35 dBc
     - -61.82 (+26.8), loop_short
     - -62.12 (+27.1), loop_short
     - -71.96 (+37), loop_short
     - -83.83 (+48.8), loop_short
     - -57.48 (+22.5), loop_short
     - -57.38 (+22.4), loop_short
   * - duty_low
     - >= 47 %
     - 49.63 (+2.63), buffer
     - 49.71 (+2.71), buffer
     - 48.72 (+1.72), buffer
     - 48.86 (+1.86), buffer
     - 49.94 (+2.94), buffer
     - 49.97 (+2.97), buffer
   * - duty_high
     - <= 53 %
     - 52.36 (+0.641), buffer
     - 52.6 (+0.405), buffer
     - 52.27 (+0.728), buffer
     - 52.82 (+0.178), buffer
     - 52.38 (+0.624), buffer
     - 52.5 (+0.5), buffer
   * - power
     - <= 14 mW
     - 1.494 (+12.5), power
     - 1.512 (+12.5), power
     - --
     - --
     - --
     - --
   * - lock_corner_wander
     - <= 3 ps
     - 2.093 (+0.907), lock_fit
     - 2.034 (+0.966), lock_fit
     - 2.572 (+0.428), lock_fit
     - 2.347 (+0.653), lock_fit
     - 0.2284 (+2.77), lock_fit
     - 0.2337 (+2.77), lock_fit
   * - lock_corner_error
     - <= 20 ps
     - 0.9621 (+19), lock_fit
     - 1.055 (+18.9), lock_fit
     - 5.91 (+14.1), lock_fit
     - 5.978 (+14), lock_fit
     - 0.6028 (+19.4), lock_fit
     - 0.662 (+19.3), lock_fit
   * - agreement_corner
     - <= 20 %
     - 3.692 (+16.3), lock_fit
     - 3.716 (+16.3), lock_fit
     - 3.364 (+16.6), lock_fit
     - 3.389 (+16.6), lock_fit
     - 5.484 (+14.5), lock_fit
     - 5.55 (+14.5), lock_fit
   * - lock_corner_count
     - <= 0
     - 0 (+0), loop_short
     - 0 (+0), loop_short
     - 0 (+0), loop_short
     - 0 (+0), loop_short
     - 0 (+0), loop_short
     - 0 (+0), loop_short
   * - lock_corner_sign
     - >= 2
     - 2 (+0), loop_short
     - 2 (+0), loop_short
     - 2 (+0), loop_short
     - 2 (+0), loop_short
     - 2 (+0), loop_short
     - 2 (+0), loop_short
   * - supply_pushing
     - <= 1
     - 3.432 (-2.43), vco
     - 3.447 (-2.45), vco
     - 4.255 (-3.25), vco
     - 4.294 (-3.29), vco
     - 2.925 (-1.93), vco
     - 2.936 (-1.94), vco
   * - pump_spread
     - <= 10 %
     - 8.378 (+1.62), buffer
     - 8.378 (+1.62), buffer
     - 8.035 (+1.97), buffer
     - 8.035 (+1.97), buffer
     - 8.5 (+1.5), buffer
     - 8.5 (+1.5), buffer
   * - pump_updown
     - <= 10 %
     - 9.026 (+0.974), buffer
     - 9.026 (+0.974), buffer
     - 8.83 (+1.17), buffer
     - 8.83 (+1.17), buffer
     - 9.464 (+0.536), buffer
     - 9.464 (+0.536), buffer
   * - static_phase_offset
     - <= 10 ps
     - 5.337 (+4.66), buffer
     - 5.436 (+4.56), buffer
     - 7.058 (+2.94), buffer
     - 7.204 (+2.8), buffer
     - 4.34 (+5.66), buffer
     - 4.45 (+5.55), buffer
   * - crossover_low_spread
     - >= 3 MHz
     - 3.118 (+0.118), model
     - 3.154 (+0.154), model
     - 3.05 (+0.0499), model
     - 3.05 (+0.0497), model
     - 3.584 (+0.584), model
     - 3.595 (+0.595), model
   * - crossover_high_spread
     - <= 15 MHz
     - 12.5 (+2.5), model
     - 12.5 (+2.5), model
     - 11.76 (+3.24), model
     - 11.86 (+3.14), model
     - 13.47 (+1.53), model
     - 13.67 (+1.33), model
   * - phase_margin_spread
     - >= 45 deg
     - 52.04 (+7.04), model
     - 52.04 (+7.04), model
     - 47.53 (+2.53), model
     - 47.29 (+2.29), model
     - 50.86 (+5.86), model
     - 50.91 (+5.91), model
   * - dcc_duty_low
     - >= 49 %
     - 49.75 (+0.747), dcc
     - 49.78 (+0.785), dcc
     - 49.74 (+0.737), dcc
     - 49.74 (+0.738), dcc
     - 49.73 (+0.732), dcc
     - 49.75 (+0.753), dcc
   * - dcc_duty_high
     - <= 51 %
     - 50.11 (+0.895), dcc
     - 50.13 (+0.87), dcc
     - 50.1 (+0.903), dcc
     - 50.12 (+0.877), dcc
     - 50.1 (+0.901), dcc
     - 50.15 (+0.852), dcc
   * - search_margin, measured without the duty adjuster that pll_core puts on ring node n2. With it, the vco bench at ff and 0.15 fF gave 61.4 mV (by hand, vco_deck_adjuster in signoff/pending), and no other corner or wire load was run with it
     - >= 60 mV
     - 89.94 (+29.9), vco
     - 86.09 (+26.1), vco
     - 104.3 (+44.3), vco
     - 101.6 (+41.6), vco
     - 76.6 (+16.6), vco
     - 73.54 (+13.5), vco

.. end doubled-wire table

Every binding row that has a doubled-wire stretch row holds at 0.3 fF at every corner, and so do the lock time
and the project's search margin (73.54 mV at ff), except supply_pushing, which misses at both wire loads. Every
search margin here is measured without the duty adjuster that pll_core puts on ring node n2. With the adjuster
the margin is lower. At ff and 0.15 fF it fell from 76.5 to 61.4 mV (vco bench by hand, vco_deck_adjuster in
signoff/pending), and no search margin at 0.3 fF was run with it. The margins move little: the coverage
margin loses 0.24 mV at tt, the lowest crossover with the pump at 0.9 loses 0.0002 MHz at ss, and the
reference spur at ff loses 0.1 dB. The remaining binding rows have no doubled-wire run. The whole transistor loop
(lock_typical, agreement_typical and agreement_gain) runs once at tt, and the logic, reset and known-answer rows
hold no wire. The ring's devices are large enough that the wire load is a small share of each node's
capacitance.

Device models and lengths
-------------------------

The kit has one BSIM-CMG card a device type, fitted at l = 21 nm, and its standard cells draw 20 nm. Every
longer device in the netlists is the card's equations carried past that length, so the output resistance,
headroom and matching of the long devices are extrapolations. They are the ring's inverters at 40 nm, its starve
devices and the bias mirrors at 80 nm, the tuning devices at 60 nm, the reference at 100 nm, the ring's fixed load
and band units at 117 to 350 nm, and the charge pump's amplifier, mirrors and sources at 42 to 1000 nm (11 devices
at 1000 nm). A layout would draw each as a stack of 20 nm gates in series, from 2 gates at 40 nm to 50 at
1000 nm, and the card does not see the stack's inner diffusions. spice/README.md lists every length with its
stack. The band units are graded in steps smaller than one gate, so a layout would grade them by stack and fin
count together and set the steps again on the drawn units.

Crossings
---------

Each block's shortest bench ran once outside CI where the specification's ranges cross the locked corners:
slow transistors at 0 C, fast ones at 105 C and 0.665 V, and passives 20 % up against fast transistors and
20 % down against slow ones (``make crossings``, doc/crossings.rst has every figure, all from runs at 5f313df,
made beside the first clean-clone CI run of this cut).

Every bench ran to its end at every crossing. The calibration replica passes every N at all four, the detector's
gain near zero is within 7.1 %, and the buffer meets its duty, offset, reset-pulse and pump rows at all four.
Three figures miss a row there:

* The supply pushing is 2.9 to 4.3 times Kvco, as at the corners (supply_pushing).
* The search margin at ff, 105 C and 0.665 V is 58.1 mV against 60 mV (34.1 mV on the second cut). At N = 28
  the band searched at 0 C runs faster at 105 C, because at the low supply the lvt reference's current rises
  with temperature. The vco bench measures it without the duty adjuster that pll_core puts on ring node n2.
  With the adjuster, as in the core, the margin there is lower. The crossing was not run with the adjuster,
  which took the margin at the ff corner from 76.5 to 61.4 mV. It is listed as crossing_ff_hot_low in
  signoff/pending.
* The lowest crossover with the pump at 0.9 of its fit is 2.92 MHz at ss, 0 C and 0.665 V with passives 20 %
  up, against 3 MHz (3.21 MHz with the pump at its fit). The trim target of 1170 is the highest that lets band 0
  trim at ss and 105 C, so this case has no room left. It is listed as crossing_ss_cold.

Bench run times
---------------

Each bench prints its own CPU time. The figures below are from the CI run at 7b83b84, with eight runs sharing the
eight cores, which makes each run slower than on an idle machine. On that machine a time point of the whole core
cost 26.6 ms (loop_tt's loop deck), against about 12 ms at 0e0e392 and 32 ms at 952bd3e, so the same run can take
twice the CPU on another day. The budgets are the project's. The plan's budgets add up to more than the 600
CPU-minutes that a CI run of 75 minutes on eight cores allows once the fault reruns are counted, so the budgets
here are set closer to the measured runs: with a standby bench of 3 CPU-minutes at three corners and the five
faults' reruns (the vco and model benches at three corners, the logic and flow benches once, the dcc bench at
three corners) they add up to 590 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes a run
     - CPU budget
     - Time-out (minutes)
   * - vco
     - 6
     - 8.1 to 8.6 (2x: 7.5 to 8.0)
     - 12
     - 30
   * - loop_tt
     - 1
     - 49.3
     - 45
     - 85
   * - loop_short
     - 6
     - 17.2 to 18.8 (2x: 17.3 to 19.0)
     - 14
     - 40
   * - power
     - 2
     - 7.3 (2x: 6.9)
     - 8
     - 25
   * - model
     - 6
     - 7.7 to 9.0 (2x: 7.1 to 8.9)
     - 12
     - 40
   * - model_kat
     - 1
     - 0.02
     - seconds
     - 5
   * - jitter
     - 2
     - 8.0 (2x: 7.6)
     - 8
     - 30
   * - lock_fit
     - 6
     - 4.2 to 4.7 (2x: 4.5 to 5.2)
     - 5
     - 20
   * - buffer
     - 6
     - 5.1 to 5.4 (2x: 5.0 to 5.4)
     - 8
     - 15
   * - dcc
     - 6
     - 6.9 to 7.1 (2x: 6.5 to 6.8)
     - 8
     - 30
   * - logic
     - 1
     - 15.7
     - 12
     - 30
   * - reset
     - 1
     - 0.03
     - seconds
     - 5
   * - flow
     - 1
     - 24.1
     - 15
     - 45

loop_tt, loop_short, lock_fit with doubled wires, logic and the flow are over their budgets on this machine
(bench_budgets in signoff/pending). Under their planted faults the dcc bench took 6.8 to 8.2 CPU-minutes a
corner, the vco bench 5.1 to 5.6, the model bench 4.8 to 6.0, the logic bench 9.0 and the flow 20.3.

CI
--

The CI run behind these tables is .ci/run in a clean clone of commit 7b83b84, with an empty HOME: the venv, then 565 pytest tests
beside ``signoff run`` with every bench above and the five planted faults. It took 86.5 minutes of wall time on
8 cores (5187 s, exit code 0): 64 minutes of benches (spec check), then 22 minutes of fault reruns, each fault's
corners one after another on one core. spec has 47 of 50 items met, and the other three (supply_pushing and the
two standby rows) are in signoff/pending, so the verdict is SIGNOFF OPEN. All five faults are caught. A second
clean-clone run, of 0a4f61b, which changed documents alone, gave the same values and took 80.9 minutes (4854 s,
54 of benches and 26 of fault reruns).

The run is past the 75 minutes that CI allows (ci_wall_time in signoff/pending). loop_tt starts once the first
wave of benches has freed a core, 12 minutes in, and its loop deck then needs one core for 45 minutes, which sets
the spec stage. In the fault stage the flow under its planted fault (20.3 CPU-minutes) and the dcc bench's three
corners (22 CPU-minutes together) are the longest paths. The run at 952bd3e took 141.5 minutes on a machine about
1.2 times slower. Since then loop_tt runs at 5.0 GHz, the jitter bench's clean run stops at its first kick, the
dcc bench's held decks carry only the adjuster devices that a held code uses, the vco bench reads one period a
point, the model runs its long ramps a batch of cycles at a time, and pytest runs beside sign-off (note
ci-slow_machine). Every figure that a row judges moved by no more than its numerical noise, apart from
loop_tt's, which is now a run at another frequency. The results tables, the lock-transient plot and the bench
times above come from this run; the tuning-curve and phase-noise plots still come from the run at 0e0e392.
