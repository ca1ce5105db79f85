v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: line swing (VDD / ~VCTRL) to CMOS, two mirror-load amplifiers and a push-pull with an NMOS mirror} 0 -320 0 0 0.35 0.35 {}
T {OUT is in phase with INP. Amp A (output OA) drives the pull-up NP1 of X; amp B (output OB) drives NP2, whose current} 0 -290 0 0 0.2 0.2 {}
T {the mirror ND/NX turns into X's pull-down. Both edges of X come from one amplifier each, so rise and fall match.} 0 -270 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {nfet.sym} 100 100 0 0 {name=NA1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=DA}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=TA}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {nfin=2: amp A input, INP side; lvt: source sits near 0.25 V at the line's low common mode} 190 60 0 0 0.15 0.15 {}
C {nfet.sym} 520 100 0 0 {name=NA2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=OA}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=TA}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {nfin=2: amp A input, INN side; equal to NA1 for a symmetric pair} 610 60 0 0 0.15 0.15 {}
C {pfet.sym} 940 100 0 0 {name=NPA1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 960 130 0 0 {name=l9 lab=DA}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=DA}
C {lab_pin.sym} 960 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=VDD}
T {nfin=2: amp A mirror diode; same fins as the pair so OA rests mid-rail} 1030 60 0 0 0.15 0.15 {}
C {pfet.sym} 1360 100 0 0 {name=NPA2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 130 0 0 {name=l13 lab=OA}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=DA}
C {lab_pin.sym} 1380 70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=VDD}
T {nfin=2: amp A mirror output, 1:1 with PA1} 1450 60 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=NTA model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=TA}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=VSS}
T {nfin=2: amp A tail, gate at VDD: about 30 uA, sets the amp's gain-bandwidth} 190 260 0 0 0.15 0.15 {}
C {nfet.sym} 520 300 0 0 {name=NB1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 270 0 0 {name=l21 lab=OB}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 540 330 0 0 {name=l23 lab=TB}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=VSS}
T {nfin=2: amp B input, INP side; same as amp A} 610 260 0 0 0.15 0.15 {}
C {nfet.sym} 940 300 0 0 {name=NB2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 960 270 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 920 300 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 960 330 0 0 {name=l27 lab=TB}
C {lab_pin.sym} 960 300 0 0 {name=l28 lab=VSS}
T {nfin=2: amp B input, INN side} 1030 260 0 0 0.15 0.15 {}
C {pfet.sym} 1360 300 0 0 {name=NPB1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 330 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 1340 300 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 1380 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l32 lab=VDD}
T {nfin=2: amp B mirror diode} 1450 260 0 0 0.15 0.15 {}
C {pfet.sym} 100 500 0 0 {name=NPB2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 120 530 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 80 500 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 120 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 120 500 0 0 {name=l36 lab=VDD}
T {nfin=2: amp B mirror output, 1:1} 190 460 0 0 0.15 0.15 {}
C {nfet.sym} 520 500 0 0 {name=NTB model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 470 0 0 {name=l37 lab=TB}
C {lab_pin.sym} 500 500 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 540 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 500 0 0 {name=l40 lab=VSS}
T {nfin=2: amp B tail, same as NTA} 610 460 0 0 0.15 0.15 {}
C {pfet.sym} 940 500 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 960 530 0 0 {name=l41 lab=X}
C {lab_pin.sym} 920 500 0 0 {name=l42 lab=OA}
C {lab_pin.sym} 960 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 960 500 0 0 {name=l44 lab=VDD}
T {nfin=2: pull-up of X; equal to NP2, the balanced currents of both paths match} 1030 460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 500 0 0 {name=NP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 530 0 0 {name=l45 lab=NM}
C {lab_pin.sym} 1340 500 0 0 {name=l46 lab=OB}
C {lab_pin.sym} 1380 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l48 lab=VDD}
T {nfin=2: feeds the NMOS mirror; equal to NP1 so both paths see the same drive} 1450 460 0 0 0.15 0.15 {}
C {nfet.sym} 100 700 0 0 {name=ND model=nmos_lvt nfin=2}
C {lab_pin.sym} 120 670 0 0 {name=l49 lab=NM}
C {lab_pin.sym} 80 700 0 0 {name=l50 lab=NM}
C {lab_pin.sym} 120 730 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 700 0 0 {name=l52 lab=VSS}
T {nfin=2: mirror diode; 1:1 with NX so the balanced currents of NP1 and NX are equal (no offset at small swing)} 190 660 0 0 0.15 0.15 {}
C {nfet.sym} 520 700 0 0 {name=NX model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 670 0 0 {name=l53 lab=X}
C {lab_pin.sym} 500 700 0 0 {name=l54 lab=NM}
C {lab_pin.sym} 540 730 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 700 0 0 {name=l56 lab=VSS}
T {nfin=2: mirror output, 1:1 (1:2 gave +2.4 % duty at 0.15 V swing)} 610 660 0 0 0.15 0.15 {}
C {pfet.sym} 940 700 0 0 {name=NPI model=pmos_lvt nfin=3}
C {lab_pin.sym} 960 730 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 920 700 0 0 {name=l58 lab=X}
C {lab_pin.sym} 960 670 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 960 700 0 0 {name=l60 lab=VDD}
T {nfin=3: output inverter (NPI); drives the clkbuf's 8/10-fin input (FO3)} 1030 660 0 0 0.15 0.15 {}
C {nfet.sym} 1360 700 0 0 {name=NI model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 670 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1340 700 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1380 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l64 lab=VSS}
T {nfin=2: output inverter; 2 against PI 3 lowers the trip point, which cancels the mirror path's later fall of X (duty -1.4 % at 3)} 1450 660 0 0 0.15 0.15 {}
C {capa.sym} 100 1000 0 0 {name=Cw_DA value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 970 0 0 {name=l65 lab=DA}
C {lab_pin.sym} 100 1030 0 0 {name=l66 lab=VSS}
T {wire load of DA} 130 960 0 0 0.15 0.15 {}
C {capa.sym} 520 1000 0 0 {name=Cw_OA value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l67 lab=OA}
C {lab_pin.sym} 520 1030 0 0 {name=l68 lab=VSS}
T {wire load of OA} 550 960 0 0 0.15 0.15 {}
C {capa.sym} 940 1000 0 0 {name=Cw_TA value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 970 0 0 {name=l69 lab=TA}
C {lab_pin.sym} 940 1030 0 0 {name=l70 lab=VSS}
T {wire load of TA} 970 960 0 0 0.15 0.15 {}
C {capa.sym} 1360 1000 0 0 {name=Cw_DB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 970 0 0 {name=l71 lab=DB}
C {lab_pin.sym} 1360 1030 0 0 {name=l72 lab=VSS}
T {wire load of DB} 1390 960 0 0 0.15 0.15 {}
C {capa.sym} 100 1200 0 0 {name=Cw_OB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l73 lab=OB}
C {lab_pin.sym} 100 1230 0 0 {name=l74 lab=VSS}
T {wire load of OB} 130 1160 0 0 0.15 0.15 {}
C {capa.sym} 520 1200 0 0 {name=Cw_TB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l75 lab=TB}
C {lab_pin.sym} 520 1230 0 0 {name=l76 lab=VSS}
T {wire load of TB} 550 1160 0 0 0.15 0.15 {}
C {capa.sym} 940 1200 0 0 {name=Cw_X value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 1170 0 0 {name=l77 lab=X}
C {lab_pin.sym} 940 1230 0 0 {name=l78 lab=VSS}
T {wire load of X} 970 1160 0 0 0.15 0.15 {}
C {capa.sym} 1360 1200 0 0 {name=Cw_NM value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 1170 0 0 {name=l79 lab=NM}
C {lab_pin.sym} 1360 1230 0 0 {name=l80 lab=VSS}
T {wire load of NM} 1390 1160 0 0 0.15 0.15 {}
