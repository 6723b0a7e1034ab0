# Rows missed at release

Every row of the specification is met at every corner at which it is judged. Two rows of the project's own
stay missed, each after three recorded tries, and stand in the configuration as out of reach (the spec
entries' out_of_reach records) and in signoff/pending with their best figures. The oscillator's plan budgets,
the pump's matching and the search margin at one crossing are also in signoff/pending. They are not rows of
the specification and gate nothing.

## detector_gain

The detector and pump gain at 2 to 5 ps of phase error should stay within 20 % of the gain at 20 ps. The kept
design gives 17.9, 13.8 and 23.3 % at tt, ss and ff (model bench, CI run named in the datasheet). The note on
the detector and pump gain near zero gives the cause and the full runs.

| Try | Change | tt / ss / ff | Run | Kept |
|---|---|---|---|---|
| 1 | separate always-on dump gates in the pump for up and down | 20.0 / 17.1 / 26.3 % | the model bench's detector charge runs (blocks.detector_charge) by hand on the committed netlists | yes, as part of try 3 |
| 2 | try 1, and a 10-fin pull-down in the detector's output latch gate | 10.9 / 9.0 / 14.9 % | the same runs, and benches/dev/pfd_offsets.sp at ff | no, the reset overlap at ff grew to 28.9 to 32.1 ps, which scales to 48 to 53 ps at ss against the 40 ps limit |
| 3 | try 1, and the first complement inverter at 4:3 fins | 17.9 / 13.8 / 23.3 % | CI | yes |

The rest is the latch itself. At ff its lagging output is still falling when the reset arrives, so the pulse
difference grows faster than the error near zero. A larger latch meets the row only by lengthening the reset
overlap past its limit at ss, and a latch that finishes its fall before the reset without loading the reset
line would be a new detector, which we did not design. Every loop row that the gain bears on holds, because the
model's crossover and margin rows and the jitter estimate count the measured gain.

## search_replica

The model's replica of the calibration must pass for every N at both temperature ends. The kept design fails
one case at ss (N = 30, model bench, CI run named in the datasheet). At 105 C band 0's count difference of 75
asks for pump code 16, and at 0 C band 0 holds 7.5 GHz only 48 mV above VL, short of the range check. The note
on the oscillator gain against temperature has the tries in full.

| Try | Change | Figures | Run | Kept |
|---|---|---|---|---|
| 1 | tuning steps steered from the band-centre current, tail 1 of 8 fins, Nn_ref 144 | search_failures 1 at ss (N = 30 trim clipped, crossover 2.82 MHz) | vco bench by hand at tt, ss and ff, model bench at ss | no |
| 2 | the same with Nn_ref 152 | search_failures 0 at ss, but search margin 49.5 mV at ss with doubled wire and coverage 64.5 mV at ff | vco bench by hand at tt, ss and ff and with doubled wire at ss and ff, model bench at ss | no |
| 3 | the same with Nn_ref 148 | search margin 67.9 mV at ss with doubled wire, but search_failures 1 at ss (band 0 at 0 C, 15 counts above the low count against 17.9) | vco bench with doubled wire and model bench by hand, at ss only | no |

Within this band plan the steps trade the calibration at ss against the search margin at ss, and no Nn_ref
gives both. The band-centre current follows the process too closely for the nine bands to cover both ends at
ss with room for the trim. A reference whose slope follows neither the threshold nor the supply would free the
band plan, and the same reference would mend the search margin at ff, 105 C and 0.665 V (the note on that
crossing). No row of the specification fails at ss. A calibration that fails parks the loop with the pump off
and raises alarm, as the logic bench's out-of-range cases show, so the case is reported and not locked wrongly.
