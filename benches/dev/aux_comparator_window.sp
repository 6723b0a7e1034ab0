* window comparators on the real ladder and filter: decisions 2 mV from each tap, and kickback
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse({vdd} 0 2n 20p 20p 1.98n 4n)
Rclock clock_source clk 1k

* vctrl parked 0.7*vdd+2m through 10 Mohm, so the filter starts settled and input leakage moves it by microvolts only
Vpark_high_over park_high_over 0 {0.7*vdd+2m}
Rpark_high_over park_high_over vctrl_high_over 10meg
Rz_high_over vctrl_high_over z_high_over {10k*rscale}
C1_high_over z_high_over 0 {11p*cscale}
C2_high_over vctrl_high_over 0 {0.55p*cscale}
Xladder_high_over vlow_high_over vmid_high_over vhigh_high_over vref_high_over vdd 0 ladder
Xabove_high_over clk vdd vctrl_high_over vhigh_high_over above_high_over vdd 0 comparator
Xbelow_high_over clk vdd vlow_high_over vctrl_high_over below_high_over vdd 0 comparator

* vctrl parked 0.7*vdd-2m through 10 Mohm, so the filter starts settled and input leakage moves it by microvolts only
Vpark_high_under park_high_under 0 {0.7*vdd-2m}
Rpark_high_under park_high_under vctrl_high_under 10meg
Rz_high_under vctrl_high_under z_high_under {10k*rscale}
C1_high_under z_high_under 0 {11p*cscale}
C2_high_under vctrl_high_under 0 {0.55p*cscale}
Xladder_high_under vlow_high_under vmid_high_under vhigh_high_under vref_high_under vdd 0 ladder
Xabove_high_under clk vdd vctrl_high_under vhigh_high_under above_high_under vdd 0 comparator
Xbelow_high_under clk vdd vlow_high_under vctrl_high_under below_high_under vdd 0 comparator

* vctrl parked 0.3*vdd+2m through 10 Mohm, so the filter starts settled and input leakage moves it by microvolts only
Vpark_low_over park_low_over 0 {0.3*vdd+2m}
Rpark_low_over park_low_over vctrl_low_over 10meg
Rz_low_over vctrl_low_over z_low_over {10k*rscale}
C1_low_over z_low_over 0 {11p*cscale}
C2_low_over vctrl_low_over 0 {0.55p*cscale}
Xladder_low_over vlow_low_over vmid_low_over vhigh_low_over vref_low_over vdd 0 ladder
Xabove_low_over clk vdd vctrl_low_over vhigh_low_over above_low_over vdd 0 comparator
Xbelow_low_over clk vdd vlow_low_over vctrl_low_over below_low_over vdd 0 comparator

* vctrl parked 0.3*vdd-2m through 10 Mohm, so the filter starts settled and input leakage moves it by microvolts only
Vpark_low_under park_low_under 0 {0.3*vdd-2m}
Rpark_low_under park_low_under vctrl_low_under 10meg
Rz_low_under vctrl_low_under z_low_under {10k*rscale}
C1_low_under z_low_under 0 {11p*cscale}
C2_low_under vctrl_low_under 0 {0.55p*cscale}
Xladder_low_under vlow_low_under vmid_low_under vhigh_low_under vref_low_under vdd 0 ladder
Xabove_low_under clk vdd vctrl_low_under vhigh_low_under above_low_under vdd 0 comparator
Xbelow_low_under clk vdd vlow_low_under vctrl_low_under below_low_under vdd 0 comparator

.options method=trap
.tran 1p 10n 0 4p

* both samples must read as expected
.meas tran above_high_over_0 find v(above_high_over) at=5.9n
.meas tran above_high_over_1 find v(above_high_over) at=9.9n
.meas tran below_high_over_0 find v(below_high_over) at=5.9n
.meas tran below_high_over_1 find v(below_high_over) at=9.9n
.meas tran above_high_under_0 find v(above_high_under) at=5.9n
.meas tran above_high_under_1 find v(above_high_under) at=9.9n
.meas tran below_high_under_0 find v(below_high_under) at=5.9n
.meas tran below_high_under_1 find v(below_high_under) at=9.9n
.meas tran above_low_over_0 find v(above_low_over) at=5.9n
.meas tran above_low_over_1 find v(above_low_over) at=9.9n
.meas tran below_low_over_0 find v(below_low_over) at=5.9n
.meas tran below_low_over_1 find v(below_low_over) at=9.9n
.meas tran above_low_under_0 find v(above_low_under) at=5.9n
.meas tran above_low_under_1 find v(above_low_under) at=9.9n
.meas tran below_low_under_0 find v(below_low_under) at=5.9n
.meas tran below_low_under_1 find v(below_low_under) at=9.9n
.meas tran window_right param='(above_high_over_0 > vdd/2) + (above_high_over_1 > vdd/2) + (below_high_over_0 < vdd/2) + (below_high_over_1 < vdd/2) + (above_high_under_0 < vdd/2) + (above_high_under_1 < vdd/2) + (below_high_under_0 < vdd/2) + (below_high_under_1 < vdd/2)'
.meas tran window_right2 param='(above_low_over_0 < vdd/2) + (above_low_over_1 < vdd/2) + (below_low_over_0 < vdd/2) + (below_low_over_1 < vdd/2) + (above_low_under_0 < vdd/2) + (above_low_under_1 < vdd/2) + (below_low_under_0 > vdd/2) + (below_low_under_1 > vdd/2)'
.meas tran window_decisions_right param='window_right + window_right2'
.meas tran window_decisions param=16

.meas tran high_over_vctrl_minus_tap_mv find par('(v(vctrl_high_over)-v(vhigh_high_over))*1000') at=1.9n
.meas tran high_under_vctrl_minus_tap_mv find par('(v(vctrl_high_under)-v(vhigh_high_under))*1000') at=1.9n
.meas tran low_over_vctrl_minus_tap_mv find par('(v(vctrl_low_over)-v(vlow_low_over))*1000') at=1.9n
.meas tran low_under_vctrl_minus_tap_mv find par('(v(vctrl_low_under)-v(vlow_low_under))*1000') at=1.9n

* kickback, peak to peak after the first edge
.meas tran vctrl_high_over_max max v(vctrl_high_over) from=1.5n to=10n
.meas tran vctrl_high_over_min min v(vctrl_high_over) from=1.5n to=10n
.meas tran kick_vctrl_high_over_mv param='(vctrl_high_over_max-vctrl_high_over_min)*1000'
.meas tran vhigh_high_over_max max v(vhigh_high_over) from=1.5n to=10n
.meas tran vhigh_high_over_min min v(vhigh_high_over) from=1.5n to=10n
.meas tran kick_vhigh_high_over_mv param='(vhigh_high_over_max-vhigh_high_over_min)*1000'
.meas tran vlow_high_over_max max v(vlow_high_over) from=1.5n to=10n
.meas tran vlow_high_over_min min v(vlow_high_over) from=1.5n to=10n
.meas tran kick_vlow_high_over_mv param='(vlow_high_over_max-vlow_high_over_min)*1000'
.meas tran vctrl_high_under_max max v(vctrl_high_under) from=1.5n to=10n
.meas tran vctrl_high_under_min min v(vctrl_high_under) from=1.5n to=10n
.meas tran kick_vctrl_high_under_mv param='(vctrl_high_under_max-vctrl_high_under_min)*1000'
.meas tran vhigh_high_under_max max v(vhigh_high_under) from=1.5n to=10n
.meas tran vhigh_high_under_min min v(vhigh_high_under) from=1.5n to=10n
.meas tran kick_vhigh_high_under_mv param='(vhigh_high_under_max-vhigh_high_under_min)*1000'
.meas tran vlow_high_under_max max v(vlow_high_under) from=1.5n to=10n
.meas tran vlow_high_under_min min v(vlow_high_under) from=1.5n to=10n
.meas tran kick_vlow_high_under_mv param='(vlow_high_under_max-vlow_high_under_min)*1000'
.meas tran vctrl_low_over_max max v(vctrl_low_over) from=1.5n to=10n
.meas tran vctrl_low_over_min min v(vctrl_low_over) from=1.5n to=10n
.meas tran kick_vctrl_low_over_mv param='(vctrl_low_over_max-vctrl_low_over_min)*1000'
.meas tran vhigh_low_over_max max v(vhigh_low_over) from=1.5n to=10n
.meas tran vhigh_low_over_min min v(vhigh_low_over) from=1.5n to=10n
.meas tran kick_vhigh_low_over_mv param='(vhigh_low_over_max-vhigh_low_over_min)*1000'
.meas tran vlow_low_over_max max v(vlow_low_over) from=1.5n to=10n
.meas tran vlow_low_over_min min v(vlow_low_over) from=1.5n to=10n
.meas tran kick_vlow_low_over_mv param='(vlow_low_over_max-vlow_low_over_min)*1000'
.meas tran vctrl_low_under_max max v(vctrl_low_under) from=1.5n to=10n
.meas tran vctrl_low_under_min min v(vctrl_low_under) from=1.5n to=10n
.meas tran kick_vctrl_low_under_mv param='(vctrl_low_under_max-vctrl_low_under_min)*1000'
.meas tran vhigh_low_under_max max v(vhigh_low_under) from=1.5n to=10n
.meas tran vhigh_low_under_min min v(vhigh_low_under) from=1.5n to=10n
.meas tran kick_vhigh_low_under_mv param='(vhigh_low_under_max-vhigh_low_under_min)*1000'
.meas tran vlow_low_under_max max v(vlow_low_under) from=1.5n to=10n
.meas tran vlow_low_under_min min v(vlow_low_under) from=1.5n to=10n
.meas tran kick_vlow_low_under_mv param='(vlow_low_under_max-vlow_low_under_min)*1000'

.control
run
echo "ninebandclock run complete"
.endc
.end
