* ring_stage: current-starved inverter with eight band units
.subckt ring_stage in out vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss

* starved inverter
Np_starve top vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n  $ 80 nm for flicker, 1:1 with Np_bp in vco_bias
Np_inv out in top vdd pmos_slvt l=40n nfin=72 asej=7.776e-14 adej=7.776e-14 psej=9648n pdej=9648n  $ twice minimum length for flicker, slvt for speed
Nn_inv out in bottom vss nmos_slvt l=40n nfin=72 asej=7.776e-14 adej=7.776e-14 psej=9648n pdej=9648n  $ twice minimum length for flicker, slvt for speed
Nn_starve bottom vbn vss vss nmos_slvt l=80n nfin=108 asej=1.1664e-13 adej=1.1664e-13 psej=14472n pdej=14472n  $ 80 nm for flicker, 1:1 with Nn_bn in vco_bias
C_top top vss {cwire}
C_bottom bottom vss {cwire}
C_out out vss {cwire}

* fixed load
* An always-on varactor pair adds a fixed share to every node. Without it band 0 at ss runs close to the
* inverters' own speed, its frequency follows the starve current weakly near VL, and N = 30 fails the
* range check there. Nn_ref in vco_bias is wider to keep the band plan.
Nn_fixed vss out vss vss nmos_rvt l=117n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ channel always inverted
Np_fixed vdd out vdd vdd pmos_rvt l=117n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ channel always inverted

* band units
* Each unit is an nmos and a pmos varactor on out. Its local inverters take the varactor source and
* drain to the rail that lets the channel invert (unit on), or to the other rail, which leaves only the
* overlap (unit off). The units differ in length alone, so every unit leaves the same off residual.
Nn_ndrive0 ncap_sd0 b0 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive0 ncap_sd0 b0 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive0 pcap_sd0 ncap_sd0 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive0 pcap_sd0 ncap_sd0 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap0 ncap_sd0 out ncap_sd0 vss nmos_rvt l=117n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap0 pcap_sd0 out pcap_sd0 vdd pmos_rvt l=117n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd0 ncap_sd0 vss {cwire}
C_pcap_sd0 pcap_sd0 vss {cwire}

Nn_ndrive1 ncap_sd1 b1 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive1 ncap_sd1 b1 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive1 pcap_sd1 ncap_sd1 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive1 pcap_sd1 ncap_sd1 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap1 ncap_sd1 out ncap_sd1 vss nmos_rvt l=127n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap1 pcap_sd1 out pcap_sd1 vdd pmos_rvt l=127n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd1 ncap_sd1 vss {cwire}
C_pcap_sd1 pcap_sd1 vss {cwire}

Nn_ndrive2 ncap_sd2 b2 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive2 ncap_sd2 b2 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive2 pcap_sd2 ncap_sd2 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive2 pcap_sd2 ncap_sd2 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap2 ncap_sd2 out ncap_sd2 vss nmos_rvt l=139n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap2 pcap_sd2 out pcap_sd2 vdd pmos_rvt l=139n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd2 ncap_sd2 vss {cwire}
C_pcap_sd2 pcap_sd2 vss {cwire}

Nn_ndrive3 ncap_sd3 b3 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive3 ncap_sd3 b3 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive3 pcap_sd3 ncap_sd3 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive3 pcap_sd3 ncap_sd3 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap3 ncap_sd3 out ncap_sd3 vss nmos_rvt l=150n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap3 pcap_sd3 out pcap_sd3 vdd pmos_rvt l=150n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd3 ncap_sd3 vss {cwire}
C_pcap_sd3 pcap_sd3 vss {cwire}

Nn_ndrive4 ncap_sd4 b4 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive4 ncap_sd4 b4 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive4 pcap_sd4 ncap_sd4 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive4 pcap_sd4 ncap_sd4 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap4 ncap_sd4 out ncap_sd4 vss nmos_rvt l=164n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap4 pcap_sd4 out pcap_sd4 vdd pmos_rvt l=164n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd4 ncap_sd4 vss {cwire}
C_pcap_sd4 pcap_sd4 vss {cwire}

Nn_ndrive5 ncap_sd5 b5 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive5 ncap_sd5 b5 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive5 pcap_sd5 ncap_sd5 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive5 pcap_sd5 ncap_sd5 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap5 ncap_sd5 out ncap_sd5 vss nmos_rvt l=179n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap5 pcap_sd5 out pcap_sd5 vdd pmos_rvt l=179n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd5 ncap_sd5 vss {cwire}
C_pcap_sd5 pcap_sd5 vss {cwire}

Nn_ndrive6 ncap_sd6 b6 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive6 ncap_sd6 b6 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive6 pcap_sd6 ncap_sd6 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive6 pcap_sd6 ncap_sd6 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap6 ncap_sd6 out ncap_sd6 vss nmos_rvt l=195n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
Np_cap6 pcap_sd6 out pcap_sd6 vdd pmos_rvt l=195n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ length graded for equal steps
C_ncap_sd6 ncap_sd6 vss {cwire}
C_pcap_sd6 pcap_sd6 vss {cwire}

Nn_ndrive7 ncap_sd7 b7 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_ndrive7 ncap_sd7 b7 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_pdrive7 pcap_sd7 ncap_sd7 vss vss nmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Np_pdrive7 pcap_sd7 ncap_sd7 vdd vdd pmos_rvt l=20n nfin=5 asej=5.4e-15 adej=5.4e-15 psej=670n pdej=670n  $ static, returns the channel charge each cycle
Nn_cap7 ncap_sd7 out ncap_sd7 vss nmos_rvt l=350n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ longer than the grading, so band 8 sits about 4 % lower for the fast spread case at N = 20
Np_cap7 pcap_sd7 out pcap_sd7 vdd pmos_rvt l=350n nfin=9 asej=9.72e-15 adej=9.72e-15 psej=1206n pdej=1206n  $ longer than the grading, so band 8 sits about 4 % lower for the fast spread case at N = 20
C_ncap_sd7 ncap_sd7 vss {cwire}
C_pcap_sd7 pcap_sd7 vss {cwire}

.ends ring_stage
