* pfd driving the pump: reset pulse, up and dn widths and charge per cycle against phase offset

.options method=trap
vdd vdd 0 {vdd}
vss vss 0 0
vladder tap 0 {0.2*vdd}
vhold hold 0 {0.5*vdd}

* kit-sized driver inverter, as a clock buffer would drive the detector
.subckt pfd_bench_drv a y vdd vss
NPy y a vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNy y a vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cy y vss {cwire}
.ends pfd_bench_drv

* ref leads by the offset in ps (negative: div leads); source edges 20 ps
vsrm200 srm200 0 pulse({vdd} 0 1200p 20p 20p 1980p 4n)
vsdm200 sdm200 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
Xdrm200 srm200 refm200 vdd vss pfd_bench_drv
Xddm200 sdm200 divm200 vdd vss pfd_bench_drv
Xpfdm200 refm200 divm200 upm200 upbm200 dnm200 dnbm200 vdd vss pfd
rrefm200 tap vrefm200 3k
vhm200 vcm200 hold 0
Xcpm200 upm200 upbm200 dnm200 dnbm200 0 0 0 vdd vdd vrefm200 vcm200 vdd vss charge_pump

vsrm50 srm50 0 pulse({vdd} 0 1050p 20p 20p 1980p 4n)
vsdm50 sdm50 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
Xdrm50 srm50 refm50 vdd vss pfd_bench_drv
Xddm50 sdm50 divm50 vdd vss pfd_bench_drv
Xpfdm50 refm50 divm50 upm50 upbm50 dnm50 dnbm50 vdd vss pfd
rrefm50 tap vrefm50 3k
vhm50 vcm50 hold 0
Xcpm50 upm50 upbm50 dnm50 dnbm50 0 0 0 vdd vdd vrefm50 vcm50 vdd vss charge_pump

vsrm10 srm10 0 pulse({vdd} 0 1010p 20p 20p 1980p 4n)
vsdm10 sdm10 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
Xdrm10 srm10 refm10 vdd vss pfd_bench_drv
Xddm10 sdm10 divm10 vdd vss pfd_bench_drv
Xpfdm10 refm10 divm10 upm10 upbm10 dnm10 dnbm10 vdd vss pfd
rrefm10 tap vrefm10 3k
vhm10 vcm10 hold 0
Xcpm10 upm10 upbm10 dnm10 dnbm10 0 0 0 vdd vdd vrefm10 vcm10 vdd vss charge_pump

vsrz0 srz0 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdz0 sdz0 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
Xdrz0 srz0 refz0 vdd vss pfd_bench_drv
Xddz0 sdz0 divz0 vdd vss pfd_bench_drv
Xpfdz0 refz0 divz0 upz0 upbz0 dnz0 dnbz0 vdd vss pfd
rrefz0 tap vrefz0 3k
vhz0 vcz0 hold 0
Xcpz0 upz0 upbz0 dnz0 dnbz0 0 0 0 vdd vdd vrefz0 vcz0 vdd vss charge_pump

vsrp10 srp10 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdp10 sdp10 0 pulse({vdd} 0 1010p 20p 20p 1980p 4n)
Xdrp10 srp10 refp10 vdd vss pfd_bench_drv
Xddp10 sdp10 divp10 vdd vss pfd_bench_drv
Xpfdp10 refp10 divp10 upp10 upbp10 dnp10 dnbp10 vdd vss pfd
rrefp10 tap vrefp10 3k
vhp10 vcp10 hold 0
Xcpp10 upp10 upbp10 dnp10 dnbp10 0 0 0 vdd vdd vrefp10 vcp10 vdd vss charge_pump

vsrp50 srp50 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdp50 sdp50 0 pulse({vdd} 0 1050p 20p 20p 1980p 4n)
Xdrp50 srp50 refp50 vdd vss pfd_bench_drv
Xddp50 sdp50 divp50 vdd vss pfd_bench_drv
Xpfdp50 refp50 divp50 upp50 upbp50 dnp50 dnbp50 vdd vss pfd
rrefp50 tap vrefp50 3k
vhp50 vcp50 hold 0
Xcpp50 upp50 upbp50 dnp50 dnbp50 0 0 0 vdd vdd vrefp50 vcp50 vdd vss charge_pump

vsrp200 srp200 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdp200 sdp200 0 pulse({vdd} 0 1200p 20p 20p 1980p 4n)
Xdrp200 srp200 refp200 vdd vss pfd_bench_drv
Xddp200 sdp200 divp200 vdd vss pfd_bench_drv
Xpfdp200 refp200 divp200 upp200 upbp200 dnp200 dnbp200 vdd vss pfd
rrefp200 tap vrefp200 3k
vhp200 vcp200 hold 0
Xcpp200 upp200 upbp200 dnp200 dnbp200 0 0 0 vdd vdd vrefp200 vcp200 vdd vss charge_pump

.meas tran upw_m200 trig v(upm200) val={vdd/2} rise=1 td=8.5n targ v(upm200) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_m200 trig v(dnm200) val={vdd/2} rise=1 td=8.5n targ v(dnm200) val={vdd/2} fall=1 td=8.5n
.meas tran q_m200 integ i(vhm200) from=8.5n to=12.5n
.meas tran upw_m50 trig v(upm50) val={vdd/2} rise=1 td=8.5n targ v(upm50) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_m50 trig v(dnm50) val={vdd/2} rise=1 td=8.5n targ v(dnm50) val={vdd/2} fall=1 td=8.5n
.meas tran q_m50 integ i(vhm50) from=8.5n to=12.5n
.meas tran upw_m10 trig v(upm10) val={vdd/2} rise=1 td=8.5n targ v(upm10) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_m10 trig v(dnm10) val={vdd/2} rise=1 td=8.5n targ v(dnm10) val={vdd/2} fall=1 td=8.5n
.meas tran q_m10 integ i(vhm10) from=8.5n to=12.5n
.meas tran upw_z0 trig v(upz0) val={vdd/2} rise=1 td=8.5n targ v(upz0) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_z0 trig v(dnz0) val={vdd/2} rise=1 td=8.5n targ v(dnz0) val={vdd/2} fall=1 td=8.5n
.meas tran q_z0 integ i(vhz0) from=8.5n to=12.5n
.meas tran upw_p10 trig v(upp10) val={vdd/2} rise=1 td=8.5n targ v(upp10) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_p10 trig v(dnp10) val={vdd/2} rise=1 td=8.5n targ v(dnp10) val={vdd/2} fall=1 td=8.5n
.meas tran q_p10 integ i(vhp10) from=8.5n to=12.5n
.meas tran upw_p50 trig v(upp50) val={vdd/2} rise=1 td=8.5n targ v(upp50) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_p50 trig v(dnp50) val={vdd/2} rise=1 td=8.5n targ v(dnp50) val={vdd/2} fall=1 td=8.5n
.meas tran q_p50 integ i(vhp50) from=8.5n to=12.5n
.meas tran upw_p200 trig v(upp200) val={vdd/2} rise=1 td=8.5n targ v(upp200) val={vdd/2} fall=1 td=8.5n
.meas tran dnw_p200 trig v(dnp200) val={vdd/2} rise=1 td=8.5n targ v(dnp200) val={vdd/2} fall=1 td=8.5n
.meas tran q_p200 integ i(vhp200) from=8.5n to=12.5n
.meas tran overlap_m200 trig v(upm200) val={vdd/2} rise=1 td=8.5n targ v(dnm200) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_m50 trig v(upm50) val={vdd/2} rise=1 td=8.5n targ v(dnm50) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_m10 trig v(upm10) val={vdd/2} rise=1 td=8.5n targ v(dnm10) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_p10 trig v(dnp10) val={vdd/2} rise=1 td=8.5n targ v(upp10) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_p50 trig v(dnp50) val={vdd/2} rise=1 td=8.5n targ v(upp50) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_p200 trig v(dnp200) val={vdd/2} rise=1 td=8.5n targ v(upp200) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_z0a trig v(upz0) val={vdd/2} rise=1 td=8.5n targ v(dnz0) val={vdd/2} fall=1 td=8.5n
.meas tran overlap_z0b trig v(dnz0) val={vdd/2} rise=1 td=8.5n targ v(upz0) val={vdd/2} fall=1 td=8.5n
.meas tran skew_up trig v(upz0) val={vdd/2} rise=1 td=8.5n targ v(upbz0) val={vdd/2} fall=1 td=8.5n
.meas tran skew_up_off trig v(upz0) val={vdd/2} fall=1 td=8.5n targ v(upbz0) val={vdd/2} rise=1 td=8.5n
.meas tran skew_dn trig v(dnz0) val={vdd/2} rise=1 td=8.5n targ v(dnbz0) val={vdd/2} fall=1 td=8.5n
.meas tran clk_to_up trig v(refp50) val={vdd/2} rise=1 td=8.5n targ v(upp50) val={vdd/2} rise=1 td=8.5n
.meas tran isupply avg i(vdd) from=8.5n to=12.5n

.control
tran 1p 12.5n 0 2p
wrdata pfd_tran.txt v(upm200) v(dnm200) i(vhm200) v(upm50) v(dnm50) i(vhm50) v(upm10) v(dnm10) i(vhm10) v(upz0) v(dnz0) i(vhz0) v(upp10) v(dnp10) i(vhp10) v(upp50) v(dnp50) i(vhp50) v(upp200) v(dnp200) i(vhp200)
echo "ninebandclock run complete"
.endc
.end
