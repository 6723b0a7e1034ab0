* Duty adjuster between ring node n2 and clock_buffer: two inverters with binary switched fingers
.subckt dcc_adjust in out c0 c1 c2 c3 c4 c5 c6 vdd vss

* input and taper
* Fanouts of about 2.5, since a slow edge here turns offsets in the small stages into duty error.
Ninputn input in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ same gate load on n2 as clock_buffer's first stage
Ninputp input in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ same gate load on n2 as clock_buffer's first stage
Nfirstn first input vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nfirstp first input vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nsecondn second first vss vss nmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Nsecondp second first vdd vdd pmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Nthirdn third second vss vss nmos_rvt l=20n nfin=26 asej=2.808e-14 adej=2.808e-14 psej=3484n pdej=3484n
Nthirdp third second vdd vdd pmos_rvt l=20n nfin=26 asej=2.808e-14 adej=2.808e-14 psej=3484n pdej=3484n
Ntapern taper third vss vss nmos_rvt l=20n nfin=68 asej=7.344e-14 adej=7.344e-14 psej=9112n pdej=9112n  $ fanout under 6 into the first adjusting stage
Ntaperp taper third vdd vdd pmos_rvt l=20n nfin=68 asej=7.344e-14 adej=7.344e-14 psej=9112n pdej=9112n  $ fanout under 6 into the first adjusting stage

* code buffers
* The switch gates couple every edge back onto the code nets, so each bit's buffers grow with its weight.
Ncodebn0 codeb0 c0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebp0 codeb0 c0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncoden0 code0 codeb0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodep0 code0 codeb0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebn1 codeb1 c1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebp1 codeb1 c1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncoden1 code1 codeb1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodep1 code1 codeb1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Ncodebn2 codeb2 c2 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodebp2 codeb2 c2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncoden2 code2 codeb2 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodep2 code2 codeb2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Ncodebn3 codeb3 c3 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodebp3 codeb3 c3 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncoden3 code3 codeb3 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodep3 code3 codeb3 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Ncodebn4 codeb4 c4 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodebp4 codeb4 c4 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncoden4 code4 codeb4 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodep4 code4 codeb4 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Ncodebn5 codeb5 c5 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodebp5 codeb5 c5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncoden5 code5 codeb5 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodep5 code5 codeb5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Ncodebn6 codeb6 c6 vss vss nmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Ncodebp6 codeb6 c6 vdd vdd pmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Ncoden6 code6 codeb6 vss vss nmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Ncodep6 code6 codeb6 vdd vdd pmos_rvt l=20n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n

* first adjusting stage
Nafixn afixn taper vss vss nmos_slvt l=40n nfin=126 asej=1.361e-13 adej=1.361e-13 psej=16884n pdej=16884n  $ fixed part
Nafixsn early vdd afixn vss nmos_slvt l=40n nfin=126 asej=1.361e-13 adej=1.361e-13 psej=16884n pdej=16884n  $ always on
Nafixp afixp taper vdd vdd pmos_slvt l=40n nfin=130 asej=1.404e-13 adej=1.404e-13 psej=17420n pdej=17420n  $ fixed part
Nafixsp early vss afixp vdd pmos_slvt l=40n nfin=130 asej=1.404e-13 adej=1.404e-13 psej=17420n pdej=17420n  $ always on
Nan0 an0 taper vss vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nasn0 early codeb0 an0 vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nan1 an1 taper vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nasn1 early codeb1 an1 vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nan2 an2 taper vss vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nasn2 early codeb2 an2 vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nan3 an3 taper vss vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nasn3 early codeb3 an3 vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nan4 an4 taper vss vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nasn4 early codeb4 an4 vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nan5 an5 taper vss vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nasn5 early codeb5 an5 vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nan6 an6 taper vss vss nmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nasn6 early codeb6 an6 vss nmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nap0 ap0 taper vdd vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nasp0 early codeb0 ap0 vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nap1 ap1 taper vdd vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nasp1 early codeb1 ap1 vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nap2 ap2 taper vdd vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nasp2 early codeb2 ap2 vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nap3 ap3 taper vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nasp3 early codeb3 ap3 vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nap4 ap4 taper vdd vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nasp4 early codeb4 ap4 vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nap5 ap5 taper vdd vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nasp5 early codeb5 ap5 vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nap6 ap6 taper vdd vdd pmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nasp6 early codeb6 ap6 vdd pmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n

* second adjusting stage
Nbfixn bfixn early vss vss nmos_slvt l=40n nfin=129 asej=1.393e-13 adej=1.393e-13 psej=17286n pdej=17286n  $ fixed part
Nbfixsn late vdd bfixn vss nmos_slvt l=40n nfin=129 asej=1.393e-13 adej=1.393e-13 psej=17286n pdej=17286n  $ always on
Nbfixp bfixp early vdd vdd pmos_slvt l=40n nfin=127 asej=1.372e-13 adej=1.372e-13 psej=17018n pdej=17018n  $ fixed part
Nbfixsp late vss bfixp vdd pmos_slvt l=40n nfin=127 asej=1.372e-13 adej=1.372e-13 psej=17018n pdej=17018n  $ always on
Nbn0 bn0 early vss vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nbsn0 late code0 bn0 vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nbn1 bn1 early vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nbsn1 late code1 bn1 vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nbn2 bn2 early vss vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nbsn2 late code2 bn2 vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nbn3 bn3 early vss vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nbsn3 late code3 bn3 vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nbn4 bn4 early vss vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nbsn4 late code4 bn4 vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nbn5 bn5 early vss vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nbsn5 late code5 bn5 vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nbn6 bn6 early vss vss nmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nbsn6 late code6 bn6 vss nmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nbp0 bp0 early vdd vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nbsp0 late code0 bp0 vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n
Nbp1 bp1 early vdd vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nbsp1 late code1 bp1 vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n
Nbp2 bp2 early vdd vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nbsp2 late code2 bp2 vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nbp3 bp3 early vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nbsp3 late code3 bp3 vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Nbp4 bp4 early vdd vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nbsp4 late code4 bp4 vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n
Nbp5 bp5 early vdd vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nbsp5 late code5 bp5 vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n
Nbp6 bp6 early vdd vdd pmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n
Nbsp6 late code6 bp6 vdd pmos_slvt l=40n nfin=64 asej=6.912e-14 adej=6.912e-14 psej=8576n pdej=8576n

* output stage
Noutn out late vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Noutp out late vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n

* wire load
Cwinput input vss {cwire}
Cwfirst first vss {cwire}
Cwsecond second vss {cwire}
Cwthird third vss {cwire}
Cwtaper taper vss {cwire}
Cwearly early vss {cwire}
Cwlate late vss {cwire}
Cwout out vss {cwire}
Cwcodeb0 codeb0 vss {cwire}
Cwcodeb1 codeb1 vss {cwire}
Cwcodeb2 codeb2 vss {cwire}
Cwcodeb3 codeb3 vss {cwire}
Cwcodeb4 codeb4 vss {cwire}
Cwcodeb5 codeb5 vss {cwire}
Cwcodeb6 codeb6 vss {cwire}
Cwcode0 code0 vss {cwire}
Cwcode1 code1 vss {cwire}
Cwcode2 code2 vss {cwire}
Cwcode3 code3 vss {cwire}
Cwcode4 code4 vss {cwire}
Cwcode5 code5 vss {cwire}
Cwcode6 code6 vss {cwire}
Cwafixn afixn vss {cwire}
Cwafixp afixp vss {cwire}
Cwan0 an0 vss {cwire}
Cwan1 an1 vss {cwire}
Cwan2 an2 vss {cwire}
Cwan3 an3 vss {cwire}
Cwan4 an4 vss {cwire}
Cwan5 an5 vss {cwire}
Cwan6 an6 vss {cwire}
Cwap0 ap0 vss {cwire}
Cwap1 ap1 vss {cwire}
Cwap2 ap2 vss {cwire}
Cwap3 ap3 vss {cwire}
Cwap4 ap4 vss {cwire}
Cwap5 ap5 vss {cwire}
Cwap6 ap6 vss {cwire}
Cwbfixn bfixn vss {cwire}
Cwbfixp bfixp vss {cwire}
Cwbn0 bn0 vss {cwire}
Cwbn1 bn1 vss {cwire}
Cwbn2 bn2 vss {cwire}
Cwbn3 bn3 vss {cwire}
Cwbn4 bn4 vss {cwire}
Cwbn5 bn5 vss {cwire}
Cwbn6 bn6 vss {cwire}
Cwbp0 bp0 vss {cwire}
Cwbp1 bp1 vss {cwire}
Cwbp2 bp2 vss {cwire}
Cwbp3 bp3 vss {cwire}
Cwbp4 bp4 vss {cwire}
Cwbp5 bp5 vss {cwire}
Cwbp6 bp6 vss {cwire}
.ends dcc_adjust
