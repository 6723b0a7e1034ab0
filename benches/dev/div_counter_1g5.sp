div_counter at 1.5 GHz for M = 10, 12, 15
* Each counter is clocked by a div2 fed at 3 GHz through 1 kohm, and drives two inverters.
* ratio_mNN is the mean div period over the mean clk period from 4 ns on, exactly M when it counts.
.options method=trap

.param fin=1.5g
* supplies ramp up from zero, as the run starts from uic
vd vdd 0 pwl(0 0 50p {vdd})
vsrc src 0 pulse(0 {vdd} 0 {0.3/(2*fin)} {0.3/(2*fin)} {0.2/(2*fin)} {1/(2*fin)})

* M = 10
r10 src c10 {1k*rscale}
cwc10 c10 0 {cwire}
xd10 c10 k10 kb10 vdd 0 div2
rm10_0 0 m10_0 {1k*rscale}
rm10_1 vdd m10_1 {1k*rscale}
rm10_2 0 m10_2 {1k*rscale}
rm10_3 vdd m10_3 {1k*rscale}
xc10 k10 m10_0 m10_1 m10_2 m10_3 div10 vdd 0 div_counter
Nl10an la10 div10 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl10ap la10 div10 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl10a la10 0 {cwire}
Nl10bn lb10 div10 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl10bp lb10 div10 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl10b lb10 0 {cwire}

* M = 12
r12 src c12 {1k*rscale}
cwc12 c12 0 {cwire}
xd12 c12 k12 kb12 vdd 0 div2
rm12_0 0 m12_0 {1k*rscale}
rm12_1 0 m12_1 {1k*rscale}
rm12_2 vdd m12_2 {1k*rscale}
rm12_3 vdd m12_3 {1k*rscale}
xc12 k12 m12_0 m12_1 m12_2 m12_3 div12 vdd 0 div_counter
Nl12an la12 div12 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl12ap la12 div12 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl12a la12 0 {cwire}
Nl12bn lb12 div12 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl12bp lb12 div12 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl12b lb12 0 {cwire}

* M = 15
r15 src c15 {1k*rscale}
cwc15 c15 0 {cwire}
xd15 c15 k15 kb15 vdd 0 div2
rm15_0 vdd m15_0 {1k*rscale}
rm15_1 vdd m15_1 {1k*rscale}
rm15_2 vdd m15_2 {1k*rscale}
rm15_3 vdd m15_3 {1k*rscale}
xc15 k15 m15_0 m15_1 m15_2 m15_3 div15 vdd 0 div_counter
Nl15an la15 div15 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl15ap la15 div15 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl15a la15 0 {cwire}
Nl15bn lb15 div15 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl15bp lb15 div15 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl15b lb15 0 {cwire}

.tran 2p 44n uic

* div edges at the detector (M = 10)
.meas tran div_rise trig v(div10) val={0.2*vdd} rise=3 targ v(div10) val={0.8*vdd} rise=3
.meas tran div_fall trig v(div10) val={0.8*vdd} fall=3 targ v(div10) val={0.2*vdd} fall=3
.meas tran div_rise_ps param='div_rise*1e12'
.meas tran div_fall_ps param='div_fall*1e12'
.meas tran div_swing pp v(div10) from=4n to=44n

.control
run

* mean periods between first and last rising edges after 4 ns
let window = time gt 4n
let half = v(vdd) / 2
let n = length(time)
let later = time[1,n-1]
let high = v(div10) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(k10) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let edges_m10 = div_edges
let ratio_m10 = div_period / clk_period
print edges_m10 ratio_m10
let high = v(div12) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(k12) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let edges_m12 = div_edges
let ratio_m12 = div_period / clk_period
print edges_m12 ratio_m12
let high = v(div15) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let div_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let div_period = (last - first) / (div_edges - 1 + 1e-6)
let high = v(k15) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let clk_period = (last - first) / (clk_edges - 1 + 1e-6)
let edges_m15 = div_edges
let ratio_m15 = div_period / clk_period
print edges_m15 ratio_m15
echo "ninebandclock run complete"
.endc
