vco_bias_lowpass: the kept bias with a low-pass on the reference branch and a fast start
* A copy of the diode-pair bias with the first cut of the filter (RFILT, CFILT) and the fast start, beside the
* tree's vco_bias: the drop across the filter at the operating point, and the current from off.
.options method=trap rshunt=1e12
.param RFILT=100k CFILT=2p RSHOT=600k CSHOT=100f
* vco_bias: band-centre and tuning currents mirrored to vbp and vbn
.subckt vco_bias_lp vctrl bias_en vbp vbn vdd vss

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
* low-pass and fast start
R_f ref_gate ref_filt {RFILT*rscale}
C_f ref_filt vss {CFILT*cscale}
R_os bias_en os_rc {RSHOT*rscale}
C_os os_rc vss {CSHOT*cscale}
Nn_os_rst os_rc en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_f1 fast_mid en_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_f2 fast os_rc fast_mid vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_f1 fast en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_f2 fast os_rc vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_fb fast_b fast vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_fb fast_b fast vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_sw ref_gate fast ref_filt vss nmos_slvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Np_sw ref_gate fast_b ref_filt vdd pmos_slvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
C_lp1 os_rc vss {cwire}
C_lp2 fast vss {cwire}
C_lp3 fast_b vss {cwire}
C_lp4 fast_mid vss {cwire}
.ends vco_bias_lp

.param dsupply=0
vsupply vdd 0 {vdd+dsupply}
vctrl vctrl 0 {0.5*vdd}
ven bias_en 0 dc {vdd+dsupply} pwl(0 0 1n 0 1.02n {vdd+dsupply})
Xbias vctrl bias_en vbp vbn vdd 0 vco_bias_lp
Xkept vctrl bias_en kvbp kvbn vdd 0 vco_bias
vdp dp 0 {0.5*vdd}
Np_load dp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n
vkdp kdp 0 {0.5*vdd}
Np_kload kdp kvbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n

.control
set num_threads=1
foreach t 0 105
  option temp=$t
  op
  echo "dc $t $&i(vdp) $&i(vkdp) drop $&v(xbias.ref_gate) $&v(xbias.ref_filt)"
  tran 0.2n 300n uic
  meas tran i20 find i(vdp) at=20n
  meas tran i40 find i(vdp) at=40n
  meas tran i60 find i(vdp) at=60n
  meas tran i100 find i(vdp) at=100n
  meas tran i300 find i(vdp) at=299n
  meas tran tfall when v(xbias.fast)=0.35 fall=1
  meas tran f5 find v(xbias.fast) at=5n
  meas tran o5 find v(xbias.os_rc) at=5n
  meas tran e5 find v(xbias.en_b) at=5n
  meas tran o50 find v(xbias.os_rc) at=50n
  echo "nodes at 5 ns and shot at 50 ns $&f5 $&o5 $&e5 $&o50"
  echo "start $t $&i20 $&i40 $&i60 $&i100 $&i300 $&tfall"
  destroy all
end
echo "ninebandclock run complete"
.endc
