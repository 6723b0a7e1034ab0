# supply_pushing, try 2: self-biased reference with supply compensation

Change: try 1 with Np_comp (pmos slvt, 40 nm, 48 fins, gate on the reference's gr, source on vdd through an
enable) taking a current off vbp that rises with the supply, and Nn_ref at 210 fins to hold the band
currents.

Figure: supply_pushing_ratio 1.90 at tt, worst on code 8 at 0 C, where the ring now slows with the supply
(signed -1.90), while code 0 gives +0.34 at 0 C and +0.68 at 105 C. Band drift from 0 to 105 C is 3.9 to
5.5 % at mid-window, since the current rises only 1.065 times. In DC at mid-window the starve current moves
-0.86 / +0.14 % per 10 mV at tt (0 / 105 C), +0.02 / +0.92 at ss and -1.81 / -0.56 at ff.

Runs: benches/dev/push_quick.py at tt, with the vco bench's supply decks changed by hand to start from an
operating point (.ic on the ring and bias nodes, no uic, since the reference does not come back from the uic
start within the dwell) and the Kvco of the kept bias's tuning curves; benches/dev/vco_bias_self_biased.sp
by hand at tt, ss and ff for the DC figures.

Kept: no. The signed ratio spans 2.2 from code 0 to code 8, as it does with the kept bias (+3.95 to +1.61),
so a bias whose supply term is the same for every code can at best centre it at about +-1.1.
