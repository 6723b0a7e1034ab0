# Static phase offset of the detector and pump

In lock the loop settles at the phase error where the pump's net charge over a reference cycle is zero. We
call that error the static phase offset and give it the sign of the divided edge's time less the reference
edge's, so a positive offset means the reference leads. The row static_phase_offset allows 10 ps over 30
seeds at every corner.

## Nominal offset

With the dump held at vctrl, the nominal detector and pump at code 8, mid-window, settled at -3.3 ps at tt,
-5.4 ps at ss and -2.5 ps at ff. The charge at zero error was +0.07 fC at tt, so the pump delivered a little
net up charge at every reset pulse.

The cause is the voltage of the switch drains (pu, pd) between pulses and during the reset overlap. Between
pulses each side's current flows to the dump through its own always-on gate copy (NNtgu and NPtgu, NNtgd
and NPtgd), which drops about 9 mV. During the overlap both sides feed out, and their currents cancel in the
output gate, which then drops nothing. At tt pu falls by 8.6 mV and pd rises by 7.8 mV when the overlap
starts, and the junctions of 240 source and 240 sink fins on those nodes share that charge with vctrl. The
gate copies are needed for the gain near zero (see the note on the gain near zero phase error), so we kept
them.

We centre the offset with the dump instead. Moving the dump by 1 mV moves the zero-error charge by 18 aC at
tt and 17 aC at ss, which is 0.88 and 1.04 ps a mV at code 8. The dump needs to sit 3.4, 4.0 and 3.0 mV
below vctrl at tt, ss and ff. The follower's input pair is drawn with 146 units on the dump side against
128 on the vctrl side, which gives an offset of nVt times ln(146/128), about 3.5 mV at tt. It follows
temperature much as the needed offset does.

## Offset under mismatch

A dump offset of 1 mV is about 1 ps, so the follower's own offset decides the row. With single devices the
dump sat 11 mV sigma from vctrl. We now build the input pair (NNf1, NNf2) and the loads (NPfl1, NPfl2) from
one-fin units. For seed 9 of the first try below, the dump's 7.1 mV at ss split into 3.0 mV from the pair,
2.5 mV from the loads, 0.8 mV from the output device NPfo and 0.8 mV from the tail and its bias. The loads
run in weak inversion like the pair, so their offset counts almost fully. We degenerate them with 18 k
(about 40 mV), which halves their share. The extra drop is taken back by drawing the loads at l = 84 nm,
where their gate voltage also sits near that of NPfo at code 8, so the first stage adds little systematic
offset. At ss with vctrl at VH this leaves 115 mV across the dump-side input device.

The wide loads put a pole near 1 Grad/s on fa, close to the follower's unity gain. The Miller capacitor Cfc
is now 100 fF (60 fF before). A 2 mV step on vctrl at code 1, at VL, mid-window and VH, then overshoots
once by 29 to 43 % at ss and ff and is within 0.1 mV of its final value 10 ns after the step. The original
follower overshot by 26 % and 27 % at mid-window.

The replica amplifier's pair (NNra1, NNra2) is also built from one-fin units, 32 a side. Its offset moves
the replica midpoint, which changes the sinks' current only through their output conductance.

## Tries

| Try | Change | Nominal offset tt / ss / ff | Dump sigma at ss (30 seeds, DC) | Worst seed at ss |
|---|---|---|---|---|
| 1 | Pair 68:64 units, loads 64 fins at l = 42 nm | +0.12 / +6.1 / 0.0 ps | not run | not run |
| 2 | Pair 70:64 units, loads 64 fins at l = 168 nm, Cfc 60 fF | -0.45 / +0.37 / -0.33 ps | 2.67 mV | +10.19 ps (seed 9) |
| 3 | Pair 146:128 units, loads 64 fins at l = 84 nm over 18 k, Cfc 100 fF | -0.07 / +0.57 / -0.10 ps | 1.88 mV | -7.06 ps (seed 26) |

In try 1 the loads' gate voltage sat 51 to 62 mV below that of the output device. The first stage's gain
at ss is only about 9, so the dump fell 9.4 mV below vctrl there, against 3.5 mV at tt. Try 2 missed the
row at ss. Try 3 is kept. Changing the devices changes which unit draws which offset, so seed numbers do
not carry over between tries.

## Results

The buffer bench was run by hand at each corner at 3562dcd and again at cfa1fe4, with the same figures.
cpu_minutes is from the second runs (the first gave 6.55, 6.35 and 6.47 on a busier machine).

| Corner | Nominal offset | Worst of 30 seeds | Sigma | Reset pulse, nominal (30 seeds) | cpu_minutes |
|---|---|---|---|---|---|
| tt | -0.07 ps | -5.33 ps (seed 26) | 2.12 ps | 27.89 ps (26.84 to 28.36 ps) | 5.70 |
| ss | +0.57 ps | -7.06 ps (seed 26) | 2.96 ps | 37.03 ps (35.57 to 37.75 ps) | 5.65 |
| ff | -0.10 ps | -4.35 ps (seed 26) | 1.66 ps | 22.63 ps (21.84 to 23.10 ps) | 6.14 |

With every wire load doubled (the detector runs alone, by hand with NBC_CWIRE at 0.3 fF) the worst seed
is 5.44, 7.21 and 4.44 ps at tt, ss and ff, and the nominal offset -0.01, +0.72 and -0.09 ps. The reset
pulse then reaches 41.05 ps at ss on one seed, as in the note on the reset pulse, and no row holds it.

No seed's zero-charge point fell outside the three errors. The reset pulse now comes from each seed's
detector driving its own pump, and it is within 0.3 ps of the separate pulse deck that it replaces.

The detector and pump's gain near zero (blocks.detector_charge and blocks.gain_error_pct, by hand at the
model bench's codes) is 8.5 % at ff, code 7, and 9.1 % at ss, code 13, against 15.1 % and 11.1 % before. The
model bench itself was not run.

lock_fit was run once by hand at tt at 3562dcd. Its static error fell from 4.70 ps to 0.96 ps (band 5, pump
code 7), the settled wander was 2.09 ps (2.03 ps before), the agreement 3.69 % (3.59 %) and the fitted
gain ratio 0.978 (0.965), with no slip. loop_tt and the model bench were not run.

## Method

Each seed's detector (every device split with its own offset) drives its own pump at code 8 into Vctrl held
at mid-window, for one reference cycle each at -10, 0 and +10 ps. The zero-charge error is interpolated
between the two errors that bracket it. A seed outside the three errors is taken from the nearest two, so
its figure lies past 10 ps and fails the row. The pump keeps every device whole at the mean offset of its
units, as the circuit conventions describe under unit sizes of matched devices. A dummy source with corners every 1 ps near each edge keeps the time step
fine where the detector and pump switch, and the step grows to 20 ps between edges. At tt the charges came
within 0.2 aC of a run at a fixed 1 ps step.
