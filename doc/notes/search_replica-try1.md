# search_replica, try 1: tuning steps steered from the band-centre current

Change: the tuning devices replaced by four differential pairs that steer copies of the band-centre current
into vbp as Vctrl passes their taps (the note on the gain against temperature), tail of 1 of 8 fins, Nn_ref
at 144 fins.

Figure: search_failures 1 at ss. At N = 30 the trim is clipped, and the crossover falls to 2.82 MHz.

Run: the vco bench by hand at tt, ss and ff, and the model bench by hand at ss, on the second cut's ring.

Kept: no.
