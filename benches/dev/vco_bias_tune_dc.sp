vco_bias_tune_dc: starve copy currents against Vctrl
* The copies' drains sit on vdd/2. Vctrl steps as a share of vdd from 0.22 to 0.78. The last column is
* the supply current of the bias and both copies.
vsupply vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
venable bias_en 0 {vdd}
vctrl vctrl 0 {0.5*vdd}

Xbias vctrl bias_en vbp vbn vdd 0 vco_bias
Np_copy dp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n
Nn_copy dn vbn 0 0 nmos_slvt l=80n nfin=108 asej=1.1664e-13 adej=1.1664e-13 psej=14472n pdej=14472n
vdp dp half 0
vdn half dn 0

.control
op
let supply = v(vdd)
set vsupply_value = "$&supply"
foreach share 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78
  let level = $share*$vsupply_value
  alter vctrl dc = level
  op
  let ip = -i(vdp)
  let in = -i(vdn)
  let isupply = -i(vsupply)
  echo "idc $share $&ip $&in $&v(vbp) $&v(vbn) $&isupply"
end
echo "ninebandclock run complete"
.endc
