* Window and pump reference ladder
.subckt ladder vlow vmid vhigh vref vdd vss

* ten equal sections, 35 uA at 0.7 V
R10 vdd tap9 {2k*rscale}
R9 tap9 tap8 {2k*rscale}
R8 tap8 vhigh {2k*rscale}
R7 vhigh tap6 {2k*rscale}
R6 tap6 vmid {2k*rscale}
R5 vmid tap4 {2k*rscale}
R4 tap4 vlow {2k*rscale}
R3 vlow vref {2k*rscale}
R2 vref tap1 {2k*rscale}
R1 tap1 vss {2k*rscale}

* wire load
Cw9 tap9 vss {cwire}
Cw8 tap8 vss {cwire}
Cw7 vhigh vss {cwire}
Cw6 tap6 vss {cwire}
Cw5 vmid vss {cwire}
Cw4 tap4 vss {cwire}
Cw3 vlow vss {cwire}
Cw2 vref vss {cwire}
Cw1 tap1 vss {cwire}
.ends ladder
