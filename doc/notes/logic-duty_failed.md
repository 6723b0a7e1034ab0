# Failed duty search kept its end codes

A search that ended on the lowest or highest code set duty_failed, but the logic still applied the mean of the
two chopped codes, so a detector stuck high or low left fclk at an end code. With track set, tracking then
started from those end codes and moved the applied code while duty_failed stood, as a review of the third
cut's plan pointed out.

When either chopped search ends on 0 or 127, nbc_duty now applies 64, the untrimmed centre, sets both chopped
codes to 64 and raises failed. Tracking is held while failed is set, which lasts until the next search, and
while the sticky duty_failed bit stands. locked still rises, since the clock is on frequency.

The logic bench covers a detector stuck high, one stuck low, one that follows chop, and one stuck high with
track set. The duty search replay (benches/dutysearch.py) applies the same rule, and the Icarus cases of
nbc_duty compare the two on the end-code curves and on a chop-following detector.
