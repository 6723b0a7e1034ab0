vco_bias_reference_start: the self-biased bias from off, every node at 0 V, bias_en rising at 10 ns
* The starve copy's current is compared with its operating point: settle_ns is the time from bias_en rising
* until it stays within 1 %. Run at each corner with temp=0 and temp=105.
.options rshunt=1e12

* the self-biased bias as tried, not kept
.subckt vco_bias_self vctrl bias_en vbp vbn vdd vss

* enable
Nn_en en_b bias_en vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
Np_en en_b bias_en vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static logic, one fin
C_en en_b vss {cwire}

* self-biased reference
* Nn_1 and Nn_2 run in weak inversion, so their gate-source difference (the slope factor times kT/q ln 8)
* sits across Nn_r, an slvt device in triode. Its gate comes from Nn_d, an lvt diode in weak inversion at
* the same current. Nn_r's conductance then moves far less with the current than Nn_d's gate does, which
* keeps the loop gain well below one, so mirror errors (and the supply through them) are hardly amplified.
Np_a na na vdd vdd pmos_slvt l=100n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=6432n pdej=6432n  $ mirror diode of the three branches
Np_b g1 na vdd vdd pmos_slvt l=100n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=6432n pdej=6432n  $ copy into the pair's diode
Np_c gr na vdd vdd pmos_slvt l=100n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=6432n pdej=6432n  $ copy into the triode's gate diode
Nn_1 g1 g1 vss vss nmos_slvt l=40n nfin=40 asej=4.32e-14 adej=4.32e-14 psej=5360n pdej=5360n  $ weak inversion, short so that Nn_2's junction kicks na less under uic
Nn_2 na g1 s vss nmos_slvt l=40n nfin=320 asej=3.456e-13 adej=3.456e-13 psej=42880n pdej=42880n  $ eight times Nn_1
Nn_r s gr vss vss nmos_slvt l=100n nfin=24 asej=2.592e-14 adej=2.592e-14 psej=3216n pdej=3216n  $ triode, the loop's resistor
Nn_d gr gr vss vss nmos_lvt l=100n nfin=48 asej=5.184e-14 adej=5.184e-14 psej=6432n pdej=6432n  $ lvt against Nn_r's slvt, 42 uA at tt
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

* output branch
* A copy of the reference current sets ge, outside the loop, so the filter's load never holds the reference
* back at start. The reference current falls by about 4 % from 0 to 105 C, and Np_h adds a share that runs
* in weak inversion and rises steeply, which brings the band-centre current to the 1.15 that holds the bands.
* The branch takes na through R_naf. A uic start kicks na by about -0.2 V for 0.3 ns (the devices' internal
* nodes start at 0 V), and without the RC the copies' surge would sit on filt for its whole time constant.
R_naf na naf {12k*rscale}
Nn_naf_cap vss naf vss vss nmos_slvt l=1u nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ gate capacitor, about 0.5 ns with R_naf and the gates on naf
C_naf naf vss {cwire}
Np_e ge naf vdd vdd pmos_slvt l=100n nfin=22 asej=2.376e-14 adej=2.376e-14 psej=2948n pdej=2948n  $ copy of the reference, 19 uA at tt
Np_h ge naf vdd vdd pmos_rvt l=100n nfin=134 asej=1.4472e-13 adej=1.4472e-13 psej=17956n pdej=17956n  $ rvt on an slvt gate, weak inversion, sets the rise with temperature
* Nn_comp's gate follows the supply through na, so it takes more current off ge as vdd rises. That takes
* out most of the positive supply term of the pmos copies and of the mirrors to the ring.
Nn_comp ge naf vss vss nmos_lvt l=300n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ supply compensation
Nn_e ge ge vss vss nmos_slvt l=100n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=402n pdej=402n  $ strong inversion, so Nn_ref's gm stays low against the filter's noise
Nn_ge_off ge en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
C_ge ge vss {cwire}

* low-pass to the band-centre mirror
* Pole 0.70 to 0.85 MHz over the corners, rscale and temperature. The capacitor is five instances, since a
* single device of 5120 fins at 1 um gave time-step failures at bias_en's edge.
R_filt ge filt {22k*rscale}
Nn_cap0 vss filt vss vss nmos_slvt l=1u nfin=1024 asej=1.10592e-12 adej=1.10592e-12 psej=137216n pdej=137216n  $ gate capacitor, 9.5 pF in all at tt
Nn_cap1 vss filt vss vss nmos_slvt l=1u nfin=1024 asej=1.10592e-12 adej=1.10592e-12 psej=137216n pdej=137216n
Nn_cap2 vss filt vss vss nmos_slvt l=1u nfin=1024 asej=1.10592e-12 adej=1.10592e-12 psej=137216n pdej=137216n
Nn_cap3 vss filt vss vss nmos_slvt l=1u nfin=1024 asej=1.10592e-12 adej=1.10592e-12 psej=137216n pdej=137216n
Nn_cap4 vss filt vss vss nmos_slvt l=1u nfin=1024 asej=1.10592e-12 adej=1.10592e-12 psej=137216n pdej=137216n
Nn_filt_off filt en_b vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
C_filt filt vss {cwire}

* band-centre and tuning currents
* Vctrl drives an nmos that adds current to vbp and a pmos that takes it away. Each is strongest at
* one end of the window, so their summed slope stays close to flat across it.
Nn_ref vbp filt vss vss nmos_slvt l=100n nfin=60 asej=6.48e-14 adej=6.48e-14 psej=8040n pdej=8040n  $ 20 times Nn_e, band-centre current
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
.ends vco_bias_self

vsupply vdd 0 {vdd}
vctrl vctrl 0 {0.5*vdd}
ven bias_en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
vdp dp 0 {0.5*vdd}
Xbias vctrl bias_en vbp vbn vdd 0 vco_bias_self
Np_load dp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n

.control
set num_threads=1
op
let operating = i(vdp)
echo "operating = $&operating"
set low = "$&operating"
tran 10p 2.5u 0 1n uic
let deviation = abs(i(vdp)/$low - 1)
let outside = (deviation gt 0.01)*time
meas tran at_1u8 find i(vdp) at=1.81u
let settle_ns = 1e9*(vecmax(outside) - 10n)
let share_1u8 = at_1u8/$low
echo "settle_ns = $&settle_ns"
echo "share_at_1800ns = $&share_1u8"
echo "ninebandclock run complete"
.endc
