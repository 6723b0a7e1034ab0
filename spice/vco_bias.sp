* vco_bias: band-centre and tuning currents mirrored to vbp and vbn
.subckt vco_bias vctrl bias_en vbp vbn vdd vss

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
.ends vco_bias
