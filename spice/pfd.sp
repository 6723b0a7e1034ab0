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

* Reset driver for four gate loads, and first complement inverter. Its size trims the reset pulse.
.subckt pfd_mid a y vdd vss
NPy y a vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNy y a vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cy y vss {cwire}
.ends pfd_mid

* always-on pass gate, about one inverter delay
.subckt pfd_tg a y vdd vss
NPt y vss a vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNt y vdd a vss nmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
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

* Output latch gate. The wide pull-down lets the output finish its swing before the reset
* returns, which keeps the pulse full near zero phase.
.subckt pfd_nand3 a b c y vdd vss
NPa y a vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPb y b vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NPc y c vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNa y a s1 vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNb s1 b s2 vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
NNc s2 c vss vss nmos_slvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cy y vss {cwire}
.ends pfd_nand3

* Two pull-down stacks with the inputs in mirrored order, so that ref and div see the same
* reset delay whichever arrives last.
.subckt pfd_nand4 a b c d y vdd vss
NPa y a vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPb y b vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPc y c vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NPd y d vdd vdd pmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
NNa y a s1 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNc s1 c s2 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNb s2 b s3 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNd s3 d vss vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNc2 y c t1 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNa2 t1 a t2 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNd2 t2 d t3 vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
NNb2 t3 b vss vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Ct1 t1 vss {cwire}
Ct2 t2 vss {cwire}
Ct3 t3 vss {cwire}
Cy y vss {cwire}
.ends pfd_nand4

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

* Reset. The delay holds both outputs high long enough for the pump to switch fully,
* which removes the dead zone.
Xrst r1 r3 d1 d3 rstn vdd vss pfd_nand4
Xdl1 rstn dl1 vdd vss pfd_inv
Xdl2 dl1 rst vdd vss pfd_mid

* Outputs. The true output has three inverters and the complement two plus a pass gate,
* so that up and upb cross together.
Xu1 qrb u1 vdd vss pfd_inv
Xu2 u1 u2 vdd vss pfd_inv
Xu3 u2 up vdd vss pfd_big
* pfd_mid here and in Xnb1 for the pass gate's load, which otherwise ends the leading pulse about 2 ps late
Xub1 qrb ub1 vdd vss pfd_mid
Xub2 ub1 ub2 vdd vss pfd_tg
Xub3 ub2 upb vdd vss pfd_big
Xn1 qdb n1 vdd vss pfd_inv
Xn2 n1 n2 vdd vss pfd_inv
Xn3 n2 dn vdd vss pfd_big
Xnb1 qdb nb1 vdd vss pfd_mid
Xnb2 nb1 nb2 vdd vss pfd_tg
Xnb3 nb2 dnb vdd vss pfd_big

.ends pfd
