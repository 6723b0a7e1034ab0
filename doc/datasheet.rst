ninebandclock datasheet
=======================

ninebandclock makes a 5.0 to 7.5 GHz forwarded clock from a 250 MHz reference, with N even from 20 to 30, on
the ASAP7 kit at 0.7 V +-5 % and 0 to 105 C. This first page gives the figures of the first whole transistor
loop. Every figure is from the schematic: the transistor netlists of spice/ with an estimated 0.15 fF of wire
on every net, ideal resistors and capacitors, and no layout. Each names the signoff bench and corner that made
it. Rows that are still open are in signoff/pending.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - Coverage margin (worst Vctrl distance inside the window)
     - at least 60 mV
     - 81.0 mV tt, 74.5 mV ss, 64.3 mV ff
     - vco bench at each corner
   * - Coverage margin with every wire load doubled (stretch)
     - at least 60 mV
     - 80.4 mV tt
     - vco bench, cwire = 0.3 fF
   * - Ring start from off, to a period within 2 %
     - at most 2304 ns
     - 3.0 ns tt and ss
     - vco bench, start runs
   * - Detector error over the last 20 cycles, peak to peak
     - at most 3 ps
     - 0.35 ps
     - loop_tt, tt
   * - Mean detector error over the last 20 cycles
     - at most 20 ps
     - 0.52 ps
     - loop_tt, tt
   * - Cycle slips
     - 0
     - 0
     - loop_tt, tt
   * - Supply power at 7.5 GHz, 20 fF load, logic not counted
     - at most 14 mW
     - 0.38 mW
     - power bench, tt
   * - Reference spur at 6.0 GHz
     - at most -35 dBc
     - -41.8 dBc
     - loop_short spur run, tt, 200 steps a cycle

The vco figures at tt and ff and the doubled-wire figure come from a ``signoff run`` in a clean clone, the ss
figure from the vco bench script run by hand at ss. The loop_tt and power figures come from their bench scripts
run by hand at tt, loop_tt before the snapshot was taken with the pump parked and before it was cut from 120
to 100 reference cycles; power and the spur with the pump parked, before the snapshot's Vctrl was set to the
lock voltage. loop_short has given its first errors at every corner (99.8 to 99.9 ps for the 100 ps
lead) and 10 divided edges in 10 cycles, but no complete run of its present form has finished yet.

Tuning
------

The ring has nine bands of about 9 % each, code 0 fastest. Vctrl tunes each band across the window from 0.3 to
0.7 of vdd, which the comparators watch, and a frequency counts as covered where one code holds it with Vctrl
at least 60 mV inside the window at both 0 and 105 C.

.. image:: plots/tuning_curves.png

At tt the nine bands run from 9.28 GHz (code 0) to 4.64 GHz (code 8) at mid-window in steps of 9.0 to 9.1 %,
and the two-point gain at 6 GHz is 6.9 GHz/V, 1.15 times f per volt. Below about 0.28 V the tuning device
turns off and the gain falls, which shows as the knee in the curves. The worst covered frequency at tt is
7.3 GHz on code 2. At ss the whole plan runs 17 to 24 % slow and at ff 13 to 27 % fast, against the planned
12 %, because the band-centre reference of two diodes follows threshold and supply. Coverage still holds at
every corner, at ff by only 4 mV (doc/notes/vco_bias-corner_spread.md). The gain also moves with temperature,
1.05 to 1.32 times f per volt at 0 C and 0.74 to 0.91 at 105 C, wider than the loop budget allows; that
belongs to the model rows still to come.

Lock
----

The loop is calibrated the way the control logic will do it. The band search holds Vctrl at mid-window and
picks the band nearest the target, and the gain trim holds Vctrl at the two outer taps, turns the frequency
difference into the count difference that 512 reference cycles would show, and picks the pump code whose
product with it is nearest the trim target (1336, eight times the typical count difference of 167). The loop
then starts from a snapshot of every node in lock, with the reference moved 400 ps ahead of the divided edge.

.. image:: plots/lock_transient.png

At tt the calibration picks band 5 and pump code 8 from a count difference of 167, and the loop locks at
Vctrl = 346.6 mV. From the 400 ps step (398.3 ps measured at the first edge) the error crosses zero after
about 35 ns, undershoots to -40 ps and is inside 3 ps peak to peak from about cycle 60. Over the last 20 of
120 cycles it is 0.35 ps peak to peak with a mean of 0.52 ps, with no slip. The pump's up and down currents
agree within 3 % over the window at every corner (benches/dev/cp_dc.sp).

Bench run times
---------------

The loop benches spend their time in the BSIM-CMG devices: about 29 ms a time point for the 655-transistor
core when the machine is otherwise idle. The times below were measured while other runs shared the machine,
so they are upper figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Run
   * - vco (126 tuning runs, 2 start runs)
     - 14 to 17 min a corner with the 1.2 ns sweep, 22 min at ss with the committed 1.6 ns sweep
     - signoff run in a clean clone; by hand at ss
   * - loop_tt (calibration, snapshot, 120 cycles)
     - 87 min
     - by hand at tt; 100 cycles are expected near 70 min, so minutes = 90
   * - loop_short (calibration, snapshot, spur, lead and lag)
     - not yet known: the clean-clone run passed the 30-minute default time-out during the lag run, so minutes = 90
     - signoff run in a clean clone
   * - power (calibration, snapshot, 8 cycles at 7.5 GHz)
     - about 26 min
     - signoff run in a clean clone


What is not built yet
---------------------

The phase-domain model, the jitter estimate, the buffer bench with mismatch, the settling runs at the other
corners, the control logic and its flow come next. Their rows stand in signoff/pending, as do the matching of
the comparator and the clock buffer, which was traded for loop run time (doc/notes/mismatch-merged_fins.md).
