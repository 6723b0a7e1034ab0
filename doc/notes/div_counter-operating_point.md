# Counter operating point

With several counters and their div2 drivers in one deck, the DC operating point failed at ss (gmin and
source stepping both gave up on the TSPC clock node), while a single counter converged at tt. The flops'
keepers and the TSPC dynamic nodes leave many nearly floating or bistable nodes. The counter decks therefore
start with `uic` and ramp the supply from zero over 50 ps. Power-up from all nodes at zero is then one more
start state that the counter has to recover from, and it does.
