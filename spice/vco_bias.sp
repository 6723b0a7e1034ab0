* vco_bias: band-centre and tuning currents mirrored to vbp and vbn
.subckt vco_bias vctrl bias_en vbp vbn vdd vss

* enable
Nn_en en_b bias_en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
Np_en en_b bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
C_en en_b vss {cwire}

* reference divider
* Two diodes across the supply set the band-centre current. With no loop there is no zero-current
* state, so it starts whenever bias_en rises.
Np_div_en div_top en_b vdd vdd pmos_rvt l=20n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=1608n pdej=1608n  $ enable, keeps its drop small
Np_div ref_gate ref_gate div_top vdd pmos_slvt l=100n nfin=180 asej=1.944e-13 adej=1.944e-13 psej=24120n pdej=24120n  $ wide slvt diode, sets ref_gate with Nn_div
Nn_div ref_gate ref_gate vss vss nmos_lvt l=100n nfin=60 asej=6.48e-14 adej=6.48e-14 psej=8040n pdej=8040n  $ lvt diode copied by Nn_ref, its current rises with temperature as the ring slows
Nn_div_off ref_gate en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the mirror off
C_div_top div_top vss {cwire}
C_ref_gate ref_gate vss {cwire}

* reference low-pass
* The reference branch carries most of the bias's noise and lies outside the Vctrl path. R_filt's own noise
* reaches the ring below the pole, so it is large and the pole low: 16 kHz, 25 kHz with both passives 20 %
* low. Nn_ref's gate leakage drops 50 to 110 uV across it.
R_filt ref_gate ref_filt {4e6*rscale}
C_filt ref_filt vss {2.5e-12*cscale}
C_ref_filt ref_filt vss {cwire}

* fast start
* For 28 to 65 ns after bias_en rises (over the corners) the gates bypass R_filt, so the filter charges in
* a few ns rather than over its 10 us time constant.
R_shot bias_en shot {600e3*rscale}
C_shot shot vss {100e-15*cscale}
Nn_shot_rst shot en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ clears the timer while off
Np_fast_a fast_mid en_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_fast_b fast shot fast_mid vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_fast_a fast en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_fast_b fast shot vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_fast_inv fast_b fast vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_fast_inv fast_b fast vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_bypass ref_gate fast ref_filt vss nmos_slvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ a few kohm with the pmos, 0.1 mV of charge on C_filt
Np_bypass ref_gate fast_b ref_filt vdd pmos_slvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
C_shot_w shot vss {cwire}
C_fast fast vss {cwire}
C_fast_b fast_b vss {cwire}
C_fast_mid fast_mid vss {cwire}

* band-centre and tuning currents
* Vctrl drives an nmos that adds current to vbp and a pmos that takes it away. Each is strongest at
* one end of the window, so their summed slope stays close to flat across it.
Nn_ref vbp ref_filt vss vss nmos_lvt l=100n nfin=216 asej=2.3328e-13 adej=2.3328e-13 psej=28944n pdej=28944n  $ copy of Nn_div, band-centre current, sized with the ring's fixed load
Nn_tune vbp vctrl tune_src vss nmos_lvt l=60n nfin=22 asej=2.376e-14 adej=2.376e-14 psej=2948n pdej=2948n  $ lvt, carries the slope in the upper half of the window, sets the hot count difference of band 0 at ss
Nn_tune_en tune_src bias_en vss vss nmos_rvt l=20n nfin=24 asej=2.592e-14 adej=2.592e-14 psej=3216n pdej=3216n  $ enable
Np_tune vbp vctrl ptune_src vdd pmos_lvt l=60n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ lvt, takes current off vbp in the lower half of the window
Np_tune_en ptune_src en_b vdd vdd pmos_rvt l=20n nfin=36 asej=3.888e-14 adej=3.888e-14 psej=4824n pdej=4824n  $ enable
C_tune_src tune_src vss {cwire}
C_ptune_src ptune_src vss {cwire}

* mirrors to the ring
Np_bp vbp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n  $ 1:1 with the ring pmos starve
Np_bp_off vbp bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbp at vdd
Np_mirror vbn vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n  $ copy of Np_bp
Nn_bn vbn vbn vss vss nmos_slvt l=80n nfin=108 asej=1.1664e-13 adej=1.1664e-13 psej=14472n pdej=14472n  $ 1:1 with the ring nmos starve
Nn_bn_off vbn en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbn at vss
C_vbp vbp vss {cwire}
C_vbn vbn vss {cwire}
.ends vco_bias
