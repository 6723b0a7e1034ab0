# Low-pass on the band-centre reference

The diode pair's gate (ref_gate) reaches Nn_ref through R_filt (4 MΩ times rscale) and C_filt (2.5 pF times
cscale), a pole at 16 kHz (25 kHz with both passives 20 % low). The branch lies outside the Vctrl path, so
the loop does not see the pole. Nn_ref's gate leakage drops 50 to 110 µV across R_filt at every corner and
both temperature ends (op of vco_bias alone), which moves the current by 0.06 % between 0 and 105 °C.

## Why the resistor is large

A first cut used 150 kΩ and 2 pF (pole 0.53 MHz). The jitter bench at tt then gave a bias share of 5.45 ps
against 2.50 ps without the filter, and 6.15 ps in all. Below its pole the filter passes the resistor's own
thermal noise, 50 nV/√Hz here, and at the reference gate the ring moves by roughly 40 GHz/V, so that noise
sits where the loop takes out only part of it. Past the pole the resistor's noise falls with the square of
frequency while the loop's suppression rises with it, and the integrated share goes roughly as
1/(R C²). With 4 MΩ and 2.5 pF (R C² 11 times larger) the jitter bench at tt gives:

| Filter | ring (ps) | bias (ps) | rms (ps) |
|---|---|---|---|
| none (last CI) | 2.52 | 2.50 | 3.78 |
| 150 kΩ, 2 pF | 2.55 | 5.45 | 6.15 |
| 4 MΩ, 2.5 pF | 2.54 | 1.94 | 3.44 |

## Fast start

At 10 µs the filter would hold the bias back for tens of µs after bias_en rises. For a time after bias_en
rises, a transmission gate (Nn_bypass, Np_bypass, 8 fins each) shorts R_filt, so C_filt charges through a
few kΩ in a few ns. The time comes from R_shot and C_shot (600 kΩ and 100 fF times the passives' scale) into
a NOR with en_b: 45 ns at tt, 65 ns at ss and 28 ns at ff (benches/dev/vco_bias_lowpass.sp, first cut's
filter). The gate's charge moves C_filt by about 0.1 mV when it opens. Nn_shot_rst clears the timer while
bias_en is low, so every start gets the whole bypass.

On the vco bench the ring at code 8 starts from every node discharged within 12 ns at tt. With the first
cut's filter the start took 20 and 25 ns at ss and 7 ns at ff. The start run was 8 ns long, with Vctrl
creeping up from 0 V through the hold switch. It is now 100 ns long, and Vctrl starts at the mid tap.
Otherwise the creep (0.3 µs time constant) sets the figure by the run's length. The longer run takes about
1.6 CPU-minutes a temperature at twice the sweep's time step.

## Starting decks from rest

Every deck that starts the ring from rest gives every node of the bias its operating point by .ic (from
an op of vco_bias alone). Otherwise C_filt would start at 0 V and take its whole time constant. That alone
was not enough. Under uic the devices' internal nodes still start at 0 V, and in the first step Nn_ref's
drain charge kicks C_filt up by about 1.4 mV, which the filter then keeps for microseconds. Every start
from rest added its own kick. The loop decks pass through two of them (the bias run and the align run), the
calibration's tuning runs through one. At ff the parked loop then ran 1.1 % fast against its calibration
(divided period 3.955 ns), the detector error ran to -165 ps over ten cycles of loop_short, and the spur rose
from -56.3 to -40.9 dBc (loop_short at ff, filter against none, same benches).

Restarting the fast-start timer in every deck from rest, so that the bypass held C_filt on the reference,
did not help either. The bypass's own time constant (a few kOhm on 2.5 pF) is several ns, longer than the
calibration's 1.6 ns tuning runs, so the loop then ran 0.6 % slow against its calibration at ff.

Every deck from rest now starts C_filt lower by its kick, which a 20 ps uic run of the bias alone from the
same state measures (loopsetup.bias_kick and from_rest, about 1.3 to 1.5 mV). The align run does the same.
The loop runs start from an operating point and have no kick. With this, loop_short gives a parked divided
period of 4.0005 ns at tt and 4.0045 ns at ff (4.0038 ns without the filter), and the spur is -72.0 and
-55.7 dBc (-56.3 dBc at ff without the filter).
