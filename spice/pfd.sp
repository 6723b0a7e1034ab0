* pfd: NAND-latch phase-frequency detector with a delayed reset
* slvt throughout. Its gate delay moves least between the slow and fast corners (1.63 against 1.70
* for lvt), and the reset pulse has to stay inside 20 to 40 ps at all of them.

* kit-like inverter, 3:2 fins for equal edges
.subckt pfd_inv a y vdd vss
NPy y a vdd vdd pmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNy y a vss vss nmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Cy y vss {cwire}
.ends pfd_inv

* output driver, sized for the 16-fin steering switches in the pump
.subckt pfd_big a y vdd vss
NPy y a vdd vdd pmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNy y a vss vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Cy y vss {cwire}
.ends pfd_big

* first complement inverter, 4:3 for the load of the pass gate's path beside it
.subckt pfd_mid a y vdd vss
NPy y a vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNy y a vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cy y vss {cwire}
.ends pfd_mid

* Always-on pass gate in the true chain, about one inverter delay. The 1-fin nmos slows the
* falling edge that starts a pulse, so that up and upb cross within 0.3 ps at tt.
.subckt pfd_tg a y vdd vss
NPt y vss a vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNt y vdd a vss nmos_slvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Cy y vss {cwire}
.ends pfd_tg

.subckt pfd_nand2 a b y vdd vss
NPa y a vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPb y b vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNa y a s1 vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNb s1 b vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cs1 s1 vss {cwire}
Cy y vss {cwire}
.ends pfd_nand2

* Output latch gate. The wide pull-down lets the output finish its swing early. The reset's
* pull-up NPc sets the pulse width: 6 fins gives 28 ps at tt, 7 fins 27 ps and 8 fins 26 ps.
.subckt pfd_nand3 a b c y vdd vss
NPa y a vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPb y b vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPc y c vdd vdd pmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNa y a s1 vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNb s1 b s2 vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNc s2 c vss vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cy y vss {cwire}
.ends pfd_nand3

* Reset gate. Two pull-down stacks with the inputs in mirrored order, so that up and dn see the
* same delay whichever arrives last. The 1-fin pull-ups hold rst low 11 to 14 ps after the
* outputs fall, so the latches' r3 and d3 are low 10 ps or more before it returns (ff).
.subckt pfd_nand2r a b y vdd vss
NPa y a vdd vdd pmos_slvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
NPb y b vdd vdd pmos_slvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
NNa y a s1 vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNb s1 b vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNb2 y b t1 vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNa2 t1 a vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cs1 s1 vss {cwire}
Ct1 t1 vss {cwire}
Cy y vss {cwire}
.ends pfd_nand2r

.subckt pfd ref div up upb dn dnb vdd vss

* ref side: input inverter makes it act on rising edges
Xrin ref refb vdd vss pfd_inv
Xr1 refb qrb r1 vdd vss pfd_nand2
Xr2 r1 r3 rst qrb vdd vss pfd_nand3
Xr3 r1 r4 r3 vdd vss pfd_nand2
Xr4 r3 rst r4 vdd vss pfd_nand2

* div side
Xdin div divb vdd vss pfd_inv
Xd1 divb qdb d1 vdd vss pfd_nand2
Xd2 d1 d3 rst qdb vdd vss pfd_nand3
Xd3 d1 d4 d3 vdd vss pfd_nand2
Xd4 d3 rst d4 vdd vss pfd_nand2

* Reset from the outputs. It arrives only once the lagging output has crossed, so its latch
* has finished its edge, and the reset gate, latch and output stage make the pulse's delay.
Xrst up dn rst vdd vss pfd_nand2r

* Outputs. The true chain has a pass gate and one inverter, the complement two inverters.
Xu1 qrb u1 vdd vss pfd_tg
Xu3 u1 up vdd vss pfd_big
Xub1 qrb ub1 vdd vss pfd_mid
Xub3 ub1 upb vdd vss pfd_big
Xn1 qdb n1 vdd vss pfd_tg
Xn3 n1 dn vdd vss pfd_big
Xnb1 qdb nb1 vdd vss pfd_mid
Xnb3 nb1 dnb vdd vss pfd_big

.ends pfd
