* hold switch on-resistance and off leakage
Vsupply vdd 0 {vdd}

* one ladder and hold per case, so one sweep serves all
Xladder_leak low0 mid0 high0 ref0 vdd 0 ladder
Xhold_leak vleak low0 mid0 high0 0 0 0 vdd 0 vctrl_hold
Vleak vleak 0 0.35

Xladder_lu low1 mid1 high1 ref1 vdd 0 ladder
Xhold_lu vlu low1 mid1 high1 vdd 0 0 vdd 0 vctrl_hold
Vlu vlu 0 {0.3*vdd+5m}
Xladder_ld low2 mid2 high2 ref2 vdd 0 ladder
Xhold_ld vld low2 mid2 high2 vdd 0 0 vdd 0 vctrl_hold
Vld vld 0 {0.3*vdd-5m}

Xladder_mu low3 mid3 high3 ref3 vdd 0 ladder
Xhold_mu vmu low3 mid3 high3 0 vdd 0 vdd 0 vctrl_hold
Vmu vmu 0 {0.5*vdd+5m}
Xladder_md low4 mid4 high4 ref4 vdd 0 ladder
Xhold_md vmd low4 mid4 high4 0 vdd 0 vdd 0 vctrl_hold
Vmd vmd 0 {0.5*vdd-5m}

Xladder_hu low5 mid5 high5 ref5 vdd 0 ladder
Xhold_hu vhu low5 mid5 high5 0 0 vdd vdd 0 vctrl_hold
Vhu vhu 0 {0.7*vdd+5m}
Xladder_hd low6 mid6 high6 ref6 vdd 0 ladder
Xhold_hd vhd low6 mid6 high6 0 0 vdd vdd 0 vctrl_hold
Vhd vhd 0 {0.7*vdd-5m}

.control
dc Vleak 0.15 0.55 0.01
let leak_max_na = vecmax(abs(i(Vleak)))*1e9
let ron_low_kohm = max((v(vlu)-v(low1))/(-i(Vlu)), (v(vld)-v(low2))/(-i(Vld)))[0]/1000
let ron_mid_kohm = max((v(vmu)-v(mid3))/(-i(Vmu)), (v(vmd)-v(mid4))/(-i(Vmd)))[0]/1000
let ron_high_kohm = max((v(vhu)-v(high5))/(-i(Vhu)), (v(vhd)-v(high6))/(-i(Vhd)))[0]/1000
let tap_low_v = v(low1)[0]
let tap_mid_v = v(mid3)[0]
let tap_high_v = v(high5)[0]
print leak_max_na ron_low_kohm ron_mid_kohm ron_high_kohm tap_low_v tap_mid_v tap_high_v
echo "ninebandclock run complete"
.endc
.end
