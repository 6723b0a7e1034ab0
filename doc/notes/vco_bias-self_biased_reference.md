# Self-biased band-centre reference

We tried twice to replace the diode pair of vco_bias with a self-biased reference of transistors only. The
second try, described here, meets the supply, temperature and start targets in DC, but its current moves
12.4 % (sigma) under threshold mismatch against 1.7 % for the diode pair, so it is not in the tree. Its
subcircuit is vco_bias_self in benches/dev/vco_bias_reference_dc.sp (and the other vco_bias_reference
decks). The first try is at the end of this note and in benches/dev/vco_bias_self_biased.sp.

## Circuit

A pmos mirror (Np_a, Np_b, Np_c, slvt, 48 fins at 100 nm) feeds three branches of equal current, 42 µA
each at tt and 0 °C:

| Branch | Devices | Role |
|---|---|---|
| na | Np_a (diode), Nn_2 (slvt, 40 nm, 320 fins), Nn_r (slvt, 100 nm, 24 fins) | Nn_2's source sits on Nn_r, which runs in triode |
| g1 | Np_b, Nn_1 (slvt diode, 40 nm, 40 fins) | the pair's other half |
| gr | Np_c, Nn_d (lvt diode, 100 nm, 48 fins) | sets Nn_r's gate |

Nn_1 and Nn_2 run in weak inversion, so their gate-source difference (the slope factor times kT/q ln 8,
about 67 mV at 0 °C) appears across Nn_r. The point of the arrangement is the loop gain. Nn_d is an lvt
diode in weak inversion, while Nn_r is an slvt device well above threshold on the same gate voltage, so a
change of the current moves Nn_d's gate far more than it moves Nn_r's conductance. The loop gain then
stays well below one, and an error in a mirror ratio (the pmos output conductance as the supply moves,
for instance) reaches the current only about once: 1.1 % more current into gr raises the reference current
by 1.3 %, where the first try below gave fifteen times.

The reference current itself falls by about 4 % from 0 to 105 °C. An output branch outside the loop sets
the filter's input ge: Np_e (slvt, 22 fins) copies the reference, and Np_h (rvt, 134 fins, on the same slvt
gate) adds a share in weak inversion that rises steeply with temperature (5.4 µA at 0 °C, 12.2 µA at
105 °C at tt). Together they give the 1.15 that holds the bands. Nn_comp (lvt, 300 nm, 2 fins) has its
gate on na, which follows the supply, so it takes more current off ge as vdd rises. Nn_e (slvt, 3 fins)
is the diode at ge, in strong inversion, so that Nn_ref (slvt, 60 fins) has a low gm against the
filter's noise. The three gates of the branch take na through R_naf (12 kΩ times rscale) and a 16-fin gate
capacitor, about 0.5 ns, for the uic start described below.

R_filt (22 kΩ times rscale) and five gate capacitors Nn_cap0 to Nn_cap4 (slvt, 1 µm, 1024 fins each, gate
on filt) form the low-pass in front of Nn_ref. Since ge is outside the loop, the filter's load never holds
the reference back at start, and the resistor can be small and the capacitor large.

The start-up (Np_su, Nn_sense, Nn_kick) pulls na down while gr is low. With bias_en low, Np_na_off parks
na at vdd, off devices hold g1, gr, ge and filt at vss, and the bias draws only leakage: 27 nA at tt and
0 °C, 1.8 µA at ff and 105 °C (the diode pair 1.0 µA). Most of the difference is the slvt mirror's
leakage into the nodes that the off devices hold low.

Every node of vco_bias, for an .ic from its operating point: en_b, na, naf, g1, s, gr, x, ge, filt,
tune_src, ptune_src, and the ports vbp and vbn.

## Figures

DC with Vctrl at vdd/2 and copies of the ring's starve devices (144 and 108 fins) whose drains sit at
mid-supply (benches/dev/vco_bias_reference_dc.sp, which runs the kept bias beside it):

| Corner | Starve current at 0 °C (µA) | Against tt | Rise 0 to 105 °C | Supply, 0 °C / 105 °C (% per 10 mV) |
|---|---|---|---|---|
| tt | 448.0 (diode pair 451.9) | | 1.155 (1.150) | −0.25 / +0.56 (+5.08 / +4.01) |
| ss | 344.3 (275.8) | −23.2 % (−39.0 %) | 1.147 (1.222) | +0.36 / +1.06 (+5.86 / +4.42) |
| ff | 582.3 (713.0) | +30.0 % (+57.8 %) | 1.151 (1.099) | −0.81 / +0.10 (+4.47 / +3.67) |

Nn_ref carries 414.4 µA at tt and 0 °C against 418.4 µA for the diode pair's Nn_ref (−1.0 %). The supply
figure is the change of the starve copy's current for vdd ± 10 mV with Vctrl held, so it includes the
starve copy's own output conductance and Np_tune, as the ring sees them.

The low-pass, from the gate capacitance of the devices on filt at each corner:

| Corner | R (kΩ) | C at 0 / 105 °C (pF) | Pole at 0 / 105 °C (MHz) |
|---|---|---|---|
| tt | 22.0 | 9.45 / 9.23 | 0.77 / 0.78 |
| ss | 26.4 | 7.28 / 7.11 | 0.83 / 0.85 |
| ff | 17.6 | 12.92 / 12.57 | 0.70 / 0.72 |

From off, every node at 0 V and bias_en rising, the starve current stays within 1 % of its operating
point after the times below (benches/dev/vco_bias_reference_start.sp). The filter charges first through
Np_e's current, then with its time constant.

| Corner | 0 °C (ns) | 105 °C (ns) |
|---|---|---|
| tt | 1200 | 1145 |
| ss | 1128 | 1068 |
| ff | 1274 | 1242 |

Started with uic from its operating point, every node of the bias given by .ic, the starve current
deviates from its operating point between 0.2 and 20 ns by at most the figures below. The tt, 0 °C figure
is from benches/dev/vco_bias_reference_uic.sp; the others were run the same way with the .ic taken from an
op at each point. The diode pair gives 0.15 % at tt and 0 °C in the same deck.

| Corner | 0 °C | 105 °C |
|---|---|---|
| tt | 0.092 % | 0.064 % |
| ss | 0.123 % | 0.104 % |
| ff | 0.108 % | 0.046 % |

The devices' internal drain and source nodes start at 0 V under uic, and the kick they give na (about
−0.2 V for 0.3 ns) was the largest share. Without R_naf the copies Np_e and Np_h surged with it, threw ge
up by 0.28 V, and the filter integrated that into filt, where it then decays with the filter's own time
constant of about 200 ns: 0.29 % at tt and 0 °C. Before that, shortening the pair from 100 to 40 nm (with
its fins in proportion) had cut it from 0.54 %, since Nn_2's drain junction on na is most of the kick.
What remains is Nn_ref's own gate charge, which shifts as its internal drain node charges, against the
smaller surge through R_naf, and the two partly cancel.

## Noise

Drain current noise of the starve copy at tt and 25 °C (benches/dev/vco_bias_reference_noise.sp), in
pA/√Hz:

| Frequency | Self-biased | Largest shares | Diode pair | Largest shares |
|---|---|---|---|---|
| 1 MHz | 118 | R_naf 28 %, Nn_r 24 %, Np_a 23 %, R_filt 6 % | 19.9 | Np_div_en 26 %, Nn_div 24 %, starve copy 15 % |
| 10 MHz | 17.7 | R_naf 17 %, starve copy 16 %, Nn_r 14 %, Np_a 14 %, Np_bp 12 % | 17.6 | Nn_div 28 %, Nn_ref 17 %, Np_div_en 16 % |
| 100 MHz | 11.3 | starve copy 38 %, Np_bp 30 %, Nn_ref 26 % | 17.3 | Nn_div 29 %, Nn_ref 17 %, starve copy 16 % |

Well above the pole the filter removes the reference's noise, and what remains is the starve copy, Np_bp
and Nn_ref themselves. At 1 MHz, inside the loop's bandwidth, the thermal noise of R_naf and of the
reference (Nn_r and Np_a) passes almost unfiltered and is six times the diode pair's. Doubling the core's
current (from 20 to 42 µA a branch) took the 10 MHz figure from 19.1 to 16.1 pA/√Hz, and R_naf brought it
back to 17.7. A smaller R_naf with a larger capacitor is quieter (16.8 pA/√Hz with 5 kΩ) but leaves more of
the uic kick (0.17 % at tt and 0 °C).

## Tries

| Try | Result | Why it was dropped |
|---|---|---|
| lvt against slvt pair at 6 µA, slvt triode against an lvt diode at 300 nm, pmos compensation on vbp (benches/dev/vco_bias_self_biased.sp, starve loads of 96 and 72 fins) | rise 1.04 to 1.08, spread −22 / +26 %, supply −1.8 to +0.9 % | a uic start threw gr to 0.56 V for tens of ns, and the rise was too small |
| slvt triode against an slvt diode (5 to 4), filter on gr, 110 kΩ and 1.8 pF | tt matched, rise 1.14 to 1.17, spread −33 / +48 %, supply +2.9 to +3.6 % | loop gain near one: 0.8 % more current into gr raised the reference current by 12 % |
| as above with pmos cascodes (self-cascode or a separate cascode bias) | supply +2.1 to +3.6 % | the mirror's output conductance was not the cause, the loop's gain was |
| lvt diode against the slvt triode, Nn_ref lvt on the filter, an rvt nmos on filt for the rise | supply −0.2 to +0.5 %, spread −24 / +33 % | Nn_ref in weak inversion: 47 pA/√Hz at 10 MHz, mostly R_filt |
| filter fed from gr with 20 kΩ | | from off the filter's load held the reference low, 65 % of its current after 1.8 µs |
| supply compensation by a pmos on vbp with its gate on filt | | fully on while filt is low, fights Np_bp at start, time-step failure at ff |
| one capacitor device of 5120 fins | | time-step failures at bias_en's edge, fixed by five instances |

## Threshold offsets

The reference is far more sensitive to a threshold offset than the diode pair, since the pair's difference
is only 67 mV and the mirrors run near weak inversion. A 10 mV offset on one whole device moves the starve
current at tt and 0 °C as follows (delvtrand on that device alone):

| Device | Change | Device | Change |
|---|---|---|---|
| Np_a | −55 % | Nn_d | −31 % |
| Nn_r | +31 % | Nn_1 | −28 % |
| Nn_2 | +27 % | Np_c | +23 % |
| Nn_ref | +7 % | Nn_e | −7 % |

The diode pair gives −9 % for Nn_div, +4 % for Np_div and +14 % for its Nn_ref. benches/dev/bias_mismatch.py
gives every device one offset of sigma 10 mV over the square root of its fins (the spread of the mean of its
single-fin units at the 10 mV a unit that the mismatch benches use) and runs 30 seeds at 0 °C:

| Corner | Diode pair, sigma (range) | Self-biased, sigma (range) |
|---|---|---|
| tt | 1.69 % (−3.2 to +3.4 %) | 12.43 % (−26.8 to +27.3 %) |
| ss | 1.88 % (−3.5 to +3.8 %) | 11.52 % (−25.1 to +25.5 %) |

At ff the deck of 31 copies did not converge to an operating point. A quarter more or less band-centre
current moves every band by about 15 %, which the band plan (nine codes about 10 % apart, spanning 2.18 at
tt for a 1.5 range) cannot take on top of the corners and the temperature drift. Bringing the reference to
the diode pair's 1.7 % would take roughly 50 times the area of Np_a, Nn_r, Nn_d and the pair, or a trim of
the band-centre current at start-up, which the logic does not have.

## Open items

Beyond the mismatch, the uic start stays above 0.1 % at ss and ff at 0 °C and at ss and 105 °C (0.104 to
0.123 %). The spread at ff (+30 %) is still above ±25 %: it follows μCox of Nn_r, and the ring's own
capacitance follows Cox too. The supply figure is largest at ss and 105 °C (+1.06 %), where the
weak-inversion share of Np_h is largest. From off the bias needs about 1.3 µs to settle. Below 1 MHz its
noise is six times the diode pair's (the low-pass of the kept bias is far larger, see the note on the
reference low-pass).
