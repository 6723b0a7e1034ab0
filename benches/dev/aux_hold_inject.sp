* hold release: charge injection onto the loop filter
Vsupply vdd 0 {vdd}
Vrelease release 0 pulse({vdd} 0 1n 20p 20p 100n 200n)
Rrelease release hold 1k

* one ladder, hold and filter per tap
Xladder_low low1 mid1 high1 ref1 vdd 0 ladder
Xhold_low vlow_filter low1 mid1 high1 hold 0 0 vdd 0 vctrl_hold
Xladder_mid low2 mid2 high2 ref2 vdd 0 ladder
Xhold_mid vmid_filter low2 mid2 high2 0 hold 0 vdd 0 vctrl_hold
Xladder_high low3 mid3 high3 ref3 vdd 0 ladder
Xhold_high vhigh_filter low3 mid3 high3 0 0 hold vdd 0 vctrl_hold

Rz1 vlow_filter z1 {10k*rscale}
C11 z1 0 {11p*cscale}
C21 vlow_filter 0 {0.55p*cscale}
Rz2 vmid_filter z2 {10k*rscale}
C12 z2 0 {11p*cscale}
C22 vmid_filter 0 {0.55p*cscale}
Rz3 vhigh_filter z3 {10k*rscale}
C13 z3 0 {11p*cscale}
C23 vhigh_filter 0 {0.55p*cscale}

.options method=trap
.tran 1p 60n 0 5p
.meas tran low_before find v(vlow_filter) at=0.9n
.meas tran low_peak find v(vlow_filter) at=1.2n
.meas tran low_final find v(vlow_filter) at=60n
.meas tran mid_before find v(vmid_filter) at=0.9n
.meas tran mid_peak find v(vmid_filter) at=1.2n
.meas tran mid_final find v(vmid_filter) at=60n
.meas tran high_before find v(vhigh_filter) at=0.9n
.meas tran high_peak find v(vhigh_filter) at=1.2n
.meas tran high_final find v(vhigh_filter) at=60n
.meas tran low_jump_mv param='(low_peak-low_before)*1000'
.meas tran low_settled_mv param='(low_final-low_before)*1000'
.meas tran mid_jump_mv param='(mid_peak-mid_before)*1000'
.meas tran mid_settled_mv param='(mid_final-mid_before)*1000'
.meas tran high_jump_mv param='(high_peak-high_before)*1000'
.meas tran high_settled_mv param='(high_final-high_before)*1000'
.meas tran low_max max v(vlow_filter) from=1n to=2n
.meas tran low_min min v(vlow_filter) from=1n to=2n
.meas tran low_peak_mv param='max(low_max-low_before, low_before-low_min)*1000'
.meas tran mid_max max v(vmid_filter) from=1n to=2n
.meas tran mid_min min v(vmid_filter) from=1n to=2n
.meas tran mid_peak_mv param='max(mid_max-mid_before, mid_before-mid_min)*1000'
.meas tran high_max max v(vhigh_filter) from=1n to=2n
.meas tran high_min min v(vhigh_filter) from=1n to=2n
.meas tran high_peak_mv param='max(high_max-high_before, high_before-high_min)*1000'
.control
run
echo "ninebandclock run complete"
.endc
.end
