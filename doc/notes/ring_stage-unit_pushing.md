# Supply pushing of the ring at a fixed starve current

The ring's own supply pushing, with the starve current held, went from +0.34 f/V on code 0 to -1.74 f/V on
code 8 (tt, 0 C), about -0.26 f/V for every band unit turned on. A supply term in the bias is the same for
every code, so it can only cancel a pushing that is the same share of f on every code. Two effects make the
share fall with the code. Every unit dilutes the charge that the starve nodes store for each edge, and the
varactors' charge grows faster than the swing. The band units now use slvt varactors, which takes out much of
the second, and carry a part share of stored charge, which takes out some of the first. A full share would
cost the slow codes their gain on the current.

## Measurement

benches/dev/ring_pushing.py runs the three stages with their real loads (div2 on n1, a dummy div2 on n3, the
clock buffer and its 20 fF on n2). The bias is replaced by two sources taken from its operating point at
Vctrl = vdd/2 and the same temperature: vbp sits a fixed drop below vdd (360.9 mV at tt, 0 C) and vbn a fixed
voltage above vss (333.6 mV). One deck a code runs the ring at vdd less and more 10 mV, timed on n2 after six
periods of settling, as the vco bench times its supply runs. The figure is the frequency change over 20 mV as
a share of f per volt. With the tuning curve of a vco run it is also given in Kvco units. Options remove the
fixed load, the units or every junction area of the cell, or swap in another ring_stage file.

Against the two-point Kvco of the vco bench at tt, the drawn ring pushes +0.433 Kvco on code 0 and -1.296 Kvco
on code 8 at 0 C.

## Cause

Figures at tt and 0 C, schematic, from the deck above with parts removed or added:

| Ring | Code 0 | Code 4 | Code 8 |
|---|---|---|---|
| as drawn | 9.703 GHz, +0.342 f/V | 6.705 GHz, -0.902 f/V | 4.448 GHz, -1.736 f/V |
| no fixed load | 10.367 GHz, +0.621 | 7.022 GHz, -0.802 | 4.583 GHz, -1.720 |
| no div2, dummy div2 or buffer | 9.779 GHz, +0.366 | 6.748 GHz, -0.889 | 4.468 GHz, -1.732 |
| no junction area on top and bottom | 6.982 GHz, -0.902 | 5.317 GHz, -1.354 | 3.822 GHz, -1.790 |
| no drain junction area on out | 20.26 GHz, +2.224 | 11.22 GHz, -0.408 | 5.981 GHz, -2.265 |
| no junction area anywhere in the cell | 10.64 GHz, -1.189 | 7.233 GHz, -1.765 | 4.739 GHz, -2.208 |
| code 0 with an ideal 3 / 8 / 20 fF on every out | 8.252 / 6.645 / 4.585 GHz, +0.064 / -0.178 / -0.383 f/V | | |

The ideal capacitors are a diagnosis only. They would not track the process, since cscale moves with the
corner.

Code 0 pushes upwards because of the charge stored on top and bottom. While the inverter's pmos is off,
Np_starve charges top towards vdd, and when the pmos turns on that charge goes onto out ahead of the starve
current. The stored charge grows with the supply, so a higher vdd gives each edge a larger share that the
starve current does not have to supply. Without the junctions on top and bottom (the starve device's drain
and the inverter's source) code 0 runs 28 % slower and pushes -0.90 f/V. The next stage's gates can't be
taken out of a ring, so they are the part of code 0's load that no row of the table removes.

Every band unit adds load on out but nothing on top or bottom, so it dilutes that share. An ideal capacitor
that brings code 0 down to code 8's frequency (20 fF) gives -0.38 f/V, which accounts for 0.73 of the 2.08
f/V between codes 0 and 8.

The rest, 1.35 f/V at code 8, is the varactors themselves. An rvt channel forms only past threshold, and on
the nmos and pmos pair both channels are formed near mid-supply, where the next stage switches. The charge
that moves out to the switching point therefore grows faster than the swing. slvt varactors, whose channel
is formed over more of the swing, push -1.12 f/V at the same code 8 frequency (4.478 GHz) where rvt pushes
-1.74 f/V. The fixed load is the same kind of varactor, which is why removing it moves code 0 by +0.28 f/V
and code 8 hardly at all.

## Gain on the starve current

The stored charge does not scale with the starve current, so it also sets how far f follows the current.
With both starve gate drives moved by 10 mV at a fixed supply, the drawn ring moves 5.84, 8.06 and 9.41 f/V on
codes 0, 4 and 8 (tt, 0 C), and the two-point Kvco of the vco bench rises from 0.79 to 1.34 f/V over the codes
in the same way. Supply pushing and gain on the current are two sides of one balance. A unit that keeps code
0's share of stored charge on every code also gives every code code 0's gain, and the slow codes then lose
the Kvco that the coverage and search margin need. The units can only trade one against the other, and the
records supply_pushing-try6 to try9 give the tries.

## Fix

Each unit switches, from its own two drive nodes, an slvt varactor pair on out and an rvt varactor on top
(nmos) and on bottom (pmos) at the unit's length. The top and bottom varactors keep their channel over the
whole excursion of those nodes, so they act as plain capacitance that adds stored charge with the load. The
fixed load went from 4 to 5 fins to hold code 0's frequency.

| Units (out / top and bottom) | Spread of pushing, codes 0 to 8, tt, 0 / 105 C | Gain on the gate drive, code 8, tt, 0 C | Vco bench at tt: coverage, search margin |
|---|---|---|---|
| rvt 9 fins / none (drawn) | 2.08 / 1.55 f/V | 9.41 f/V | 86.4, 90.2 mV |
| slvt 9 fins / rvt 5 fins (kept) | 1.09 / 0.69 f/V | 8.07 f/V | 71.8, 81.4 mV |
| slvt 11 fins / rvt 9 fins, 8 on unit 7 | 0.21 / 0.11 f/V (not monotonic) | 5.71 f/V | 49.6, 37.2 mV |

The full share makes the pushing nearly the same share of f on every code at tt, but it also brings the slow
codes' two-point Kvco down to code 0's (0.68 to 0.76 f/V at 0 C, 0.50 to 0.54 at 105 C), and the coverage and
search margin then fail at tt. With a Vctrl path of about 35 % more gain (Nn_tune 30 and Np_tune 12 fins)
the full share gave 66.9 and 65.4 mV there. The part share is kept, since it keeps both above their 60 mV at
tt with today's bias.

The corners move code 0 most. With the kept units code 0 pushes +1.12 f/V at ss and +0.03 f/V at ff (0 C,
against +0.86 and -0.05 f/V in the drawn ring), while code 8 stays between -0.50 and -0.63 f/V at all three
corners. The stored charge depends on how far top and bottom recover in each half cycle, which the corner
sets and the units cannot change.

At a fixed starve current the ring's power hardly moves: 0.376 to 0.384 mW over the codes at tt and 0 C with
the kept units, against 0.372 to 0.353 mW.

A unit of junction capacitance behind a transmission gate (4-fin pass devices, 30-fin off devices on the far
node) was also run. The ring stopped at mid-supply (0.324 V on n2) on code 8 from the deck's start and ran
at a false 20 GHz on code 4, and it was not taken further.
