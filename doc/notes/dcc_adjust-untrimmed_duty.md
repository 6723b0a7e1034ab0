# dcc_adjust: untrimmed duty at code 32

## Slow taper edge multiplied the input stage's offsets

With the 24-fin taper (commit d2956f4) the buffer bench's duty deck at code 32 read 49.22 to 53.27 % at tt and
48.05 to 55.69 % at ss, against 49.44 to 51.68 % and 48.00 to 50.94 % for clock_buffer alone. With the
adjuster's offsets removed the ss deck read 50.7 to 52.75 %, so most of the spread came from the adjuster.

We kept the offsets of one group of the adjuster's devices at a time (ss, same 30 seeds):

| Offsets kept | Duty at ss |
|---|---|
| none | 50.70 to 52.75 % |
| both adjusting stages | 50.72 to 52.68 % |
| taper alone | 49.71 to 53.40 % |
| input stage alone | 48.08 to 55.35 % |
| input, first and taper | 48.12 to 55.43 % |

The 2-fin input stage alone gave about 2.5 times the spread that the same stage gave in front of clock_buffer.
A nominal run at ss showed why: the taper node swung only from 0.02 to 0.58 V on a 0.665 V supply, since 24
fins drove the first adjusting stage's 382 fins at twice the length. A signal that does not reach the rail
turns a timing error into a level error, and the next stage's threshold turns it back into a larger timing
error. The same mechanism probably made 64 nm fingers triple the spread.

The taper now has five stages of 2, 4, 10, 26 and 68 fins, each with a fanout of about 2.5 and the last
under 6. In the same nominal run every taper node now swings rail to rail, and early stops 20 mV short.

| Sizing | tt | ss | ff |
|---|---|---|---|
| taper 2, 4, 24 (d2956f4) | 49.22 to 53.27 % | 48.05 to 55.69 % | not run |
| taper 2, 4, 10, 26, 68 | 48.89 to 51.87 % | 46.67 to 51.03 % | 49.47 to 52.07 % |
| same, fixed parts one code up | 49.28 to 52.25 % | 47.30 to 51.65 % | 49.78 to 52.38 % |
| same, fixed parts about 1.5 codes up | 49.48 to 52.45 % | 47.64 to 51.98 % | 49.94 to 52.54 % |

## Centring the mean

With the longer taper the ss mean fell about 1.1 % below the middle, while tt and ff sat slightly above it.
The fixed parts now lean upwards. One code (129 fins of pull-up and 127 of pull-down in the first stage, the
reverse in the second) left only 0.30 % of margin at the ss floor. With two more fins moved in the first stage
(130 and 126), about 1.5 codes, the smallest margin is 0.46 % (ff ceiling) and the ss floor keeps 0.64 %. One
code moves the duty by about 0.6 % at ss and 0.4 % at tt, so the lean follows the corners roughly as the error
did.

## Range and step

The curves below were run with the one-code lean, which shifts them by half a code from the final sizing.
The nominal curve at 5.0 GHz was run with one instance each at codes 0, 16, 31, 32, 33, 48 and 63 (no offsets,
clock_buffer into 20 fF, the same input as the duty deck). The range rows still fail at every corner. At tt the
range was about ±8.7 % with the 24-fin taper. The sharper edge into the first adjusting stage likely shortened
its delay, of which the range is a share.

| Corner | Code 0 | Code 63 | Mean step | Step 31 to 32, 32 to 33 |
|---|---|---|---|---|
| tt | -15.55 ps (-7.8 %) | +15.08 ps (+7.5 %) | 0.49 ps | 0.40, 0.48 ps |
| ss | -22.44 ps (-11.2 %) | +21.42 ps (+10.7 %) | 0.70 ps | 0.55, 0.69 ps |
| ff | -12.31 ps (-6.2 %) | +11.97 ps (+6.0 %) | 0.39 ps | 0.33, 0.38 ps |

At 7.5 GHz the targets are ±16.7 ps, and the step at ss already breaks the 0.8 ps limit near the centre:

| Corner | Code 0 | Code 63 | Mean step | Step 31 to 32, 32 to 33 |
|---|---|---|---|---|
| tt | -16.13 ps (-12.1 %) | +15.57 ps (+11.7 %) | 0.50 ps | 0.39, 0.50 ps |
| ss | -30.16 ps (-22.6 %) | +28.43 ps (+21.3 %) | 0.93 ps | 0.62, 0.83 ps |
| ff | -12.42 ps (-9.3 %) | +12.10 ps (+9.1 %) | 0.39 ps | 0.32, 0.39 ps |

At ss the curve bends upwards towards both ends at 7.5 GHz (about 1.05 ps a step from 0 to 16 and from 48 to 63),
probably because a code near either end weakens one side so far that its node barely settles in a half period.

Every code was run nominally at the two extreme cases. At ss, 7.5 GHz, every step rises, from 0.62 ps (31 to 32)
to 1.36 ps (0 to 1), and most steps exceed 0.8 ps. At ff, 5.0 GHz, the steps lie between 0.33 and 0.43 ps.
Monotonicity under mismatch (30 seeds at every code) was not run.

Note that the two targets cannot both be met with six bits. From code 32 to code 63 there are 31 steps, and
31 steps of 0.8 ps give at most 24.8 ps, short of the 25 ps needed at 5.0 GHz even with every step at the
limit at every corner. The step follows the corner by about a factor of 2 between ss and ff, so a sizing whose
ss step is 0.8 ps reaches about half the range at ff.
