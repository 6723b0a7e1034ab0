* loop_filter: series R and C1 with shunt C2 = C1/20
.subckt loop_filter vctrl vss
R1 vctrl zero {10k*rscale}
C1 zero vss {11p*cscale}
C2 vctrl vss {0.55p*cscale}
Czero zero vss {cwire}
.ends loop_filter
