# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an
estimate. It is built from the ring's impulse sensitivity function (ISF), measured with small charge kicks, and
from the device noise that .noise gives at bias points of the cycle. The bench (benches/jitter.py, whose rows
are at tt only) runs it at 6.0 GHz with N = 24 on the band and pump code that the calibration picks, and
integrates from 10 kHz to 125 MHz. Reference noise is left out, and the bench says so in its output.

## How the bench works

1. The calibration of the loop benches (band search, two-point trim, lock voltage) sets the band, the pump code
   and Vctrl.
2. The oscillator deck (ring, bias, ladder and the ring's real loads) runs with Vctrl driven at the lock
   voltage, at 200 steps a VCO cycle. A clean run covers ten warm-up cycles, and the kicked run repeats them
   and goes on with 48 kicks, 16 on each ring node, spread over the cycle and two cycles apart. Each kick is a
   trapezoid of current that carries 1 % of the ring's supply charge a cycle and node, which came to 1.2 % of
   the node's C V on the first ring and 1.5 % on the second cut. The clean run has the same PWL sources at
   zero, so up to the first kick both runs are the same deck on the same time points. Once warm, the
   free-running ring's edges lie on a straight line, so the clean edges are continued past the clean run at
   the period of its last four cycles. The phase step of each kick is read at the last rising edge of the
   first ring node before the next kick, one to two cycles after the kick, against those continued edges, and
   gives Gamma = 2 pi dphi q_max / dq. q_max is C_node times the swing, with C_node read from the voltage step
   that each kick makes on its node against the same node one period earlier (3.7 fF on the first ring, 22 fF
   on the second cut). The phase noise does not depend on q_max, since it enters Gamma and the formula below
   alike.
3. The ring's nodes and bias nets are taken at 24 equal steps of one clean cycle and held there by sources,
   and .noise gives the short-circuit current noise into each node (thermal and flicker, with BSIM-CMG's
   default noise parameters, since the kit's model cards carry none). Each node's phase noise is
   L(f) = mean(Gamma^2 S_white) / (2 q_max^2 (2 pi f)^2) for the white part. The flicker of each device is
   upconverted through its own effective Gamma_dc, the mean over the cycle of Gamma sqrt(K), and the devices
   add in power. A single Gamma_dc of the node would let the pmos starve device (conducting while the node
   rises) partly cancel the nmos one (while it falls), and read the upconverted flicker 9 dB low on the first
   ring.
4. The ring's frequency gain to each bias net is measured with the bias block replaced by sources. The bias
   block's output noise, summed through those gains by noiseless controlled sources, gives the frequency noise
   directly, and its gain from Vctrl must agree with the ring's measured Kvco within a factor of 1.4 (it was
   7.93 against 8.00 GHz/V on the first ring and 7.23 against 7.40 GHz/V on the second cut).
5. The pump's current noise into Vctrl at the lock voltage is taken with up and dn both on (weighted by the
   29 ps that the detector keeps them on at zero offset, from the detector's offset bench) and both off. The
   filter resistor gives 4kTR. The dividers and detector are a stated 150 fs of white edge jitter on every
   reference edge, about twenty gates at about 30 fs each.
6. The loop model (Loop from the model package, with the measured Icp and Kvco) shapes each source with its
   own transfer to the output phase, and each is integrated to rms jitter, sigma = sqrt(2 integral L df) /
   (2 pi f0).

Two checks were run on the first ring. In a run with kicks four cycles apart, the edge shift settled within
one cycle of each kick, and the shifts two to four cycles after it agreed within 0.02 millicycles, so three
cycles apart is enough. Kicks of twice the charge (57 aC) moved Gamma_rms by less than 1 % on every node
(1.341 against 1.334 on n1), so the kicks are in the linear range. On the second cut, recomputing the
free-running ring from the same runs with every other kick (8 a node) read 0.4 dB lower at 1 MHz, and with
every other noise point (12 a cycle) 0.02 dB higher, so the grids are close enough.

The kicks were three cycles apart, each read from the mean of the two edges before the next kick, with a clean
run as long as the kicked one (31,640 time points each at tt). The CI run at tt of that version (commit
952bd3e) showed that both can be shortened. The edge one to two cycles after each kick came within 3e-5 cycle
rms (0.8 % of the rms step, 1.2e-4 cycle at most) of the edge a cycle later. Reading each step there, on the
same runs, moved ring_ps from 2.558 to 2.551 ps and the free-running ring at 1 MHz by 0.02 dB. At ss, in a
run by hand of the calibration and the two kick decks alone, three cycles apart, that edge came within 5.4e-5
cycle rms (1.2 % of the rms step) of the next, and reading there lowered Gamma_rms by 0.5 %. Continuing
the clean edges at the period of the last warm cycles instead of the full clean run moved ring_ps by 0.0001
ps. Read against the clean run, the voltage steps of the later kicks scattered from 26 to 62 fF, because the
kicked run had drifted by up to 3 ps from it, while against the same node one period earlier they kept
within 30 to 39 fF.

The detector run now takes only the errors that the gain ratio reads, after one warm-up cycle and with no
closing cycle, as on the model bench. With the three changes, runs by hand at tt printed rms_ps = 3.438 ps
(ring 2.553 ps) and, with every wire load doubled, 3.420 ps (ring 2.546 ps), against 3.442 and 3.425 ps in that
CI run. The three ratios of the sensitivity's gains read 0.958, 1.054 and 0.997, against 0.944, 1.052 and 0.991.
The bench took 8.2 CPU-minutes at tt where CI took 14.8, and its decks 76,857 time points instead of 132,020.

## Results

Both runs were made by hand at tt with `NBC_CORNER=tt .venv/bin/python benches/jitter.py`. The first is on
the first ring and bias, the second on the second cut of the ring and its bias (every ring device eight times
larger, starve and mirror devices at 80 nm), which is the one in the tree.

| | first ring | second cut |
|---|---|---|
| band, pump code, Vctrl | 5, 8, 346.5 mV | 5, 8, 326.3 mV |
| Icp, Kvco | 17.5 uA, 8.00 GHz/V | 17.5 uA, 7.40 GHz/V |
| crossover, phase margin | 8.6 MHz, 58 deg | 8.0 MHz, 59 deg |
| node capacitance, q_max | 3.7 fF, 2.3 fC | 22 fF, 13 fC |
| free-running ring at 1 MHz | -71.7 dBc/Hz | -75.6 dBc/Hz |
| ring | 4.9 ps | 3.3 ps |
| ring bias | 4.5 ps | 3.1 ps |
| pump | 0.63 ps | 0.60 ps |
| filter resistor | 1.2 ps | 1.15 ps |
| dividers and detector (stated) | 0.06 ps | 0.06 ps |
| total | 6.8 ps | 4.7 ps |
| CPU | 5.1 min | 4.2 min |

The budget is 2.5 ps for the ring, 2.0 ps for the pump and detector, 1.0 ps for the resistor and 0.7 ps for
the dividers. The second cut meets the specification's 5 ps with little margin, while the ring and its bias
are still over the ring's 2.5 ps share and the resistor is just over its own at this crossover. The same
second cut with every wire load doubled (0.3 fF) gave 4.66 ps (ring 3.27, bias 3.05), in a run made by hand
with the corner's cwire set to 0.3 fF.

## Running it on a candidate ring

`NBC_CORNER=tt .venv/bin/python benches/jitter.py` runs the whole estimate on whatever ring_stage, ring and
vco_bias are in spice/, and `make jitter` adds the plot (doc/plots/phase_noise.png). The ring's nodes and bias
nets are read from the oscillator deck and the ring's subcircuit: the bias nets are those that the ring shares
with vco_bias, and the nodes are the other ring ports except the band lines and supplies. A ring with more
stages gets 16 kicks a node, and its run grows in proportion. The log (build/runs/jitter/jitter.txt) lists
Gamma at every kick, the noise a node, the gains and the pump's currents and noise.

## The loop's gain near zero error

The model bench found the detector and pump's gain within 5 ps of zero 13 to 20 % above their gain at 20 ps,
and the loop in lock runs on the first. The bench now measures the detector's charge a cycle at the trimmed code
and the lock voltage (the model bench's run, -20 to +20 ps) and shapes every source with Icp times that ratio.
With the trim target at 1200, tt trims band 5 to code 7 (15.4 uA). On the pump's own current the loop crosses
over at 7.13 MHz and the estimate is 4.92 ps (ring 3.45, bias 3.25 ps), from the CI run of the commit that moved
the target. With the ratio of 1.154 it crosses over at 8.13 MHz and the estimate is 4.66 ps (ring 3.28, bias
3.08, pump 0.46, resistor 1.14 ps), from a run by hand at tt on the commit that added the detector run. The
detector run adds about 2 CPU-minutes.

## Ring and bias at 1.5 times

With every current-carrying device of the ring and its bias drawn 1.5 times wider (the note on the ring's
scale for noise), tt again trims band 5 to code 7, at a Kvco of 7.48 GHz/V and a crossover of 8.20 MHz. The
estimate is 3.80 ps (ring 2.60, bias 2.48, pump 0.46, resistor 1.15 ps), from a run by hand at tt
(`NBC_CORNER=tt .venv/bin/python benches/jitter.py`). Ring and bias fell to 0.79 and 0.81 of their former
values, close to the 0.82 that the square root of the scale gives. The bias path's gain from Vctrl is 0.977
of the transient Kvco (7.30 against 7.48 GHz/V), which the bench now prints as bias_gain_ratio and holds
within 15 % either way.

`make jitter_corners` runs the same estimate at ss and ff outside CI and writes build/jitter_ss.txt and
build/jitter_ff.txt with the spectra beside them. On the wider ring (commit 7f1c77d) it gave:

| Corner | rms_ps | ring | bias | pump | resistor | band | crossover (MHz) | bias_gain_ratio |
|---|---|---|---|---|---|---|---|---|
| ss | 4.58 | 3.72 | 2.42 | 0.59 | 0.97 | 3 | 7.70 | 0.968 |
| ff | 2.80 | 1.66 | 1.92 | 0.42 | 1.10 | 7 | 9.09 | 0.986 |

## The ring's gains from its sensitivity

bias_gain_ratio compares the bias path, weighted by gains taken from held-bias transients, with the transient
Kvco, so it can't tell whether Gamma has the right scale. The bench therefore also takes the ring's gain to each
bias net from Gamma itself. A constant current i into a node moves the ring's frequency by
mean(Gamma i) / (2 pi q_max), with i positive into the node as the kicks inject it, and for a periodic current
the mean runs over the cycle (noise.isf_frequency_shift). The current per volt comes from the noise decks' held
ring, with every hold following the clean cycle for two periods, once as it is and once with each bias net's
hold 10 mV higher. The change in each hold's current in the second period, at the 24 points of the cycle,
is di/dV. Summed over the three nodes, this gives the gain to each net, and through each net's own slope
against Vctrl (a dc sweep of Vctrl by 20 mV either side of the lock voltage in the bias noise deck) a Kvco.
The bench prints the ratios in the table below. None of them is held to a limit.

| Figure | Ratio | tt, band 5 |
|---|---|---|
| isf_gain_vbp_ratio | gain to vbp from Gamma over the held-bias transient gain | 0.943 |
| isf_gain_vbn_ratio | the same for vbn | 1.052 |
| isf_kvco_ratio | Kvco from Gamma and the bias slopes (-0.174 and +0.139 V/V) over the transient Kvco | 0.991 (against 7.12 GHz/V) |

These figures are schematic and come from a run by hand at tt (`NBC_CORNER=tt .venv/bin/python
benches/jitter.py`), which printed rms_ps = 3.442 and took 7.0 CPU-minutes on a loaded machine (the new deck
itself takes about 5 CPU-seconds).

The first version held the ring at the 24 DC points and stepped each bias net there. It read 1.38, 1.15 and
1.20. The charge a cycle agreed with the driven run within 1 %, but the currents flow at other moments, and the
gain to vbp is a small difference of large positive and negative parts. Moving Gamma by 0.03 cycle (5 ps) moved
that ratio from 1.38 to 0.77 or 1.93. Driving the held ring also took care. A dc sweep for each point and net
cost 21 CPU-seconds, because every op of the held ring starts with gmin stepping. PWL holds put 200
breakpoints in a cycle and took 880 time points a cycle (20 CPU-seconds), while tables in B sources take
about 200. A third period agreed with the second within 0.02 %.

The same check found that Gamma was placed at the start of each kick, while the kick's trapezoid carries its
charge centred 1.5 time steps (0.0075 cycle) later. With Gamma at the start the three ratios read 0.789, 0.974
and 0.890, so the bench now places each kick at its charge's centre. That moved rms_ps from 3.446 to 3.442 ps.

## What the estimate leaves out

The hold switches, comparators and ladder add noise on Vctrl that is not counted. The bias points are
quasi-static (the internal nodes settle at DC to the held ring nodes), and the bias block's noise is taken
with the ring's nodes held at mid-supply. The kicks sit at 16 phases a node, and Gamma is interpolated
linearly between them.
