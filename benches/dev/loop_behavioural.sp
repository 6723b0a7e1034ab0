* behavioural loop at 6.0 GHz, N = 24
* Oscillator, divider, detector, pump and filter are ideal here. Only for sizing the loop.

.param twopi=6.283185307179586 fvco=6e9 kvco=6e9 vlock=0.35 ndiv=24 icp=17.6u
.param tref=4n tfirst=1n step=400p

* reference, first rising edge at tfirst
vref refa 0 pulse(0 {vdd} {tfirst-5p} 10p 10p {tref/2-10p} {tref})

* oscillator phase in radians, started so that the first divided edge comes step after the reference
bphase 0 phase i={2*pi*(fvco + kvco*(v(vctrl)-vlock))}
cphase phase 0 1
.ic v(phase)={-twopi*fvco*(tfirst+step)} v(vctrl)={vlock} v(zero)={vlock}
bdiv diva 0 v={vdd/2*(1+tanh(8*sin(v(phase)/ndiv)))}

* detector: two flops and a reset with 30 ps delay
.model tohigh adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p ic=0)
.model both d_and(rise_delay=2p fall_delay=2p)
.model hold d_buffer(rise_delay=30p fall_delay=30p)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=2p t_fall=2p)
vone onea 0 {vdd}
abridge [refa diva onea] [ref div one] tohigh
aup one ref null rst up upn flop
adn one div null rst dn dnn flop
aboth [up dn] bothup both
areset bothup rst hold
aout [up dn] [upa dna] toanalog

* pump into the filter
bpump 0 vctrl i={icp}*(v(upa)-v(dna))
rzero vctrl zero {10k*rscale}
c1 zero 0 {11p*cscale}
c2 vctrl 0 {0.55p*cscale}

.options method=trap
.tran 20p 1.2u 0 20p
.control
run
write {raw} v(refa) v(diva) v(vctrl)
echo "ninebandclock run complete"
.endc
