* dcc_adjust: duty adjuster between ring node n2 and clock_buffer
.subckt dcc_adjust in out c0 c1 c2 c3 c4 c5 vdd vss

* input and taper
* Fanouts of about 2.5, since a slow edge here turns offsets in the small stages into duty error.
Ninputn input in vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ same gate load on n2 as clock_buffer's first stage, so the three ring nodes stay equal
Ninputp input in vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ same gate load on n2 as clock_buffer's first stage, so the three ring nodes stay equal
Nfirstn first input vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nfirstp first input vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n
Nsecondn second first vss vss nmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Nsecondp second first vdd vdd pmos_rvt l=20n nfin=10 asej=1.08e-14 adej=1.08e-14 psej=1340n pdej=1340n
Nthirdn third second vss vss nmos_rvt l=20n nfin=26 asej=2.808e-14 adej=2.808e-14 psej=3484n pdej=3484n
Nthirdp third second vdd vdd pmos_rvt l=20n nfin=26 asej=2.808e-14 adej=2.808e-14 psej=3484n pdej=3484n
Ntapern taper third vss vss nmos_rvt l=20n nfin=68 asej=7.344e-14 adej=7.344e-14 psej=9112n pdej=9112n  $ fanout under 6 into the first adjusting stage, whose gate held short of the rail at ss with 24 fins
Ntaperp taper third vdd vdd pmos_rvt l=20n nfin=68 asej=7.344e-14 adej=7.344e-14 psej=9112n pdej=9112n  $ fanout under 6 into the first adjusting stage, whose gate held short of the rail at ss with 24 fins

* code buffers
* The switch gates couple every edge back onto the code nets. Weak drivers let the wide bits' gates bounce,
* which cost the MSB about 3 LSB and made 31 to 32 a step down, so each bit's buffers grow with its weight.
Ncodebn0 codeb0 c0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodebp0 codeb0 c0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncoden0 code0 codeb0 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodep0 code0 codeb0 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodebn1 codeb1 c1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodebp1 codeb1 c1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncoden1 code1 codeb1 vss vss nmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodep1 code1 codeb1 vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ holds the switch gates against the edges they couple
Ncodebn2 codeb2 c2 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ holds the switch gates against the edges they couple
Ncodebp2 codeb2 c2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ holds the switch gates against the edges they couple
Ncoden2 code2 codeb2 vss vss nmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ holds the switch gates against the edges they couple
Ncodep2 code2 codeb2 vdd vdd pmos_rvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ holds the switch gates against the edges they couple
Ncodebn3 codeb3 c3 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ holds the switch gates against the edges they couple
Ncodebp3 codeb3 c3 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ holds the switch gates against the edges they couple
Ncoden3 code3 codeb3 vss vss nmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ holds the switch gates against the edges they couple
Ncodep3 code3 codeb3 vdd vdd pmos_rvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ holds the switch gates against the edges they couple
Ncodebn4 codeb4 c4 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ holds the switch gates against the edges they couple
Ncodebp4 codeb4 c4 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ holds the switch gates against the edges they couple
Ncoden4 code4 codeb4 vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ holds the switch gates against the edges they couple
Ncodep4 code4 codeb4 vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ holds the switch gates against the edges they couple
Ncodebn5 codeb5 c5 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ holds the switch gates against the edges they couple
Ncodebp5 codeb5 c5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ holds the switch gates against the edges they couple
Ncoden5 code5 codeb5 vss vss nmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ holds the switch gates against the edges they couple
Ncodep5 code5 codeb5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ holds the switch gates against the edges they couple

* first adjusting stage
* A higher code adds pull-up and takes away pull-down in equal fins (the switches here take the complement),
* so early rises sooner and falls later. The second stage is the mirror image, so both raise the duty.
* The fixed parts lean about 1.5 codes upwards (two fins each way here, one in the second stage), which
* centres the untrimmed duty between its ss floor and ff ceiling.
Nafixn afixn taper vss vss nmos_slvt l=40n nfin=126 asej=1.361e-13 adej=1.361e-13 psej=16884n pdej=16884n  $ fixed part, about twice the switched fins: sets the step, keeps the curve near linear
Nafixsn early vdd afixn vss nmos_slvt l=40n nfin=126 asej=1.361e-13 adej=1.361e-13 psej=16884n pdej=16884n  $ always on, stacked like the fingers so both parts track over corners
Nafixp afixp taper vdd vdd pmos_slvt l=40n nfin=130 asej=1.404e-13 adej=1.404e-13 psej=17420n pdej=17420n  $ fixed part, about twice the switched fins: sets the step, keeps the curve near linear
Nafixsp early vss afixp vdd pmos_slvt l=40n nfin=130 asej=1.404e-13 adej=1.404e-13 psej=17420n pdej=17420n  $ always on, stacked like the fingers so both parts track over corners
Nan0 an0 taper vss vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn0 early codeb0 an0 vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nan1 an1 taper vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn1 early codeb1 an1 vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nan2 an2 taper vss vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn2 early codeb2 an2 vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nan3 an3 taper vss vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn3 early codeb3 an3 vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nan4 an4 taper vss vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn4 early codeb4 an4 vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nan5 an5 taper vss vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasn5 early codeb5 an5 vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch
Nap0 ap0 taper vdd vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp0 early codeb0 ap0 vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nap1 ap1 taper vdd vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp1 early codeb1 ap1 vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nap2 ap2 taper vdd vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp2 early codeb2 ap2 vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nap3 ap3 taper vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp3 early codeb3 ap3 vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nap4 ap4 taper vdd vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp4 early codeb4 ap4 vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nap5 ap5 taper vdd vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nasp5 early codeb5 ap5 vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch

* second adjusting stage
Nbfixn bfixn early vss vss nmos_slvt l=40n nfin=129 asej=1.393e-13 adej=1.393e-13 psej=17286n pdej=17286n  $ fixed part, about twice the switched fins: sets the step, keeps the curve near linear
Nbfixsn late vdd bfixn vss nmos_slvt l=40n nfin=129 asej=1.393e-13 adej=1.393e-13 psej=17286n pdej=17286n  $ always on, stacked like the fingers so both parts track over corners
Nbfixp bfixp early vdd vdd pmos_slvt l=40n nfin=127 asej=1.372e-13 adej=1.372e-13 psej=17018n pdej=17018n  $ fixed part, about twice the switched fins: sets the step, keeps the curve near linear
Nbfixsp late vss bfixp vdd pmos_slvt l=40n nfin=127 asej=1.372e-13 adej=1.372e-13 psej=17018n pdej=17018n  $ always on, stacked like the fingers so both parts track over corners
Nbn0 bn0 early vss vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn0 late code0 bn0 vss nmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nbn1 bn1 early vss vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn1 late code1 bn1 vss nmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nbn2 bn2 early vss vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn2 late code2 bn2 vss nmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nbn3 bn3 early vss vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn3 late code3 bn3 vss nmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nbn4 bn4 early vss vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn4 late code4 bn4 vss nmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nbn5 bn5 early vss vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsn5 late code5 bn5 vss nmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch
Nbp0 bp0 early vdd vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp0 late code0 bp0 vdd pmos_slvt l=40n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134n pdej=134n  $ code switch
Nbp1 bp1 early vdd vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp1 late code1 bp1 vdd pmos_slvt l=40n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=268n pdej=268n  $ code switch
Nbp2 bp2 early vdd vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp2 late code2 bp2 vdd pmos_slvt l=40n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=536n pdej=536n  $ code switch
Nbp3 bp3 early vdd vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp3 late code3 bp3 vdd pmos_slvt l=40n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n  $ code switch
Nbp4 bp4 early vdd vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp4 late code4 bp4 vdd pmos_slvt l=40n nfin=16 asej=1.728e-14 adej=1.728e-14 psej=2144n pdej=2144n  $ code switch
Nbp5 bp5 early vdd vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ slvt: less spread between ss and ff than rvt; 40 nm, since 64 nm tripled the duty spread under mismatch at 7.5 GHz
Nbsp5 late code5 bp5 vdd pmos_slvt l=40n nfin=32 asej=3.456e-14 adej=3.456e-14 psej=4288n pdej=4288n  $ code switch

* output stage
* The second stage's drains load late heavily, so a small inverter gives clock_buffer's first stage a sharp
* edge, whose 2-fin units would otherwise see a slow one and add their offsets to the duty.
Noutn out late vss vss nmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n
Noutp out late vdd vdd pmos_rvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=1072n pdej=1072n

* wire load
Cwinput input vss {cwire}
Cwtaper taper vss {cwire}
Cwearly early vss {cwire}
Cwfirst first vss {cwire}
Cwsecond second vss {cwire}
Cwthird third vss {cwire}
Cwlate late vss {cwire}
Cwout out vss {cwire}
Cwcodeb0 codeb0 vss {cwire}
Cwcodeb1 codeb1 vss {cwire}
Cwcodeb2 codeb2 vss {cwire}
Cwcodeb3 codeb3 vss {cwire}
Cwcodeb4 codeb4 vss {cwire}
Cwcodeb5 codeb5 vss {cwire}
Cwcode0 code0 vss {cwire}
Cwcode1 code1 vss {cwire}
Cwcode2 code2 vss {cwire}
Cwcode3 code3 vss {cwire}
Cwcode4 code4 vss {cwire}
Cwcode5 code5 vss {cwire}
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
