# oscillator_gain_temperature, try 3: arm copies taken back through mirrors whose gain falls with temperature

Change: the same as try 3 for the gain knee, which serves for both. Try 2 added current through a mirror whose
gain rises with temperature. Here a copy of each arm is taken back off vbp through a mirror whose gain falls
with temperature, so the net slope rises. Each mirror runs from a high-threshold diode to a low-threshold
output (pmos rvt into pmos slvt for the nmos arm's copy, nmos lvt into nmos slvt for the pmos arm's copy). In
weak and moderate inversion its gain goes as the exponential of the threshold gap over nUt, which falls as the
temperature rises. The copies take back part of each arm's own current, so the net is zero-centred in the same
way as the arms and the mid-window current hardly moves (the earlier steps in the note on gain against
temperature and try 2 both raised it).

In DC at tt the nmos copy path's slope at 105 C is 0.70 of its 0 C value with a pmos lvt diode and about 0.62
with a pmos rvt diode, against about 0.8 for a degenerated arm alone. A net slope that rises by a fifth then
needs the copies to take back well over half of the arms' slope, so the arms are more than twice as strong as
in try 1. Between VL and VH the net tuning current at tt is 172 uA at 0 C and 202 uA at 105 C.

Figures (schematic, vco bench): two-point Kvco at 105 C over 0 C is 0.960 to 1.014 by code at tt (0.681 to
0.717 with the second cut) and 1.022 to 1.133 at ss (0.674 to 0.746). At ss only codes 0 and 1 exceed 1.1
(1.133 and 1.099), because at 0 C their bottom segment sits on the ring's low-current limit, which lowers
their cold Kvco. kvco_min / max_fpv is 0.792 / 1.343 at 0 C and 0.803 / 1.290 at 105 C at tt, and 0.697 /
1.309 and 0.789 / 1.338 at ss. The trim's count difference at N = 24 is 174 cold and 168 hot at tt (172 and
118 with the second cut). The full table, noise and pushing are in try 3 for the gain knee.

With the sizes of try 4 for the gain knee (the candidate) the ratio is 0.950 to 1.003 at tt, 1.003 to 1.098 at
ss and 0.915 to 0.944 at ff, every code inside 0.9 to 1.1, with the two-point Kvco at 0.73 to 1.37 f/V cold
and 0.80 to 1.35 f/V hot over the three corners.

Runs: benches/dev/mirror_flavours.sp, benches/dev/vco_bias_tune_dc.sp and benches/dev/tune_dc.py at tt and ss,
the vco bench by hand at tt and ss, and with the sizes of try 4 for the gain knee at tt, ss and ff.

Kept: the scheme is kept, with the sizes of try 4 for the gain knee.

With the sizes of try 4 it went into vco_bias and came out again the same day, since the whole transistor loop
at tt then missed agreement_gain (note on the flat tuning path and the whole loop). The vco bench's ratio in
Hz per volt, which the loop sees, is 0.956 to 0.980 at tt, 1.048 to 1.108 at ss and 0.894 to 0.903 at ff.
