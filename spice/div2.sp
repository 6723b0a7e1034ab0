* div2: TSPC divide-by-2 with its own clock input inverter
.subckt div2 clk q qb vdd vss

* clock input
* The ring node sees exactly this inverter, so the three ring nodes stay matched, and the
* TSPC stages get a sharp edge however rounded the ring waveform is.
Nckn ck clk vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ matches the ring's other loads
Nckp ck clk vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ matches the ring's other loads

* stage 1, p-latch transparent while ck is low
Np1a s1 fb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ stacked pull-up, lvt for ss speed
Np1b a ck s1 vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ stacked pull-up, lvt for ss speed
Nn1 a fb vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ single device, nmos is strong

* stage 2, precharge while ck is low, evaluate while high
Np2 b ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ precharge has half a period
Nn2a b a s2 vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high evaluate stack
Nn2b s2 ck vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high evaluate stack

* stage 3, output latch
Np3 fb b vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ drives stage 1 and the output buffer
Nn3a fb b s3 vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nn3b s3 ck vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack

* output buffers
Nqn q fb vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ drives the counter clock input
Nqp q fb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ drives the counter clock input
Nqbn qb q vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ qb is lightly loaded
Nqbp qb q vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ qb is lightly loaded

* wire load
Cw_ck ck vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_a a vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_b b vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_fb fb vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends div2
