# Band-centre current tracks the process too strongly

The band-centre current comes from two diodes in series across the supply, copied into vbp. It has no
zero-current state and starts as soon as bias_en rises. Each diode sits near threshold, so the current
follows both the threshold shift and the ±5 % supply of the corner, and the ring's gate and varactor
capacitance, which follows the oxide, takes back only part of that. In the first cut the bands ran 17 to
24 % slow at ss and 13 to 27 % fast at ff against a budget of ±12 %. Coverage held at ff by only 4 mV over its
60 mV, and with every wire doubled it failed at ss, where the fastest band no longer reached 7.5 GHz.

The second cut does not cut the spread of the current. The supply current of ring and bias at mid-window and
0 °C is 0.41 mW at ss, 0.70 mW at tt and 1.15 mW at ff, and code 4 runs at 5.36, 6.79 and 8.14 GHz (−21 % and
+20 %). What changed is the room the bands leave for it. The ring is eight times larger, so the fixed loads
and the wire are a much smaller share of each node. The complementary tuning pair raises the Kvco of the
slow bands to 1.3 to 1.4 times f per volt at 0 °C, which widens their reach, and the band plan now spans
2.18 at tt in steps of 10.0 to 10.4 %, centred so that code 0 holds 7.5 GHz at ss and code 8 holds 5.0 GHz
at ff.

| Corner | Code 0 / code 8 at mid-window, 0 °C (GHz) | Steps | cover_margin_mv | Worst at |
|---|---|---|---|---|
| tt | 10.07 / 4.61 | 10.0 to 10.4 % | 84.4 | 7.15 GHz, code 4 |
| ss | 7.68 / 3.75 | 9.2 to 9.5 % | 66.6 | 7.48 GHz, code 0 |
| ff | 12.60 / 5.31 | 11.0 to 11.7 % | 90.7 | 6.83 GHz, code 6 |

With every wire load doubled (cwire = 0.3 fF) the figures barely move: cover_margin_mv is 65.8 at ss (worst at
7.43 GHz on code 1) and 90.8 at ff, and search_margin_mv is 85.2 and 94.8.

The steps differ between corners because the varactor units' share of each node's capacitance does. At ff
the fastest band runs at 12.6 GHz at mid-window. The band search never visits it there, since it walks
from code 4 and stops one code past the target, and div2 divides a ring-like clock up to 40 GHz at ff
(`benches/dev/div2_fmax.sp`).

A reference whose current depends less on the threshold (a copy of the ring's starve device biased well
above threshold, or a beta multiplier with a triode load and a start-up) is still the way to narrow the
spread itself.
