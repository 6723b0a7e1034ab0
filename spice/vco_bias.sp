* vco_bias: band-centre and tuning currents mirrored to vbp and vbn
.subckt vco_bias vctrl bias_en vbp vbn vdd vss

* enable
Nn_en en_b bias_en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
Np_en en_b bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
C_en en_b vss {cwire}

* reference divider
* Two diodes across the supply set the band-centre current. With no loop there is no zero-current
* state, so it starts whenever bias_en rises.
Np_div_en div_top en_b vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ enable, keeps its drop small
Np_div ref_gate ref_gate div_top vdd pmos_slvt l=100n nfin=120 asej=1.296e-13 adej=1.296e-13 psej=16080n pdej=16080n  $ wide slvt diode, sets ref_gate with Nn_div
Nn_div ref_gate ref_gate vss vss nmos_lvt l=100n nfin=40 asej=4.32e-14 adej=4.32e-14 psej=5360n pdej=5360n  $ lvt diode copied by Nn_ref, its current rises with temperature as the ring slows
Nn_div_off ref_gate en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the mirror off
C_div_top div_top vss {cwire}
C_ref_gate ref_gate vss {cwire}

* band-centre and tuning currents
* Vctrl drives an nmos that adds current to vbp and a pmos that takes it away. Each is strongest at
* one end of the window, so their summed slope stays close to flat across it.
Nn_ref vbp ref_gate vss vss nmos_lvt l=100n nfin=136 asej=1.4688e-13 adej=1.4688e-13 psej=18224n pdej=18224n  $ copy of Nn_div, band-centre current
Nn_tune vbp vctrl tune_src vss nmos_lvt l=60n nfin=13 asej=1.404e-14 adej=1.404e-14 psej=1742n pdej=1742n  $ lvt, carries the slope in the upper half of the window
Nn_tune_en tune_src bias_en vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ enable
Np_tune vbp vctrl ptune_src vdd pmos_lvt l=60n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n  $ lvt, takes current off vbp in the lower half of the window
Np_tune_en ptune_src en_b vdd vdd pmos_rvt l=20n nfin=24 asej=2.592e-14 adej=2.592e-14 psej=3216n pdej=3216n  $ enable
C_tune_src tune_src vss {cwire}
C_ptune_src ptune_src vss {cwire}

* mirrors to the ring
Np_bp vbp vbp vdd vdd pmos_slvt l=80n nfin=96 asej=1.0368e-13 adej=1.0368e-13 psej=12864n pdej=12864n  $ 1:1 with the ring pmos starve
Np_bp_off vbp bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbp at vdd
Np_mirror vbn vbp vdd vdd pmos_slvt l=80n nfin=96 asej=1.0368e-13 adej=1.0368e-13 psej=12864n pdej=12864n  $ copy of Np_bp
Nn_bn vbn vbn vss vss nmos_slvt l=80n nfin=72 asej=7.776e-14 adej=7.776e-14 psej=9648n pdej=9648n  $ 1:1 with the ring nmos starve
Nn_bn_off vbn en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ parks vbn at vss
C_vbp vbp vss {cwire}
C_vbn vbn vss {cwire}
.ends vco_bias
