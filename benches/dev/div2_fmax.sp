div2 top frequency with a ring-like clock
* One divider a frequency, each with a trapezoid clock (edges 35 % of the period) through 1 kohm
* and a counter-sized clock inverter on q. period_ratio is the mean q period from 1 to 4 ns over
* two input periods, 1.000 when the divider works.
.options method=trap

* clocks and dividers
.param f1=11g
vc1 src1 0 pulse(0 {vdd} 0 {0.35/f1} {0.35/f1} {0.15/f1} {1/f1})
r1 src1 clk1 {1k*rscale}
cw1 clk1 0 {cwire}
x1 clk1 q1 qb1 vdd 0 div2
Nl1n l1 q1 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl1p l1 q1 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl1 l1 0 {cwire}

.param f2=14g
vc2 src2 0 pulse(0 {vdd} 0 {0.35/f2} {0.35/f2} {0.15/f2} {1/f2})
r2 src2 clk2 {1k*rscale}
cw2 clk2 0 {cwire}
x2 clk2 q2 qb2 vdd 0 div2
Nl2n l2 q2 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl2p l2 q2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl2 l2 0 {cwire}

.param f3=17g
vc3 src3 0 pulse(0 {vdd} 0 {0.35/f3} {0.35/f3} {0.15/f3} {1/f3})
r3 src3 clk3 {1k*rscale}
cw3 clk3 0 {cwire}
x3 clk3 q3 qb3 vdd 0 div2
Nl3n l3 q3 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl3p l3 q3 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl3 l3 0 {cwire}

.param f4=20g
vc4 src4 0 pulse(0 {vdd} 0 {0.35/f4} {0.35/f4} {0.15/f4} {1/f4})
r4 src4 clk4 {1k*rscale}
cw4 clk4 0 {cwire}
x4 clk4 q4 qb4 vdd 0 div2
Nl4n l4 q4 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl4p l4 q4 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl4 l4 0 {cwire}

.param f5=23g
vc5 src5 0 pulse(0 {vdd} 0 {0.35/f5} {0.35/f5} {0.15/f5} {1/f5})
r5 src5 clk5 {1k*rscale}
cw5 clk5 0 {cwire}
x5 clk5 q5 qb5 vdd 0 div2
Nl5n l5 q5 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl5p l5 q5 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl5 l5 0 {cwire}

.param f6=26g
vc6 src6 0 pulse(0 {vdd} 0 {0.35/f6} {0.35/f6} {0.15/f6} {1/f6})
r6 src6 clk6 {1k*rscale}
cw6 clk6 0 {cwire}
x6 clk6 q6 qb6 vdd 0 div2
Nl6n l6 q6 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl6p l6 q6 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl6 l6 0 {cwire}

.param f7=30g
vc7 src7 0 pulse(0 {vdd} 0 {0.35/f7} {0.35/f7} {0.15/f7} {1/f7})
r7 src7 clk7 {1k*rscale}
cw7 clk7 0 {cwire}
x7 clk7 q7 qb7 vdd 0 div2
Nl7n l7 q7 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl7p l7 q7 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl7 l7 0 {cwire}

.param f8=35g
vc8 src8 0 pulse(0 {vdd} 0 {0.35/f8} {0.35/f8} {0.15/f8} {1/f8})
r8 src8 clk8 {1k*rscale}
cw8 clk8 0 {cwire}
x8 clk8 q8 qb8 vdd 0 div2
Nl8n l8 q8 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl8p l8 q8 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl8 l8 0 {cwire}

.param f9=40g
vc9 src9 0 pulse(0 {vdd} 0 {0.35/f9} {0.35/f9} {0.15/f9} {1/f9})
r9 src9 clk9 {1k*rscale}
cw9 clk9 0 {cwire}
x9 clk9 q9 qb9 vdd 0 div2
Nl9n l9 q9 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nl9p l9 q9 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cl9 l9 0 {cwire}

vd vdd 0 {vdd}

.tran 0.2p 4n

* swing of q
.meas tran swing_11g pp v(q1) from=3n to=4n
.meas tran swing_14g pp v(q2) from=3n to=4n
.meas tran swing_17g pp v(q3) from=3n to=4n
.meas tran swing_20g pp v(q4) from=3n to=4n
.meas tran swing_23g pp v(q5) from=3n to=4n
.meas tran swing_26g pp v(q6) from=3n to=4n
.meas tran swing_30g pp v(q7) from=3n to=4n
.meas tran swing_35g pp v(q8) from=3n to=4n
.meas tran swing_40g pp v(q9) from=3n to=4n

.control
run

* mean q period between its first and last rising edge from 1 to 4 ns
let window = (time gt 1n) * (time lt 4n)
let half = v(vdd) / 2
let n = length(time)
let later = time[1,n-1]
let high = (v(q1) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_11g = (last - first) / (edges - 1 + 1e-6) * 11e9 / 2
print period_ratio_11g
let high = (v(q2) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_14g = (last - first) / (edges - 1 + 1e-6) * 14e9 / 2
print period_ratio_14g
let high = (v(q3) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_17g = (last - first) / (edges - 1 + 1e-6) * 17e9 / 2
print period_ratio_17g
let high = (v(q4) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_20g = (last - first) / (edges - 1 + 1e-6) * 20e9 / 2
print period_ratio_20g
let high = (v(q5) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_23g = (last - first) / (edges - 1 + 1e-6) * 23e9 / 2
print period_ratio_23g
let high = (v(q6) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_26g = (last - first) / (edges - 1 + 1e-6) * 26e9 / 2
print period_ratio_26g
let high = (v(q7) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_30g = (last - first) / (edges - 1 + 1e-6) * 30e9 / 2
print period_ratio_30g
let high = (v(q8) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_35g = (last - first) / (edges - 1 + 1e-6) * 35e9 / 2
print period_ratio_35g
let high = (v(q9) gt half)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let period_ratio_40g = (last - first) / (edges - 1 + 1e-6) * 40e9 / 2
print period_ratio_40g
echo "ninebandclock run complete"
.endc
