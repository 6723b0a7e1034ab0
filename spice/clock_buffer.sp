* Forwarded-clock buffer: tapered inverter chain from a ring node
.subckt clock_buffer in out vdd vss

* stage 1, the gate load of one 2-fin inverter like div2 and the dummy on the other ring nodes
* Each stage is merged into one device a polarity here. As drawn it is repeated 1-fin units (2-fin in the
* output stage), which the buffer bench splits out with an offset each. Stage 1 sees the ring's slow edges,
* so its two units a side set most of the duty spread.
Nstage1n stage1 in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nstage1p stage1 in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* stages 2 and 3, taper of about 2.5, even count so alternate stage skews cancel
Nstage2n stage2 stage1 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nstage2p stage2 stage1 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n

Nstage3n stage3 stage2 vss vss nmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Nstage3p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n

* output stage, 12 to 26 ps edges (20 to 80 %) into 20 fF
Nstage4n out stage3 vss vss nmos_rvt l=20n nfin=26 asej=2.81e-14 adej=2.81e-14 psej=3484n pdej=3484n
Nstage4p out stage3 vdd vdd pmos_rvt l=20n nfin=26 asej=2.81e-14 adej=2.81e-14 psej=3484n pdej=3484n

* wire load
Cwstage1 stage1 vss {cwire}
Cwstage2 stage2 vss {cwire}
Cwstage3 stage3 vss {cwire}
Cwout out vss {cwire}
.ends clock_buffer
