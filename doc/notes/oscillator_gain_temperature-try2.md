# oscillator_gain_temperature, try 2: a third arm through a mirror whose gain rises with temperature

Change: the two degenerated arms of try 1 made smaller (Nn_tune 33 fins with 1.2 kohm, Np_tune 27 fins with
1.1 kohm), plus a third nmos arm (lvt, 60 nm, 44 fins, 900 ohm, gate on Vctrl) whose current comes back to vbp
through two mirrors. The first runs from a pmos slvt diode (100 fins) to a pmos lvt output (300 fins), and the
second is an nmos slvt pair (100 fins each) whose output sinks from vbp. The threshold gap makes the first
mirror's gain rise with temperature. In DC at tt (benches/dev/mirror_flavours.sp, 200 fins each side, 60 nm) a
pmos slvt diode into a pmos lvt output gives 0.18 at 0 C and 0.30 at 105 C at 100 uA (0.10 to 0.21 at 10 uA,
0.30 to 0.43 at 300 uA), and the nmos pair of the same flavours 0.12 to 0.21 at 100 uA.

Figures (schematic, DC estimates from benches/dev/tune_dc.py, not run on the vco bench):

| Figure | tt | ss |
|---|---|---|
| local over two-point Kvco | 0.73 to 1.13 | 0.59 to 1.21 |
| two-point Kvco, 105 over 0 C | 0.81 to 0.86 | 0.80 to 0.91 |
| two-point Kvco at 0 C (f/V) | 0.87 to 1.47 | 0.89 to 1.66 |
| mid-window frequency against the second cut | -0.4 to +2.5 % | -0.2 to +2.5 % |

Larger third arms gave up to 0.82 to 0.87 at tt but moved the hot mid-window frequencies up by 4 to 5 %.

Runs: benches/dev/mirror_flavours.sp at tt, 0 and 105 C, and benches/dev/tune_dc.py at tt and ss.

Kept: no. The third arm conducts at mid-window as well, so its rising gain raises the band-centre current when
hot and moves the band drift. It only covers the upper half of the window, which bends the local Kvco at ss,
and it needs two mirrors. Try 3 turns the idea round.
