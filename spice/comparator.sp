* Clocked comparator: static preamplifier, StrongARM latch and set-reset latch, sampling on the falling clk edge
.subckt comparator clk en inp inn out vdd vss

* preamplifier tail: stacked rvt devices with their gates on en set about 20 uA without a bias line, and en low
* cuts it in standby
Nptail1 ptail1 en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nptail2 ptail2 en ptail1 vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nptail3 ptail en ptail2 vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* preamplifier input pair
* The pins see only these gates, at an operating point the clock does not move, so little charge is kicked
* back onto vctrl. slvt keeps the pair alive at 0.2 V. Drawn as 32 one-fin units a side, merged here, whose
* random offsets average to about 2.5 mV of the pair's sigma.
Nprep ampn inp ptail vss nmos_slvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Npren ampp inn ptail vss nmos_slvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n

* preamplifier loads: slvt diodes with a half-size cross-coupled pair, gain 2 to 2.9, output near 0.55 V
* so the input pair stays saturated up to 0.5 V
Nloadn ampn ampn vdd vdd pmos_slvt l=20n nfin=20 asej=2.16e-14 adej=2.16e-14 psej=2680n pdej=2680n
Nloadp ampp ampp vdd vdd pmos_slvt l=20n nfin=20 asej=2.16e-14 adej=2.16e-14 psej=2680n pdej=2680n
Ncrossn ampn ampp vdd vdd pmos_slvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Ncrossp ampp ampn vdd vdd pmos_slvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n

* clock, inverted three times so the latch evaluates while clk is low
Nck1n clk1 clk vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nck1p clk1 clk vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nck2n clk2 clk1 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nck2p clk2 clk1 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nck3n eval clk2 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nck3p eval clk2 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n

* latch tail
Ntail tail eval vss vss nmos_lvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n

* latch input pair, twelve one-fin units a side, so its offset stays small after the preamplifier gain
Ninp fp ampp tail vss nmos_slvt l=20n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=1608n pdej=1608n
Ninn fn ampn tail vss nmos_slvt l=20n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=1608n pdej=1608n

* cross-coupled pair, x falls when inp wins
Nlatx x y fp vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Nlaty y x fn vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Nlupx x y vdd vdd pmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Nlupy y x vdd vdd pmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n

* precharge while clk is high
Nprex x eval vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nprey y eval vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nprefp fp eval vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nprefn fn eval vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* x and y see equal inverter loads whatever state the latch below holds
Nxbn xb x vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nxbp xb x vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nybn yb y vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nybp yb y vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* NOR set-reset latch: xb sets q, yb resets it, both low hold
Nqp1 q1 yb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nqp2 q qb q1 vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nqn1 q yb vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nqn2 q qb vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nqbp1 qb1 xb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nqbp2 qb q qb1 vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nqbn1 qb xb vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nqbn2 qb q vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* output, with a dummy on q so both latch nodes are loaded alike
Noutn out qb vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Noutp out qb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ndumn qdummy q vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ndump qdummy q vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* wire load
Cwptail1 ptail1 vss {cwire}
Cwptail2 ptail2 vss {cwire}
Cwptail ptail vss {cwire}
Cwampn ampn vss {cwire}
Cwampp ampp vss {cwire}
Cwclk1 clk1 vss {cwire}
Cwclk2 clk2 vss {cwire}
Cweval eval vss {cwire}
Cwtail tail vss {cwire}
Cwfp fp vss {cwire}
Cwfn fn vss {cwire}
Cwx x vss {cwire}
Cwy y vss {cwire}
Cwxb xb vss {cwire}
Cwyb yb vss {cwire}
Cwq1 q1 vss {cwire}
Cwqb1 qb1 vss {cwire}
Cwq q vss {cwire}
Cwqb qb vss {cwire}
Cwqdummy qdummy vss {cwire}
Cwout out vss {cwire}
.ends comparator
