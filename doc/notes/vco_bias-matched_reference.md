# Matched band-centre reference

The band-centre current of vco_bias comes from a small self-biased core in place of the diode pair
across the supply. The current is the difference of two slvt gate voltages over a resistor, and it flows
straight into the reference diode, so the supply reaches it only through output conductances. The low-pass,
its fast start, the tuning devices and the mirrors to the ring are those of the diode pair's bias. Every
device whose offset reaches the current is long enough to hold hundreds of 1-fin units at the current
density it needs.

It is not in the tree. The core's current rests on R_ref, an ideal resistor, while the plan asks for a
band-centre reference of transistors only, since at the passives crossings (fast transistors with R 20 % up,
slow ones with R 20 % down) the current would move by about a fifth against the ring's speed. The candidate
is kept in benches/dev as the best figure for the supply term so far.

## Circuit

| Device | Kind | Fins | Role |
|---|---|---|---|
| R_ref | 2 kOhm times rscale | | from vdd to ref_top, carries the core current |
| Np_wide | pmos_slvt, 100 nm | 1152 | diode from ref_top to va, low current density |
| Np_core | pmos_slvt, 1 um | 288 | source on vdd, gate on va, about 40 times Np_wide's density |
| Np_follow | pmos_slvt, 100 nm | 384 | gate on vb, passes the core current from va into ref_gate |
| Nn_load | nmos_lvt, 400 nm | 240 | copy of Nn_div, feeds Np_core half the core current |
| Nn_div | nmos_lvt, 400 nm | 480 | reference diode at ref_gate |
| Nn_comp | nmos_lvt, 1 um | 2 | supply knob, gate on va |
| Nn_ref | nmos_slvt, 400 nm | 650 | band-centre current into vbp |
| Nn_ref_hot | nmos_lvt, 400 nm | 800 | band-centre current into vbp, sets the rise |
| C_comp | 0.3 pF times cscale | | from vb to vdd, the core loop's dominant pole |

Np_core's source-gate voltage equals R_ref's drop plus Np_wide's source-gate voltage. The loop through vb
holds it there: more current lowers va, Np_core pulls vb up and Np_follow passes less. The core current is
then (Vsg of Np_core less Vsg of Np_wide) over R_ref, 110 mV over 2 kOhm (55 uA) at tt and 0 C, 112 mV
at ss and 108 mV at ff. The density ratio makes the difference rise with
temperature, and the core current rises 1.48 from 0 to 105 C at every corner.

The rise is then brought down to that of the diode pair at Nn_ref. Nn_div is lvt, and Nn_ref (slvt) on the
same gate voltage loses current against it as the temperature rises, while Nn_ref_hot (lvt) follows the
core. Their split sets the rise of the band-centre current, about 1.16 with 650 and 800 fins.

We chose large devices on a 110 mV difference rather than a whole gate voltage over a resistor. A Vgs
over R core (try 1) falls with temperature, and at 0.665 V it leaves its pmos copies about 0.25 V of
source-gate voltage, so they run near weak inversion and their offsets set the spread. Here the core current
needs no copy, the difference rises with temperature by itself, and an offset on Np_core or Np_wide moves
the current by its share of 110 mV. With 288 and 1152 units (0.6 and 0.3 mV) we expect about 0.6 %.
Np_follow and Nn_load sit inside the loop, so their offsets should reach the current only weakly (not
measured device by device).

The core's three nodes leave little headroom at ss. Np_follow keeps 92 mV of drain-source voltage at ss
and 0 C (140 mV at tt), which is why it is wide and Nn_div is lvt at 400 nm.

## Start and off state

With bias_en low, Np_vb_off parks vb at vdd, so Np_follow is off, and Nn_div_off holds ref_gate at vss.
The core also rests with no current when enabled, so a start-up is needed. While ref_gate is low, x stays
high and Nn_kick pulls vb down, and Nn_sense releases it once ref_gate passes about 0.15 V.

Without C_comp the core rang after the start: vb ran up to vdd, Np_follow cut off, and the start-up fired
again each cycle. With 0.3 pF ref_gate settles within 60 ns at tt and 0 C. The fast start now runs on
R_shot = 1 MOhm, so that C_filt is charged from a settled core before the bypass opens. Scaled from the
45 / 65 / 28 ns of 600 kOhm, the bypass lasts about 75 ns at tt, 110 ns at ss and 47 ns at ff (not
measured).

From off, every node at 0 V and bias_en rising (benches/dev/vco_bias_matched_start.sp), the starve
copy's current against its operating point:

| Corner | Within 1 % after, 0 C | Within 1 % after, 105 C | Left at 100 ns, 0 C / 105 C |
|---|---|---|---|
| tt | 45 ns | not within 1 % | +0.61 % / +1.16 % |
| ss | 66 ns | not within 1 % | +0.83 % / +1.59 % |
| ff | 29 ns | 25 ns | +0.38 % / +0.77 % |

The residue is the gate leakage of Nn_ref and Nn_ref_hot. In the operating point it drops 0.25 to 1.2 mV
across R_filt (0.36 / 0.88 mV at tt, 0.49 / 1.22 mV at ss, 0.25 / 0.59 mV at ff at 0 / 105 C), five to
eleven times the diode pair's, because the two devices have 27 times Nn_ref's old gate area. The bypass shorts that drop, so
the current starts high by it and relaxes with the filter's 10 us. On the vco bench at tt the ring's period
settles within 2 % after 40.7 ns (start_ns), well inside the bias_start limit.

With bias_en low the bias draws 65 nA at tt and 0 C and 4.3 uA at ff and 105 C (the diode pair 1.9 uA in
the same deck), mostly the leakage of the wide slvt devices.

## Figures

DC with Vctrl at vdd/2 and a copy of the ring's pmos starve device with its drain at mid-supply
(benches/dev/vco_bias_matched_dc.sp, schematic, the diode pair in the same deck in brackets):

| Corner | Starve current at 0 C (uA) | Against tt | Rise 0 to 105 C | Supply, 0 C / 105 C (% per 10 mV) |
|---|---|---|---|---|
| tt | 427.3 (451.6) | | 1.160 (1.150) | +0.09 / +0.42 (+5.08 / +4.00) |
| ss | 338.9 (275.6) | -20.7 % (-39.0 %) | 1.165 (1.222) | +0.35 / +0.64 (+5.86 / +4.42) |
| ff | 555.8 (712.6) | +30.1 % (+57.8 %) | 1.152 (1.099) | -0.13 / +0.25 (+4.47 / +3.66) |

The supply figure is the starve copy's change for vdd +-10 mV, so it includes the copy's own output
conductance, Np_tune and the mirrors as the ring sees them. The rise is about the same at every corner,
where the diode pair's was larger at ss than at ff.

### Supply knob

Nn_comp's gate follows vdd through va, so it takes more current off ref_gate as the supply rises. Its fins
set the supply term. Measured in the same deck with only Nn_comp's fins changed:

| Nn_comp fins | tt, 0 / 105 C | ss, 0 / 105 C | ff, 0 / 105 C | Starve current at tt, 0 C |
|---|---|---|---|---|
| 1 | +0.22 / +0.51 | +0.44 / +0.71 | +0.05 / +0.36 | 433.7 uA |
| 2 (kept) | +0.10 / +0.44 | +0.36 / +0.66 | -0.12 / +0.27 | 429.2 uA |
| 6 | -0.51 / +0.09 | -0.01 / +0.43 | -1.05 / -0.17 | 409.7 uA |

(% per 10 mV of vdd.) One fin moves the term by about -0.15 % per 10 mV at 0 C and -0.08 % at 105 C, so over
1 to 6 fins the term goes from +0.05 to +0.71 % to -1.05 to +0.43 % over the corners and temperatures. It lowers the current by about 1 % a fin, which
Nn_ref's fins must then make up. The rows were run before the junction areas and C_comp were added, which
moves the kept row by 0.02 % per 10 mV at most (0.09 against 0.10 at tt and 0 C).

### Mismatch

benches/dev/vco_bias_matched_mismatch.py splits every device into its units, each with its own threshold
offset of sigma 10 mV, and runs 30 seeds at 0 C, one deck a seed:

| Units | Devices with offsets | Matched reference | Diode pair |
|---|---|---|---|
| as drawn (table below) | every device | 3.81 % (-9.5 to +7.7 %), tt | 7.89 %, tt |
| as drawn | the reference (mirrors and tuning devices without) | 1.50 % (-2.4 to +2.9 %) at tt, 1.49 % (-2.5 to +2.8 %) at ss | 8.16 %, tt |
| single fins | every device | not run | 1.08 %, tt |

The reference itself meets 3 % with room to spare. With every device offset, the rest of the 3.81 % (about
3.5 % in quadrature) comes from the mirrors to the ring in their 12-fin units (2.9 mV a device) and from the
tuning devices, each one unit, which this bias leaves as they were. With the units as drawn the pair's
Np_div (180 fins) is one unit, which is why it spreads 7.9 %. Single fins (the model of bias_mismatch.py)
were not run for this design, since try 2's split copy of about 5000 instances did not reach an operating
point on the nominal seed.

### Unit table

| Devices | Kind | Fins | Unit |
|---|---|---|---|
| Np_wide | pmos_slvt, l = 100 nm | 1152 | 1 fin |
| Np_core | pmos_slvt, l = 1 um | 288 | 1 fin |
| Np_follow | pmos_slvt, l = 100 nm | 384 | 1 fin |
| Nn_load, Nn_div | nmos_lvt, l = 400 nm | 240, 480 | 1 fin |
| Nn_comp | nmos_lvt, l = 1 um | 2 | 1 fin |
| Nn_ref | nmos_slvt, l = 400 nm | 650 | 1 fin |
| Nn_ref_hot | nmos_lvt, l = 400 nm | 800 | 1 fin |
| Np_bp, Np_mirror | pmos_slvt, l = 80 nm | 144 each | 12 fins |
| Nn_bn | nmos_slvt, l = 80 nm | 108 | 12 fins |

The tuning devices, the enables, the start-up and the fast start are one instance each.

### Noise

Drain current noise of the starve copy at tt and 25 C (benches/dev/vco_bias_matched_noise.sp), in
pA/rtHz, with the diode pair's bias in the same deck:

| Frequency | Matched reference | Diode pair |
|---|---|---|
| 1 MHz | 27.0 | 26.5 |
| 10 MHz | 12.6 | 12.4 |
| 100 MHz | 12.3 | 12.0 |

The filter's pole (16 kHz) lies far below these frequencies, so the core's own noise hardly reaches the
copy. The spectra were not broken down by device.

### Oscillator bench

The vco bench at tt with this bias (benches/vco.py, NBC_CORNER=tt, every code at 0 and 105 C):

| Figure | Value |
|---|---|
| supply_pushing_ratio | 1.31 (code 8, 0 C) |
| drift_pct | 2.59 (code 8) |
| cover_margin_mv | 85.9 |
| search_margin_mv | 85.3 |
| start_ns | 40.7 |
| gain_ratio_min / max | 0.67 / 1.17 |

The ring's own pushing is what remains of supply_pushing_ratio. The knob gives a negative term of up to
about 1 % per 10 mV, which can take part of it out once the ring is centred.

## Open items

- The gate leakage drop across R_filt leaves the current up to 1.6 % high after a start at 105 C. A
  shorter Nn_ref (less gate area) or a smaller R_filt with a larger C_filt would cut it. The second costs
  start time, since the core charges C_filt during the bypass.
- The vco bench was run at tt only. The fast start lasts about 110 ns at ss, longer than the bench's start
  run, so the bypass is still closed when that run ends.
- drift_pct at tt is 2.59 %, just above 2.5 %. The rise is flat over the corners (1.15 to 1.17), so Nn_ref's
  split can be set once the other corners are run.
- The README's unit table still gives 12-fin units for Nn_div and Nn_ref.
