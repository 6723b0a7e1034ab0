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
