* Vctrl hold switches onto the ladder taps
.subckt vctrl_hold vctrl vlow vmid vhigh hold_low hold_mid hold_high vdd vss
Xlow vctrl vlow hold_low vdd vss vctrl_hold_switch
Xmid vctrl vmid hold_mid vdd vss vctrl_hold_switch
Xhigh vctrl vhigh hold_high vdd vss vctrl_hold_switch
.ends vctrl_hold

* transmission gate with its own complement
.subckt vctrl_hold_switch a b hold vdd vss

* complement of hold, static so minimum size
Ninvn holdb hold vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ninvp holdb hold vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n

* pass pair: 6 fins keep the mid tap under 6 kohm at ss and 0 C, rvt keeps leakage near 0.25 nA at ss 105 C
Npass_n a hold b vss nmos_rvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n
Npass_p a holdb b vdd pmos_rvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=804n pdej=804n

Cwholdb holdb vss {cwire}
.ends vctrl_hold_switch
