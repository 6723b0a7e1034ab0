# supply_pushing, try 6: starve-node varactors on the rvt band units

Change: every band unit also switches an rvt varactor on top (nmos) and on bottom (pmos), 5 fins, driven by
the unit's own ncap_sd and pcap_sd nodes, so that the charge stored on the starve nodes grows with the load on
out. To keep the span, the out varactors were made three times longer (351 to 585 nm, unit 7 1050 nm), and the
top and bottom varactors take the unit's length. The fixed load and the bias are unchanged.

Figure: pushing of the ring at a fixed starve current, tt, schematic, in f per volt of supply:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| 0 C | +0.560 | +0.670 | +0.757 | +0.816 | +0.837 | +0.821 | +0.764 | +0.666 | +0.614 |
| 105 C | +0.382 | +0.452 | +0.484 | +0.472 | +0.407 | +0.287 | +0.112 | -0.111 | -0.217 |

The drawn ring gives +0.342 to -1.736 at 0 C and +0.254 to -1.296 at 105 C. Code 0 runs at 10.03 GHz and
code 8 at 4.52 GHz at 0 C, but code 8 falls to 3.89 GHz at 105 C, 14 % below its 0 C frequency against
+1.4 % for the drawn ring. With 6 fins on top and bottom the pushing was +0.607, +1.055 and +0.835 f/V on
codes 0, 4 and 8 at 0 C and +0.409, +0.599 and +0.203 at 105 C.

Run: benches/dev/ring_pushing.py at tt, 0 and 105 C, with this ring_stage swapped in (--stage). Not run on the
vco bench.

Kept: no. The long rvt units lose their share of the stored charge at 105 C, which moves code 8 by 14 % over
temperature and leaves a spread of 0.60 f/V at 105 C.
