# Circuit conventions

Every analog block is one hand-written subcircuit in this folder, named as its file. pll_core.sp wires the
blocks and ring.sp wires the three ring stages; the benches include both above the leaf cells.

## Devices

Transistors are the kit's BSIM-CMG devices (nmos_rvt, pmos_rvt, nmos_lvt, pmos_lvt, nmos_slvt, pmos_slvt) with
l and nfin. Every transistor instance name starts with N, since ngspice takes the OSDI models only on N
instances. A device that must match is built from repeated instances, never from m=.

Junction areas follow one rule. Each source and drain is taken as its own diffusion of 27 nm a fin by 40 nm,
so a device of nfin fins gets asej = adej = nfin x 1.08e-15 m2 and psej = pdej = nfin x 134 nm. Shared
diffusions are not credited.

## Passives and wire load

Resistors and capacitors are ideal elements scaled by the corner: `{10k*rscale}`, `{11p*cscale}`. Every net
a block drives, inside it or at an output port, carries `{cwire}` to vss, so every net of the core carries
exactly one wire load. Input ports are loaded by the block that drives them.

## Supplies

pll_core puts every block on one vdd net and one vss net. vbp is a gate voltage referred to vdd, so vco_bias and
the ring must share their vdd and vss, tied at the ring in a layout: 10 mV between the bias's vdd and the ring's
moves the pmos starve current by 11 % (451.6 to 501.5 uA for a copy of the starve device with its drain at
mid-supply, Vctrl at mid-supply, tt, 0 C, by hand).

## Logic levels

band, dac, m, cp_en, bias_en and the hold controls are static logic levels from the control logic, active
high. Band code k sets b0..b(k-1), and code 0 (all units off) is the fastest band. The duty code on dcc_adjust's
c0 (LSB) to c6 is binary, 64 is the centre, and a higher code gives a higher duty at fclk.

dcc_adjust sits between ring node n2 and clock_buffer. Its slicer sees n2 through 16 kOhm, summed with a
binary resistor DAC that the code buffers drive, so a code moves the level on n2's edge at which the slicer
switches. On the bench's trapezoid (edges 35 % of the period) one code moves fclk's high time by about 0.24 %
of the period at every corner (0.47 ps at 5.0 GHz), and codes 0 and 127 move it by about -15 % and +15 %. On
the ring's own n2 the steps grow towards the end codes, up to 0.59 % of the period at ss, and the range is
about -25 % and +22 %.

Note that n2 does not see a 2-fin inverter like n1 and n3, but a DC load of about 52 kOhm to the DAC's level,
which sources or sinks up to 7 uA at the end codes. With the adjuster at code 64 the ring runs 0.64 % faster
than with clock_buffer's first stage on n2 (tt, band 4, Vctrl at mid-supply), and codes 0 and 127 move it by
+0.10 % and -0.11 %.

## Model card and device lengths

The kit has one BSIM-CMG card a device type, fitted at l = 21 nm (the kit's standard cells draw 20 nm). Every
length above that is the card's equations carried past the length it was fitted at, so the output resistance,
headroom and unit offsets of the long devices are extrapolations. On silicon a long device is drawn as a stack
of minimum gates in series on the fixed gate pitch, whose inner diffusions the card does not see. The table gives
each length in these netlists with the stack that a layout would draw for it (the nearest whole number of 20 nm
gates), counted from the netlists of this folder.

| Length | Stack of 20 nm gates | Devices |
|---|---|---|
| 20 nm, 21 nm | 1 | logic, switches and most small devices of every block; charge_pump's replica pair and follower pair (21 nm) |
| 40 nm, 42 nm | 2 | ring_stage inverter (40 nm); charge_pump replica loads (42 nm) |
| 60 nm | 3 | vco_bias tuning devices |
| 80 nm, 84 nm | 4 | ring_stage starve devices and vco_bias mirrors (80 nm); charge_pump tails and follower loads (84 nm) |
| 100 nm | 5 | vco_bias reference diodes and Nn_ref |
| 117 nm, 127 nm | 6 | ring_stage fixed load and band units 0 and 1 |
| 139 nm | 7 | ring_stage band unit 2 |
| 150 nm, 164 nm | 8 | ring_stage band units 3 and 4 |
| 179 nm | 9 | ring_stage band unit 5 |
| 195 nm, 200 nm | 10 | ring_stage band unit 6; charge_pump reference amplifier loads (200 nm) |
| 350 nm | 18 | ring_stage band unit 7 |
| 400 nm | 20 | charge_pump reference amplifier pair |
| 800 nm | 40 | charge_pump up sources, master, replica source and tail bias |
| 1000 nm | 50 | charge_pump down sinks, replica sink, sink master and follower sinks |

The band units are graded by length in steps smaller than one gate, so two neighbouring units can fall on the
same stack (117 and 127 nm, 150 and 164 nm). A layout would grade them by stack and fin count together, and the
steps would then be set again on the drawn units.

## Unit sizes of matched devices

A block's matched devices are merged into one instance a node in these netlists. The mismatch benches split
each into repeated instances of the unit below, with a delvtrand each.

| Block | Devices | Unit |
|---|---|---|
| ring_stage, vco_bias | Np_starve, Np_bp, Np_mirror (144 fins each) | pmos_slvt, l = 80 nm, 1 fin |
| ring_stage, vco_bias | Nn_starve, Nn_bn (108 fins each) | nmos_slvt, l = 80 nm, 1 fin |
| vco_bias | Np_div (180 fins) | pmos_slvt, l = 100 nm, 1 fin |
| vco_bias | Nn_div (60 fins), Nn_ref (216 fins) | nmos_lvt, l = 100 nm, 1 fin |
| clock_buffer | stages 1 to 3 (2, 4 and 10 fins) | 1 fin |
| clock_buffer | output stage, 26 fins | 2 fins |
| comparator | preamplifier input pair Nprep, Npren (32 fins), its loads Nloadn, Nloadp (20 fins) and Ncrossn, Ncrossp (10 fins); latch input pair Ninp, Ninn (12 fins) and latch Nlatx, Nlaty, Nlupx, Nlupy (6 fins) | 1 fin |
| charge_pump | reference amplifier pair NPin1, NPin2 (64 fins each) | pmos_rvt, l = 400 nm, 1 fin |
| charge_pump | reference amplifier loads NNld1, NNld2 (64 fins each) | nmos_lvt, l = 200 nm, 1 fin |
| charge_pump | master NPmaster (256 fins), replica source NPru (256), up sources NPu0 to NPu3 (16, 32, 64, 128), tail bias NPtb (16) | pmos_lvt, l = 800 nm, 1 fin |
| charge_pump | replica sink NNrd (256 fins), down sinks NNn0 to NNn3 (16, 32, 64, 128), sink master NNnm (48) | nmos_lvt, l = 1000 nm, 1 fin |
| charge_pump | follower sinks NNfsb (64 fins), NNfs0 to NNfs3 (16, 32, 64, 128) | nmos_lvt, l = 1000 nm, 16 fins |
| charge_pump | tail bias NNtbd and replica tail NNrt (8 fins each) | nmos_lvt, l = 84 nm, 1 fin |
| charge_pump | follower tail NNft (16 fins) | nmos_lvt, l = 84 nm, 4 fins |
| charge_pump | replica amplifier loads NPrl1, NPrl2 (8 fins each) and second stage NPst2 (64 fins) | pmos_slvt, l = 42 nm, 1 fin |
| charge_pump | replica amplifier pair NNra1, NNra2 (32 fins each) | nmos_slvt, l = 21 nm, 1 fin |
| charge_pump | follower input pair NNf1 (146 fins), NNf2 (128 fins) | nmos_slvt, l = 21 nm, 1 fin |
| charge_pump | follower loads NPfl1, NPfl2 (64 fins each) | pmos_slvt, l = 84 nm, 1 fin |
| pfd | none merged: every gate is its own helper subcircuit instance | each device as drawn |
| dcc_adjust | every device (slicer and output stages of 4 to 8 fins, code buffers of 1 to 64 fins); the resistors are ideal | 1 fin of its own kind |
| duty_detector | none merged: the input swap and the output multiplexer are drawn as single instances, and its comparator is the comparator cell above | each device as drawn |

Every other transistor of these blocks is one instance with its own offset in the mismatch benches. The
pump's bit inverters and gate switches sit in helper subcircuits and get none, because they carry no DC
current. A DAC unit of the pump (2.2 uA at tt) is 16 fins of its source and 16 fins of its sink. The
follower's sinks and tail carry no part of the output current, so they are split more coarsely than they
are drawn, which gives them more offset than they would have.

The vco bench gives the spread of the band-centre current over 30 seeds (reference_sigma_pct): every seed's bias
at mid-window drives a copy of the ring's pmos starve device that has no offset of its own, and the bias keeps its
devices whole at the mean offset of their units, as below. The diode pair, Nn_ref and the mirror Np_bp take most
of it (14, 9.4, 9.6 and 4.1 % of current for 10 mV on the whole of Nn_ref, Nn_div, Np_bp and Np_div at tt, 0 C).
The tuning devices and the enables are single instances with 10 mV each, so Nn_tune alone adds about 1.5 %.
The bias's units were 12 fins until the reference was judged by its spread. A 12-fin unit at 80 to 100 nm with
10 mV of its own overstates a device of that area, and with such units the diode pair gave 5.7 % at tt.

The duty adjuster would be 360 instances a seed if split, so its benches keep every device whole and give it
the mean of the offsets that its units would have drawn (mismatch.averaged). Units in parallel share gate and
drain, so to first order this is the same current as the split device. The dcc bench treats the clock buffer
the same way, while the buffer bench splits it.

The buffer bench keeps the pump whole in the same way, in its up and down sweeps and in its detector runs,
since a split pump took 17.6 s of CPU a seed for the nine points of the up and down sweep at tt against
0.9 s. Over the 30 seeds at code 8, mid-window and tt, the split and the averaged pump gave a spread of
6.98 % and 6.90 %, and their up less down differed by at most 0.44 % of the current on any seed.

The detector is split one level deeper: every gate instance gets a copy of its helper subcircuit of its
own, so each of its 62 devices has its own offset.

The duty detector is split the same way, so its comparator instance gets a split copy of the comparator of
its own. Its low-pass (350 kOhm and 200 fF, tau 70 ns) carries no DC current into the comparator's gates,
so the swap's switches add no offset of their own.
