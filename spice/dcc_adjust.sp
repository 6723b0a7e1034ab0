* dcc_adjust: duty adjuster, two inverters with code-weighted pull-up and pull-down
.subckt dcc_adjust in out c0 c1 c2 c3 c4 c5 vdd vss

* input and taper
Ninputn input in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ the gate load clock_buffer's first stage put on n2, so the ring's nodes stay equal
Ninputp input in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ the gate load clock_buffer's first stage put on n2, so the ring's nodes stay equal
Ntapern taper input vss vss nmos_rvt l=20n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=1608n pdej=1608n  $ fanout of about 6 up to the first adjusting stage
Ntaperp taper input vdd vdd pmos_rvt l=20n nfin=12 asej=1.296e-14 adej=1.296e-14 psej=1608n pdej=1608n  $ fanout of about 6 up to the first adjusting stage

* code complements for the second stage
Ncoden0 codeb0 c0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep0 codeb0 c0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncoden1 codeb1 c1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep1 codeb1 c1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncoden2 codeb2 c2 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep2 codeb2 c2 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncoden3 codeb3 c3 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep3 codeb3 c3 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncoden4 codeb4 c4 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep4 codeb4 c4 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncoden5 codeb5 c5 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static
Ncodep5 codeb5 c5 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ static

* first stage: the code strengthens the pull-down and weakens the pull-up, so the falling edge of early comes sooner and its rising edge later
Nafixn afixn taper vss vss nmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ fixed half of the strength: sets the step and flattens the curve
Nafixsn early vdd afixn vss nmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ always on, stacked like the switched fingers so the two halves track
Nafixp afixp taper vdd vdd pmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ fixed half of the strength: sets the step and flattens the curve
Nafixsp early vss afixp vdd pmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ always on, stacked like the switched fingers so the two halves track
Nan0 an0 taper vss vss nmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ binary weight
Nasn0 early c0 an0 vss nmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nan1 an1 taper vss vss nmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ binary weight
Nasn1 early c1 an1 vss nmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nan2 an2 taper vss vss nmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ binary weight
Nasn2 early c2 an2 vss nmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nan3 an3 taper vss vss nmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ binary weight
Nasn3 early c3 an3 vss nmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nan4 an4 taper vss vss nmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ binary weight
Nasn4 early c4 an4 vss nmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nan5 an5 taper vss vss nmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ binary weight
Nasn5 early c5 an5 vss nmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch
Nap0 ap0 taper vdd vdd pmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ binary weight
Nasp0 early c0 ap0 vdd pmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nap1 ap1 taper vdd vdd pmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ binary weight
Nasp1 early c1 ap1 vdd pmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nap2 ap2 taper vdd vdd pmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ binary weight
Nasp2 early c2 ap2 vdd pmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nap3 ap3 taper vdd vdd pmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ binary weight
Nasp3 early c3 ap3 vdd pmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nap4 ap4 taper vdd vdd pmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ binary weight
Nasp4 early c4 ap4 vdd pmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nap5 ap5 taper vdd vdd pmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ binary weight
Nasp5 early c5 ap5 vdd pmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch

* second stage: the code strengthens the pull-up and weakens the pull-down, so both edges of out move the same way as in the first stage
Nbfixn bfixn early vss vss nmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ fixed half of the strength: sets the step and flattens the curve
Nbfixsn out vdd bfixn vss nmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ always on, stacked like the switched fingers so the two halves track
Nbfixp bfixp early vdd vdd pmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ fixed half of the strength: sets the step and flattens the curve
Nbfixsp out vss bfixp vdd pmos_rvt l=40n nfin=128 asej=1.382e-13 adej=1.382e-13 psej=17152n pdej=17152n  $ always on, stacked like the switched fingers so the two halves track
Nbn0 bn0 early vss vss nmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ binary weight
Nbsn0 out codeb0 bn0 vss nmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nbn1 bn1 early vss vss nmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ binary weight
Nbsn1 out codeb1 bn1 vss nmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nbn2 bn2 early vss vss nmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ binary weight
Nbsn2 out codeb2 bn2 vss nmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nbn3 bn3 early vss vss nmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ binary weight
Nbsn3 out codeb3 bn3 vss nmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nbn4 bn4 early vss vss nmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ binary weight
Nbsn4 out codeb4 bn4 vss nmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nbn5 bn5 early vss vss nmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ binary weight
Nbsn5 out codeb5 bn5 vss nmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch
Nbp0 bp0 early vdd vdd pmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ binary weight
Nbsp0 out codeb0 bp0 vdd pmos_rvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nbp1 bp1 early vdd vdd pmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ binary weight
Nbsp1 out codeb1 bp1 vdd pmos_rvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nbp2 bp2 early vdd vdd pmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ binary weight
Nbsp2 out codeb2 bp2 vdd pmos_rvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nbp3 bp3 early vdd vdd pmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ binary weight
Nbsp3 out codeb3 bp3 vdd pmos_rvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nbp4 bp4 early vdd vdd pmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ binary weight
Nbsp4 out codeb4 bp4 vdd pmos_rvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nbp5 bp5 early vdd vdd pmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ binary weight
Nbsp5 out codeb5 bp5 vdd pmos_rvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch

* wire load
Cwinput input vss {cwire}
Cwtaper taper vss {cwire}
Cwearly early vss {cwire}
Cwout out vss {cwire}
Cwcodeb0 codeb0 vss {cwire}
Cwcodeb1 codeb1 vss {cwire}
Cwcodeb2 codeb2 vss {cwire}
Cwcodeb3 codeb3 vss {cwire}
Cwcodeb4 codeb4 vss {cwire}
Cwcodeb5 codeb5 vss {cwire}
Cwafixn afixn vss {cwire}
Cwafixp afixp vss {cwire}
Cwan0 an0 vss {cwire}
Cwan1 an1 vss {cwire}
Cwan2 an2 vss {cwire}
Cwan3 an3 vss {cwire}
Cwan4 an4 vss {cwire}
Cwan5 an5 vss {cwire}
Cwap0 ap0 vss {cwire}
Cwap1 ap1 vss {cwire}
Cwap2 ap2 vss {cwire}
Cwap3 ap3 vss {cwire}
Cwap4 ap4 vss {cwire}
Cwap5 ap5 vss {cwire}
Cwbfixn bfixn vss {cwire}
Cwbfixp bfixp vss {cwire}
Cwbn0 bn0 vss {cwire}
Cwbn1 bn1 vss {cwire}
Cwbn2 bn2 vss {cwire}
Cwbn3 bn3 vss {cwire}
Cwbn4 bn4 vss {cwire}
Cwbn5 bn5 vss {cwire}
Cwbp0 bp0 vss {cwire}
Cwbp1 bp1 vss {cwire}
Cwbp2 bp2 vss {cwire}
Cwbp3 bp3 vss {cwire}
Cwbp4 bp4 vss {cwire}
Cwbp5 bp5 vss {cwire}
.ends dcc_adjust
