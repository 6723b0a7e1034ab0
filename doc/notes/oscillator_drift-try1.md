# oscillator_drift, try 1: the flat tuning path

Change: the tuning arms of vco_bias with resistors in their sources and copies taken back onto vbp through
mirrors whose gain falls with temperature (oscillator_gain_knee-try4). The band-centre
reference is unchanged. The try was made for the Kvco's temperature ratio, and its drift is recorded here
because the tuning current at mid-window also moves with temperature.

Figure: band drift from 0 to 105 C at mid-window, vco bench by hand:

| Corner | Before | This try |
|---|---|---|
| tt | 2.12 % (code 0) | 2.28 % (code 0) |
| ss | 5.11 % | 4.59 % (code 8) |
| ff | 4.38 % | 4.47 % (code 0) |

Run: benches/vco.py at tt, ss and ff (NBC_CORNER), on the tree of "vco_bias: degenerated tuning arms with copies
through falling-gain mirrors".

Kept: no (note on the flat tuning path and the whole loop). The drift target of 2.5 % was still missed at ss,
where the bands run faster when hot, and at ff, where they run slower. The diode pair's current rises 1.22 from 0 to 105 C at ss and 1.10 at ff
against 1.15 at tt, so a fix of the tuning path alone cannot hold both.
