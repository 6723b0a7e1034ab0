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
                    ^            (dac[3:0], cp_en)        +-- vco_bias --> ring (3 stages, band[7:0]) --+--> clock_buffer --> fclk
                    |                                     +-- vctrl_hold <-- ladder taps (hold_*)       |
                    |                                     +-- comparator x2 --> above_high, below_low   |
                    +------- div_counter /M (M = N/2) <---- div2 (TSPC) <-------------------------------+
                    |
   ninebandclock_logic (reference clock): register port, band search, gain trim, range check,
   monitor, lock detector, drift watch; drives band, dac, m, cp_en, bias_en, hold_*; reads div and
   the two comparators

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
   * - reg_addr[2:0], reg_wdata[15:0], reg_write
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
     - two clean monitor windows in a row, dropped when the running sum of differences reaches 2
   * - alarm
     - out
     - OR of the sticky status bits 2 to 7
   * - vdd, vss
     - supply
     - 0.7 V +-5 %

Inside the IP the logic drives the analog core's band[7:0] (thermometer, code 0 fastest), dac[3:0], m[3:0],
cp_en, bias_en and hold_low, hold_mid, hold_high (one or none), and reads div, above_high and below_low.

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

Results
-------

Each row of the specification and of the project, with its worst figure over the corners at which it is
judged, the margin to its limit (negative where missed), the corner that gave the worst figure, the bench that
made it and whether it is the model, the schematic, an estimate or the logic's layout. The flow rows are
judged once and listed at tt, and their bench times the routed logic at the kit's slow and fast Liberty
corners. Doubled-wire
stretch rows are in their own table below.

.. begin results table

.. Generated by benches/datasheet_tables.py from the values of the CI run at 4403854.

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
     - 66.62 mV
     - +6.622
     - ss
     - vco
     - schematic
     - met
   * - crossover_low
     - >= 3 MHz
     - 3.673 MHz
     - +0.6727
     - ss
     - model
     - model
     - met
   * - crossover_high
     - <= 15 MHz
     - 13.48 MHz
     - +1.521
     - ff
     - model
     - model
     - met
   * - phase_margin
     - >= 45 deg
     - 47.96 deg
     - +2.955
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
     - 0.2373 ps
     - +49.76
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
     - 4.656 ps
     - +0.3438
     - tt
     - jitter
     - estimate
     - met
   * - reference_spur
     - <= -35 dBc
     - -62.17 dBc
     - +27.17
     - ff
     - loop_short
     - schematic
     - met
   * - duty_low
     - >= 47 %
     - 48 %
     - +1.004
     - ss
     - buffer
     - schematic
     - met
   * - duty_high
     - <= 53 %
     - 51.96 %
     - +1.036
     - ff
     - buffer
     - schematic
     - met
   * - power
     - <= 14 mW
     - 0.9905 mW
     - +13.01
     - tt
     - power
     - schematic
     - met
   * - lock_typical_wander
     - <= 3 ps
     - 1.136 ps
     - +1.864
     - tt
     - loop_tt
     - schematic
     - met
   * - lock_typical_error
     - <= 20 ps
     - 1.737 ps
     - +18.26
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
     - 2.046 %
     - +17.95
     - tt
     - loop_tt
     - schematic
     - met
   * - lock_corner_wander
     - <= 3 ps
     - 2.1 ps
     - +0.8997
     - ss
     - lock_fit
     - schematic, ring fitted
     - met
   * - lock_corner_error
     - <= 20 ps
     - 2.282 ps
     - +17.72
     - ss
     - lock_fit
     - schematic, ring fitted
     - met
   * - agreement_corner
     - <= 20 %
     - 2.936 %
     - +17.06
     - ss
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
     - 27
     - +21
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
     - 0.214 ns
     - +0.214
     - tt
     - flow
     - layout of the logic
     - met
   * - flow_hold
     - >= 0 ns
     - 0.0111 ns
     - +0.0111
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
   * - lock_time
     - <= 1.5 us
     - 0.5584 us
     - +0.9416
     - ss
     - model
     - model
     - met (stretch)
   * - bias_start (project row)
     - <= 2304 ns
     - 4.385 ns
     - +2300
     - ss
     - vco
     - schematic
     - met
   * - search_margin (project row)
     - >= 60 mV
     - 73.64 mV
     - +13.64
     - ss
     - vco
     - schematic
     - met
   * - search_replica (project row)
     - <= 0
     - 1
     - -1
     - ss
     - model
     - model
     - missed, out of reach after three tries
   * - detector_gain (project row)
     - <= 20 %
     - 23.29 %
     - -3.286
     - ff
     - model
     - model
     - missed, out of reach after three tries
   * - comparator_offset (project row)
     - <= 15 mV
     - 9.934 mV
     - +5.066
     - ff
     - buffer
     - schematic
     - met

.. end results table

Two project rows stay missed after three recorded tries each, listed as out of reach in the configuration and
in signoff/pending with their best figures: detector_gain (23.3 % at ff against 20 %, see Loop) and
search_replica (one N of six fails its calibration at ss, see Calibration). Neither is a row of the
specification, and every row of the specification holds at every corner. The note on the rows missed at
release in doc/notes gives each try, its figure and its run.

Tuning
------

The ring has three current-starved stages with nine bands, set by graded switched varactor units, code 0
fastest. Vctrl tunes each band across the window from 0.3 to 0.7 of vdd, which the comparators watch, and a
frequency counts as covered where one code holds it with Vctrl at least 60 mV inside the window at both 0 and
105 C. The band-centre current comes from an lvt diode that rises with temperature to hold the bands, and Vctrl
adds current through an nmos and takes it away through a pmos, which keeps the gain close to flat across the
window.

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
     - 10.07 / 4.46 GHz
     - 0.72 to 1.38 f/V
     - 0.54 to 0.96 f/V
     - 2.2 %
     - 0.64 to 1.18
   * - ss
     - 7.68 / 3.63 GHz
     - 0.64 to 1.47 f/V
     - 0.53 to 1.00 f/V
     - 5.8 %
     - 0.37 to 1.42
   * - ff
     - 12.60 / 5.14 GHz
     - 0.75 to 1.35 f/V
     - 0.54 to 0.93 f/V
     - 4.4 %
     - 0.73 to 1.14

The gain is given as the frequency's relative change a volt (f/V). Three figures of the oscillator are still
outside the plan, though the rows that depend on them hold: the drift at ss and ff (plan 3 %), the gain at the
bottom of the window at ss (plan 0.75 to 1.25), and the gain at 105 C, 0.68 to 0.83 of its 0 C value (plan
+-10 %). The bands also spread over the corners at mid-window by -18 to -24 % and +15 to +25 % (codes 8
and 0), against 12 %. The design notes in doc/notes hold the tries made on each.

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
at 0 C band 0 holds 7.5 GHz only 48 mV above VL, short of the range check. This waits for a band-centre current
that follows the process less.

The last band unit is drawn longer than the grading asks, so band 8 sits about 3 % lower than an equal step
would put it. With every band 20 % fast, which is more than the ff corner's spread at band 8, the search at
N = 20 still ends on code 8 with its lock point inside the range check, and the logic bench's case of that
spread locks.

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
     - 3.27 ps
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

Reference spur
--------------

loop_short's spur run holds the locked transistor loop at 6.0 GHz (N = 24) for two reference periods at 200
steps a VCO cycle. The forwarded clock's rising edges are fitted by a quadratic in the edge count together with
tones at the reference frequency and its next harmonics, and the tone's excess phase gives the narrow-band FM
sideband. It gives -62.9, -64.3 and -62.2 dBc at tt, ss and ff against -35 dBc, and -63.0, -65.9 and -61.7 dBc
with every wire load doubled. With the pump of the worst of the buffer bench's 30 mismatch seeds, the whole loop
at tt gives -56.3 dBc (``make pump_spur``, see Forwarded clock and matching).

Power
-----

The power bench runs the whole transistor loop in lock at 7.5 GHz (N = 30) at tt, with the forwarded clock
into its 20 fF load, and averages the supply power over two reference periods after the pump has turned on.
It gives 0.99 mW against the 14 mW row, and 1.01 mW with doubled wire loads. The logic is not in that figure.
Its own estimate comes from the flow below.

Control logic layout
--------------------

The logic goes through the kit's stock OpenROAD flow scripts by one short script, flow/run_flow.sh, which the
flow bench runs in CI. Synthesis uses the slow Liberty corner (0.63 V, 100 C), and the flow repairs timing at
the slow and fast (0.77 V, 25 C) corners together. The SDC (flow/ninebandclock_logic.sdc, in ps and fF) sets
the reference at 4 ns, the divided clock at 1.8 ns (the counter's top input of 5.5 GHz at M = 10), a 5 %
derate early and late on cells and nets, and bounds the Gray count's crossing and the asynchronous inputs by a
period each. flow/sta.tcl then reads the same SDC afresh onto the routed layout and its extracted parasitics
at both corners, with clocks propagated. The flow's own ``make lvs`` fails as installed and is not used, so no
LVS of the logic is run.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench, layout)
     - Slow corner
     - Fast corner
   * - Worst setup slack (row: at least 0)
     - 214.0 ps
     - 530.8 ps
   * - Worst hold slack (row: at least 0)
     - 28.2 ps
     - 11.1 ps
   * - Power, vectorless (OpenSTA's default activity)
     - 0.53 mW
     - 0.90 mW
   * - Violations after detailed routing (row: 0)
     - 0
     -
   * - Cells, without fillers, decaps, taps and tie cells
     - 2,987, of which 274 registers
     -
   * - Cell area, and die
     - 364 um^2 in 1,111 um^2 (33.3 um square)
     -

The flow also places 275 tie-high cells, about one a register, since the kit's register with an asynchronous
reset also has a set input to hold off. The worst setup path is the trim's pump code division, from the trim_target register to picked_code, which
takes 3.85 ns of the 4 ns reference cycle at the slow corner. The worst hold path at the fast corner ends on a
sticky status bit. The power figure uses OpenSTA's default switching activity, not the activity of a simulation,
so it is only the flow's estimate. It is above the plan's 0.5 mW budget for the logic (logic_power_budget in
signoff/pending) and is not in the power row.

.. image:: plots/logic_layout.png

The picture is the flow's own image of the routed logic, made smaller (``make flow``).

A planted fault gives the divided clock's period as 1.8, in ns, in the ps SDC. The flow then cannot meet the
counter's timing, and the flow bench's setup slack falls below zero (-0.765 ns in the CI run), which fails
flow_setup.

Forwarded clock and matching
----------------------------

The clock buffer is four inverters tapered from the ring node n2 into the 20 fF forwarded-clock load. Its first
stage loads n2 as div2 and the dummy load n1 and n3. Its duty cycle is not trimmed. Every matched device of the
buffer, the comparator and the pump is drawn as repeated units, and the netlists merge each into one device so
that the loop runs stay lean. The buffer bench splits them out again (units in spice/README.md) and gives every
transistor instance its own threshold offset, with a 10 mV sigma, for 30 fixed seeds. The buffer is driven at
7.5 GHz by a 50 % trapezoid whose edges take 35 % of the period, as the ring nodes' do, through 1 kohm.

.. list-table::
   :header-rows: 1

   * - Figure over 30 seeds (buffer bench)
     - Limit
     - tt
     - ss
     - ff
   * - Duty cycle, lowest and highest
     - 47 to 53 %
     - 49.44 to 51.68 %
     - 48.00 to 50.94 %
     - 49.96 to 51.96 %
   * - Same with every wire load doubled
     - 47 to 53 % (stretch)
     - 49.48 to 51.76 %
     - 48.17 to 51.26 %
     - 49.97 to 51.99 %
   * - Comparator offset, mean plus 3 sigma of both comparators' preamplifiers (project row)
     - at most 15 mV
     - 9.93 mV (worst seed 6.44)
     - 9.74 mV (6.55)
     - 9.93 mV (6.43)
   * - Pump up less down at code 8, mid-window, worst seed (plan's budget 10 %)
     - not a row
     - 56.7 %
     - 46.4 %
     - 60.2 %

The duty spread comes mostly from the first stage, whose two 1-fin units a side see the ring's slow edges. The
mean over the seeds moves with the process, from 49.2 % at ss to 50.3 % at tt and 50.7 % at ff, and the seeds
spread it by a sigma of 0.5 to 0.7 %, so the lowest seed at ss has the least margin.

The comparator figure covers the preamplifier, whose input pair is 32 one-fin units a side. The latch's own
offset, divided by the preamplifier's gain of 2 to 2.9, is not in it. The logic bench's drift cases apply the
bench's worst offset, 6.6 mV, on the side of the window that Vctrl comes nearest.

The pump's mirrors do not match as the plan budgets. They run near weak inversion, where 10 mV moves a unit's
current by about 25 %, and seed 17 leaves its up current at 7.7 uA and its down current at 4.3 uA at tt, where
the nominal pump gives about 17.6 uA. The whole loop at tt with that pump (``make pump_spur``, run at 275d441)
keeps its count over ten cycles and corrects both ways (+0.75 and -0.53 mV, against +1.96 and -1.88 mV with the
nominal pump), and its spur is -56.3 dBc against -62.9 dBc. The model does not carry the pump's spread, so a
seed like 17 would also lower the crossover, which no row sees. This stays open as pump_matching in
signoff/pending.

Doubled wire loads
------------------

No analog block is drawn on ASAP7, so the 0.15 fF on every net stands in for layout. CI runs every bench that
has a doubled-wire stretch row a second time with 0.3 fF on every net. The table sets the worst figure of each
binding row, with its margin to the limit in brackets, at 0.15 fF beside the same at 0.3 fF at each corner, and
each cell names the bench that made it in the CI run. A dash marks a corner at which the specification does not
judge the row.

.. begin doubled-wire table

.. Generated by benches/datasheet_tables.py from the values of the CI run at 4403854. Schematic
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
     - 84.4 (+24.4), vco
     - 84.25 (+24.3), vco
     - 66.62 (+6.62), vco
     - 65.74 (+5.74), vco
     - 79.37 (+19.4), vco
     - 79.37 (+19.4), vco
   * - crossover_low
     - >= 3 MHz
     - 3.905 (+0.905), model
     - 3.898 (+0.898), model
     - 3.673 (+0.673), model
     - 3.652 (+0.652), model
     - 4.533 (+1.53), model
     - 4.476 (+1.48), model
   * - crossover_high
     - <= 15 MHz
     - 12.66 (+2.34), model
     - 12.46 (+2.54), model
     - 11.58 (+3.42), model
     - 11.24 (+3.76), model
     - 13.48 (+1.52), model
     - 13.95 (+1.05), model
   * - phase_margin
     - >= 45 deg
     - 51.75 (+6.75), model
     - 52.11 (+7.11), model
     - 47.96 (+2.96), model
     - 48.75 (+3.75), model
     - 54.78 (+9.78), model
     - 54.38 (+9.38), model
   * - ramp_phase_error
     - <= 50 ps
     - 0.09644 (+49.9), model
     - 0.09014 (+49.9), model
     - 0.2373 (+49.8), model
     - 0.2269 (+49.8), model
     - 0.0888 (+49.9), model
     - 0.07981 (+49.9), model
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
     - 4.656 (+0.344), jitter
     - 4.663 (+0.337), jitter
     - --
     - --
     - --
     - --
   * - reference_spur
     - <= -35 dBc
     - -62.86 (+27.9), loop_short
     - -62.98 (+28), loop_short
     - -64.27 (+29.3), loop_short
     - -65.88 (+30.9), loop_short
     - -62.17 (+27.2), loop_short
     - -61.68 (+26.7), loop_short
   * - duty_low
     - >= 47 %
     - 49.44 (+2.44), buffer
     - 49.48 (+2.48), buffer
     - 48 (+1), buffer
     - 48.17 (+1.17), buffer
     - 49.96 (+2.96), buffer
     - 49.97 (+2.97), buffer
   * - duty_high
     - <= 53 %
     - 51.68 (+1.32), buffer
     - 51.76 (+1.24), buffer
     - 50.94 (+2.06), buffer
     - 51.26 (+1.74), buffer
     - 51.96 (+1.04), buffer
     - 51.99 (+1.01), buffer
   * - power
     - <= 14 mW
     - 0.9905 (+13), power
     - 1.006 (+13), power
     - --
     - --
     - --
     - --
   * - lock_corner_wander
     - <= 3 ps
     - 1.59 (+1.41), lock_fit
     - 1.641 (+1.36), lock_fit
     - 2.1 (+0.9), lock_fit
     - 2.146 (+0.854), lock_fit
     - 0.2134 (+2.79), lock_fit
     - 0.1917 (+2.81), lock_fit
   * - lock_corner_error
     - <= 20 ps
     - 0.6133 (+19.4), lock_fit
     - 0.5295 (+19.5), lock_fit
     - 2.282 (+17.7), lock_fit
     - 2.271 (+17.7), lock_fit
     - 0.2207 (+19.8), lock_fit
     - 0.3595 (+19.6), lock_fit
   * - agreement_corner
     - <= 20 %
     - 1.77 (+18.2), lock_fit
     - 1.734 (+18.3), lock_fit
     - 2.936 (+17.1), lock_fit
     - 2.88 (+17.1), lock_fit
     - 1.684 (+18.3), lock_fit
     - 1.737 (+18.3), lock_fit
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
   * - search_margin
     - >= 60 mV
     - 86.17 (+26.2), vco
     - 91.19 (+31.2), vco
     - 73.64 (+13.6), vco
     - 85.24 (+25.2), vco
     - 74.39 (+14.4), vco
     - 86.77 (+26.8), vco

.. end doubled-wire table

All 16 binding rows that have a doubled-wire stretch row hold at 0.3 fF at every corner, and so do the lock
time and the project's search margin (85.2 mV at ss). The margins move little: the coverage margin loses
0.9 mV at ss, the lowest crossover 0.02 MHz, and the lowest duty cycle gains 0.2 % at ss, while lock_fit's
divided-clock delay grows by 9 to 17 ps, which its settled error does not show. The remaining binding rows
have no doubled-wire run. The whole transistor loop (lock_typical and agreement_typical) runs once at tt, and
the logic, reset and known-answer rows hold no wire. With the first ring, before the oscillator's second cut,
the slow ring's fastest band reached 7.5 GHz only 5.5 mV inside the window at ss with doubled wires. The
second cut, with every ring device eight times larger, put the wire load at a small share of each node's
capacitance, and that margin is now 65.7 mV.

Crossings
---------

Each block's shortest bench ran once outside CI where the specification's ranges cross the locked corners:
slow transistors at 0 C, fast ones at 105 C and 0.665 V, and passives 20 % up against fast transistors and
20 % down against slow ones (``make crossings``, doc/crossings.rst has every figure, all from runs at e43e051).

Every bench ran to its end at every crossing, and the buffer met its duty and offset rows at all four. Three
figures miss a row there:

* The search margin at ff, 105 C and 0.665 V is 34.1 mV against 60 mV. At N = 28 the band searched at 0 C runs
  4.4 % faster at 105 C, because at the low supply the lvt reference's current rises with temperature. It is
  listed as crossing_ff_hot_low in signoff/pending.
* The search replica fails N = 30 at both slow crossings, as it does at ss (search_replica).
* The detector gain near zero misses 20 % at both fast crossings (23.6 and 22.3 %), as it does at ff
  (detector_gain).

Bench run times
---------------

Each bench prints its own CPU time. The figures below are from the CI run, with eight runs sharing the eight
cores, which makes each run slower than on an idle machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes a run
     - Plan's budget
     - Time-out (minutes)
   * - vco
     - 6
     - 5.6 to 6.2 (2x: 4.5 to 5.1)
     - 10
     - 30
   * - loop_tt
     - 1
     - 23.7
     - 70
     - 85
   * - loop_short
     - 6
     - 7.2 to 8.6 (2x: 7.2 to 7.9)
     - 22
     - 40
   * - power
     - 2
     - 2.8 (2x: 2.8)
     - 12
     - 25
   * - model
     - 6
     - 7.0 to 9.0 (2x: 6.2 to 8.6)
     - 15
     - 40
   * - model_kat
     - 1
     - 0.01
     - seconds
     - 5
   * - jitter
     - 2
     - 6.3 (2x: 5.8)
     - 10
     - 20
   * - lock_fit
     - 6
     - 2.8 to 3.2 (2x: 2.4 to 2.9)
     - 8
     - 20
   * - buffer
     - 6
     - 1.4 to 1.8 (2x: 1.5 to 1.9)
     - 4
     - 15
   * - logic
     - 1
     - 5.3
     - 10
     - 20
   * - reset
     - 1
     - 0.01
     - seconds
     - 5
   * - flow
     - 1
     - 9.9
     - 15
     - 25

A time point's cost moves with the machine and its state. loop_tt took 23.7 CPU-minutes here, 29.3 in the CI run
at d0b88eb, 34.1 in the one at 57e97ad and 21.8 in the one at 3be759a, with the same time points. Every run is
inside the plan's budget. The flow bench has the least room, 5.1 minutes here and 3.5 at d0b88eb, and its time
is set by the detailed router's repair iterations (note logic-pump_code_area).

CI
--

The CI run behind this page is .ci/run in a clean clone of commit 4403854, with an empty HOME: the venv, 323
pytest tests and ``signoff run`` with every bench above and the four planted faults, each caught. It took
46.9 minutes of wall time on 8 cores against the 95 allowed: 31.7 minutes for the benches and 13.6 minutes for
the fault reruns. The run at d0b88eb, before the flow script took over the timing run from the bench, gave
the same figures in 58.0 minutes. The commits after 4403854 change only documents.
