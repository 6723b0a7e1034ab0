* two-device block for the mismatch split
.subckt pair_block a b vdd vss
Nwide a b vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nsingle b a vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Cwa a vss {cwire}
.ends pair_block
