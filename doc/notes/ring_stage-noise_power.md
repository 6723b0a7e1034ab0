# Ring too small for its noise budget

The first ring and its bias drew 124 µW at 6 GHz, of which the ring took only about 36 µW, against 1.5 mW
budgeted for both. The jitter estimate at tt gave L(1 MHz) = −71.8 dBc/Hz and 5.2 ps from the ring alone
after the loop's shaping, and the unfiltered bias added 3.9 to 4.9 ps through a Kvco of 7 GHz/V. A ring's
phase noise at a fixed frequency falls about as 1/power, so the ring was simply too small. Its fixed loads
(div2, the clock buffer and the 0.15 fF wire on every net) also took a large share of each node's
capacitance, which is why the bands moved so much when the wire load was doubled.

The second ring scales every stage device by eight: 48-fin inverters at 40 nm, and band units of 6 + 6 fins
with 3-fin drivers. The starve devices went to 80 nm with 96 (pmos) and 72 (nmos) fins, which puts them
deeper into strong inversion (lower gm/I) and gives them four times the gate area a fin for flicker. The
mirror diodes in vco_bias follow 1:1, and the reference and tuning devices are 60 to 100 nm long.

## Figures

The bias noise was compared with `benches/dev/vco_bias_noise.sp` at tt, Vctrl at mid-window: one copy of
each ring's starve device hangs on each bias, and its drain current noise is read across 100 Ω.

| | First cut | Second cut |
|---|---|---|
| starve current, pmos / nmos (µA) | 57 / 57 | 273 / 278 |
| pmos current noise over current at 10 kHz (1/√Hz) | 8.6e-7 | 2.9e-7 |
| pmos current noise over current at 1 MHz (1/√Hz) | 2.6e-7 | 7.5e-8 |
| nmos current noise over current at 1 MHz (1/√Hz) | 2.7e-7 | 8.0e-8 |

That is about 10.5 dB less relative current noise from the bias and the starve devices at 1 MHz, and 9.4 dB
at 10 kHz.

The ring and its bias now draw about 0.70 mW at tt and 0 °C with Vctrl at mid-window (code 0 at 10.1 GHz and
code 4 at 6.8 GHz both took 0.70 mW from the supply of the ring and bias alone, with the loads on a supply of their own), about 0.41 mW at ss and
1.15 mW at ff, so the ring's power went up about six times and stays inside the 1.5 mW. Most of it is the
1:1 mirror branches of the bias, whose current does not change with the band.

We also tried the inverters at twice these fins (96). At the same bias current the frequency halved (code 0
from 10.6 to 5.8 GHz at mid-window), because the inverters' own gate and drain capacitance dominates each
node, so the larger inverter would have needed twice the current for the same bands.

## Jitter estimate

The jitter bench (`NBC_CORNER=tt benches/jitter.py`) on the second cut calibrated band 5 at N = 24 (6.0 GHz,
Kvco 7.4 GHz/V, crossover 8.05 MHz) and gave:

| Figure | First cut | Second cut |
|---|---|---|
| ring alone, L(1 MHz) before the loop (dBc/Hz) | −71.8 | −75.6 |
| ring, 10 kHz to 125 MHz after the loop (ps rms) | 5.2 | 3.29 |
| bias (ps rms) | 3.9 to 4.9 | 3.09 |
| total with pump, resistor and dividers (ps rms) | about 7 | 4.69 |

So the ring gained 3.8 dB at 1 MHz from six times the power, less than the 7.8 dB that scaling alone would
give, and ring and bias together (4.5 ps) are still well over their 2.5 ps. The bias now matters as much as
the ring. The ring frequency moves 36 GHz/V with vbn against 13 GHz/V with vbp, so the vbn diode and its
pmos mirror are the first place to look, with longer and larger devices there (at the cost of a mirror that
no longer copies the ring's starve device exactly). We have not split the bias noise by device.

We also tried the starve devices and their mirrors at 160 nm with twice the fins, for four times the gate
area. The calibration of the jitter bench at tt then failed on a tuning curve that did not rise across the
three taps (most likely the larger drains on the top and bottom nodes upset the ring; we did not look
further), and it was not kept.
