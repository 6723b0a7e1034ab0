* duty detector input switch: on-resistance at mid-rail and off leakage from lp
Vsupply vdd 0 {vdd}
Vlow low 0 0
Vmid mid 0 {0.5*vdd}

* on switch, 1 mV across it
Vin_on in_on 0 {0.5*vdd+1m}
Non_n mid low_b in_on 0 nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Non_p mid low in_on vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Vhigh low_b 0 {vdd}

* off switch, 10 mV across it, and the full half-rail
Vin_off in_off 0 {0.5*vdd+10m}
Noff_n mid_off low in_off 0 nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Noff_p mid_off low_b in_off vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Vmid_off mid_off 0 {0.5*vdd}

.control
op
let r_on_kohm = 1m / (-i(vin_on)) / 1k
let i_off_pa = -i(vin_off) / 1p
print r_on_kohm
print i_off_pa
echo "ninebandclock run complete"
.endc
.end
