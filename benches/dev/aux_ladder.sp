* ladder taps and current
Vsupply vdd 0 {vdd}
Xladder vlow vmid vhigh vref vdd 0 ladder

.control
op
let ladder_ua = -i(Vsupply)*1e6
let vref_v = v(vref)
let vlow_v = v(vlow)
let vmid_v = v(vmid)
let vhigh_v = v(vhigh)
let vref_ratio = v(vref)/v(vdd)
let vlow_ratio = v(vlow)/v(vdd)
let vmid_ratio = v(vmid)/v(vdd)
let vhigh_ratio = v(vhigh)/v(vdd)
print ladder_ua vref_v vlow_v vmid_v vhigh_v
print vref_ratio vlow_ratio vmid_ratio vhigh_ratio
echo "ninebandclock run complete"
.endc
.end
