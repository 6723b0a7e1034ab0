vco_tune: ring frequency against vctrl for every band code
.options method=trap

* stand-in for the div2 and clock_buffer inputs
.subckt vco_tune_load in vdd vss
Nn_first mid in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_first mid in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nn_second end mid vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Np_second end mid vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
C_mid mid vss {cwire}
C_end end vss {cwire}
.ends vco_tune_load

vsupply vdd 0 {vdd}
* loads on their own supply, so vsupply carries only the ring and bias
vload_supply vdd_load 0 {vdd}
venable bias_en 0 {vdd}
vctrl vctrl 0 0.35

* band code, static through 1k
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0
vband6 band6 0 0
vband7 band7 0 0
rband0 band0 b0 1k
rband1 band1 b1 1k
rband2 band2 b2 1k
rband3 band3 b3 1k
rband4 band4 b4 1k
rband5 band5 b5 1k
rband6 band6 b6 1k
rband7 band7 b7 1k

Xbias vctrl bias_en vbp vbn vdd 0 vco_bias
Xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring
Xload1 n1 vdd_load 0 vco_tune_load
Xload2 n2 vdd_load 0 vco_tune_load
Xload3 n3 vdd_load 0 vco_tune_load

* Every run starts from zero with two ring nodes preset, because the balanced operating point
* of the ring is hard to find and would need a kick anyway.
.ic v(n1)=0 v(n2)={vdd}

.control
set noaskquit
tran 1p 2p uic
let supply = v(vdd)[0]
let half = supply/2
set vsupply_value = "$&supply"
set vhalf = "$&half"
foreach code 0 1 2 3 4 5 6 7 8
  foreach bit 0 1 2 3 4 5 6 7
    if $bit < $code
      alter vband$bit dc = $vsupply_value
    else
      alter vband$bit dc = 0
    end
  end
  let stop_time = 1.5e-9 + 0.15e-9*$code
  set stop_value = "$&stop_time"
  foreach control 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55
    alter vctrl dc = $control
    tran 2p $stop_value uic
    meas tran t_first when v(n1)=$vhalf rise=4
    meas tran t_last when v(n1)=$vhalf rise=8
    meas tran i_supply avg i(vsupply) from=t_first to=t_last
    let frequency = 4/(t_last - t_first)
    let power = -i_supply*$vsupply_value
    echo "tune $code $control $&frequency $&power"
    destroy all
  end
end
echo "ninebandclock run complete"
.endc
