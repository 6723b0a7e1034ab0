# Oscillator reference, try 3: the matched reference

Change: try 2 with the rise set by an lvt share of the band-centre mirror (Nn_ref, slvt, 650 fins, beside
Nn_ref_hot, lvt, 800 fins, both 400 nm), a supply knob (Nn_comp, lvt, 1 um, 2 fins, gate on va), 0.3 pF from
vb to vdd for the core's loop, and the fast-start timer lengthened (R_shot 1 MOhm). This is the candidate
described in the note on the matched band-centre reference.

DC figures, schematic (benches/dev/vco_bias_matched_dc.sp, the diode pair in the same deck in brackets):

| Corner | Starve current at 0 C (uA) | Against tt | Rise 0 to 105 C | Supply, 0 C / 105 C (% per 10 mV) |
|---|---|---|---|---|
| tt | 427.3 (451.6) | | 1.160 (1.150) | +0.09 / +0.42 (+5.08 / +4.00) |
| ss | 338.9 (275.6) | -20.7 % (-39.0 %) | 1.165 (1.222) | +0.35 / +0.64 (+5.86 / +4.42) |
| ff | 555.8 (712.6) | +30.1 % (+57.8 %) | 1.152 (1.099) | -0.13 / +0.25 (+4.47 / +3.66) |

Mismatch at tt and 0 C over 30 seeds (benches/dev/vco_bias_matched_mismatch.py): 3.81 % sigma (-9.5 to
+7.7 %) with the units as drawn, and 1.50 % (-2.4 to +2.9 %) with the mirrors to the ring and the tuning
devices left without offsets (1.49 % at ss, the only other corner run).

Start from off (benches/dev/vco_bias_matched_start.sp): 45, 66 and 29 ns at 0 C at tt, ss and ff, 25 ns at
ff and 105 C. At tt and ss at 105 C the current comes up 1.1 and 1.6 % high and stays there for the filter's
time constant, see the design note.

Vco bench at tt in this tree (benches/vco.py, NBC_CORNER=tt): supply_pushing_ratio 1.31 (code 8, 0 C),
drift_pct 2.59 (code 8), cover_margin_mv 85.9, search_margin_mv 85.3, start_ns 40.7.

The first start runs showed the core ringing: vb ran up to vdd, ref_gate swung between 0.18 and 0.25 V, and
the start-up kicked in again each cycle. With 1 pF on vb the loop settled, but so slowly that the current
stayed 4.6 % low once the bypass opened, and 0.3 pF is the value kept. With the first timer (600 kOhm) the bypass opened at tt and 0 C while C_filt was still
1.4 mV low, and the current stayed 1.8 % low.

Kept: not in the tree. Its core current is a voltage difference over R_ref, an ideal resistor that scales
with rscale, while the band-centre reference must be of transistors only: the locked corners tie rscale to the
process, but the passives crossings pair fast transistors with R 20 % up and slow ones with R 20 % down, where
this core's current would move by about a fifth against the ring's speed and shift every band by as much. The
start at 105 C also stays 1.1 and 1.6 % high at tt and ss. The candidate stays in the dev decks as the best
figure for the supply term (supply_pushing_ratio 1.31 at tt with the ring and tuning of its tree).
