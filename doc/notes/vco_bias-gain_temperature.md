# Gain against temperature

The two-point Kvco of the first cut was 1.05 to 1.31 times f per volt at 0 °C and 0.74 to 0.90 at 105 °C,
so a trim at one end and a ramp to the other moved the loop's crossover by 0.7 to 1.4. The second cut does
not fix this. Its two-point Kvco, from the vco bench:

| Corner | 0 °C | 105 °C | 105 °C over 0 °C, same code |
|---|---|---|---|
| tt | 0.72 to 1.35 | 0.54 to 0.94 | 0.70 to 0.75 |
| ss | 0.64 to 1.44 | 0.53 to 0.98 | 0.68 to 0.83 |
| ff | 0.75 to 1.32 | 0.54 to 0.91 | 0.69 to 0.72 |

By our estimate from the candidate runs the loss has two parts of about equal size. At a fixed bias current
the ring's slope df/dI falls by roughly a fifth from 0 to 105 °C. The band-centre current has to rise with
temperature to hold the band (see the note on band drift), and the ring's gain falls as its current rises
(f goes roughly as the 0.5 to 0.7 power of the current). The tuning devices contribute little: the current
of an lvt nmos at 0.49 V, which sets the two-point swing of the tuning current, changes by about 5 % over the
range. In DC, with a copy of the ring's starve device as the load, the second cut's tuning current between
VL and VH over the mid-window current at 105 °C is 0.76 of its value at 0 °C at every corner.

Both parts cancel if the tuning current is a fixed share of the band-centre current, because the relative
change of current for a given step of Vctrl then stays the same.

## Tuning steps steered from the band-centre current

This scheme was tried and not kept (see the tries below). Four differential pairs each steer a tail current
into vbp as Vctrl passes their own tap. The taps come from a resistor ladder across the supply at 1/4, 5/12,
7/12 and 3/4 of vdd (15k, 10k, 10k, 10k and 15k, with enable switches at both ends), so they follow the
Vctrl window, which is also a share of vdd. Each tail is a copy of Nn_div, as Nn_ref is, so the tails rise
with the band-centre current.

The pairs run in weak inversion at 40 nm with 192 fins a device, where a step is only a few kT/q wide (about
30 mV at 0 °C and 40 mV at 105 °C). The four steps then add up to nearly a straight line whose slope is tail
over tap spacing, and the width of each step, which does grow with temperature, hardly matters. The outer
taps sit 0.05 vdd outside the window. As the steps widen with temperature, the outer ones push more of their
slope into the window and make up for what the inner ones lose at the window's ends.

Headroom decides the pair types. The control devices have their drains on vbp (0.30 to 0.37 V), so the two
low taps use pmos pairs (sram at tap 1, rvt at tap 2) whose tails stay above vbp, and the two high taps use
nmos pairs (lvt at tap 3, sram at tap 4) whose tails stay below it. The pmos tails mirror a 16-fin copy of
Nn_div through a pmos lvt diode. The tails are 8, 32, 40 and 48 fins. Tap 1 has to be small, because a
larger step there takes the current below VL under the ring's low-current limit at ss, and tap 4 is the
largest because the ring's df/dI is lowest at the top of the window.

In DC the tuning current's share at 105 °C over 0 °C rose from 0.76 to 0.92 at every corner, and on the vco
bench the two-point Kvco ratio rose from 0.68 to 0.83 to 0.80 to 0.95. The slow bands still lose 17 to 20 %,
because the ring's own df/dI falls faster with temperature when the varactor units are on, and the bias
can't tell the bands apart.

The trouble is the band plan. The steps need a larger Nn_ref to keep band 0 at ss off its low-current knee,
and the bands then move up by 2 to 4 %. That fixes the calibration at ss but costs the search margin at ss
with doubled wire load and the coverage at ff, and no sizing we ran passed every row.

## Tries

The earlier tuning devices, all with Vctrl straight on their gates, at code 4, tt:

| Tuning devices | 0 °C (f/V) | 105 °C (f/V) |
|---|---|---|
| slvt, 100 nm | 1.24 | 0.86 |
| lvt, 60 nm (second cut) | 1.15 | 0.88 |
| lvt, 60 nm, inverters twice as wide | 1.47 (code 0) | 1.18 |

A tuning slope that rises by about 35 % over the range would cancel the loss. Devices in weak inversion do
that, but their current is exponential in Vctrl, and the complementary sum of two exponentials is far from
flat across the window.

A larger nmos tuning device (20 fins against 13), which raises every band's gain by about a fifth, moved the
rows both ways, so it was not kept:

| Figure | 13 fins (kept) | 20 fins |
|---|---|---|
| two-point Kvco at ss, 105 °C (f/V) | 0.53 to 0.98 | 0.64 to 1.14 |
| cover_margin_mv, tt / ss / ff | 84.4 / 66.6 / 90.7 | 93.8 / 83.9 / 74.5 |
| search_margin_mv, tt / ss / ff | 86.1 / 73.6 / 92.5 | 91.7 / 61.0 / 74.5 |
| local over two-point, worst, tt / ss / ff | 0.64 / 0.37 / 0.74 | 0.59 / 0.33 / 0.70 |

Before the steps we compared simpler shares of the band-centre current in DC, by the tuning current's share
of the mid-window current at 105 °C over 0 °C. The second cut's pair with each device in series with a copy
of Nn_div reached 0.80 to 0.84, since each device still conducts at the far end of the window, where the
copies do not limit it. A single pair steered against a mid-window tap, with its tail a copy of Nn_div,
reached 0.77 to 0.88, because in moderate inversion its step is as wide as the window, and its slope then
falls with temperature as any transconductance does. Three steps at VL, VM and VH gave 0.88 to 0.94.

The four steps were run on the benches in three sizings. Each was dropped, and vco_bias stays at the second
cut:

| Figure | 1: tail 1 of 32 fins, Nn_ref 144 | 2: tail 1 of 8 fins, Nn_ref 144 | 3: tail 1 of 8 fins, Nn_ref 152 |
|---|---|---|---|
| vco bench at ss | fails, code 0 at 0 °C falls from 7.32 GHz at 0.24 vdd to 7.25 GHz at 0.3 vdd | passes | passes |
| two-point Kvco ratio, tt / ss / ff | not run / 0.86 to 1.11 / not run | 0.82 to 0.89 / 0.83 to 1.02 / 0.81 to 0.84 | 0.81 to 0.87 / 0.82 to 0.95 / 0.80 to 0.83 |
| two-point Kvco at ss, 105 °C (f/V) | 0.66 to 1.25 | 0.61 to 1.12 | 0.58 to 1.02 |
| cover_margin_mv, tt / ss / ff | not run / 68.2 / not run | 90.5 / 65.6 / 96.7 | 86.6 / 68.4 / 64.5 |
| search_margin_mv, tt / ss / ff | not run / 81.5 / not run | 93.8 / 76.3 / 96.9 | 79.4 / 67.3 / 64.5 |
| doubled wire, ss: cover / search (mV) | not run | not run | 67.9 / 49.5 |
| doubled wire, ff: cover / search (mV) | not run | not run | 66.9 / 66.9 |
| local over two-point, tt / ss / ff | not run / 0.46 to 1.44 / not run | 0.71 to 1.31 / 0.51 to 1.44 / 0.76 to 1.30 | 0.74 to 1.30 / 0.62 to 1.38 / 0.76 to 1.30 |
| start_ns, tt / ss / ff | not run | 3.3 / 3.9 / 2.7 | 3.2 / 3.5 / 2.4 |
| model at ss: search_failures | not run | 1 | 0 |
| model at ss: crossover (MHz) | not run | 2.82 to 11.70 | 5.07 to 11.55 |
| model at ss: phase margin, least (deg) | not run | 47.7 | 48.0 |
| jitter at tt (ps rms) | not run | not run | 4.49 (ring 2.79, bias 3.29) |
| ring and bias at mid-window, 0 / 105 °C (mW) | not run | tt 0.86 / 0.99, ff 1.41 / 1.56 | tt 0.89 / 1.02, ff 1.46 / 1.60 |

The first sizing's figures are read from its sweeps with the falling point clamped, since the bench stops
there. With a tail of 32 fins at tap 1 the current at the bottom of the sweep at ss and 0 °C fell to 121 µA
(133 µA with the second cut's pair), below the point where code 0 stops swinging rail to rail (see the note
on the gain knee), and the curve turned down.

The second sizing holds 134 µA there, but it left band 0 on its knee at ss and 0 °C. N = 30 trimmed at 0 °C
then clipped the pump code (count difference 84 against the 85 that 1312 needs), and N = 30 trimmed at
105 °C gave a crossover of 2.82 MHz with the loop at 0 °C, under the 3 MHz row.

The third sizing moves every band up by 2 to 4 %, and N = 30 at ss picks band 1. The model at ss then
passes every N, but with doubled wire load the search at ss picks band 0 for N = 30 at 0 °C and holds
7.5 GHz only 49.5 mV inside the window at 105 °C (85.2 mV with the second cut), under the 60 mV row. At ff
code 8 now reaches 5.0 GHz only 64.5 mV inside the window (90.7 mV), or 66.9 mV with doubled wire
(90.8 mV), and the ring and bias draw 1.60 mW at ff and 105 °C, over the 1.5 mW budget. Its jitter estimate at tt calibrated band 6 at N = 24 with a count
difference of 157 (band 5 and 164 with the second cut).

The second and third sizings draw about a quarter more power than the second cut at tt, since the part of each tail that is
not steered into vbp goes to a rail.

A sizing between the second and third (Nn_ref 148) passes the doubled-wire search at ss (cover 65.1 mV,
search 67.9 mV), but the model at ss again fails N = 30 (search_failures = 1): the search at 0 °C picks
band 0, whose tap counts of 497 and 582 put 512 only 15 counts above the low count, short of the 17.9 that
the range check asks for. Its crossover there is 5.02 to 11.54 MHz. We did not run it at the other corners.
So within this band plan the steps trade the calibration at ss against the search margin at ss, and no
Nn_ref we tried gives both. A band-centre current that follows the process less (see the note on
the corner spread) would give the steps room in the band plan, and we expect them to be worth trying again
then.
