* charge_pump: current-steering pump with a 4-bit binary DAC


* static logic, kit-like inverter
.subckt charge_pump_inv a y vdd vss
NPy y a vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNy y a vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Cy y vss {cwire}
.ends charge_pump_inv


* Bit enable. The gates of a bit's units see the bias or are parked at the rail, so the pump
* switches see no extra series device. slvt pass keeps a 0.4 V bias well inside its range.
.subckt charge_pump_pgate d db vbp g vdd vss
NPpass vbp db g vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPoff g d vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Cg g vss {cwire}
.ends charge_pump_pgate

.subckt charge_pump_ngate d db vbn g vss
NNpass vbn d g vss nmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNoff g db vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Cg g vss {cwire}
.ends charge_pump_ngate

.subckt charge_pump up upb dn dnb d0 d1 d2 d3 cp_en vref vctrl vdd vss

* Reference. vref is forced across a resistor of the filter's kind, 15.9k for 8.8 uA (four
* units) at tt, so Icp scales as vdd/rscale and Icp*R of the filter holds. vref sees only a gate.
* Tail is a grounded-gate long rvt device (1.2 to 4.2 uA over corners) so the loop needs no
* start-up circuit.
NPtail tr vss vdd vdd pmos_rvt l=400n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
* rvt input pair: its larger Vsg lifts the tail node so that the output reaches the pass gate
* with vref at only 0.14 V
NPin1 ra vref tr vdd pmos_rvt l=42n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPin2 rb x tr vdd pmos_rvt l=42n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
* mirror load, l=42n for gain
NNld1 ra ra vss vss nmos_lvt l=42n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNld2 rb ra vss vss nmos_lvt l=42n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
* wide slvt pass runs near 0.5 uA a fin, so its gate sits near 0.3 V, inside the amplifier's range
NNpass vbp rb x vss nmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
Rref x vss {15.9k*rscale}
* dominant pole of the reference loop
Crb rb vss {50f*cscale}
* master diode, four units
NPmaster vbp vbp vdd vdd pmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
Ctr tr vss {cwire}
Cra ra vss {cwire}
Crbw rb vss {cwire}
Cx x vss {cwire}
Cvbp vbp vss {cwire}

* Tail bias for the follower and the replica amplifier, one unit
NPtb vbt vbp vdd vdd pmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNtbd vbt vbt vss vss nmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Cvbt vbt vss {cwire}

* Replica: four units each way through always-on switches. The amplifier moves vbn until the
* midpoint sits at vctrl, so the sink matches the source at the pump's own drain voltages.
NPru ru vbp vdd vdd pmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
NPrsw xr vss ru vdd pmos_slvt l=21n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNrsw xr vdd rd vss nmos_slvt l=21n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNrd rd vbn vss vss nmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
Cru ru vss {cwire}
Cxr xr vss {cwire}
Crd rd vss {cwire}

* Replica amplifier. slvt input pair at about 0.15 uA a fin keeps Vgs near 0.1 V, so the tail keeps
* its headroom with vctrl at 0.2 V. Both loads are diodes, so qb is a low-impedance node and the
* replica midpoint is the only slow one. That keeps the loop stable at every corner, and the loop
* gain of about 25 still holds the midpoint within a few mV of vctrl.
NNra1 qa vctrl tq vss nmos_slvt l=21n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NNra2 qb xr tq vss nmos_slvt l=21n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NPrl1 qa qa vdd vdd pmos_slvt l=42n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPrl2 qb qb vdd vdd pmos_slvt l=42n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNrt tq vbt vss vss nmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
* Second stage mirrors the qb branch eight times into the sink master, so that half the tail
* current gives the four units vbn needs.
NPst2 vbn qb vdd vdd pmos_slvt l=42n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NNnm vbn vbn vss vss nmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
* dominant pole of the replica loop
Cxrc xr vss {0.5p*cscale}
Cqa qa vss {cwire}
Ctq tq vss {cwire}
Cqb qb vss {cwire}
Cvbn vbn vss {cwire}

* Dump follower, two stages. The output sink copies the enabled sink units plus four, so the
* follower can take the whole up current or give the whole down current at any code. The four
* extra units keep the output pole above the 1 Grad/s unity gain that Cfc sets at code 1.
* Input pair as in the replica amplifier, tail of two units.
NNf1 fa dump tf vss nmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NNf2 fo vctrl tf vss nmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NPfl1 fa fa vdd vdd pmos_slvt l=42n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NPfl2 fo fa vdd vdd pmos_slvt l=42n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NNft tf vbt vss vss nmos_lvt l=84n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
* 64-fin slvt output carries up to 31 units at about 1 uA a fin, so its gate stays above the
* first stage tail at the top of the window
NPfo dump fo vdd vdd pmos_slvt l=21n nfin=64 asej=69.12e-15 adej=69.12e-15 psej=8576n pdej=8576n
NNfsb dump vbn vss vss nmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
NNfs0 dump gn0 vss vss nmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNfs1 dump gn1 vss vss nmos_lvt l=84n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NNfs2 dump gn2 vss vss nmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
NNfs3 dump gn3 vss vss nmos_lvt l=84n nfin=32 asej=3.46e-14 adej=3.46e-14 psej=4288n pdej=4288n
* Miller compensation, and a reservoir that holds the dump over a short pulse
Cfc fo dump {60f*cscale}
Cdump dump vss {30f*cscale}
Cfa fa vss {cwire}
Cfo fo vss {cwire}
Ctf tf vss {cwire}
Cdumpw dump vss {cwire}

* cp_en gating stays out of the pulse path, so the detector's aligned up/upb and dn/dnb drive the
* switches directly. cp_en low opens the output gate and turns on a second dump switch on each side.
Xenb cp_en cp_enb vdd vss charge_pump_inv

* Steering switches. slvt and 16 fins so that the up pair still conducts with vctrl at the bottom
* of the window, where the sources have headroom to spare. 12 fins on the sink side, whose
* gate drive is weakest at the top of the window.
NPuv out upb pu vdd pmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NPud dswu up pu vdd pmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NNdv out dn pd vss nmos_slvt l=21n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=1608n pdej=1608n
NNdd dswd dnb pd vss nmos_slvt l=21n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=1608n pdej=1608n
NPup dswu cp_en pu vdd pmos_slvt l=21n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NNdp dswd cp_enb pd vss nmos_slvt l=21n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=1608n pdej=1608n
* Output gate, 16 fins to keep its drop near 20 mV at code 15. lvt keeps its off leakage in pA.
NNtg vctrl cp_en out vss nmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NPtg vctrl cp_enb out vdd pmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
* Always-on copies of the output gate in the dump path, so pu and pd sit at the same voltage
* whichever way they steer. One copy a side, because a shared copy let the idle side's drain
* drift while only the leading side was on, which raised the gain near zero phase.
NNtgu dump vdd dswu vss nmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NPtgu dump vss dswu vdd pmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NNtgd dump vdd dswd vss nmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
NPtgd dump vss dswd vdd pmos_lvt l=20n nfin=16 asej=17.28e-15 adej=17.28e-15 psej=2144n pdej=2144n
Cdswu dswu vss {cwire}
Cdswd dswd vss {cwire}
Cpu pu vss {cwire}
Cpd pd vss {cwire}
Cout out vss {cwire}
Cvctrl vctrl vss {cwire}

* Bit enables
Xdb0 d0 db0 vdd vss charge_pump_inv
Xdb1 d1 db1 vdd vss charge_pump_inv
Xdb2 d2 db2 vdd vss charge_pump_inv
Xdb3 d3 db3 vdd vss charge_pump_inv
Xgp0 d0 db0 vbp gp0 vdd vss charge_pump_pgate
Xgp1 d1 db1 vbp gp1 vdd vss charge_pump_pgate
Xgp2 d2 db2 vbp gp2 vdd vss charge_pump_pgate
Xgp3 d3 db3 vbp gp3 vdd vss charge_pump_pgate
Xgn0 d0 db0 vbn gn0 vss charge_pump_ngate
Xgn1 d1 db1 vbn gn1 vss charge_pump_ngate
Xgn2 d2 db2 vbn gn2 vss charge_pump_ngate
Xgn3 d3 db3 vbn gn3 vss charge_pump_ngate

* Up sources, 1 + 2 + 4 + 8 units of 4 fins, 2.2 uA a unit at tt
* lvt at l=84n and about 0.55 uA a fin sits near weak inversion, so the knee is near 0.1 V and the current
* moves about 3 % per 100 mV of drain voltage. Units of one node are merged into one device, because every
* instance costs the loop runs time; they come back as repeated instances for the mismatch runs.
NPu0 pu gp0 vdd vdd pmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPu1 pu gp1 vdd vdd pmos_lvt l=84n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NPu2 pu gp2 vdd vdd pmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
NPu3 pu gp3 vdd vdd pmos_lvt l=84n nfin=32 asej=3.46e-14 adej=3.46e-14 psej=4288n pdej=4288n

* Down sinks, 1 + 2 + 4 + 8 units of 4 fins
NNn0 pd gn0 vss vss nmos_lvt l=84n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNn1 pd gn1 vss vss nmos_lvt l=84n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
NNn2 pd gn2 vss vss nmos_lvt l=84n nfin=16 asej=1.73e-14 adej=1.73e-14 psej=2144n pdej=2144n
NNn3 pd gn3 vss vss nmos_lvt l=84n nfin=32 asej=3.46e-14 adej=3.46e-14 psej=4288n pdej=4288n

.ends charge_pump
