# Detector and pump gain near zero phase error

The model bench drives the detector with the reference and a divided clock through the reference's 200 ohm source impedance, lets it drive the pump at the code that the trim gives at N = 24, and integrates the current into Vctrl, held mid-window, over each reference cycle. One run steps the divided edge through -20 to +20 ps, one cycle each, with zero-error cycles before and after, at a 1 ps step. The gain at an error e is (Q(e) - Q(0)) / e, and each side is compared with the same side's gain at 20 ps, so the pump's up and down mismatch does not count as a dead zone.

There is no dead zone. The gain is higher near zero instead, and the row (within 20 % from 2 to 5 ps) is met at no corner:

| Corner | Code | Q(0) | Gain at -20 ps | Gain at -2 ps | Gain at +2 ps | Gain at +20 ps | Worst deviation |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.012 fC | 20.0 uA | 27.5 uA | 26.5 uA | 18.6 uA | 42.5 % |
| ss | 13 | -0.009 fC | 26.6 uA | 32.0 uA | 31.5 uA | 24.7 uA | 27.2 % |
| ff | 7 | 0.018 fC | 22.5 uA | 34.5 uA | 32.5 uA | 21.2 uA | 53.7 % |

At tt the extra charge is about 0.02 fC either side of zero, roughly one picosecond of pump current, and it is already there at 2 ps. The detector note (reset pulse width over the corners) found the overlap at zero offset about 2 ps longer than with an offset, and the charge rising 25 % faster than Icp times the offset within 10 ps of zero. The charge at zero error was the same before and after the offset cycles within 1 aC, so one cycle does not carry over into the next.

The fix belongs in the detector and pump and has not been made. A change there should be judged on this row of the model bench, which runs at every corner.
