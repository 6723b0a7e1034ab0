# Self-biased band-centre reference

The diode pair of the kept bias sets the band-centre current from the supply and the thresholds, so the ring
moves 3.9 to 5.3 Kvco per volt of supply (vco bench, supply_pushing_ratio) and the bands follow the process.
We tried to replace it with a self-biased reference of transistors only. It is not in the tree yet. This
note gives the circuit, what it did in DC, and why it could not be run on the benches as they start their
decks.

## Circuit

A pmos mirror (Np_a, Np_b, Np_c, slvt, 8 fins at 100 nm) feeds three branches of equal current:

| Branch | Devices | Role |
|---|---|---|
| a | Np_a (diode), Nn_2 (slvt, 512 fins), Nn_r (lvt, 5 fins at 300 nm, triode) | Nn_2's source sits on Nn_r |
| b | Np_b, Nn_1 (lvt diode, 64 fins) | the pair's other half |
| c | Np_c, Nn_d (lvt diode, 4 fins at 300 nm) | sets Nn_r's gate (gr) |

Nn_1 and Nn_2 run in weak inversion, so their gate-source difference is the lvt-to-slvt threshold step plus
n kT/q ln 8, and it appears across Nn_r. With Nn_r in triode and its gate from a copy of the same current, the
current goes as mobility times that difference squared, and no threshold enters it. Without the threshold
step (two slvt devices, 64 and 512 fins) the starve current rose 1.41 times from 0 to 105 C, far more than the
1.15 that holds the bands at tt. The step adds a part with almost no slope and brings the rise down. The
ratio of Nn_r to Nn_d sets the slope too: with Nn_ref at 50 fins, 5 to 4 gave a rise of the starve current of
1.15 and 6 to 4 gave 1.01.

Nn_ref (lvt, 300 nm, 210 fins) copies gr into vbp. A start-up (Np_su, Nn_sense, Nn_kick) pulls the mirror's
gate down while gr is low. Off devices park na high and g1 and gr low when bias_en is low. In the off state
the starve copies carry 7 nA at 0 C and 0.45 uA at 105 C.

## Supply

The reference alone moves 1.3 % per 10 mV of supply at tt. Most of it comes from the mirror. Branch c's
current moves 0.43 % against branch a's for 20 mV, because Np_c's drain sits at a fixed height above vss
while Np_a is a diode, and near the loop's solution the current amplifies that ratio several times. Making
the pmos mirror 300 or 500 nm long changed nothing (benches/dev/vco_bias_self_biased_branches.sp), because
the model's output conductance does not fall with length.

A pmos on a gate fixed above vss (Np_comp, slvt, 40 nm, gate on gr, source on vdd) takes current off vbp
that rises with the supply, and cancels the rest. With 48 fins, DC at mid-window
(benches/dev/vco_bias_self_biased.sp, starve copies with drains at mid-supply):

| Corner | Starve current at 0 C (uA) | Rise 0 to 105 C | Supply, 0 C / 105 C (% per 10 mV) |
|---|---|---|---|
| ss | 216 | 1.044 | +0.02 / +0.92 |
| tt | 277 | 1.065 | -0.86 / +0.14 |
| ff | 350 | 1.083 | -1.81 / -0.56 |

The kept bias gives 173, 284 and 448 uA, rises 1.10 to 1.22 times, and moves +4.0 to +5.1 % per 10 mV. So
the supply term is much smaller, but the corner spread narrows only from -39 / +58 % to -22 / +26 %. The
reference's own gate voltage gr stays within 0.412 to 0.416 V at 0 C across the three corners, so at these
corners the current of a device at fixed overdrive moves more than its threshold does, and a reference free of
the threshold still follows them. The rise with temperature is also below the 1.15 that tt needs.

## Why it is not on the benches

From off, the loop takes about 40 ns to settle (gr at 0.410 V after 39 ns against 0.414 V), since the
weak-inversion pair carries 6 uA on several hundred fins. That alone would suit bias_start. The trouble is
that every oscillator deck of the benches starts with uic. The bias nodes can be given their operating point
(the vco bench now does so), but uic still leaves the devices' internal drain nodes at 0 V for the first
step, and an .ic on them is refused as a node that does not exist. The kick this gives throws the reference
to gr = 0.56 V, and it takes tens of ns to come back. On the vco bench's supply runs code 0 then read
14.7 GHz against 10.1 GHz at the operating point. The calibration's tuning runs (0.4 ns of settling), the
model bench's ring sweeps and the jitter, power and loop benches all start the same way.

With .ic on the ring and bias nodes and no uic, the transient's operating point converged on every code at
tt. With 48 fins of Np_comp the ring's supply pushing came to 1.90 Kvco per volt (code 8, 0 C), and with 24
fins to 1.45 (the records supply_pushing-try2 and try3). The signed ratio spans about 2.2 from code 0 to code
8 with this reference as with the kept one, so a supply term that is the same for every code centres it at
best near +-1.1. The row needs the ring's own pushing to differ less between the bands as well. The bands
drifted 2.6 to 5.5 % from 0 to 105 C, since the reference rises only 1.04 to 1.08 times.

## What it needs

Before a reference with a loop, and the low-pass filter in front of Nn_ref above all, can be used, every deck
that starts the oscillator must begin from the bias's own operating point, including the nodes that uic
cannot set, or else the reference must come back from the first step within a few hundred ps. Then the
reference needs a steeper rise with temperature (about 1.15) and a smaller corner spread than it has here.
