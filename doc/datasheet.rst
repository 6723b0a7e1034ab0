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
   * - Coverage margin (worst Vctrl distance inside the window)
     - at least 60 mV
     - 81.3 mV tt, 74.5 mV ss, 64.2 mV ff
   * - Coverage margin with every wire load doubled (stretch)
     - at least 60 mV
     - 80.9 mV tt, 5.5 mV ss (missed), 63.2 mV ff
   * - Ring start from off, to a period within 2 %
     - at most 2304 ns
     - 3.0 ns tt, 3.0 ns ss, 2.3 ns ff
   * - First detector error of the 400 ps step
     - within 10 % of the step
     - 399.4 ps
   * - Detector error over the last 20 cycles, peak to peak
     - at most 3 ps
     - 0.88 ps
   * - Mean detector error over the last 20 cycles
     - at most 20 ps
     - 0.01 ps
   * - Cycle slips
     - 0
     - 0
   * - Divided edges in ten cycles from lock, less ten
     - 0
     - 0 at tt, ss and ff
   * - Corrections of the right sign after a 100 ps lead and lag
     - 2
     - 2 at tt, ss and ff
   * - Reference spur at 6.0 GHz
     - at most -35 dBc
     - -61.2 dBc tt, -59.5 dBc ss, -59.4 dBc ff
   * - Supply power at 7.5 GHz, 20 fF load, logic not counted
     - at most 14 mW
     - 0.38 mW

Every figure above comes from one ``signoff run`` of the configuration in a clean clone of the commit that
brought the bias run into the loop snapshot, through .ci/run. The coverage and start figures are from the vco
bench at each corner, the step, error and slip figures from loop_tt at tt (100 reference cycles), the count,
sign and spur figures from loop_short at each corner (the spur run at 200 steps a VCO cycle), and the power
from the power bench at tt. With every wire load doubled, the ss ring's fastest band no longer reaches 7.5 GHz
with 60 mV to spare, which is a stretch row and stays open with the doubled-wire work.

Tuning
------

The ring has nine bands of about 9 % each, code 0 fastest. Vctrl tunes each band across the window from 0.3 to
0.7 of vdd, which the comparators watch, and a frequency counts as covered where one code holds it with Vctrl
at least 60 mV inside the window at both 0 and 105 C.

.. image:: plots/tuning_curves.png

At tt the nine bands run from 9.41 GHz (code 0) to 4.70 GHz (code 8) at mid-window and 0 C, and from 9.06 to
4.48 GHz at 105 C, in steps of 9.0 to 9.2 %. Below about 0.28 V the tuning device turns off and the gain
falls, which shows as the knee in the curves. The worst covered frequency at tt is 7.31 GHz on code 3. At ss
the whole plan runs 17 to 24 % slow and at ff 13 to 27 % fast, against the planned 12 %, because the
band-centre reference of two diodes follows threshold and supply. Coverage still holds at every corner, at ff
by only 4 mV (doc/notes/vco_bias-corner_spread.md). The gain measured between 0.3 and 0.7 of vdd moves with
temperature, 1.05 to 1.31 times f per volt at 0 C and 0.74 to 0.90 at 105 C, wider than the loop budget
allows; that belongs to the model rows still to come.

Lock
----

The loop is calibrated the way the control logic will do it. The band search holds Vctrl at mid-window and
picks the band nearest the target, and the gain trim holds Vctrl at the two outer taps, turns the frequency
difference into the count difference that 512 reference cycles would show, and picks the pump code whose
product with it is nearest the trim target (1336, eight times the typical count difference of 167). The loop
then starts from a snapshot of every node in lock, with the reference moved 400 ps ahead of the divided edge.

.. image:: plots/lock_transient.png

At tt the calibration picks band 5 and pump code 8 from a count difference of 166, and the loop locks at
Vctrl = 346.5 mV. From the 400 ps step (399.4 ps measured at the first edge) the error crosses zero after
about 41 ns, undershoots to -38 ps and is inside 3 ps peak to peak from about cycle 55. Over the last 20 of
100 cycles it is 0.88 ps peak to peak with a mean of 0.01 ps, with no slip. The pump's up and down currents
agree within 3 % over the window at every corner (benches/dev/cp_dc.sp).

Bench run times
---------------

The loop benches spend their time in the BSIM-CMG devices: about 29 ms a time point for the 655-transistor
core when the machine is otherwise idle. The times below are the wall times of each corner's run in the
clean-clone ``signoff run``, with 16 runs sharing 8 cores, so they are upper figures for the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time a corner
     - minutes allowed
   * - vco (126 tuning runs, 2 start runs)
     - 14 to 16 min
     - 45
   * - loop_tt (calibration, bias run, snapshot, 100 cycles)
     - 73 min wall, 72 CPU-min as the bench prints it
     - 90
   * - loop_short (calibration, bias run, snapshot, spur, lead and lag)
     - 37 to 39 min
     - 90
   * - power (calibration, bias run, snapshot, 8 cycles at 7.5 GHz)
     - 17 to 18 min
     - 60
