# Duty tracking walked its two codes apart

The first tracking rule stepped each chop phase's code towards that phase's own decision, once every 4096
cycles, and applied the mean of the two codes. Both decisions are taken at the applied mean, not at the
phase's own code, so with any comparator offset the two phases disagree about the same code. With the offset
adding to the duty error under chop low, the chop-low search ends above the mean and the chop-high search
below it. At the mean the chop-low decision then reads low and the chop-high decision reads high, so the
chop-low code steps up and the chop-high code steps down, every period, until one of them reaches an end code.

We replayed it in Python on a linear curve of 0.3 % a code at 54.25 % for code 32, with the detector tripping
at 50.9 % under chop low and 49.1 % under chop high. The searches give 20 and 14 and apply 17 (49.75 %).
The literal rule takes the chop-high code to 0 in 14 periods (57k reference cycles), after which the applied
code follows the chop-low decision alone and sits at 20 or 21 (50.65 to 50.95 %), so the offset is back in
the correction and the chop-high code is stuck at an end code. On the same slope from 41.05 % at code 0 the
codes end at 63 and 0 after 40 periods, and the applied code at 32.

Tracking now holds both codes when the two chopped decisions at the applied code disagree, and steps both
by one code in the same direction when they agree. On the same curve the codes stay at 20 and 14. The
replay's tracking tests and the Icarus tracking case (8 periods after a 3 % drift) check this rule.

Note that the hold leaves a dead zone as wide as the offset around the searched code. After a drift of 3 %
on the linear curve above the codes step from 32 and 26 to 25 and 19 and stop at 50.65 %, because from there
the two decisions disagree. A drift smaller than the offset is not followed at all, so tracking keeps the
search's result only within the offset (about ±1.5 % of duty at the measured 3σ). A new search removes it.
