* 1 kohm and 1 pF driven by a step at 1 ns
v1 in 0 pulse(0 {vdd} 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.tran 10p 6n
.control
run
write {raw} v(in) v(out)
echo "ninebandclock run complete"
.endc
