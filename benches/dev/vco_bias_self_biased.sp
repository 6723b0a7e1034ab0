vco_bias_self_biased: a self-biased band-centre reference tried in place of the diode pair, in DC and from off
* The subcircuit has the ports of vco_bias. The deck prints the current of copies of the ring's starve devices
* (drains at mid-supply) at the supply less and more 10 mV, at 0 and 105 C, first at the operating point and
* then 39 ns after bias_en rises from a start with every node at 0 V.
.options method=trap rshunt=1e12

.subckt vco_bias_self_biased vctrl bias_en vbp vbn vdd vss

* enable
Nn_en en_b bias_en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
Np_en en_b bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
C_en en_b vss {cwire}

* self-biased reference
* The pair's gate-source difference (an lvt against an slvt device, eight times wider) sits across Nn_r,
* which runs in triode from Nn_d's gate. The current then goes as mobility times that difference squared,
* with no threshold in it, and its rise with temperature follows the pair's PTAT share.
Np_a na na vdd vdd pmos_slvt l=100n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ mirror diode of the three branches
Np_b g1 na vdd vdd pmos_slvt l=100n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ copy into the pair's diode
Np_c gr na vdd vdd pmos_slvt l=100n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ copy into the triode's gate diode
Nn_1 g1 g1 vss vss nmos_lvt l=100n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n  $ weak inversion, lvt against Nn_2's slvt
Nn_2 na g1 s vss nmos_slvt l=100n nfin=512 asej=5.53e-13 adej=5.53e-13 psej=68608n pdej=68608n  $ weak inversion, sets the PTAT share
Nn_r s gr vss vss nmos_lvt l=300n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ triode, the loop's resistor
Nn_d gr gr vss vss nmos_lvt l=300n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ sets Nn_r's gate; fr/fd sets the slope
C_na na vss {cwire}
C_g1 g1 vss {cwire}
C_s s vss {cwire}
C_gr gr vss {cwire}

* start-up
* While gr is low, x stays high and Nn_kick pulls the mirror's gate down until the loop carries current.
Np_su x en_b vdd vdd pmos_rvt l=200n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ weak pull-up
Nn_sense x gr vss vss nmos_slvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ holds x low once the loop runs
Nn_kick na x vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_x_off x en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
C_x x vss {cwire}

* reference off
Np_na_off na bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_g1_off g1 en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_gr_off gr en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* band-centre and tuning currents
Nn_ref vbp gr vss vss nmos_lvt l=300n nfin=210 asej=2.268e-13 adej=2.268e-13 psej=28140n pdej=28140n  $ copy of Nn_d, band-centre current
* Np_comp takes current off vbp that rises with the supply, since its gate sits at a fixed height above vss.
Np_comp vbp gr comp_src vdd pmos_slvt l=40n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=6432n pdej=6432n  $ weak inversion, supply compensation
Np_comp_en comp_src en_b vdd vdd pmos_rvt l=20n nfin=24 asej=2.592e-14 adej=2.592e-14 psej=3216n pdej=3216n  $ enable
Nn_tune vbp vctrl tune_src vss nmos_lvt l=60n nfin=13 asej=1.404e-14 adej=1.404e-14 psej=1742n pdej=1742n  $ lvt, carries the slope in the upper half of the window
Nn_tune_en tune_src bias_en vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ enable
Np_tune vbp vctrl ptune_src vdd pmos_lvt l=60n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n  $ lvt, takes current off vbp in the lower half of the window
Np_tune_en ptune_src en_b vdd vdd pmos_rvt l=20n nfin=24 asej=2.592e-14 adej=2.592e-14 psej=3216n pdej=3216n  $ enable
C_comp_src comp_src vss {cwire}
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
.ends vco_bias_self_biased

.param dsupply=0
vsupply vdd 0 {vdd+dsupply}
vctrl vctrl 0 {0.5*vdd}
ven bias_en 0 dc {vdd+dsupply} pwl(0 0 1n 0 1.02n {vdd+dsupply})
Xbias vctrl bias_en vbp vbn vdd 0 vco_bias_self_biased

* copies of the ring's starve devices
vdp dp 0 {0.5*vdd}
vdn dn 0 {0.5*vdd}
Np_load dp vbp vdd vdd pmos_slvt l=80n nfin=96 asej=1.0368e-13 adej=1.0368e-13 psej=12864n pdej=12864n
Nn_load dn vbn 0 0 nmos_slvt l=80n nfin=72 asej=7.776e-14 adej=7.776e-14 psej=9648n pdej=9648n

.control
foreach t 0 105
  foreach d -0.01 0 0.01
    alterparam dsupply=$d
    reset
    option temp=$t
    op
    echo "dc $t $d $&i(vdp) $&v(xbias.gr) $&v(xbias.s) $&v(xbias.x)"
    tran 10p 40n uic
    meas tran ip find i(vdp) at=39n
    meas tran gr find v(xbias.gr) at=39n
    meas tran gr5 find v(xbias.gr) at=6n
    echo "start $t $d $&ip $&gr $&gr5"
    destroy all
  end
end
echo "ninebandclock run complete"
.endc
