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
range.

## Tries

| Tuning devices | Code 4, tt, 0 °C | 105 °C |
|---|---|---|
| slvt, 100 nm | 1.24 | 0.86 |
| lvt, 60 nm | 1.15 | 0.88 |
| lvt, 60 nm, inverters twice as wide | 1.47 (code 0) | 1.18 |

A tuning slope that rises by about 35 % over the range would cancel the loss. Devices in weak inversion do
that, but their current is exponential in Vctrl, and the complementary sum of two exponentials is far from
flat across the window. A tuning current taken as a share of the band-centre current (a steered copy of
it) would follow the band-centre current's rise, and is the next thing to try.

## Trim range at ss

The trim needs a count difference of at least 86 (1336 / 15.5) for the pump code to stay within 15, which
at ss is a two-point Kvco of about 0.63 times f per volt. The fast bands at ss and 105 °C reach only 0.53 to
0.62, so the model bench's trim replay clips the code at N = 28 and 30 (its own note gives the counts).

We tried a larger nmos tuning device (20 fins against 13), which raises every band's gain by about a fifth.
It moved the rows both ways, so it was not kept:

| Figure | 13 fins (kept) | 20 fins |
|---|---|---|
| two-point Kvco at ss, 105 °C (f/V) | 0.53 to 0.98 | 0.64 to 1.14 |
| cover_margin_mv, tt / ss / ff | 84.4 / 66.6 / 90.7 | 93.8 / 83.9 / 74.5 |
| search_margin_mv, tt / ss / ff | 86.1 / 73.6 / 92.5 | 91.7 / 61.0 / 74.5 |
| local over two-point, worst, tt / ss / ff | 0.64 / 0.37 / 0.74 | 0.59 / 0.33 / 0.70 |

At ss the higher gain lifts band 0 at mid-window, so a search at 0 °C for N = 30 leaves 7.5 GHz lower in
band 0's window at 105 °C, where the knee limits its reach. Curing the trim range therefore waits for the
gain's temperature slope itself.
