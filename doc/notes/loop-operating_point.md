# Loop decks could not find an operating point

The first ring measurements preset Vctrl with `.ic` and let ngspice find the operating point. With the hold
switches open, Vctrl sees only the filter's capacitors and gates, and the point failed to converge at some
voltages (gmin and source stepping both failed). Once the ring carried its varactor units, the inner nodes of
the varactor devices made the matrix singular in most runs, with or without a hold.

The ring measurements, the vco sweep and the first two runs of every loop bench now start from rest (`uic`):
the ring's three nodes are set so that it starts at once, Vctrl and the filter's inner node are set to the
wanted voltage, and every other node starts at 0 V. The bias settles within about 0.1 ns, and a band measured
from rest came within 0.03 % of one measured from an operating point. The loop runs proper start from the
snapshot, where every node is given, and keep an operating point, with `rshunt=1e12` so that the varactors'
inner nodes have a path to ground.
