# oscillator_drift, try 2: band units with varactors on the starve nodes

Change: the band units of supply_pushing-try9 (slvt varactor pairs on out, rvt varactors of 5 fins on top and
bottom, fixed load of 5 fins) with the bias of the tree before the flat tuning path. The try was made for the
ring's own supply pushing, and its drift is recorded here because the units change how the ring's speed
follows temperature.

Figure: band drift from 0 to 105 C at mid-window, 2.91 % at tt on code 0, against 2.12 % for the drawn ring
(vco bench). Code 0 runs 9.886 GHz at 0 C and 9.598 GHz at 105 C, code 8 4.350 and 4.424 GHz.

Run: benches/vco.py at tt with that ring_stage, by hand. ss and ff were not run on the vco bench.

Kept: no. The drift rises at tt, since the varactors on the starve nodes store less charge when hot.
