vco_startup: bias and ring start from every node at 0 V when bias_en rises
.options method=trap

.subckt vco_startup_load in vdd vss
Nn_first mid in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_first mid in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_second end mid vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_second end mid vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
C_mid mid vss {cwire}
C_end end vss {cwire}
.ends vco_startup_load

vsupply vdd 0 {vdd}
vctrl vctrl 0 0.35

* bias_en through two inverters, rising at 1 ns
venable enable_source 0 pulse(0 {vdd} 1n 15p 15p 10n 20n)
Nn_drive1 enable_b enable_source 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_drive1 enable_b enable_source vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_drive2 bias_en enable_b 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_drive2 bias_en enable_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* slowest band, code 8
vband band 0 {vdd}
rband0 band b0 1k
rband1 band b1 1k
rband2 band b2 1k
rband3 band b3 1k
rband4 band b4 1k
rband5 band b5 1k
rband6 band b6 1k
rband7 band b7 1k

Xbias vctrl bias_en vbp vbn vdd 0 vco_bias
Xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring
Xload1 n1 vdd 0 vco_startup_load
Xload2 n2 vdd 0 vco_startup_load
Xload3 n3 vdd 0 vco_startup_load

.tran 2p 5n uic
.meas tran n1_swing_off pp v(n1) from=0.5n to=1n
.meas tran vbp_off find v(vbp) at=0.99n
.meas tran vbn_off find v(vbn) at=0.99n
.meas tran t_first_edge when v(n1)='vdd/2' rise=1 td=1n
.meas tran start_delay param='t_first_edge-1n'
.meas tran t_rise3 when v(n1)='vdd/2' rise=3 td=1n
.meas tran t_rise7 when v(n1)='vdd/2' rise=7 td=1n
.meas tran t_rise11 when v(n1)='vdd/2' rise=11 td=1n
.meas tran f_early param='4/(t_rise7-t_rise3)'
.meas tran f_late param='4/(t_rise11-t_rise7)'
.meas tran vbp_3n find v(vbp) at=3n
.meas tran vbp_5n find v(vbp) at=5n
.meas tran vbn_3n find v(vbn) at=3n
.meas tran vbn_5n find v(vbn) at=5n
.meas tran n1_swing_on pp v(n1) from=4n to=5n

.control
set noaskquit
run
echo "ninebandclock run complete"
.endc
