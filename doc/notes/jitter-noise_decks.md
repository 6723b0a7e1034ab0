# Noise decks of the jitter estimate

The first ring noise deck held the three ring nodes and the two bias nets with sources and kept the rest of
the oscillator deck, so the divide-by-2, its dummy and the clock buffer hung on the held nodes. The operating
point of the 23rd of 24 points of the cycle then failed after gmin and source stepping ("Transient op failed,
timestep too small"), and every later point took about a minute to fail the same way. The same point
converged at once when it was run alone, so Newton was caught by the state that the point before it left,
most likely in the latches of the dividers. The loads add only gate capacitance, and a node held by a source
takes no noise current through a gate, so the noise decks now keep only the sources and the blocks whose
noise they measure (the ring, or the ring and its bias). The 24 points then take about 27 s of CPU.

A `write` right after `noise` found no frequency vector, because the current plot after a noise analysis is
the integrated noise, not the spectral density. Every noise run is now followed by `setplot noise1`, the
write, and `destroy all`, so the next noise analysis is noise1 again and no file can pick up an older run.

These decks also need `.options sparse` (KLU breaks .noise) and `rshunt=1e12` for the varactors' inner nodes,
as the ring's other operating points do.
