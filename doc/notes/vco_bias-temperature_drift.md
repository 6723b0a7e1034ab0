# Band drift against the band search

A band is picked once, at whatever temperature the die has at start-up, and must then hold the reference
with Vctrl at least 60 mV inside the window at the other temperature end. Half a band step plus the drift
must therefore fit inside the usable reach. The first cut drifted 3.8 to 4.6 % from 0 to 105 °C at tt and
6.5 % at ff, and at ff, N = 22, the band picked at 0 °C needed Vctrl 16 mV above VH at 105 °C.

The ring slows as it heats at a fixed current, by roughly 10 % at mid-window, so the band-centre current
must rise with temperature by more than that (the frequency follows about the 0.5 to 0.7 power of the
current). The first cut's pair of slvt diodes sat near their zero-temperature-coefficient point (about
0.38 V for nmos_slvt), which gave too small a rise. The second cut copies an lvt nmos diode, which sits
below its own zero-temperature-coefficient point (about 0.45 V), under a wide slvt pmos diode.

## Tries

Mid-window drift from 0 to 105 °C of the candidates with their real loads (codes 0, 4 and 8, Vctrl stepped
through the window in one run a code):

| Reference | tt | ss | ff |
|---|---|---|---|
| slvt pair at 100 nm (as the first cut, scaled) | −4.0 % (code 4) | −1.3 % | −5.7 % |
| lvt nmos diode, 46-fin slvt pmos diode | −2.3 to +2.3 % | +4.0 % (code 4) | −1.6 % (code 4) |
| lvt nmos diode, 120-fin slvt pmos diode (kept) | −3.0 to 0.0 % | +0.4 to +3.4 % | −5.2 to −2.2 % |

## Result

The vco bench of the kept design gives the following, every code at mid-window, 0 to 105 °C:

| Corner | Drift, code 0 to code 8 | Worst | search_margin_mv |
|---|---|---|---|
| tt | −2.2 to +1.8 % | 2.2 % | 86.1 |
| ss | +0.8 to +5.5 % | 5.5 % | 73.6 |
| ff | −4.4 to −0.5 % | 4.4 % | 92.5 |

The search margin, which is the figure that matters, is now at least 73 mV at every corner, and 85.2 and
94.8 mV at ss and ff with every wire load doubled. The drift
itself still misses 3 % at ss and ff, for two reasons that remain open. First, the drift grows by about 4 %
from code 0 to code 8 at every corner, because the fastest band is limited more by the inverters' own
drive, which weakens when hot. Second, the lvt reference runs deeper in weak inversion at ss (higher
threshold, lower supply) than at ff, so its rise with temperature is larger there. A reference whose slope
does not depend on the threshold would fix the second.
