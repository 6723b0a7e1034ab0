# The calibration's ring ran slower than the core's

## Wander past its row

In the clean-clone CI run at 358e291 loop_tt's error still moved 3.66 ps over its last 20 cycles against the 3 ps
row (lock_typical_wander), where the run at faa3d70 gave 1.42 ps. The cause was the deck that the calibration
tunes the ring in (loopsetup.tune, from loopsetup.oscillator_deck). It loaded ring node n2 with the clock buffer's
2-fin first stage, while pll_core puts the slicer adjuster there, whose input sees n2 through 16 kOhm. The same
ring at tt, band 4, Vctrl at mid-supply ran at 6.7341 GHz in that deck and 6.7769 GHz in the core. The lock
voltage from the calibration was therefore about 0.6 % slow for the core, and the loop started 30.1 MHz off.

Fix: oscillator_deck takes adjuster=True, which puts dcc_adjust at code 64 between n2 and the buffer, and tune uses
it (6.7786 GHz there). loop_tt in the CI run at 0e0e392: 1.91 ps, initial frequency error -12.0 MHz.

## The jitter bench's kicks

The CI run at e17a448 had the adjuster in the calibration only. The jitter bench times its impulse-sensitivity
kicks on the carrier at the calibrated lock voltage, but its own decks still left the adjuster out. Its ring then
ran 0.6 % off the carrier, and the bench stopped at tt and with doubled wires with "the kick at 22.8 ns did not
raise its node". Fix: every deck of the jitter bench carries the adjuster too (0e0e392; 3.45 ps at tt).

## Why the vco bench leaves it out

With the adjuster in every oscillator deck, the vco bench at ff, by hand:

- The start from rest at 0 C (90 ns at three times the sweep's step, 9.56 ps) stopped on a time step too small
  at 89.8 ns, after singular-matrix warnings on a varactor's internal node.
- Each of these changes to that deck was tried alone, and none ran it through: rshunt=1e12 (stopped at 27.0 ns),
  gmin=1e-11 and itl4=40 (both at 89.8 ns), xmu=0.45 and method=gear (both stopped within 14 ns). Only a step of
  twice the sweep's ran through, at 81 against about 48 CPU-seconds.
- A sweep deck cost 18 % more (19.3 against 16.4 CPU-seconds at code 4, 0 C).
- search_margin fell from 76.5 to 61.4 mV.

The vco bench and the ring decks of the model, lock_fit and logic benches therefore still load n2 with the buffer
(vco_deck_adjuster in signoff/pending).

## The flow under make -j

For the run at e17a448, make test ran pytest and the sign-off through a make -j2. The flow bench's own make then
took the jobserver flags from the environment and stopped at once on a missing floorplan SDC. make test runs the
two one after the other again. benches/flow.py does not clear the make flags it inherits.
