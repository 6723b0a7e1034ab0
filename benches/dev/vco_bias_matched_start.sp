vco_bias_matched_start: the matched reference from off, every node at 0 V, bias_en rising at 10 ns
* The starve copy's current is compared with its operating point: settle_ns is the time from bias_en rising
* until it stays within 1 %. Run at each corner with temp=0 and temp=105.
.options rshunt=1e12

vsupply vdd 0 {vdd}
vctrl vctrl 0 {0.5*vdd}
ven bias_en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
vdp dp 0 {0.5*vdd}
Xbias vctrl bias_en vbp vbn vdd 0 vco_bias
Np_load dp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n

.control
set num_threads=1
op
let operating = i(vdp)
echo "operating = $&operating"
set low = "$&operating"
tran 10p 400n 0 100p uic
let deviation = abs(i(vdp)/$low - 1)
let outside = (deviation gt 0.01)*time
meas tran at_100n find i(vdp) at=110n
meas tran at_400n find i(vdp) at=399n
let settle_ns = 1e9*(vecmax(outside) - 10n)
let share_100n = at_100n/$low
let share_400n = at_400n/$low
echo "settle_ns = $&settle_ns"
echo "share_at_100ns = $&share_100n"
echo "share_at_400ns = $&share_400n"
echo "ninebandclock run complete"
.endc
