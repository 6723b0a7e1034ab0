vco_bias_devices: drain current against gate voltage of the candidate current-source devices
.options method=trap

vsupply vdd 0 {vdd}
vgate gate 0 0.35
vpgate pgate 0 0.35
vd1 d1 0 0.35
vd2 d2 0 0.35
vd3 d3 0 0.35
vd4 d4 0 0.35
vd5 d5 0 0.35
vd6 d6 0 0.35
vd7 d7 0 0.35

* one fin each; pmos gates at vdd minus the nmos gate voltage
Nn_slvt40 d1 gate 0 0 nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_slvt100 d2 gate 0 0 nmos_slvt l=100n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_lvt40 d3 gate 0 0 nmos_lvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nn_rvt40 d4 gate 0 0 nmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_slvt40 d5 pgate vdd vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_slvt100 d6 pgate vdd vdd pmos_slvt l=100n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Np_lvt40 d7 pgate vdd vdd pmos_lvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n

.control
foreach vg 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alter vgate dc=$vg
  let vpg = 0.7 - $vg
  alter vpgate dc=vpg
  op
  echo "idn $vg $&i(vd1) $&i(vd2) $&i(vd3) $&i(vd4) $&i(vd5) $&i(vd6) $&i(vd7)"
end
echo "ninebandclock run complete"
.endc
