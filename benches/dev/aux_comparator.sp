* comparator decisions on a 2 mV difference
Vsupply vdd 0 {vdd}

* reference clock through a source resistance, falling edges at 2, 6, 10 and 14 ns
Vclock clock_source 0 pulse({vdd} 0 2n 20p 20p 1.98n 4n)
Rclock clock_source clk 1k

* inp alternates +2 mV and -2 mV about inn, stepping while clk is high, through the ladder's source resistance
Vinp_a inp_source_a 0 pulse(0.202 0.198 4n 50p 50p 3.95n 8n)
Rinp_a inp_source_a inp_a 4.2k
Vinn_a inn_source_a 0 0.2
Rinn_a inn_source_a inn_a 4.2k
Xcomparator_a clk vdd inp_a inn_a out_a vdd 0 comparator
Nload_n_a load_a out_a 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nload_p_a load_a out_a vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Vinp_b inp_source_b 0 pulse(0.212 0.208 4n 50p 50p 3.95n 8n)
Rinp_b inp_source_b inp_b 4.2k
Vinn_b inn_source_b 0 0.21
Rinn_b inn_source_b inn_b 4.2k
Xcomparator_b clk vdd inp_b inn_b out_b vdd 0 comparator
Nload_n_b load_b out_b 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nload_p_b load_b out_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Vinp_c inp_source_c 0 pulse(0.492 0.488 4n 50p 50p 3.95n 8n)
Rinp_c inp_source_c inp_c 4.2k
Vinn_c inn_source_c 0 0.49
Rinn_c inn_source_c inn_c 4.2k
Xcomparator_c clk vdd inp_c inn_c out_c vdd 0 comparator
Nload_n_c load_c out_c 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nload_p_c load_c out_c vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Vinp_d inp_source_d 0 pulse(0.502 0.498 4n 50p 50p 3.95n 8n)
Rinp_d inp_source_d inp_d 4.2k
Vinn_d inn_source_d 0 0.5
Rinn_d inn_source_d inn_d 4.2k
Xcomparator_d clk vdd inp_d inn_d out_d vdd 0 comparator
Nload_n_d load_d out_d 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nload_p_d load_d out_d vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

.options method=trap
.tran 1p 16n 0 4p

* out must read high, low, high, low just before each next falling edge
.meas tran cm200_out0 find v(out_a) at=5.9n
.meas tran cm200_out1 find v(out_a) at=9.9n
.meas tran cm200_out2 find v(out_a) at=13.9n
.meas tran cm200_out3 find v(out_a) at=15.9n
.meas tran cm200_right param='(cm200_out0 > vdd/2) + (cm200_out1 < vdd/2) + (cm200_out2 > vdd/2) + (cm200_out3 < vdd/2)'
.meas tran cm200_rise_delay trig v(clk) val='vdd/2' fall=3 targ v(out_a) val='vdd/2' rise=2
.meas tran cm200_fall_delay trig v(clk) val='vdd/2' fall=4 targ v(out_a) val='vdd/2' fall=2
.meas tran cm200_delay_ps param='max(cm200_rise_delay, cm200_fall_delay)*1e12'
.meas tran cm210_out0 find v(out_b) at=5.9n
.meas tran cm210_out1 find v(out_b) at=9.9n
.meas tran cm210_out2 find v(out_b) at=13.9n
.meas tran cm210_out3 find v(out_b) at=15.9n
.meas tran cm210_right param='(cm210_out0 > vdd/2) + (cm210_out1 < vdd/2) + (cm210_out2 > vdd/2) + (cm210_out3 < vdd/2)'
.meas tran cm210_rise_delay trig v(clk) val='vdd/2' fall=3 targ v(out_b) val='vdd/2' rise=2
.meas tran cm210_fall_delay trig v(clk) val='vdd/2' fall=4 targ v(out_b) val='vdd/2' fall=2
.meas tran cm210_delay_ps param='max(cm210_rise_delay, cm210_fall_delay)*1e12'
.meas tran cm490_out0 find v(out_c) at=5.9n
.meas tran cm490_out1 find v(out_c) at=9.9n
.meas tran cm490_out2 find v(out_c) at=13.9n
.meas tran cm490_out3 find v(out_c) at=15.9n
.meas tran cm490_right param='(cm490_out0 > vdd/2) + (cm490_out1 < vdd/2) + (cm490_out2 > vdd/2) + (cm490_out3 < vdd/2)'
.meas tran cm490_rise_delay trig v(clk) val='vdd/2' fall=3 targ v(out_c) val='vdd/2' rise=2
.meas tran cm490_fall_delay trig v(clk) val='vdd/2' fall=4 targ v(out_c) val='vdd/2' fall=2
.meas tran cm490_delay_ps param='max(cm490_rise_delay, cm490_fall_delay)*1e12'
.meas tran cm500_out0 find v(out_d) at=5.9n
.meas tran cm500_out1 find v(out_d) at=9.9n
.meas tran cm500_out2 find v(out_d) at=13.9n
.meas tran cm500_out3 find v(out_d) at=15.9n
.meas tran cm500_right param='(cm500_out0 > vdd/2) + (cm500_out1 < vdd/2) + (cm500_out2 > vdd/2) + (cm500_out3 < vdd/2)'
.meas tran cm500_rise_delay trig v(clk) val='vdd/2' fall=3 targ v(out_d) val='vdd/2' rise=2
.meas tran cm500_fall_delay trig v(clk) val='vdd/2' fall=4 targ v(out_d) val='vdd/2' fall=2
.meas tran cm500_delay_ps param='max(cm500_rise_delay, cm500_fall_delay)*1e12'

.control
run
echo "ninebandclock run complete"
.endc
.end
