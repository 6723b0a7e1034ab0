# supply_pushing, try 3: half the compensation

Change: try 2 with Np_comp at 24 fins and Nn_ref at 188 fins.

Figure: supply_pushing_ratio 1.45 at tt, worst on code 8 at 0 C (signed -1.45); code 0 gives +0.82 at 0 C
and +1.09 at 105 C. Band drift 2.6 to 4.8 % at mid-window.

Run: benches/dev/push_quick.py at tt, as in try 2.

Kept: no. The spread across the codes is unchanged (+0.82 to -1.45 at 0 C), so no single compensation brings
every code within 1.0, and the reference's slope with temperature is still too low for the drift.
