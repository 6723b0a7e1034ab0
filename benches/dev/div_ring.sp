div2 and div_counter behind the real ring, fastest band at the top of the window
* Band code 0 and vctrl at 0.7 vdd give the highest ring frequency that the band search meets.
* div2 hangs on n1 with its counter (M = 15), an equal div2 on n3 and the clock buffer on n2, as in
* the core. The run starts from uic with the supply ramping from zero over 50 ps.
.options method=trap

vsupply vdd 0 pwl(0 0 50p {vdd})
vcontrol vctrl 0 pwl(0 0 50p {0.7*vdd})
renable vdd bias_en {1k*rscale}

* fastest band, code 0
rband0 0 b0 {1k*rscale}
rband1 0 b1 {1k*rscale}
rband2 0 b2 {1k*rscale}
rband3 0 b3 {1k*rscale}
rband4 0 b4 {1k*rscale}
rband5 0 b5 {1k*rscale}
rband6 0 b6 {1k*rscale}
rband7 0 b7 {1k*rscale}

* oscillator and its loads
xbias vctrl bias_en vbp vbn vdd 0 vco_bias
xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring
xdiv2 n1 half halfb vdd 0 div2
xdummy n3 dummy dummyb vdd 0 div2
xbuffer n2 fclk vdd 0 clock_buffer
cfclk fclk 0 {20f*cscale}

* counter at M = 15, div loaded by two inverters
xcount half vdd vdd vdd vdd div vdd 0 div_counter
Nl1n l1 div 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl1p l1 div vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl2n l2 div 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl2p l2 div vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl1 l1 0 {cwire}
cl2 l2 0 {cwire}

.tran 1p 10n uic

* swing of div2's own output
.meas tran half_swing pp v(half) from=8n to=10n

.control
run

* mean periods between the first and last rising edges after 3 ns
let window = time gt 3n
let mid = v(vdd) / 2
let n = length(time)
let later = time[1,n-1]
let high = v(n1) gt mid
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let ring_period = (vecmax(later * rises) - vecmin(later * rises + 1 * (1 - rises))) / (edges - 1)
let ring_ghz = 1e-9 / ring_period
let high = v(half) gt mid
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let half_period = (vecmax(later * rises) - vecmin(later * rises + 1 * (1 - rises))) / (edges - 1)
let high = v(div) gt mid
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let div_period = (vecmax(later * rises) - vecmin(later * rises + 1 * (1 - rises))) / (edges - 1 + 1e-6)
let div2_ratio = half_period / ring_period
let counter_ratio = div_period / half_period
print ring_ghz div2_ratio counter_ratio
echo "ninebandclock run complete"
.endc
