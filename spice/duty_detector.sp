* Duty detector: low-pass of fclk against the mid tap through one chopped comparator, out high for duty above 50 %
.subckt duty_detector clk chop en fclk vmid out vdd vss

* low-pass, tau 70 ns
* 128 reference cycles a decision still cover five time constants at ss, where tau is 101 ns. The ripple at
* 5 GHz is about 0.5 mV.
Rlow fclk lp {350k*rscale}
Clow lp vss {200f*cscale}

* chop and its complement
Nchopn chopb chop vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nchopp chopb chop vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

* input swap: chop low puts lp on inp and vmid on inn, chop high the other way round
* The gates carry no DC current, so the switches' own threshold offsets do not reach the decision. lvt keeps
* both halves of each gate conducting at mid-rail at ss. Two fins give 3 to 6 kOhm there, so the comparator's
* kick at each clock edge settles well within the 2 ns half period, and an off gate with 10 mV across leaks
* under 2 pA from lp, under 1 uV across the 350 kOhm.
Nlpinpn inp chopb lp vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlpinpp inp chop lp vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nmidinnn inn chopb vmid vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nmidinnp inn chop vmid vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlpinnn inn chop lp vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlpinnp inn chopb lp vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nmidinpn inp chop vmid vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nmidinpp inp chopb vmid vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* comparator, sampling on the falling clk edge
xcomparator clk en inp inn decision vdd vss comparator

* out = decision xor chop: a transmission-gate multiplexer picks the inverted decision with chop low and the
* decision itself with chop high, and the output inverter restores the sense
Ndecn decisionb decision vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ndecp decisionb decision vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nselbn sel chopb decisionb vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nselbp sel chop decisionb vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nseln sel chop decision vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nselp sel chopb decision vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Noutn out sel vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Noutp out sel vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* wire load
Cwlp lp vss {cwire}
Cwchopb chopb vss {cwire}
Cwinp inp vss {cwire}
Cwinn inn vss {cwire}
Cwdecisionb decisionb vss {cwire}
Cwsel sel vss {cwire}
Cwout out vss {cwire}
.ends duty_detector
