# dcc_adjust: code bounce and the corner spread

## Code nets bounce with the edges

The first sizing drove the second stage's switch gates from one 1-fin inverter a bit, and the first stage's
straight from the code sources. Its curve at tt, 5.0 GHz, stepped about 0.85 ps a code everywhere except at
the carries: 15 to 16 and 47 to 48 stayed flat, and 31 to 32 fell by 2.4 ps. The fingers' DC currents scale
exactly with their fins, and cutting the wide fingers into 4-fin devices moved the carry by only 0.2 ps, so
the weights were right and the fault was dynamic. Every edge on early and out couples through the switches'
gate capacitance onto the code nets, and a weak driver lets the gates of the 32-fin bit bounce while the
edge passes, so that bit conducted about 3 LSB less than its fins.

Each bit now has two inverters of its own, sized with its weight (1 fin up to 16 fins), which drive the
first stage's switches (true) and the second stage's (complement). With them the 31 to 32 step is +0.59 ps
(rvt fingers at 40 nm, tt, nominal) and every carry that was run rises.

## Step against range over the corners

The duty step is a delay, so it follows the corner. With slvt fingers at l = 40 nm the nominal curve at 5.0
GHz spans -30.5/+28.2 ps at ss with steps of 0.76 to 1.14 ps, and -15.4/+15.4 ps at ff with steps of 0.40 to
0.51 ps. rvt fingers spread further (ss -46/+42 ps, ff -18/+18 ps at the same length). No one sizing meets
both the 0.8 ps step at ss and the 25 ps range at ff, since their ratio is about 2 between those two corners.

Longer fingers widen the range at ff (64 nm gave -22.3/+21.9 ps) but tripled the duty spread under mismatch at
7.5 GHz: the buffer bench's duty deck at tt read 39.81 to 52.90 % over 30 seeds at 64 nm, against 46.39 to
53.29 % at 40 nm and 49.44 to 51.68 % for clock_buffer alone. The cell is kept at 40 nm, and it still fails
the untrimmed rows: 46.39 to 53.29 % at tt and 37.21 to 56.34 % at ss. The same seeds (21 low, 8 high) are
worst at both corners, and seed 21 was already the lowest with clock_buffer alone. A small inverter after the
second stage, which gives clock_buffer's 2-fin first stage a sharp edge again, brought this to 49.22 to 53.27 %
at tt and 48.05 to 55.69 % at ss. The rest of the spread came from the taper's partial swing (see the note
"dcc_adjust: untrimmed duty at code 32").
