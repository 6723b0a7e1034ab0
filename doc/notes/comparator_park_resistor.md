# Window bench parking resistor

The first window bench parked Vctrl at its test voltage through 1 Gohm and read a 2 mV miss on the below_low
comparator at 0.21 V. The comparator input draws 1.4 pA of gate leakage at 0.21 V (typical, 4 pA fast and hot),
which drops 1.4 mV across 1 Gohm, so Vctrl sat that far from the intended voltage. A search for the trip point
gave the same 1.4 mV with and without extra capacitance on the preamplifier outputs, which ruled out kickback.
The bench now parks Vctrl through 10 Mohm and prints the actual Vctrl minus tap voltage for each case.
