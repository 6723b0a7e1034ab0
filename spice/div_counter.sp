* div_counter: synchronous 4-bit down counter, reloaded with M at count 1

* inverter
.subckt div_counter_inv a y vdd vss nf=1
Nn y a vss vss nmos_lvt l=20n nfin={nf} asej={nf*1.08e-15} adej={nf*1.08e-15} psej={nf*134n} pdej={nf*134n}
Np y a vdd vdd pmos_lvt l=20n nfin={nf} asej={nf*1.08e-15} adej={nf*1.08e-15} psej={nf*134n} pdej={nf*134n}
Cw y vss {cwire}
.ends div_counter_inv

* three-input nor
.subckt div_counter_nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-down
Nnc y c vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-down
Npa s1 a vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npb s2 b s1 vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npc y c s2 vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Cwy y vss {cwire}
Cws1 s1 vss {cwire}
Cws2 s2 vss {cwire}
.ends div_counter_nor3

* three-input nand
.subckt div_counter_nand3 a b c y vdd vss
Nna s1 a vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Nnb s2 b s1 vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Nnc y c s2 vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npa y a vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-up
Npb y b vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-up
Npc y c vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ parallel pull-up
Cwy y vss {cwire}
Cws1 s1 vss {cwire}
Cws2 s2 vss {cwire}
.ends div_counter_nand3

* y = not (a1 a2 + b1 b2)
.subckt div_counter_aoi22 a1 a2 b1 b2 y vdd vss
Nna1 y a1 sa vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nna2 sa a2 vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnb1 y b1 sb vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnb2 sb b2 vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Npa1 sp a1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Npa2 sp a2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Npb1 y b1 sp vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Npb2 y b2 sp vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Cwy y vss {cwire}
Cwsa sa vss {cwire}
Cwsb sb vss {cwire}
Cwsp sp vss {cwire}
.ends div_counter_aoi22

* y = not (a (b + c) + d e f)
.subckt div_counter_aoi2_3 a b c d e f y vdd vss
Nna y a sa vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnb sa b vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnc sa c vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnd y d sd1 vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Nne sd1 e sd2 vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Nnf sd2 f vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npa sp a vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ parallel with b-c
Npb sbc b vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npc sp c sbc vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npd y d sp vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npe y e sp vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npf y f sp vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Cwy y vss {cwire}
Cwsa sa vss {cwire}
Cwsd1 sd1 vss {cwire}
Cwsd2 sd2 vss {cwire}
Cwsp sp vss {cwire}
Cwsbc sbc vss {cwire}
.ends div_counter_aoi2_3

* y = not (a (b + c + d))
.subckt div_counter_oai31 a b c d y vdd vss
Nna y a s vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnb s b vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnc s c vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Nnd s d vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ two-high stack
Npa y a vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ single pull-up
Npb sp1 b vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npc sp2 c sp1 vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Npd y d sp2 vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ three-high stack
Cwy y vss {cwire}
Cws s vss {cwire}
Cwsp1 sp1 vss {cwire}
Cwsp2 sp2 vss {cwire}
.ends div_counter_oai31

* static master-slave flop, rising edge
.subckt div_counter_flop d q qb ck ckb vdd vss

* master, open while ck is low
Nmtn m1 ckb d vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ small pass gate
Nmtp m1 ck d vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ small pass gate
Nmin m2 m1 vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ drives the slave pass gate
Nmip m2 m1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ drives the slave pass gate
Nmkp mkp m2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nmkpc m1 ckb mkp vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nmknc m1 ck mkn vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nmkn mkn m2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper

* slave, open while ck is high
Nstn s1 ck m2 vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ small pass gate
Nstp s1 ckb m2 vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ small pass gate
Nsin q s1 vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ q fans out to four gates
Nsip q s1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n $ q fans out to four gates
Nskp skp q vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nskpc s1 ck skp vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nsknc s1 ckb skn vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper
Nskn skn q vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n $ weak keeper

* complement
Nqbn qb q vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ qb fans out to three gates
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n $ qb fans out to three gates

Cwm1 m1 vss {cwire}
Cwm2 m2 vss {cwire}
Cwmkp mkp vss {cwire}
Cwmkn mkn vss {cwire}
Cws1 s1 vss {cwire}
Cwskp skp vss {cwire}
Cwskn skn vss {cwire}
Cwq q vss {cwire}
Cwqb qb vss {cwire}
.ends div_counter_flop

.subckt div_counter clk m0 m1 m2 m3 div vdd vss

* clock tree
Xckin clk clkb vdd vss div_counter_inv nf=2 $ one inverter load on div2
Xck clkb ck vdd vss div_counter_inv nf=4 $ 16 fins of flop clock
Xckb ck ckb vdd vss div_counter_inv nf=4 $ 16 fins of flop clock

* state
Xf0 d0 q0 qb0 ck ckb vdd vss div_counter_flop
Xf1 d1 q1 qb1 ck ckb vdd vss div_counter_flop
Xf2 d2 q2 qb2 ck ckb vdd vss div_counter_flop
Xf3 d3 q3 qb3 ck ckb vdd vss div_counter_flop

* reload on q3..q1 = 000
* The state runs M, M-1, ..., 1. State 0 reloads as well, and a state above M counts down into
* the cycle, so any start state is in the cycle within five clocks.
Xload q1 q2 q3 load vdd vss div_counter_nor3
Xloadb qb1 qb2 qb3 loadb vdd vss div_counter_nand3

* complement of the decremented state, bit 0 being q0 itself
* Bit 3 only clears on a borrow. It would wrap from state 0 in a true decrement, but state 0
* always reloads, so the simpler gate is exact wherever it is used.
Xn1 q1 q0 qb1 qb0 nb1 vdd vss div_counter_aoi22
Xn2 q2 q0 q1 qb2 qb1 qb0 nb2 vdd vss div_counter_aoi2_3
Xn3 q3 q0 q1 q2 nb3 vdd vss div_counter_oai31

* modulus, static
Xmb0 m0 mb0 vdd vss div_counter_inv nf=1 $ static, smallest
Xmb1 m1 mb1 vdd vss div_counter_inv nf=1 $ static, smallest
Xmb2 m2 mb2 vdd vss div_counter_inv nf=1 $ static, smallest
Xmb3 m3 mb3 vdd vss div_counter_inv nf=1 $ static, smallest

* next state, d = load ? m : decremented state
Xd0 load mb0 loadb q0 d0 vdd vss div_counter_aoi22
Xd1 load mb1 loadb nb1 d1 vdd vss div_counter_aoi22
Xd2 load mb2 loadb nb2 d2 vdd vss div_counter_aoi22
Xd3 load mb3 loadb nb3 d3 vdd vss div_counter_aoi22

* output
* div is q3 through one inverter, so it rises once a cycle, on the reload, straight from a flop.
Xdiv qb3 div vdd vss div_counter_inv nf=3 $ two inverter loads at the detector in under 10 ps
.ends div_counter
