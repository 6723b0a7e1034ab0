div2 at 3, 6, 7.5 and 11 GHz from a ring-like clock
* Each divider has its own supply for power, a trapezoid clock with edges of 35 % of the period
* (0 to 100 %) through 1 kohm, and a counter-sized clock inverter on q.
.options method=trap

.param f1=3g f2=6g f3=7.5g f4=11g edge=0.35

* clocks through a source impedance
vc1 src1 0 pulse(0 {vdd} 0 {edge/f1} {edge/f1} {(0.5-edge)/f1} {1/f1})
vc2 src2 0 pulse(0 {vdd} 0 {edge/f2} {edge/f2} {(0.5-edge)/f2} {1/f2})
vc3 src3 0 pulse(0 {vdd} 0 {edge/f3} {edge/f3} {(0.5-edge)/f3} {1/f3})
vc4 src4 0 pulse(0 {vdd} 0 {edge/f4} {edge/f4} {(0.5-edge)/f4} {1/f4})
r1 src1 clk1 {1k*rscale}
r2 src2 clk2 {1k*rscale}
r3 src3 clk3 {1k*rscale}
r4 src4 clk4 {1k*rscale}
cw1 clk1 0 {cwire}
cw2 clk2 0 {cwire}
cw3 clk3 0 {cwire}
cw4 clk4 0 {cwire}

* dividers under test
vd1 vdd1 0 {vdd}
vd2 vdd2 0 {vdd}
vd3 vdd3 0 {vdd}
vd4 vdd4 0 {vdd}
x1 clk1 q1 qb1 vdd1 0 div2
x2 clk2 q2 qb2 vdd2 0 div2
x3 clk3 q3 qb3 vdd3 0 div2
x4 clk4 q4 qb4 vdd4 0 div2

* counter clock input as load
vl vddl 0 {vdd}
Nl1n l1 q1 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl1p l1 q1 vddl vddl pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl2n l2 q2 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl2p l2 q2 vddl vddl pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl3n l3 q3 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl3p l3 q3 vddl vddl pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl4n l4 q4 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl4p l4 q4 vddl vddl pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl1 l1 0 {cwire}
cl2 l2 0 {cwire}
cl3 l3 0 {cwire}
cl4 l4 0 {cwire}

.tran 0.5p 10.5n

* q period over ten cycles against two input periods (1.0 when the divider works)
.meas tran t1 trig v(q1) val={vdd/2} rise=4 targ v(q1) val={vdd/2} rise=14
.meas tran ratio_3g param='t1*f1/20'
.meas tran t2 trig v(q2) val={vdd/2} rise=10 targ v(q2) val={vdd/2} rise=30
.meas tran ratio_6g param='t2*f2/40'
.meas tran t3 trig v(q3) val={vdd/2} rise=10 targ v(q3) val={vdd/2} rise=30
.meas tran ratio_7g5 param='t3*f3/40'
.meas tran t4 trig v(q4) val={vdd/2} rise=10 targ v(q4) val={vdd/2} rise=50
.meas tran ratio_11g param='t4*f4/80'

* swing of q late in the run
.meas tran qmax_11g max v(q4) from=7n to=10n
.meas tran qmin_11g min v(q4) from=7n to=10n
.meas tran qmax_3g max v(q1) from=7n to=10n
.meas tran qmin_3g min v(q1) from=7n to=10n

* clock edge at the divider pin, 20 to 80 %
.meas tran clk_rise_6g trig v(clk2) val={0.2*vdd} rise=10 targ v(clk2) val={0.8*vdd} rise=10

* supply power over whole input periods
.meas tran i7g5 avg i(vd3) from={2n} to={2n+60/f3}
.meas tran power_7g5_uw param='-i7g5*vdd*1e6'
.meas tran i11g avg i(vd4) from={2n} to={2n+88/f4}
.meas tran power_11g_uw param='-i11g*vdd*1e6'

.control
run
echo "ninebandclock run complete"
.endc
