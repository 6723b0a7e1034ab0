# Loop benches over their CPU budgets

loop_tt took 72 to 74 CPU-minutes in CI against its 70, loop_short 38 against 22 and power 17 against 12. A
time point of the whole core costs 22 to 30 ms, so we counted the time points of every run (spicelib now logs
them with `rusage tranpoints`) and budgeted them at 30 ms. The loop runs themselves were already at the rule's
50 steps a VCO cycle. The time that could go was in the runs around them.

| run | before | now | change |
|---|---|---|---|
| bias blocks from rest, 300 ns | 15,000 points (small deck) | 1,500 | 200 ps step instead of 20 ps |
| snapshot, align | 20 ns, 6,000 points | 12 ns, 3,600 | three reference cycles from rest |
| snapshot, settle | about 27 ns from rest, 8,100 points | about 10 ns, 2,900 | goes on from the align run's last state |
| loop_short, lead and lag | 42 ns each | 39 ns each | each run ends with its counting window |
| loop_short, spur at 200 steps | 7 reference periods, 36,000 points | 2 periods, about 11,000 | spur fitted over two periods |
| power, loop run at N = 30 | 8 reference periods, 12,300 points | 3 periods, about 4,900 | average over periods 1 and 2 |

The numbers are for N = 24 at tt, except for power, on the first cut of the ring. The node voltages at the end
of the bias run at 200 ps steps were within 15 nV of those at 20 ps at tt and at ss. The snapshot's settle run
used to start from rest a second time, so it repeated the align run's start-up. It now takes the align run's
node voltages at its end as an operating point (Vctrl back on the lock voltage) and puts the reference on the
next divided edge. Two reference edges are enough for the detector to leave the state in which the align run's
divided edges, with no reference, left it. With this snapshot, loop_short at tt gave the same first
corrections as before (+2.160 and -2.076 mV against +2.16 and -2.08 mV), the same counts and signs, and -61.16
dBc over the old spur window. power gave 0.3835 mW over the old window, and every single reference period from
the first came within 0.1 % of that, so two periods after one for the pump's turn-on are enough.

## The spur over two periods

The old spur estimate took the excess phase of the clock edges less a fitted quadratic over six reference
periods, and over fewer periods the quadratic takes up part of the tone. The quadratic and the tones at the
reference frequency and three harmonics are now fitted together. Over one period the quadratic and the cosine
at the reference frequency are still too alike: the level moved between -66 and -77 dBc with the number of
harmonics fitted and the start of the window, while over one window of two periods or more every variant
agreed within 0.1 dB. Two periods are the least.

The level found depends on where the window sits, because the run from the parked snapshot is not settled. In
the spur run of 7 periods at tt, the detector error drifted from -1.0 to -3.1 ps and the ripple grew from
period to period. Two periods from the first reference edge give -64.9 dBc and periods 1 to 6 give -61.2 dBc.
Over the same window of three periods or more, the joint fit and the old estimate agree within 0.1 dB. Over
two periods the old estimate is about 0.5 dB lower, as its quadratic takes up part of the tone. The bench now
reports the first two periods, 3.7 dB below the figure over six periods, because the budget leaves no room for
a later window at 200 steps a cycle. The specification's limit is -35 dBc.
