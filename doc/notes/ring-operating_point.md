# Ring operating point

With the band units in place the DC operating point of the ring is hard to find. Newton meets a singular
matrix on the internal nodes of the varactors (source and drain tied together), and with `.ic` on two ring
nodes the operating point failed outright. The dev decks therefore start every transient with `uic`,
preset n1 low and n2 high, and measure the frequency only after the bias has settled (rise 4 to rise 8).
A deck that does need an operating point of the ring should give it `.options rshunt=1e12`, which
removed the failures in our tries.
