# Comparator kickback onto Vctrl

With the StrongARM input pair on the pins, the channel charge of the input devices is drawn from the pin when the
tail turns on and returned at precharge. For 16 small devices at 0.49 V we estimated 0.4 to 0.5 fC a cycle,
about 1 mV on the 0.55 pF shunt capacitor for half of each reference period. Both comparators load Vctrl, and a
square-wave ripple of that size at 250 MHz would put the reference spur near -30 dBc (estimate, not simulated).

The pins now drive a static preamplifier (slvt input pair, slvt diode and cross-coupled loads, gain 2 to 2.9)
whose operating point does not move with the clock, and the StrongARM hangs on its outputs. The window bench
measures about 0.1 mV peak-to-peak on Vctrl with both comparators and the real filter. The ladder taps have
almost no capacitance and still move by 5 to 8 mV for a few picoseconds at each clock edge. We tried 13 and
26 fF of MOS capacitance on the preamplifier outputs, which cut the tap ripple to 1.1 and 0.7 mV, but the trip
points did not move by even 0.1 mV, so the capacitors were left out.
