# Calibration fails at ss on the fast bands

The model bench replays the band search, the gain trim and the range check on the ring fitted at the corner, for every N with the trim at 0 C and at 105 C. With the second cut of the ring, two N fail at ss (search_failures = 2), while tt and ff calibrate every N:

| N | Trim at | Band | Low and high tap counts | Count difference | Result |
|---|---|---|---|---|---|
| 28 | 105 C | 1 | 484, 570 | 86 | 1336 / 86 = 15.5, so code 15 is clipped and the trim fails |
| 30 | 0 C | 0 | 496, 584 | 88 | 512 is 16 counts above the low count, short of 0.21 x 88 = 18.5, so the range check fails |
| 30 | 105 C | 0 | 496, 571 | 75 | 1336 / 75 = 17.8, so the trim fails |

Two things meet here. The ring's gain across the window at ss and 105 C is low on the fast bands, so the count difference falls below the 87 that code 15 needs at the trim target of 1336. At N = 30 and 0 C, a straight line through the tap counts puts 7.5 GHz on band 0 about 48 mV above VL, short of the 56 mV (0.21 of the window) that the range check asks for.

Both belong to the oscillator (the gain and the reach of band 0 at ss). Neither the trim target nor the range check was changed.
