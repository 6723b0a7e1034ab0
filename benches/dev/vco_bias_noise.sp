vco_bias_noise: current noise of a starve device on the first and the second bias, Vctrl at mid-window
* Each bias drives one copy of its ring's starve devices. The drains sit on vdd/2 through 100 ohm, so the
* noise voltage there is the device's noise current times 100 ohm. Spectra are printed at 10 kHz, 1 MHz and 100 MHz.
* vco_bias_first: the first cut, band-centre and tuning currents mirrored to vbp and vbn
.subckt vco_bias_first vctrl bias_en vbp vbn vdd vss

* enable
Nn_en en_b bias_en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
Np_en en_b bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
C_en en_b vss {cwire}

* reference divider
* Two diodes across the supply set the band-centre current. With no loop there is no zero-current
* state, so it starts whenever bias_en rises.
Np_div_en div_top en_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ enable, two fins keep its drop small
Np_div ref_gate ref_gate div_top vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt diode, puts ref_gate near vdd/2
Nn_div ref_gate ref_gate vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt diode, copied by Nn_ref
Nn_div_off ref_gate en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the mirror off
C_div_top div_top vss {cwire}
C_ref_gate ref_gate vss {cwire}

* band-centre and tuning currents
* The rvt tuning device turns on across the upper half of the window and makes up for the ring's
* falling gain at high current, which keeps the local Kvco close to the two-point value.
Nn_ref0 vbp ref_gate vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ copy of Nn_div, band-centre current
Nn_ref1 vbp ref_gate vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ copy of Nn_div, band-centre current
Nn_ref2 vbp ref_gate vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ copy of Nn_div, band-centre current
Nn_ref3 vbp ref_gate vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ copy of Nn_div, band-centre current
Nn_tune vbp vctrl tune_src vss nmos_slvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slope at the bottom of the window
Nn_tune_high vbp vctrl tune_src vss nmos_rvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n  $ rvt, slope at the top of the window
Nn_tune_en tune_src bias_en vss vss nmos_rvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n  $ enable and light degeneration
C_tune_src tune_src vss {cwire}

* mirrors to the ring
Np_bp vbp vbp vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ 1:1 with the ring pmos starve
Np_bp_off vbp bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbp at vdd
Np_mirror vbn vbp vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ copy of Np_bp
Nn_bn vbn vbn vss vss nmos_slvt l=40n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n  $ 1:1 with the ring nmos starve
Nn_bn_off vbn en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbn at vss
C_vbp vbp vss {cwire}
C_vbn vbn vss {cwire}
.ends vco_bias_first

vsupply vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
venable bias_en 0 {vdd}
vctrl vctrl 0 {0.5*vdd} ac 0

xfirst vctrl bias_en vbp1 vbn1 vdd 0 vco_bias_first
Np_copy1 dp1 vbp1 vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nn_copy1 dn1 vbn1 0 0 nmos_slvt l=40n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
rp1 dp1 half 100
rn1 dn1 half 100

xsecond vctrl bias_en vbp2 vbn2 vdd 0 vco_bias
Np_copy2 dp2 vbp2 vdd vdd pmos_slvt l=80n nfin=96 asej=1.037e-13 adej=1.037e-13 psej=12864n pdej=12864n
Nn_copy2 dn2 vbn2 0 0 nmos_slvt l=80n nfin=72 asej=7.776e-14 adej=7.776e-14 psej=9648n pdej=9648n
rp2 dp2 half 100
rn2 dn2 half 100

.control
op
let ip1 = (v(dp1) - v(half))/100
let in1 = (v(half) - v(dn1))/100
let ip2 = (v(dp2) - v(half))/100
let in2 = (v(half) - v(dn2))/100
echo "dc_first $&ip1 $&in1"
echo "dc_second $&ip2 $&in2"
* every noise run adds a spectrum plot and an integrated one, so the spectra are noise1, 3, 5 and 7
noise v(dp1) vctrl dec 4 1e4 1e8
setplot noise1
print onoise_spectrum[0] onoise_spectrum[8] onoise_spectrum[16]
setplot const
noise v(dn1) vctrl dec 4 1e4 1e8
setplot noise3
print onoise_spectrum[0] onoise_spectrum[8] onoise_spectrum[16]
setplot const
noise v(dp2) vctrl dec 4 1e4 1e8
setplot noise5
print onoise_spectrum[0] onoise_spectrum[8] onoise_spectrum[16]
setplot const
noise v(dn2) vctrl dec 4 1e4 1e8
setplot noise7
print onoise_spectrum[0] onoise_spectrum[8] onoise_spectrum[16]
setplot const
echo "ninebandclock run complete"
.endc
