# Oscillator reference, try 2: pmos core feeding the reference diode directly

Change: the core of try 1 turned over, so that no pmos copy stands between the core and the reference
diode. R_ref (2 kOhm times rscale) in series with the wide diode Np_wide (slvt, 100 nm, 1152 fins) sits
across Np_core's source and gate (slvt, 1 um, 288 fins). Np_follow (slvt, 384 fins) takes its gate from
Np_core's drain and passes the core current into Nn_div (lvt, 400 nm, 480 fins), and Nn_load (lvt, 400 nm,
240 fins) feeds Np_core half of it. The core current is the difference of the two slvt gate voltages, about
110 mV at tt and 0 C, over R_ref, and rises 1.49 from 0 to 105 C. Nn_ref (slvt, 400 nm, 800 fins) on the lvt
diode's voltage loses part of that rise, since its current falls against Nn_div's with temperature. Every
sensitive device is long, so that it holds many 1-fin units at the current density it needs.

DC figures, schematic, same measurement as try 1:

| Corner | Starve current at 0 C (uA) | Against tt | Rise 0 to 105 C | Supply, 0 C / 105 C (% per 10 mV) |
|---|---|---|---|---|
| tt | 413.4 | | 1.085 | +0.18 / +0.41 |
| ss | 324.2 | -21.6 % | 1.092 | +0.38 / +0.60 |
| ff | 543.7 | +31.5 % | 1.072 | +0.01 / +0.27 |

Mismatch over 30 seeds at tt and 0 C: 3.40 % sigma with the units as drawn and 1.61 % with the mirrors and
tuning devices left without offsets. The script then took every device at 1 um for a gate capacitor and left
Np_core without an offset, so these two figures are low by Np_core's share (0.6 mV over 110 mV, about
0.5 %). With every device in 1-fin units the split copy (about 5000 instances) did not reach an operating
point on the nominal seed, and that figure was not obtained.

Why it was not kept as it is. The rise (1.07 to 1.09) falls short of the diode pair's 1.10 to 1.22, which
would let the bands drift. Try 3 adds an lvt share to Nn_ref, the supply knob, and the core's compensation.
