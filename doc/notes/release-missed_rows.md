# Rows missed at release

One row of the specification's supply and mismatch rows stays missed after its recorded tries, and it stands
in signoff/pending with its best figure: supply_pushing. The detector's gain near zero and the calibration
replica, which stood here before with three tries each, are now met (the detector's reset from its outputs,
and the ring's fixed load with the trim target at 1170). The oscillator's design targets that are not met
yet are in signoff/pending too. They are not rows of the specification and gate nothing.

## supply_pushing

At fixed Vctrl and code the ring may move at most 1.0 times its two-point Kvco per volt of vdd, worst over
the nine codes and both temperature ends. The vco bench moves every supply of its deck 10 mV both ways. The
kept design gives 3.8 to 4.3 at tt and ss and 2.9 at ff, worst on code 0 (vco bench by hand on the third
cut; the CI run named in the datasheet has the final figures). The note on supply pushing has the
measurement, and the records supply_pushing-try1 to try5 have each try with its change, figure and run.

| Try | Change | Figure | Kept |
|---|---|---|---|
| 1 | self-biased reference of a weak-inversion lvt and slvt pair across a triode lvt device | +1.47 % of starve current per 10 mV in DC at tt, against +5.1 % with the diode pair; the bench's figure was not reached, because the reference does not settle from the benches' uic start | no |
| 2 | try 1 with a pmos that takes a supply-rising current off vbp | 1.90 at tt (code 8, 0 C), drift 3.9 to 5.5 % | no |
| 3 | try 2 with half the compensation | 1.45 at tt (code 8, 0 C), drift 2.6 to 4.8 % | no |
| 4 | the diode pair with the compensation device on its gate | +3.9 % per 10 mV in DC at tt | no |
| 5 | a second self-biased reference with a supply-compensated output branch, -0.8 to +1.1 % per 10 mV in DC | 1.54 at tt (code 8, 0 C), drift 1.86 % | no, its current moves 12.4 % (sigma) under mismatch against 1.7 % for the diode pair |

Two things keep the row out of reach within this ring. The ring's own pushing differs between the bands:
with try 5's reference, whose own supply term is near zero, the ratio runs from 0.23 on code 0 to 1.54 on
code 8 at 0 C. At 105 C it runs from 0.77 on code 0 through 0.05 on code 2 to 1.18 on code 8, where the dip
shows the sign turning, so the signed span is about 1.95. A bias whose supply term is the same for every code
can at best centre that span near plus and minus 1.0, and not at both temperature ends at once. And a reference whose
supply term is small enough is a self-biased loop, whose small pair difference makes it far more sensitive
to threshold mismatch than the diode pair (the note on the self-biased band-centre reference). The row needs
a ring whose pushing moves less between the bands, or a trim of the band-centre current at start-up.
