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
measurement, and the records supply_pushing-try1 to try4 have each try with its change, figure and run.

| Try | Change | Figure | Kept |
|---|---|---|---|
| 1 | self-biased reference of a weak-inversion lvt and slvt pair across a triode lvt device | +1.47 % of starve current per 10 mV in DC at tt, against +5.1 % with the diode pair; the bench's figure was not reached, because the reference does not settle from the benches' uic start | no |
| 2 | try 1 with a pmos that takes a supply-rising current off vbp | 1.90 at tt (code 8, 0 C), drift 3.9 to 5.5 % | no |
| 3 | try 2 with half the compensation | 1.45 at tt (code 8, 0 C), drift 2.6 to 4.8 % | no |
| 4 | the diode pair with the compensation device on its gate | +3.9 % per 10 mV in DC at tt | no |

Two things keep the row out of reach within this ring. The ring's own pushing differs between the bands: in
shares of f, code 0 moves about 2.8 per volt of supply and code 8 about 2.2, while code 0's two-point Kvco is
half of code 8's, so the signed ratio spans about 2.2 from code 0 to code 8 whatever the bias does. A bias
whose supply term is the same for every code can at best centre that span near plus and minus 1.1. And every
oscillator deck of the benches starts from uic, where a self-biased loop or a low-pass on the reference
branch does not settle within the first nanoseconds, so such a bias needs every deck to start from its
operating point first (the note on the self-biased band-centre reference).

The reference spur row holds with the present pushing, since its bench runs from an ideal supply. A supply
tone at the reference frequency adds a spur of its own: 1 mV at 250 MHz on a Kvco of 7.5 GHz/V gives a
narrow-band FM sideband of about -37 dBc at a pushing of 1.0 and about -25 dBc at 4.
