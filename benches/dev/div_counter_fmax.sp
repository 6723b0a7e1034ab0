div_counter top frequency, M = 10 and 15
* Each counter is clocked from a trapezoid source through two kit-sized inverters,
* and drives two inverters.
* ratio_* is the mean div period over the clock period, exactly M when it counts.
.options method=trap

* supplies ramp up from zero, as the run starts from uic
vd vdd 0 pwl(0 0 50p {vdd})

vs0 s0 0 pulse(0 {vdd} 0 {0.3/5.5g} {0.3/5.5g} {0.2/5.5g} {1/5.5g})
Ni0an sb0 s0 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni0ap sb0 s0 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci0a sb0 0 {cwire}
Ni0bn ck0 sb0 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni0bp ck0 sb0 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci0b ck0 0 {cwire}
xm10_5g5 ck0 0 vdd 0 vdd div_m10_5g5 vdd 0 div_counter
Nlm10_5g5an la_m10_5g5 div_m10_5g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_5g5ap la_m10_5g5 div_m10_5g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_5g5a la_m10_5g5 0 {cwire}
Nlm10_5g5bn lb_m10_5g5 div_m10_5g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_5g5bp lb_m10_5g5 div_m10_5g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_5g5b lb_m10_5g5 0 {cwire}
xm15_5g5 ck0 vdd vdd vdd vdd div_m15_5g5 vdd 0 div_counter
Nlm15_5g5an la_m15_5g5 div_m15_5g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_5g5ap la_m15_5g5 div_m15_5g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_5g5a la_m15_5g5 0 {cwire}
Nlm15_5g5bn lb_m15_5g5 div_m15_5g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_5g5bp lb_m15_5g5 div_m15_5g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_5g5b lb_m15_5g5 0 {cwire}

vs1 s1 0 pulse(0 {vdd} 0 {0.3/7g} {0.3/7g} {0.2/7g} {1/7g})
Ni1an sb1 s1 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni1ap sb1 s1 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci1a sb1 0 {cwire}
Ni1bn ck1 sb1 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni1bp ck1 sb1 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci1b ck1 0 {cwire}
xm10_7g ck1 0 vdd 0 vdd div_m10_7g vdd 0 div_counter
Nlm10_7gan la_m10_7g div_m10_7g 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_7gap la_m10_7g div_m10_7g vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_7ga la_m10_7g 0 {cwire}
Nlm10_7gbn lb_m10_7g div_m10_7g 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_7gbp lb_m10_7g div_m10_7g vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_7gb lb_m10_7g 0 {cwire}
xm15_7g ck1 vdd vdd vdd vdd div_m15_7g vdd 0 div_counter
Nlm15_7gan la_m15_7g div_m15_7g 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_7gap la_m15_7g div_m15_7g vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_7ga la_m15_7g 0 {cwire}
Nlm15_7gbn lb_m15_7g div_m15_7g 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_7gbp lb_m15_7g div_m15_7g vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_7gb lb_m15_7g 0 {cwire}

vs2 s2 0 pulse(0 {vdd} 0 {0.3/8.5g} {0.3/8.5g} {0.2/8.5g} {1/8.5g})
Ni2an sb2 s2 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni2ap sb2 s2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci2a sb2 0 {cwire}
Ni2bn ck2 sb2 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ni2bp ck2 sb2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
ci2b ck2 0 {cwire}
xm10_8g5 ck2 0 vdd 0 vdd div_m10_8g5 vdd 0 div_counter
Nlm10_8g5an la_m10_8g5 div_m10_8g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_8g5ap la_m10_8g5 div_m10_8g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_8g5a la_m10_8g5 0 {cwire}
Nlm10_8g5bn lb_m10_8g5 div_m10_8g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm10_8g5bp lb_m10_8g5 div_m10_8g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm10_8g5b lb_m10_8g5 0 {cwire}
xm15_8g5 ck2 vdd vdd vdd vdd div_m15_8g5 vdd 0 div_counter
Nlm15_8g5an la_m15_8g5 div_m15_8g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_8g5ap la_m15_8g5 div_m15_8g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_8g5a la_m15_8g5 0 {cwire}
Nlm15_8g5bn lb_m15_8g5 div_m15_8g5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlm15_8g5bp lb_m15_8g5 div_m15_8g5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clm15_8g5b lb_m15_8g5 0 {cwire}

.tran 1p 9n uic

.control
run
let window = time gt 2n
let half = v(vdd) / 2
let n = length(time)
let later = time[1,n-1]
let high = v(div_m10_5g5) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck0) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m10_5g5 = div_period / clk_period
print ratio_m10_5g5
let high = v(div_m15_5g5) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck0) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m15_5g5 = div_period / clk_period
print ratio_m15_5g5
let high = v(div_m10_7g) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck1) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m10_7g = div_period / clk_period
print ratio_m10_7g
let high = v(div_m15_7g) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck1) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m15_7g = div_period / clk_period
print ratio_m15_7g
let high = v(div_m10_8g5) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck2) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m10_8g5 = div_period / clk_period
print ratio_m10_8g5
let high = v(div_m15_8g5) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(ck2) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let ratio_m15_8g5 = div_period / clk_period
print ratio_m15_8g5
echo "ninebandclock run complete"
.endc
