* pfd, pump and loop filter: charge per reference cycle at a fixed phase offset

.options method=trap
vss vss 0 0
vdrv vdrv 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vladder tap 0 {0.2*vdd}

.subckt cp_bench_drv a y vdd vss
NPy y a vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
NNy y a vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n
Cy y vss {cwire}
.ends cp_bench_drv

* lead: ref 50 ps ahead at code 8; lag: div 50 ps ahead at code 15; park: cp_en low, ref 200 ps ahead
vddlead vddlead 0 {vdd}
vddplead vddplead 0 {vdd}
vsrlead srlead 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdlead sdlead 0 pulse({vdd} 0 1050p 20p 20p 1980p 4n)
Xdrlead srlead reflead vdrv vss cp_bench_drv
Xddlead sdlead divlead vdrv vss cp_bench_drv
Xpfdlead reflead divlead uplead upblead dnlead dnblead vddplead vss pfd
rreflead tap vreflead 3k
Xcplead uplead upblead dnlead dnblead lo lo lo hi hi vreflead cplead vddlead vss charge_pump
vmlead cplead vclead 0
Xlflead vclead vss loop_filter

vddlag vddlag 0 {vdd}
vddplag vddplag 0 {vdd}
vsrlag srlag 0 pulse({vdd} 0 1050p 20p 20p 1980p 4n)
vsdlag sdlag 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
Xdrlag srlag reflag vdrv vss cp_bench_drv
Xddlag sdlag divlag vdrv vss cp_bench_drv
Xpfdlag reflag divlag uplag upblag dnlag dnblag vddplag vss pfd
rreflag tap vreflag 3k
Xcplag uplag upblag dnlag dnblag hi hi hi hi hi vreflag cplag vddlag vss charge_pump
vmlag cplag vclag 0
Xlflag vclag vss loop_filter

vddpark vddpark 0 {vdd}
vddppark vddppark 0 {vdd}
vsrpark srpark 0 pulse({vdd} 0 1000p 20p 20p 1980p 4n)
vsdpark sdpark 0 pulse({vdd} 0 1200p 20p 20p 1980p 4n)
Xdrpark srpark refpark vdrv vss cp_bench_drv
Xddpark sdpark divpark vdrv vss cp_bench_drv
Xpfdpark refpark divpark uppark upbpark dnpark dnbpark vddppark vss pfd
rrefpark tap vrefpark 3k
Xcppark uppark upbpark dnpark dnbpark lo lo lo hi lo vrefpark cppark vddpark vss charge_pump
vmpark cppark vcpark 0
Xlfpark vcpark vss loop_filter

.ic v(vclead)={0.5*vdd} v(xlflead.zero)={0.5*vdd} v(vclag)={0.5*vdd} v(xlflag.zero)={0.5*vdd} v(vcpark)={0.5*vdd} v(xlfpark.zero)={0.5*vdd}

.meas tran q1_lead integ i(vmlead) from=4.5n to=8.5n
.meas tran q2_lead integ i(vmlead) from=8.5n to=12.5n
.meas tran q3_lead integ i(vmlead) from=12.5n to=16.5n
.meas tran v0_lead find v(vclead) at=4.5n
.meas tran v1_lead find v(vclead) at=16.5n
.meas tran ripple_lead pp v(vclead) from=4.5n to=16.5n
.meas tran dumpmax_lead max v(xcplead.dump) from=4.5n to=16.5n
.meas tran dumpmin_lead min v(xcplead.dump) from=4.5n to=16.5n
.meas tran ipump_lead avg i(vddlead) from=4.5n to=16.5n
.meas tran ipfd_lead avg i(vddplead) from=4.5n to=16.5n
.meas tran q1_lag integ i(vmlag) from=4.5n to=8.5n
.meas tran q2_lag integ i(vmlag) from=8.5n to=12.5n
.meas tran q3_lag integ i(vmlag) from=12.5n to=16.5n
.meas tran v0_lag find v(vclag) at=4.5n
.meas tran v1_lag find v(vclag) at=16.5n
.meas tran ripple_lag pp v(vclag) from=4.5n to=16.5n
.meas tran dumpmax_lag max v(xcplag.dump) from=4.5n to=16.5n
.meas tran dumpmin_lag min v(xcplag.dump) from=4.5n to=16.5n
.meas tran ipump_lag avg i(vddlag) from=4.5n to=16.5n
.meas tran ipfd_lag avg i(vddplag) from=4.5n to=16.5n
.meas tran q1_park integ i(vmpark) from=4.5n to=8.5n
.meas tran q2_park integ i(vmpark) from=8.5n to=12.5n
.meas tran q3_park integ i(vmpark) from=12.5n to=16.5n
.meas tran v0_park find v(vcpark) at=4.5n
.meas tran v1_park find v(vcpark) at=16.5n
.meas tran ripple_park pp v(vcpark) from=4.5n to=16.5n
.meas tran dumpmax_park max v(xcppark.dump) from=4.5n to=16.5n
.meas tran dumpmin_park min v(xcppark.dump) from=4.5n to=16.5n
.meas tran ipump_park avg i(vddpark) from=4.5n to=16.5n
.meas tran ipfd_park avg i(vddppark) from=4.5n to=16.5n

.control
tran 1p 16.5n 0 2p
wrdata cp_loop.txt v(vclead) i(vmlead) v(xcplead.dump) v(uplead) v(dnlead) v(vclag) i(vmlag) v(xcplag.dump) v(uplag) v(dnlag) v(vcpark) i(vmpark) v(xcppark.dump) v(uppark) v(dnpark)
echo "ninebandclock run complete"
.endc
.end
