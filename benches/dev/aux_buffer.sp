* clock buffer duty and power at 7.5 GHz into the forwarded-clock load
.param period=133.333p
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* ring-like drive: 25 ps edges through 1 kohm
Vramp ramp_source 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})
Rramp ramp_source in_ramp 1k
Xbuffer_ramp in_ramp out_ramp vdd_buffer 0 clock_buffer
Cload_ramp out_ramp 0 20f

* rounded drive: fast edges filtered to about 30 ps
Vround round_source 0 pulse(0 {vdd} 0 5p 5p {period/2-5p} {period})
Rround round_source in_round 1k
Cround in_round 0 15f
Xbuffer_round in_round out_round vdd 0 clock_buffer
Cload_round out_round 0 20f

.options method=trap
.tran 0.5p 2.2n 0 0.5p

* duty at vdd/2 over the tenth cycle
.meas tran ramp_in_rise when v(in_ramp)='vdd/2' rise=10
.meas tran ramp_in_fall when v(in_ramp)='vdd/2' fall=10
.meas tran ramp_in_duty_pct param='100*(ramp_in_fall-ramp_in_rise)/period'
.meas tran ramp_out_rise1 when v(out_ramp)='vdd/2' rise=10
.meas tran ramp_out_rise2 when v(out_ramp)='vdd/2' rise=11
.meas tran ramp_out_fall when v(out_ramp)='vdd/2' fall=11
.meas tran ramp_out_period_ps param='(ramp_out_rise2-ramp_out_rise1)*1e12'
.meas tran ramp_fall_after param='ramp_out_fall > ramp_out_rise2 ? ramp_out_fall - period : ramp_out_fall'
.meas tran ramp_out_duty_pct param='100*(ramp_fall_after-ramp_out_rise1)/period'
.meas tran ramp_delay trig v(in_ramp) val='vdd/2' rise=10 targ v(out_ramp) val='vdd/2' rise=10
.meas tran ramp_delay_ps param='ramp_delay*1e12'
.meas tran ramp_out_risetime trig v(out_ramp) val='0.2*vdd' rise=10 targ v(out_ramp) val='0.8*vdd' rise=10
.meas tran ramp_out_risetime_ps param='ramp_out_risetime*1e12'
.meas tran ramp_in_risetime trig v(in_ramp) val='0.2*vdd' rise=10 targ v(in_ramp) val='0.8*vdd' rise=10
.meas tran ramp_in_risetime_ps param='ramp_in_risetime*1e12'

.meas tran round_in_rise when v(in_round)='vdd/2' rise=10
.meas tran round_in_fall when v(in_round)='vdd/2' fall=10
.meas tran round_in_duty_pct param='100*(round_in_fall-round_in_rise)/period'
.meas tran round_out_rise1 when v(out_round)='vdd/2' rise=10
.meas tran round_out_rise2 when v(out_round)='vdd/2' rise=11
.meas tran round_out_fall when v(out_round)='vdd/2' fall=11
.meas tran round_fall_after param='round_out_fall > round_out_rise2 ? round_out_fall - period : round_out_fall'
.meas tran round_out_duty_pct param='100*(round_fall_after-round_out_rise1)/period'
.meas tran round_in_risetime trig v(in_round) val='0.2*vdd' rise=10 targ v(in_round) val='0.8*vdd' rise=10
.meas tran round_in_risetime_ps param='round_in_risetime*1e12'

* supply power over ten whole cycles, load included
.meas tran buffer_current avg i(Vbuffer) from='6*period' to='16*period'
.meas tran buffer_power_mw param='-buffer_current*vdd*1e3'
.control
run
echo "ninebandclock run complete"
.endc
.end
