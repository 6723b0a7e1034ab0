* charge pump DC current against vctrl, codes 1, 8 and 15

.param vwin_lo={0.3*vdd} vwin_hi={0.7*vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vladder tap 0 {0.2*vdd}
vsweep s 0 0.35

* code 1, up
rrefup1 tap vrefup1 3k
vhup1 vcup1 s 0
Xup1 hi lo lo hi hi lo lo lo hi vrefup1 vcup1 vdd vss charge_pump
* code 1, dn
rrefdn1 tap vrefdn1 3k
vhdn1 vcdn1 s 0
Xdn1 lo hi hi lo hi lo lo lo hi vrefdn1 vcdn1 vdd vss charge_pump
* code 1, both
rrefboth1 tap vrefboth1 3k
vhboth1 vcboth1 s 0
Xboth1 hi lo hi lo hi lo lo lo hi vrefboth1 vcboth1 vdd vss charge_pump
* code 1, off
rrefoff1 tap vrefoff1 3k
vhoff1 vcoff1 s 0
Xoff1 lo hi lo hi hi lo lo lo hi vrefoff1 vcoff1 vdd vss charge_pump
* code 1, park
rrefpark1 tap vrefpark1 3k
vhpark1 vcpark1 s 0
Xpark1 hi lo hi lo hi lo lo lo lo vrefpark1 vcpark1 vdd vss charge_pump
* code 8, up
rrefup8 tap vrefup8 3k
vhup8 vcup8 s 0
Xup8 hi lo lo hi lo lo lo hi hi vrefup8 vcup8 vdd vss charge_pump
* code 8, dn
rrefdn8 tap vrefdn8 3k
vhdn8 vcdn8 s 0
Xdn8 lo hi hi lo lo lo lo hi hi vrefdn8 vcdn8 vdd vss charge_pump
* code 8, both
rrefboth8 tap vrefboth8 3k
vhboth8 vcboth8 s 0
Xboth8 hi lo hi lo lo lo lo hi hi vrefboth8 vcboth8 vdd vss charge_pump
* code 8, off
rrefoff8 tap vrefoff8 3k
vhoff8 vcoff8 s 0
Xoff8 lo hi lo hi lo lo lo hi hi vrefoff8 vcoff8 vdd vss charge_pump
* code 8, park
rrefpark8 tap vrefpark8 3k
vhpark8 vcpark8 s 0
Xpark8 hi lo hi lo lo lo lo hi lo vrefpark8 vcpark8 vdd vss charge_pump
* code 15, up
rrefup15 tap vrefup15 3k
vhup15 vcup15 s 0
Xup15 hi lo lo hi hi hi hi hi hi vrefup15 vcup15 vdd vss charge_pump
* code 15, dn
rrefdn15 tap vrefdn15 3k
vhdn15 vcdn15 s 0
Xdn15 lo hi hi lo hi hi hi hi hi vrefdn15 vcdn15 vdd vss charge_pump
* code 15, both
rrefboth15 tap vrefboth15 3k
vhboth15 vcboth15 s 0
Xboth15 hi lo hi lo hi hi hi hi hi vrefboth15 vcboth15 vdd vss charge_pump
* code 15, off
rrefoff15 tap vrefoff15 3k
vhoff15 vcoff15 s 0
Xoff15 lo hi lo hi hi hi hi hi hi vrefoff15 vcoff15 vdd vss charge_pump
* code 15, park
rrefpark15 tap vrefpark15 3k
vhpark15 vcpark15 s 0
Xpark15 hi lo hi lo hi hi hi hi lo vrefpark15 vcpark15 vdd vss charge_pump

.meas dc iup1_lo find i(vhup1) when v(s)={vwin_lo}
.meas dc idn1_lo find i(vhdn1) when v(s)={vwin_lo}
.meas dc inet1_lo find i(vhboth1) when v(s)={vwin_lo}
.meas dc iup1_mid find i(vhup1) when v(s)={0.5*vdd}
.meas dc idn1_mid find i(vhdn1) when v(s)={0.5*vdd}
.meas dc inet1_mid find i(vhboth1) when v(s)={0.5*vdd}
.meas dc iup1_hi find i(vhup1) when v(s)={vwin_hi}
.meas dc idn1_hi find i(vhdn1) when v(s)={vwin_hi}
.meas dc inet1_hi find i(vhboth1) when v(s)={vwin_hi}
.meas dc iupmax1 max i(vhup1) from={vwin_lo} to={vwin_hi}
.meas dc iupmin1 min i(vhup1) from={vwin_lo} to={vwin_hi}
.meas dc idnmax1 max i(vhdn1) from={vwin_lo} to={vwin_hi}
.meas dc idnmin1 min i(vhdn1) from={vwin_lo} to={vwin_hi}
.meas dc ioffmax1 max i(vhoff1) from={vwin_lo} to={vwin_hi}
.meas dc ioffmin1 min i(vhoff1) from={vwin_lo} to={vwin_hi}
.meas dc iparkmax1 max i(vhpark1) from={vwin_lo} to={vwin_hi}
.meas dc iparkmin1 min i(vhpark1) from={vwin_lo} to={vwin_hi}
.meas dc iup8_lo find i(vhup8) when v(s)={vwin_lo}
.meas dc idn8_lo find i(vhdn8) when v(s)={vwin_lo}
.meas dc inet8_lo find i(vhboth8) when v(s)={vwin_lo}
.meas dc iup8_mid find i(vhup8) when v(s)={0.5*vdd}
.meas dc idn8_mid find i(vhdn8) when v(s)={0.5*vdd}
.meas dc inet8_mid find i(vhboth8) when v(s)={0.5*vdd}
.meas dc iup8_hi find i(vhup8) when v(s)={vwin_hi}
.meas dc idn8_hi find i(vhdn8) when v(s)={vwin_hi}
.meas dc inet8_hi find i(vhboth8) when v(s)={vwin_hi}
.meas dc iupmax8 max i(vhup8) from={vwin_lo} to={vwin_hi}
.meas dc iupmin8 min i(vhup8) from={vwin_lo} to={vwin_hi}
.meas dc idnmax8 max i(vhdn8) from={vwin_lo} to={vwin_hi}
.meas dc idnmin8 min i(vhdn8) from={vwin_lo} to={vwin_hi}
.meas dc ioffmax8 max i(vhoff8) from={vwin_lo} to={vwin_hi}
.meas dc ioffmin8 min i(vhoff8) from={vwin_lo} to={vwin_hi}
.meas dc iparkmax8 max i(vhpark8) from={vwin_lo} to={vwin_hi}
.meas dc iparkmin8 min i(vhpark8) from={vwin_lo} to={vwin_hi}
.meas dc iup15_lo find i(vhup15) when v(s)={vwin_lo}
.meas dc idn15_lo find i(vhdn15) when v(s)={vwin_lo}
.meas dc inet15_lo find i(vhboth15) when v(s)={vwin_lo}
.meas dc iup15_mid find i(vhup15) when v(s)={0.5*vdd}
.meas dc idn15_mid find i(vhdn15) when v(s)={0.5*vdd}
.meas dc inet15_mid find i(vhboth15) when v(s)={0.5*vdd}
.meas dc iup15_hi find i(vhup15) when v(s)={vwin_hi}
.meas dc idn15_hi find i(vhdn15) when v(s)={vwin_hi}
.meas dc inet15_hi find i(vhboth15) when v(s)={vwin_hi}
.meas dc iupmax15 max i(vhup15) from={vwin_lo} to={vwin_hi}
.meas dc iupmin15 min i(vhup15) from={vwin_lo} to={vwin_hi}
.meas dc idnmax15 max i(vhdn15) from={vwin_lo} to={vwin_hi}
.meas dc idnmin15 min i(vhdn15) from={vwin_lo} to={vwin_hi}
.meas dc ioffmax15 max i(vhoff15) from={vwin_lo} to={vwin_hi}
.meas dc ioffmin15 min i(vhoff15) from={vwin_lo} to={vwin_hi}
.meas dc iparkmax15 max i(vhpark15) from={vwin_lo} to={vwin_hi}
.meas dc iparkmin15 min i(vhpark15) from={vwin_lo} to={vwin_hi}
.meas dc isupply find i(vdd) when v(s)={0.5*vdd}

.control
dc vsweep 0.15 0.55 0.005
wrdata cp_dc.txt i(vhup1) i(vhdn1) i(vhboth1) i(vhoff1) i(vhpark1) i(vhup8) i(vhdn8) i(vhboth8) i(vhoff8) i(vhpark8) i(vhup15) i(vhdn15) i(vhboth15) i(vhoff15) i(vhpark15)
echo "ninebandclock run complete"
.endc
.end
