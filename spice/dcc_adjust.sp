* dcc_adjust: duty adjuster between ring node n2 and clock_buffer, a slicer whose threshold the code moves
.subckt dcc_adjust in out c0 c1 c2 c3 c4 c5 c6 vdd vss

* summing node
* level is about 0.7 of n2 plus 0.28 of the code's level, so the code moves the point of n2's ramp at which
* the slicer switches. The ramp lasts a fixed share of the period, so the step is a share of the period and
* follows neither process nor supply. Every weight is a ratio of resistors, so the curve is monotonic on
* every seed. Note that the slicer's threshold offset reaches n2's ramp scaled up by 1.44.
Rinput in level {16k*rscale}  $ n2 sources or sinks up to 7 uA through it at the end codes
Rcode0 code0 level {5120k*rscale}  $ binary weights, 40.3 kOhm in all
Rcode1 code1 level {2560k*rscale}
Rcode2 code2 level {1280k*rscale}
Rcode3 code3 level {640k*rscale}
Rcode4 code4 level {320k*rscale}
Rcode5 code5 level {160k*rscale}
Rcode6 code6 level {80k*rscale}
Rlean level vss {360k*rscale}  $ about seven codes down, centres the untrimmed duty at 7.5 GHz

* code buffers
* Each bit's output inverter has fins in proportion to its weight, so its on-resistance keeps the same share
* of the bit's resistor and the weights stay binary. The first inverters have a quarter of those fins, so
* a new code has settled by the next period at 7.5 GHz.
Ncodebn0 codeb0 c0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebp0 codeb0 c0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncoden0 code0 codeb0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodep0 code0 codeb0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebn1 codeb1 c1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebp1 codeb1 c1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncoden1 code1 codeb1 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodep1 code1 codeb1 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodebn2 codeb2 c2 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebp2 codeb2 c2 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncoden2 code2 codeb2 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodep2 code2 codeb2 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodebn3 codeb3 c3 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodebp3 codeb3 c3 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncoden3 code3 codeb3 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodep3 code3 codeb3 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodebn4 codeb4 c4 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodebp4 codeb4 c4 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncoden4 code4 codeb4 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodep4 code4 codeb4 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodebn5 codeb5 c5 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodebp5 codeb5 c5 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncoden5 code5 codeb5 vss vss nmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Ncodep5 code5 codeb5 vdd vdd pmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Ncodebn6 codeb6 c6 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodebp6 codeb6 c6 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncoden6 code6 codeb6 vss vss nmos_rvt l=20n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Ncodep6 code6 codeb6 vdd vdd pmos_rvt l=20n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n

* slicer
Nslicern sliced level vss vss nmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ 4 fins: 2 left seed 21 at 46.8 % at ss; slvt: rvt no longer swung fully near the end codes at ss, 7.5 GHz
Nslicerp sliced level vdd vdd pmos_slvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ 4 fins: 2 left seed 21 at 46.8 % at ss; slvt: rvt no longer swung fully near the end codes at ss, 7.5 GHz

* output stages
Nsecondn second sliced vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ fanout of one keeps the slicer's edge sharp at ss
Nsecondp second sliced vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ fanout of one keeps the slicer's edge sharp at ss
Nthirdn third second vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nthirdp third second vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Noutn out third vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ sharp edge into clock_buffer's 2-fin first stage
Noutp out third vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ sharp edge into clock_buffer's 2-fin first stage

* wire load
Cwlevel level vss {cwire}
Cwsliced sliced vss {cwire}
Cwsecond second vss {cwire}
Cwthird third vss {cwire}
Cwout out vss {cwire}
Cwcodeb0 codeb0 vss {cwire}
Cwcodeb1 codeb1 vss {cwire}
Cwcodeb2 codeb2 vss {cwire}
Cwcodeb3 codeb3 vss {cwire}
Cwcodeb4 codeb4 vss {cwire}
Cwcodeb5 codeb5 vss {cwire}
Cwcodeb6 codeb6 vss {cwire}
Cwcode0 code0 vss {cwire}
Cwcode1 code1 vss {cwire}
Cwcode2 code2 vss {cwire}
Cwcode3 code3 vss {cwire}
Cwcode4 code4 vss {cwire}
Cwcode5 code5 vss {cwire}
Cwcode6 code6 vss {cwire}
.ends dcc_adjust
