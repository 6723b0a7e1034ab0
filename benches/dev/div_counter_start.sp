div_counter self-start from preset flop states
* Each counter starts (uic) with its flops preset by .ic, master and slave set apart in cases d and f.
* The 5.5 GHz clock comes through 1 kohm and two kit-sized inverters and first rises at 0.3 ns.
* first_edge_x counts clock edges before the first div edge; ratio_x is the mean div period over
* the clock period from 0.2 ns on, exactly M when every div edge after start-up is M cycles apart.
.options method=trap

.param fin=5.5g
vd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {0.3n-0.15/fin} {0.3/fin} {0.3/fin} {0.2/fin} {1/fin})
rsrc src srcr {1k*rscale}
Ns1n sb srcr 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ns1p sb srcr vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cs1 sb 0 {cwire}
Ns2n ck sb 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ns2p ck sb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cs2 ck 0 {cwire}

* case a: M = 10, slave 0, master 0
rma0 0 ma0 {1k*rscale}
rma1 vdd ma1 {1k*rscale}
rma2 0 ma2 {1k*rscale}
rma3 vdd ma3 {1k*rscale}
xca ck ma0 ma1 ma2 ma3 diva vdd 0 div_counter
Nlaan laa diva 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlaap laa diva vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
claa laa 0 {cwire}
Nlabn lba diva 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlabp lba diva vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clab lba 0 {cwire}

* case b: M = 10, slave 15, master 15
rmb0 0 mb0 {1k*rscale}
rmb1 vdd mb1 {1k*rscale}
rmb2 0 mb2 {1k*rscale}
rmb3 vdd mb3 {1k*rscale}
xcb ck mb0 mb1 mb2 mb3 divb vdd 0 div_counter
Nlban lab divb 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlbap lab divb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clba lab 0 {cwire}
Nlbbn lbb divb 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlbbp lbb divb vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clbb lbb 0 {cwire}

* case c: M = 10, slave 11, master 11
rmc0 0 mc0 {1k*rscale}
rmc1 vdd mc1 {1k*rscale}
rmc2 0 mc2 {1k*rscale}
rmc3 vdd mc3 {1k*rscale}
xcc ck mc0 mc1 mc2 mc3 divc vdd 0 div_counter
Nlcan lac divc 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlcap lac divc vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clca lac 0 {cwire}
Nlcbn lbc divc 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlcbp lbc divc vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clcb lbc 0 {cwire}

* case d: M = 12, slave 14, master 3
rmd0 0 md0 {1k*rscale}
rmd1 0 md1 {1k*rscale}
rmd2 vdd md2 {1k*rscale}
rmd3 vdd md3 {1k*rscale}
xcd ck md0 md1 md2 md3 divd vdd 0 div_counter
Nldan lad divd 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nldap lad divd vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clda lad 0 {cwire}
Nldbn lbd divd 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nldbp lbd divd vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cldb lbd 0 {cwire}

* case e: M = 15, slave 0, master 0
rme0 vdd me0 {1k*rscale}
rme1 vdd me1 {1k*rscale}
rme2 vdd me2 {1k*rscale}
rme3 vdd me3 {1k*rscale}
xce ck me0 me1 me2 me3 dive vdd 0 div_counter
Nlean lae dive 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nleap lae dive vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clea lae 0 {cwire}
Nlebn lbe dive 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlebp lbe dive vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
cleb lbe 0 {cwire}

* case f: M = 13, slave 7, master 9
rmf0 vdd mf0 {1k*rscale}
rmf1 0 mf1 {1k*rscale}
rmf2 vdd mf2 {1k*rscale}
rmf3 vdd mf3 {1k*rscale}
xcf ck mf0 mf1 mf2 mf3 divf vdd 0 div_counter
Nlfan laf divf 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlfap laf divf vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clfa laf 0 {cwire}
Nlfbn lbf divf 0 0 nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nlfbp lbf divf vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
clfb lbf 0 {cwire}

* preset states, high nodes at 0.7 V whatever the corner (.ic takes no expressions)
.ic v(xca.xf0.q)=0 v(xca.xf0.qb)=0.7 v(xca.xf0.s1)=0.7 v(xca.xf0.m1)=0 v(xca.xf0.m2)=0.7
.ic v(xca.xf1.q)=0 v(xca.xf1.qb)=0.7 v(xca.xf1.s1)=0.7 v(xca.xf1.m1)=0 v(xca.xf1.m2)=0.7
.ic v(xca.xf2.q)=0 v(xca.xf2.qb)=0.7 v(xca.xf2.s1)=0.7 v(xca.xf2.m1)=0 v(xca.xf2.m2)=0.7
.ic v(xca.xf3.q)=0 v(xca.xf3.qb)=0.7 v(xca.xf3.s1)=0.7 v(xca.xf3.m1)=0 v(xca.xf3.m2)=0.7
.ic v(xcb.xf0.q)=0.7 v(xcb.xf0.qb)=0 v(xcb.xf0.s1)=0 v(xcb.xf0.m1)=0.7 v(xcb.xf0.m2)=0
.ic v(xcb.xf1.q)=0.7 v(xcb.xf1.qb)=0 v(xcb.xf1.s1)=0 v(xcb.xf1.m1)=0.7 v(xcb.xf1.m2)=0
.ic v(xcb.xf2.q)=0.7 v(xcb.xf2.qb)=0 v(xcb.xf2.s1)=0 v(xcb.xf2.m1)=0.7 v(xcb.xf2.m2)=0
.ic v(xcb.xf3.q)=0.7 v(xcb.xf3.qb)=0 v(xcb.xf3.s1)=0 v(xcb.xf3.m1)=0.7 v(xcb.xf3.m2)=0
.ic v(xcc.xf0.q)=0.7 v(xcc.xf0.qb)=0 v(xcc.xf0.s1)=0 v(xcc.xf0.m1)=0.7 v(xcc.xf0.m2)=0
.ic v(xcc.xf1.q)=0.7 v(xcc.xf1.qb)=0 v(xcc.xf1.s1)=0 v(xcc.xf1.m1)=0.7 v(xcc.xf1.m2)=0
.ic v(xcc.xf2.q)=0 v(xcc.xf2.qb)=0.7 v(xcc.xf2.s1)=0.7 v(xcc.xf2.m1)=0 v(xcc.xf2.m2)=0.7
.ic v(xcc.xf3.q)=0.7 v(xcc.xf3.qb)=0 v(xcc.xf3.s1)=0 v(xcc.xf3.m1)=0.7 v(xcc.xf3.m2)=0
.ic v(xcd.xf0.q)=0 v(xcd.xf0.qb)=0.7 v(xcd.xf0.s1)=0.7 v(xcd.xf0.m1)=0.7 v(xcd.xf0.m2)=0
.ic v(xcd.xf1.q)=0.7 v(xcd.xf1.qb)=0 v(xcd.xf1.s1)=0 v(xcd.xf1.m1)=0.7 v(xcd.xf1.m2)=0
.ic v(xcd.xf2.q)=0.7 v(xcd.xf2.qb)=0 v(xcd.xf2.s1)=0 v(xcd.xf2.m1)=0 v(xcd.xf2.m2)=0.7
.ic v(xcd.xf3.q)=0.7 v(xcd.xf3.qb)=0 v(xcd.xf3.s1)=0 v(xcd.xf3.m1)=0 v(xcd.xf3.m2)=0.7
.ic v(xce.xf0.q)=0 v(xce.xf0.qb)=0.7 v(xce.xf0.s1)=0.7 v(xce.xf0.m1)=0 v(xce.xf0.m2)=0.7
.ic v(xce.xf1.q)=0 v(xce.xf1.qb)=0.7 v(xce.xf1.s1)=0.7 v(xce.xf1.m1)=0 v(xce.xf1.m2)=0.7
.ic v(xce.xf2.q)=0 v(xce.xf2.qb)=0.7 v(xce.xf2.s1)=0.7 v(xce.xf2.m1)=0 v(xce.xf2.m2)=0.7
.ic v(xce.xf3.q)=0 v(xce.xf3.qb)=0.7 v(xce.xf3.s1)=0.7 v(xce.xf3.m1)=0 v(xce.xf3.m2)=0.7
.ic v(xcf.xf0.q)=0.7 v(xcf.xf0.qb)=0 v(xcf.xf0.s1)=0 v(xcf.xf0.m1)=0.7 v(xcf.xf0.m2)=0
.ic v(xcf.xf1.q)=0.7 v(xcf.xf1.qb)=0 v(xcf.xf1.s1)=0 v(xcf.xf1.m1)=0 v(xcf.xf1.m2)=0.7
.ic v(xcf.xf2.q)=0.7 v(xcf.xf2.qb)=0 v(xcf.xf2.s1)=0 v(xcf.xf2.m1)=0 v(xcf.xf2.m2)=0.7
.ic v(xcf.xf3.q)=0 v(xcf.xf3.qb)=0.7 v(xcf.xf3.s1)=0.7 v(xcf.xf3.m1)=0.7 v(xcf.xf3.m2)=0

.tran 1p 12n uic

.control
run

let window = time gt 0.2n
let half = v(vdd) / 2
let n = length(time)
let later = time[1,n-1]
let high = v(ck) gt half
let clk_rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let clk_edges = mean(clk_rises) * length(clk_rises)
let clk_period = (vecmax(later * clk_rises) - vecmin(later * clk_rises + 1 * (1 - clk_rises))) / (clk_edges - 1)
let high = v(diva) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_a = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_a = mean(before) * length(before)
print ratio_a first_edge_a
let high = v(divb) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_b = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_b = mean(before) * length(before)
print ratio_b first_edge_b
let high = v(divc) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_c = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_c = mean(before) * length(before)
print ratio_c first_edge_c
let high = v(divd) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_d = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_d = mean(before) * length(before)
print ratio_d first_edge_d
let high = v(dive) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_e = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_e = mean(before) * length(before)
print ratio_e first_edge_e
let high = v(divf) gt half
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window[1,n-1]
let edges = mean(rises) * length(rises)
let first = vecmin(later * rises + 1 * (1 - rises))
let last = vecmax(later * rises)
let ratio_f = (last - first) / (edges - 1 + 1e-6) / clk_period
let before = clk_rises * (later lt first - 10p)
let first_edge_f = mean(before) * length(before)
print ratio_f first_edge_f
echo "ninebandclock run complete"
.endc
