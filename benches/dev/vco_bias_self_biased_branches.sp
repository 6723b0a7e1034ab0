vco_bias_self_biased_branches: branch currents of the self-biased reference against supply, with ammeters
.options method=trap rshunt=1e12
* the pmos mirror at 100 nm and 8 fins as in the reference tried; 300 nm and 24 fins gave the same ratios
.param lpm=100n fpm=8 lw=100n fw1=64 fw2=512 lr=300n fr=5 fd=4
.param dsupply=0
vsupply vdd 0 {vdd+dsupply}
Np_a na na vdd vdd pmos_slvt l={lpm} nfin={fpm}
Np_b g1m na vdd vdd pmos_slvt l={lpm} nfin={fpm}
Np_c grm na vdd vdd pmos_slvt l={lpm} nfin={fpm}
va na nam 0
vb g1m g1 0
vc grm gr 0
Nn_2 nam g1 s 0 nmos_slvt l={lw} nfin={fw2}
Nn_1 g1 g1 0 0 nmos_lvt l={lw} nfin={fw1}
Nn_r s gr 0 0 nmos_lvt l={lr} nfin={fr}
Nn_d gr gr 0 0 nmos_lvt l={lr} nfin={fd}
Np_su x 0 vdd vdd pmos_rvt l=200n nfin=1
Nn_sense x gr 0 0 nmos_slvt l=20n nfin=8
Nn_kick na x 0 0 nmos_rvt l=20n nfin=2
.control
foreach t 0
  foreach d -0.01 0 0.01
    alterparam dsupply=$d
    reset
    option temp=$t
    op
    echo "ref $t $d $&i(va) $&i(vb) $&i(vc) $&v(gr) $&v(s) $&v(g1) $&v(na)"
  end
end
echo "ninebandclock run complete"
.endc
