# oscillator_drift, try 3: the matched band-centre reference

Change: the diode pair replaced by the matched self-biased reference of oscillator_reference-try3, whose current
rises 1.160, 1.165 and 1.152 from 0 to 105 C at tt, ss and ff (DC, starve copy at mid-window), against 1.150,
1.222 and 1.099 for the diode pair. The ring and the tuning devices are those of the tree before the flat
tuning path. A rise that is the same at every corner is what the drift at ss and ff asks for.

Figure: band drift from 0 to 105 C at mid-window, 2.59 % at tt on code 8 (vco bench), against 2.12 % with the
diode pair. The rise at ss and ff comes from the DC deck only.

Run: benches/vco.py at tt, and benches/dev/vco_bias_matched_dc.sp at tt, ss and ff, by hand. The vco bench
was not run at ss or ff with this reference.

Kept: no. The reference's current rests on an ideal resistor, which the band-centre reference must not use
(note on the matched band-centre reference).
