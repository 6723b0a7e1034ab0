div2 clock pin input capacitance
* The clock pin and a plain rvt 2/2 inverter (loaded by another) are each driven by an ideal 6 GHz
* trapezoid with 58 ps edges. The charge drawn over a half period, over vdd, is the large-signal
* input capacitance, Miller charge included.
.options method=trap

.param f=6g
vd vdd 0 {vdd}
va srca 0 pulse(0 {vdd} 0 {0.35/f} {0.35/f} {0.15/f} {1/f})
vb srcb 0 pulse(0 {vdd} 0 {0.35/f} {0.35/f} {0.15/f} {1/f})

* divider under test, q loaded as in the core
x1 srca q qb vdd 0 div2
Nl1n l1 q 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl1p l1 q vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl1 l1 0 {cwire}

* reference inverter
Nrn r srcb 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nrp r srcb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cr r 0 {cwire}
Nr2n r2 r 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nr2p r2 r vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cr2 r2 0 {cwire}

.tran 0.2p 2n

* charge on the rising and falling half periods, tenth cycle
.meas tran qa_rise integ i(va) from={10/f} to={10.5/f}
.meas tran qa_fall integ i(va) from={10.5/f} to={11/f}
.meas tran qb_rise integ i(vb) from={10/f} to={10.5/f}
.meas tran qb_fall integ i(vb) from={10.5/f} to={11/f}
.meas tran cin_clk_rise_ff param='-qa_rise/vdd*1e15'
.meas tran cin_clk_fall_ff param='qa_fall/vdd*1e15'
.meas tran cin_inv_rise_ff param='-qb_rise/vdd*1e15'
.meas tran cin_inv_fall_ff param='qb_fall/vdd*1e15'

.control
run
echo "ninebandclock run complete"
.endc
