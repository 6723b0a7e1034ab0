mirror_flavours: current gain of a mirror whose output device is a different threshold flavour from its diode
* Each diode carries the swept current; each output drain sits at vdd/2.
vsupply vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
iin1 0 g1 100u
iin2 0 g2 100u
iin3 0 g3 100u
iin4 0 g4 100u
iin5 g5 0 100u
iin6 g6 0 100u

Nd1 g1 g1 0 0 nmos_slvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No1 o1 g1 0 0 nmos_lvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
Nd2 g2 g2 0 0 nmos_lvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No2 o2 g2 0 0 nmos_rvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
Nd3 g3 g3 0 0 nmos_slvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No3 o3 g3 0 0 nmos_slvt l=20n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
Nd4 g4 g4 0 0 nmos_lvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No4 o4 g4 0 0 nmos_lvt l=20n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
Nd5 g5 g5 vdd vdd pmos_slvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No5 o5 g5 vdd vdd pmos_lvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
Nd6 g6 g6 vdd vdd pmos_lvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
No6 o6 g6 vdd vdd pmos_rvt l=60n nfin=200 asej=2.16e-13 adej=2.16e-13 psej=26800n pdej=26800n
vo1 o1 half 0
vo2 o2 half 0
vo3 o3 half 0
vo4 o4 half 0
vo5 half o5 0
vo6 half o6 0

.control
foreach amps 10u 30u 100u 300u
  alter iin1 dc = $amps
  alter iin2 dc = $amps
  alter iin3 dc = $amps
  alter iin4 dc = $amps
  alter iin5 dc = $amps
  alter iin6 dc = $amps
  op
  echo "gain $amps $&i(vo1) $&i(vo2) $&i(vo3) $&i(vo4) $&i(vo5) $&i(vo6) $&v(g1) $&v(g2)"
end
echo "ninebandclock run complete"
.endc
