vco_bias_tune_noise: current noise of the starve copies at 1 and 10 MHz, Vctrl at 0.3, 0.5 and 0.7 of vdd
* The copies' drains sit on vdd/2 through 100 ohm, so the noise voltage there is the copy's noise current
* times 100 ohm. Vctrl is a noiseless source.
vsupply vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
venable bias_en 0 {vdd}
vctrl vctrl 0 {0.5*vdd} ac 0

Xbias vctrl bias_en vbp vbn vdd 0 vco_bias
Np_copy dp vbp vdd vdd pmos_slvt l=80n nfin=144 asej=1.5552e-13 adej=1.5552e-13 psej=19296n pdej=19296n
Nn_copy dn vbn 0 0 nmos_slvt l=80n nfin=108 asej=1.1664e-13 adej=1.1664e-13 psej=14472n pdej=14472n
rp dp half 100
rn dn half 100

.control
op
let supply = v(vdd)
set vsupply_value = "$&supply"
* every noise run adds a spectrum plot and an integrated one, so the spectra are noise1, 3, 5 and so on
alter vctrl dc = {0.3*$vsupply_value}
noise v(dp) vctrl dec 1 1e6 1e7
noise v(dn) vctrl dec 1 1e6 1e7
setplot const
let np1 = noise1.onoise_spectrum[0]/100
let np10 = noise1.onoise_spectrum[1]/100
let nn1 = noise3.onoise_spectrum[0]/100
let nn10 = noise3.onoise_spectrum[1]/100
echo "inoise 0.3 $&np1 $&np10 $&nn1 $&nn10"
alter vctrl dc = {0.5*$vsupply_value}
noise v(dp) vctrl dec 1 1e6 1e7
noise v(dn) vctrl dec 1 1e6 1e7
setplot const
let np1 = noise5.onoise_spectrum[0]/100
let np10 = noise5.onoise_spectrum[1]/100
let nn1 = noise7.onoise_spectrum[0]/100
let nn10 = noise7.onoise_spectrum[1]/100
echo "inoise 0.5 $&np1 $&np10 $&nn1 $&nn10"
alter vctrl dc = {0.7*$vsupply_value}
noise v(dp) vctrl dec 1 1e6 1e7
noise v(dn) vctrl dec 1 1e6 1e7
setplot const
let np1 = noise9.onoise_spectrum[0]/100
let np10 = noise9.onoise_spectrum[1]/100
let nn1 = noise11.onoise_spectrum[0]/100
let nn10 = noise11.onoise_spectrum[1]/100
echo "inoise 0.7 $&np1 $&np10 $&nn1 $&nn10"
echo "ninebandclock run complete"
.endc
