# Fast bands fail the range check at N = 20

The logic bench moves every band of the ring fitted at tt by +20 % and -20 %, which is about the spread that
the oscillator shows at ff and ss (see the note on the band-centre current). At +20 % and N = 20 the search
walks from code 4 to code 8, whose mid-window count is 284 against 256 in the model's replica of the
calibration, inside search_limit (31). The replica's trim counts 480 at hold_low and 680 at hold_high, so the
target of 512 lies only 32 counts above the low count against the 42 (0.21 of 200) that the range check asks
for. The logic in the bench ends the same way, on code 8 with a count difference of 200, search_failed set and
the loop parked. The first cut of the ring gave the same result (37 counts against 41).

The logic does what it must here. Read on a straight line between the taps, 32 of the 200 counts put the lock
point of code 8 about 45 mV above VL, short of the 60 mV that the coverage row asks for. The case stays in the
bench as a listed miss until the band-centre current follows the process less, and search_limit and the range
share are not changed for it. The three other spread cases (ss at N = 20 and 30, ff at N = 30) lock.

## Mended by a longer last band unit

Band 8 is the only band that the fast corner needs for 5.0 GHz, so the last varactor unit (b7, used by band 8
alone) is drawn longer than the grading asks: 320 nm against 213 nm. That moves band 8 down by 3.3 % at tt
(mid-window at 0 C, 4.46 GHz against 4.61), which makes the step from band 7 to band 8 about 12 % against the
9 % of the others. With every band 20 % fast the search at N = 20 still ends on code 8 (mid-window count 275),
and the range check passes, so the case locks and the logic bench has no failed case.

We ran the vco bench at every corner and the model bench at ff with 270, 300, 320 and 340 nm (hand runs).
Only ff moves: its coverage margin falls from 90.7 to 79.4 mV and its search margin from 92.5 to 74.4 mV (N = 22,
band 8) at 320 nm, both still well past 60 mV, and the ff crossover and margin stay at 4.53 to 13.48 MHz and
54.8 deg. By the counts above, the range check needs band 8 about 1.9 % lower in this case. 300 nm moved it
2.7 %, close to that, and 340 nm took the ff coverage margin down to 77.4 mV, so 320 nm sits between them. The drift of band 8 at ss rises from 5.5 to 5.8 %.

## Again after the ring's fixed load

The third cut added a fixed varactor load to every ring stage and a stronger tuning device for the start at
ss, N = 30 (the note on the ring's fixed load). The count difference of band 8 in the +20 % case grew to 190,
and the logic bench failed spread_ff_n20 again (search_failed, run by hand at tt). The model's replica of the
calibration on the same fitted ring left 512 exactly 40 counts above the low count against 39.9, so the
RTL's counts fell on the wrong side. With the last band unit at 350 nm the case locks on code 8 (mid-window
count 276 in the spread model), and the logic bench has no failed case (logic bench by hand at tt). The vco
bench at ff gives a coverage margin of 73.1 mV (76.7 at 320 nm) and a search margin of 77.7 mV (66.0 at
320 nm, where N = 22 at 105 C sat near VH on band 8), and 73.2 and 74.7 mV with doubled wire (vco bench by
hand at ff). The other corners were not rerun on this change before the CI run.
