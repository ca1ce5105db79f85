v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {salatch} 0 -260 0 0 0.4 0.4 {}
T {salatch: StrongARM latch, the loop's bang-bang detector. Q = 1 when INP > INN at the rising CLK edge (FB late).} 0 -200 0 0 0.25 0.25 {}
T {Evaluates only when EN = 1 (EN changes while CLK is low). The NOR SR latch holds Q between evaluations.} 0 -175 0 0 0.25 0.25 {}
T {DONE rises when the fired side has flipped the SR latch (Q and QB settled) and falls at precharge (CLK low).} 0 -150 0 0 0.25 0.25 {}
T {Aperture (aids/latch_aperture.py): sampling instant vs CLK 50 % crossing. Every local net carries cwire*cfac*kwire_ld, the straps tl, dp and dn more.} 0 -125 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 120 0 0 {name=p4 lab=EN}
C {opin.sym} -300 160 0 0 {name=p5 lab=Q}
C {opin.sym} -300 200 0 0 {name=p6 lab=QB}
C {opin.sym} -300 240 0 0 {name=p7 lab=DONE}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
C {nfet.sym} 0 460 0 0 {name=NTCK model=nmos_slvt nfin=20}
C {lab_pin.sym} 20 430 0 0 {name=l1 lab=tl}
C {lab_pin.sym} -20 460 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 490 0 0 {name=l3 lab=ten}
C {lab_pin.sym} 20 460 0 0 {name=l4 lab=VSS}
T {nfin=20: clocked tail, SLVT and wide so current starts early in the FB edge; sets the sampling instant (20 fins: +0.1 ps, 16: +0.6, 24: -0.1 at tt)} -20 505 0 0 0.15 0.15 {}
C {nfet.sym} 420 460 0 0 {name=NTEN model=nmos_slvt nfin=32}
C {lab_pin.sym} 440 430 0 0 {name=l5 lab=ten}
C {lab_pin.sym} 400 460 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 440 490 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 460 0 0 {name=l8 lab=VSS}
T {nfin=32: enable below the clock device: static during the edge, so the clock device's source sits at VSS; wide so it adds little tail resistance} 400 505 0 0 0.15 0.15 {}
C {nfet.sym} 840 460 0 0 {name=NINP1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 430 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 820 460 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 860 490 0 0 {name=l11 lab=tl}
C {lab_pin.sym} 860 460 0 0 {name=l12 lab=VSS}
T {nfin=2: input pair, INP side, instance 1 of 8 (16 fins in all, drawn as 8 devices: mismatch averages 1/sqrt(8)); SLVT for the 0.35 V common mode, wide for a short integration window} 820 505 0 0 0.15 0.15 {}
C {nfet.sym} 1260 460 0 0 {name=NINP2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 430 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 1240 460 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 1280 490 0 0 {name=l15 lab=tl}
C {lab_pin.sym} 1280 460 0 0 {name=l16 lab=VSS}
T {nfin=2: input pair, INP side, instance 2 of 8 (16 fins in all, drawn as 8 devices: mismatch averages 1/sqrt(8)); SLVT for the 0.35 V common mode, wide for a short integration window} 1240 505 0 0 0.15 0.15 {}
C {nfet.sym} 1680 460 0 0 {name=NINP3 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1700 430 0 0 {name=l17 lab=dp}
C {lab_pin.sym} 1660 460 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1700 490 0 0 {name=l19 lab=tl}
C {lab_pin.sym} 1700 460 0 0 {name=l20 lab=VSS}
T {nfin=2: input pair, INP side, instance 3 of 8 (16 fins in all, drawn as 8 devices: mismatch averages 1/sqrt(8)); SLVT for the 0.35 V common mode, wide for a short integration window} 1660 505 0 0 0.15 0.15 {}
C {nfet.sym} 2100 460 0 0 {name=NINP4 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2120 430 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 2080 460 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 2120 490 0 0 {name=l23 lab=tl}
C {lab_pin.sym} 2120 460 0 0 {name=l24 lab=VSS}
T {nfin=2: input pair, INP side, instance 4 of 8 (16 fins in all, drawn as 8 devices: mismatch averages 1/sqrt(8)); SLVT for the 0.35 V common mode, wide for a short integration window} 2080 505 0 0 0.15 0.15 {}
C {nfet.sym} 0 680 0 0 {name=NINN1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 650 0 0 {name=l25 lab=dn}
C {lab_pin.sym} -20 680 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 20 710 0 0 {name=l27 lab=tl}
C {lab_pin.sym} 20 680 0 0 {name=l28 lab=VSS}
T {nfin=2: input pair, INN side, instance 1 of 8, as NINP1} -20 725 0 0 0.15 0.15 {}
C {nfet.sym} 420 680 0 0 {name=NINN2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 650 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 400 680 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 440 710 0 0 {name=l31 lab=tl}
C {lab_pin.sym} 440 680 0 0 {name=l32 lab=VSS}
T {nfin=2: input pair, INN side, instance 2 of 8, as NINP2} 400 725 0 0 0.15 0.15 {}
C {nfet.sym} 840 680 0 0 {name=NINN3 model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 650 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 820 680 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 860 710 0 0 {name=l35 lab=tl}
C {lab_pin.sym} 860 680 0 0 {name=l36 lab=VSS}
T {nfin=2: input pair, INN side, instance 3 of 8, as NINP3} 820 725 0 0 0.15 0.15 {}
C {nfet.sym} 1260 680 0 0 {name=NINN4 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 650 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 1240 680 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1280 710 0 0 {name=l39 lab=tl}
C {lab_pin.sym} 1280 680 0 0 {name=l40 lab=VSS}
T {nfin=2: input pair, INN side, instance 4 of 8, as NINP4} 1240 725 0 0 0.15 0.15 {}
C {nfet.sym} 1680 680 0 0 {name=NXP1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 650 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 1660 680 0 0 {name=l42 lab=rb}
C {lab_pin.sym} 1700 710 0 0 {name=l43 lab=dp}
C {lab_pin.sym} 1700 680 0 0 {name=l44 lab=VSS}
T {nfin=1: cross-coupled NMOS, instance 1 of 2 (drawn as 2 devices: mismatch averages 1/sqrt(2)); 1 fin each keeps sb and dp light} 1660 725 0 0 0.15 0.15 {}
C {nfet.sym} 2100 680 0 0 {name=NXN1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 650 0 0 {name=l45 lab=rb}
C {lab_pin.sym} 2080 680 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 2120 710 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 2120 680 0 0 {name=l48 lab=VSS}
T {nfin=1: cross-coupled NMOS, instance 1 of 2, matched to NXP1} 2080 725 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=NPP model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=rb}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VDD}
T {nfin=1: cross-coupled PMOS, minimum: restores the high side} -20 945 0 0 0.15 0.15 {}
C {pfet.sym} 420 900 0 0 {name=NPN model=pmos_lvt nfin=1}
C {lab_pin.sym} 440 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 400 900 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 440 930 0 0 {name=l55 lab=rb}
C {lab_pin.sym} 440 900 0 0 {name=l56 lab=VDD}
T {nfin=1: cross-coupled PMOS, matched to NPP} 400 945 0 0 0.15 0.15 {}
C {pfet.sym} 840 900 0 0 {name=NRP model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 860 930 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 860 900 0 0 {name=l60 lab=VDD}
T {nfin=1: precharge of sb while CLK is low; dp/dn precharge through NXP1/2 and NXN1/2 (no own devices: faster aperture)} 820 945 0 0 0.15 0.15 {}
C {pfet.sym} 1260 900 0 0 {name=NRN model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 870 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1240 900 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1280 930 0 0 {name=l63 lab=rb}
C {lab_pin.sym} 1280 900 0 0 {name=l64 lab=VDD}
T {nfin=1: precharge of rb, matched to NRP} 1240 945 0 0 0.15 0.15 {}
C {pfet.sym} 1680 900 0 0 {name=NVSP model=pmos_slvt nfin=1}
C {lab_pin.sym} 1700 870 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 900 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 1700 930 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1700 900 0 0 {name=l68 lab=VDD}
T {nfin=1: buffer sb -> s: one small gate is all sb sees} 1660 945 0 0 0.15 0.15 {}
C {nfet.sym} 2100 900 0 0 {name=NVSN model=nmos_slvt nfin=1}
C {lab_pin.sym} 2120 870 0 0 {name=l69 lab=s}
C {lab_pin.sym} 2080 900 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 2120 930 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l72 lab=VSS}
T {nfin=1: buffer sb -> s} 2080 945 0 0 0.15 0.15 {}
C {pfet.sym} 0 1120 0 0 {name=NVRP model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 1090 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 20 1150 0 0 {name=l75 lab=r}
C {lab_pin.sym} 20 1120 0 0 {name=l76 lab=VDD}
T {nfin=1: buffer rb -> r} -20 1165 0 0 0.15 0.15 {}
C {nfet.sym} 420 1120 0 0 {name=NVRN model=nmos_slvt nfin=1}
C {lab_pin.sym} 440 1090 0 0 {name=l77 lab=r}
C {lab_pin.sym} 400 1120 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 440 1150 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 440 1120 0 0 {name=l80 lab=VSS}
T {nfin=1: buffer rb -> r} 400 1165 0 0 0.15 0.15 {}
C {pfet.sym} 840 1120 0 0 {name=NQP1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 860 1090 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 820 1120 0 0 {name=l82 lab=r}
C {lab_pin.sym} 860 1150 0 0 {name=l83 lab=a1}
C {lab_pin.sym} 860 1120 0 0 {name=l84 lab=VDD}
T {nfin=1: Q = NOR(r, QB), series PMOS} 820 1165 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1120 0 0 {name=NQP2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1280 1090 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 1240 1120 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 1280 1150 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 1280 1120 0 0 {name=l88 lab=VDD}
T {nfin=1: Q = NOR(r, QB), series PMOS} 1240 1165 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1120 0 0 {name=NQN1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1700 1090 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1660 1120 0 0 {name=l90 lab=r}
C {lab_pin.sym} 1700 1150 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 1120 0 0 {name=l92 lab=VSS}
T {nfin=1: Q = NOR(r, QB)} 1660 1165 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1120 0 0 {name=NQN2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2120 1090 0 0 {name=l93 lab=Q}
C {lab_pin.sym} 2080 1120 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2120 1150 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1120 0 0 {name=l96 lab=VSS}
T {nfin=1: Q = NOR(r, QB)} 2080 1165 0 0 0.15 0.15 {}
C {pfet.sym} 0 1340 0 0 {name=NBP1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 1310 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1340 0 0 {name=l98 lab=s}
C {lab_pin.sym} 20 1370 0 0 {name=l99 lab=b1}
C {lab_pin.sym} 20 1340 0 0 {name=l100 lab=VDD}
T {nfin=1: QB = NOR(s, Q), series PMOS} -20 1385 0 0 0.15 0.15 {}
C {pfet.sym} 420 1340 0 0 {name=NBP2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 440 1310 0 0 {name=l101 lab=b1}
C {lab_pin.sym} 400 1340 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 440 1370 0 0 {name=l103 lab=QB}
C {lab_pin.sym} 440 1340 0 0 {name=l104 lab=VDD}
T {nfin=1: QB = NOR(s, Q), series PMOS} 400 1385 0 0 0.15 0.15 {}
C {nfet.sym} 840 1340 0 0 {name=NBN1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 860 1310 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 820 1340 0 0 {name=l106 lab=s}
C {lab_pin.sym} 860 1370 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1340 0 0 {name=l108 lab=VSS}
T {nfin=1: QB = NOR(s, Q)} 820 1385 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1340 0 0 {name=NBN2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1280 1310 0 0 {name=l109 lab=QB}
C {lab_pin.sym} 1240 1340 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 1280 1370 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1340 0 0 {name=l112 lab=VSS}
T {nfin=1: QB = NOR(s, Q)} 1240 1385 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1340 0 0 {name=NDN1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1700 1310 0 0 {name=l113 lab=o1}
C {lab_pin.sym} 1660 1340 0 0 {name=l114 lab=s}
C {lab_pin.sym} 1700 1370 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1340 0 0 {name=l116 lab=VSS}
T {nfin=1: AOI22 pull-down s&Q} 1660 1385 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1340 0 0 {name=NDN2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2120 1310 0 0 {name=l117 lab=db}
C {lab_pin.sym} 2080 1340 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 2120 1370 0 0 {name=l119 lab=o1}
C {lab_pin.sym} 2120 1340 0 0 {name=l120 lab=VSS}
T {nfin=1: AOI22 pull-down s&Q} 2080 1385 0 0 0.15 0.15 {}
C {nfet.sym} 0 1560 0 0 {name=NDN3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=o4}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=r}
C {lab_pin.sym} 20 1590 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l124 lab=VSS}
T {nfin=1: AOI22 pull-down r&QB} -20 1605 0 0 0.15 0.15 {}
C {nfet.sym} 420 1560 0 0 {name=NDN4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 440 1530 0 0 {name=l125 lab=db}
C {lab_pin.sym} 400 1560 0 0 {name=l126 lab=QB}
C {lab_pin.sym} 440 1590 0 0 {name=l127 lab=o4}
C {lab_pin.sym} 440 1560 0 0 {name=l128 lab=VSS}
T {nfin=1: AOI22 pull-down r&QB} 400 1605 0 0 0.15 0.15 {}
C {pfet.sym} 840 1560 0 0 {name=NDP1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 860 1530 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 820 1560 0 0 {name=l130 lab=s}
C {lab_pin.sym} 860 1590 0 0 {name=l131 lab=o2}
C {lab_pin.sym} 860 1560 0 0 {name=l132 lab=VDD}
T {nfin=1: AOI22 pull-up (s|Q)} 820 1605 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1560 0 0 {name=NDP2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1240 1560 0 0 {name=l134 lab=Q}
C {lab_pin.sym} 1280 1590 0 0 {name=l135 lab=o2}
C {lab_pin.sym} 1280 1560 0 0 {name=l136 lab=VDD}
T {nfin=1: AOI22 pull-up (s|Q)} 1240 1605 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1560 0 0 {name=NDP3 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1700 1530 0 0 {name=l137 lab=o2}
C {lab_pin.sym} 1660 1560 0 0 {name=l138 lab=r}
C {lab_pin.sym} 1700 1590 0 0 {name=l139 lab=db}
C {lab_pin.sym} 1700 1560 0 0 {name=l140 lab=VDD}
T {nfin=1: AOI22 pull-up (r|QB)} 1660 1605 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1560 0 0 {name=NDP4 model=pmos_slvt nfin=1}
C {lab_pin.sym} 2120 1530 0 0 {name=l141 lab=o2}
C {lab_pin.sym} 2080 1560 0 0 {name=l142 lab=QB}
C {lab_pin.sym} 2120 1590 0 0 {name=l143 lab=db}
C {lab_pin.sym} 2120 1560 0 0 {name=l144 lab=VDD}
T {nfin=1: AOI22 pull-up (r|QB)} 2080 1605 0 0 0.15 0.15 {}
C {pfet.sym} 0 1780 0 0 {name=NDOP model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 1750 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1780 0 0 {name=l146 lab=db}
C {lab_pin.sym} 20 1810 0 0 {name=l147 lab=DONE}
C {lab_pin.sym} 20 1780 0 0 {name=l148 lab=VDD}
T {nfin=2: DONE driver: the pump control's NAND and wire} -20 1825 0 0 0.15 0.15 {}
C {nfet.sym} 420 1780 0 0 {name=NDON model=nmos_slvt nfin=1}
C {lab_pin.sym} 440 1750 0 0 {name=l149 lab=DONE}
C {lab_pin.sym} 400 1780 0 0 {name=l150 lab=db}
C {lab_pin.sym} 440 1810 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 440 1780 0 0 {name=l152 lab=VSS}
T {nfin=1: DONE driver} 400 1825 0 0 0.15 0.15 {}
C {capa.sym} 0 2060 0 0 {name=C1 value="\{4*cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 0 2030 0 0 {name=l153 lab=tl}
C {lab_pin.sym} 0 2090 0 0 {name=l154 lab=VSS}
C {capa.sym} 160 2060 0 0 {name=C2 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 160 2030 0 0 {name=l155 lab=ten}
C {lab_pin.sym} 160 2090 0 0 {name=l156 lab=VSS}
C {capa.sym} 320 2060 0 0 {name=C3 value="\{2*cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 320 2030 0 0 {name=l157 lab=dp}
C {lab_pin.sym} 320 2090 0 0 {name=l158 lab=VSS}
C {capa.sym} 480 2060 0 0 {name=C4 value="\{2*cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 480 2030 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 480 2090 0 0 {name=l160 lab=VSS}
T {C1, C3, C4: the straps along the common-centroid row carry a wire load for each pair of devices they join: tl 4 (the input devices and NTCK), dp and dn 2 (one side of the pair each). The pair's split into 2-fin devices keeps its 16 fins a side, so the straps keep their length. With one wire load on each, a large input difference at ff 0 C moved tl, dp and dn 0.2-0.3 V inside one 2 ps time step, and ngspice could not solve the step (design review A11)} 0 1960 0 0 0.15 0.15 {}
C {capa.sym} 640 2060 0 0 {name=C5 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 640 2030 0 0 {name=l161 lab=sb}
C {lab_pin.sym} 640 2090 0 0 {name=l162 lab=VSS}
C {capa.sym} 800 2060 0 0 {name=C6 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 800 2030 0 0 {name=l163 lab=rb}
C {lab_pin.sym} 800 2090 0 0 {name=l164 lab=VSS}
C {capa.sym} 960 2060 0 0 {name=C7 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 960 2030 0 0 {name=l165 lab=s}
C {lab_pin.sym} 960 2090 0 0 {name=l166 lab=VSS}
C {capa.sym} 1120 2060 0 0 {name=C8 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 1120 2030 0 0 {name=l167 lab=r}
C {lab_pin.sym} 1120 2090 0 0 {name=l168 lab=VSS}
C {capa.sym} 1280 2060 0 0 {name=C9 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 1280 2030 0 0 {name=l169 lab=a1}
C {lab_pin.sym} 1280 2090 0 0 {name=l170 lab=VSS}
C {capa.sym} 1440 2060 0 0 {name=C10 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 1440 2030 0 0 {name=l171 lab=b1}
C {lab_pin.sym} 1440 2090 0 0 {name=l172 lab=VSS}
C {capa.sym} 0 2220 0 0 {name=C11 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 0 2190 0 0 {name=l173 lab=o1}
C {lab_pin.sym} 0 2250 0 0 {name=l174 lab=VSS}
C {capa.sym} 160 2220 0 0 {name=C12 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 160 2190 0 0 {name=l175 lab=o2}
C {lab_pin.sym} 160 2250 0 0 {name=l176 lab=VSS}
C {capa.sym} 320 2220 0 0 {name=C13 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 320 2190 0 0 {name=l177 lab=o4}
C {lab_pin.sym} 320 2250 0 0 {name=l178 lab=VSS}
C {capa.sym} 480 2220 0 0 {name=C14 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 480 2190 0 0 {name=l179 lab=db}
C {lab_pin.sym} 480 2250 0 0 {name=l180 lab=VSS}
T {RP, RN, CP, CN: a delay of about 1.5 ps on the reference side, because the tail samples 1-3 ps after CLK's 50 % crossing (ff 105 C -0.9, ss 0 C +3.0 ps without it). Ideal parts, so the delay follows rfac*cfac (x0.72 at ff, x1.32 at ss) as the aperture partly does; the aperture's fall of about 2 ps from 0 to 105 C is not tracked. They also keep the latch's kickback off REFP and REFN.} 0 2300 0 0 0.15 0.15 {}
T {CP, CN 3.5 fF: well above the input pair's gate capacitance, so the delay follows cfac. RP, RN 390 ohm: about 1.5 ps with it, which leaves the smallest worst residual (ff 105 C against ss 0 C).} 0 2460 0 0 0.15 0.15 {}
C {res.sym} 0 2400 0 0 {name=RP value="\{390*rfac\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l181 lab=INP}
C {lab_pin.sym} 0 2430 0 0 {name=l182 lab=gp}
C {res.sym} 160 2400 0 0 {name=RN value="\{390*rfac\}" m=1}
C {lab_pin.sym} 160 2370 0 0 {name=l183 lab=INN}
C {lab_pin.sym} 160 2430 0 0 {name=l184 lab=gn}
C {capa.sym} 320 2400 0 0 {name=CP value="\{3.5f*cfac\}" m=1}
C {lab_pin.sym} 320 2370 0 0 {name=l185 lab=gp}
C {lab_pin.sym} 320 2430 0 0 {name=l186 lab=VSS}
C {capa.sym} 480 2400 0 0 {name=CN value="\{3.5f*cfac\}" m=1}
C {lab_pin.sym} 480 2370 0 0 {name=l187 lab=gn}
C {lab_pin.sym} 480 2430 0 0 {name=l188 lab=VSS}
C {capa.sym} 640 2400 0 0 {name=C15 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 640 2370 0 0 {name=l189 lab=gp}
C {lab_pin.sym} 640 2430 0 0 {name=l190 lab=VSS}
C {capa.sym} 800 2400 0 0 {name=C16 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l191 lab=gn}
C {lab_pin.sym} 800 2430 0 0 {name=l192 lab=VSS}
C {nfet.sym} 0 2700 0 0 {name=NINP5 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 2670 0 0 {name=l193 lab=dp}
C {lab_pin.sym} -20 2700 0 0 {name=l194 lab=gp}
C {lab_pin.sym} 20 2730 0 0 {name=l195 lab=tl}
C {lab_pin.sym} 20 2700 0 0 {name=l196 lab=VSS}
T {nfin=2: input pair, INP side, instance 5 of 8, as NINP1} -20 2745 0 0 0.15 0.15 {}
C {nfet.sym} 0 2920 0 0 {name=NINN5 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 2890 0 0 {name=l197 lab=dn}
C {lab_pin.sym} -20 2920 0 0 {name=l198 lab=gn}
C {lab_pin.sym} 20 2950 0 0 {name=l199 lab=tl}
C {lab_pin.sym} 20 2920 0 0 {name=l200 lab=VSS}
T {nfin=2: input pair, INN side, instance 5 of 8, as NINP1} -20 2965 0 0 0.15 0.15 {}
C {nfet.sym} 420 2700 0 0 {name=NINP6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 2670 0 0 {name=l201 lab=dp}
C {lab_pin.sym} 400 2700 0 0 {name=l202 lab=gp}
C {lab_pin.sym} 440 2730 0 0 {name=l203 lab=tl}
C {lab_pin.sym} 440 2700 0 0 {name=l204 lab=VSS}
T {nfin=2: input pair, INP side, instance 6 of 8, as NINP1} 400 2745 0 0 0.15 0.15 {}
C {nfet.sym} 420 2920 0 0 {name=NINN6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 2890 0 0 {name=l205 lab=dn}
C {lab_pin.sym} 400 2920 0 0 {name=l206 lab=gn}
C {lab_pin.sym} 440 2950 0 0 {name=l207 lab=tl}
C {lab_pin.sym} 440 2920 0 0 {name=l208 lab=VSS}
T {nfin=2: input pair, INN side, instance 6 of 8, as NINP1} 400 2965 0 0 0.15 0.15 {}
C {nfet.sym} 840 2700 0 0 {name=NINP7 model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 2670 0 0 {name=l209 lab=dp}
C {lab_pin.sym} 820 2700 0 0 {name=l210 lab=gp}
C {lab_pin.sym} 860 2730 0 0 {name=l211 lab=tl}
C {lab_pin.sym} 860 2700 0 0 {name=l212 lab=VSS}
T {nfin=2: input pair, INP side, instance 7 of 8, as NINP1} 820 2745 0 0 0.15 0.15 {}
C {nfet.sym} 840 2920 0 0 {name=NINN7 model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 2890 0 0 {name=l213 lab=dn}
C {lab_pin.sym} 820 2920 0 0 {name=l214 lab=gn}
C {lab_pin.sym} 860 2950 0 0 {name=l215 lab=tl}
C {lab_pin.sym} 860 2920 0 0 {name=l216 lab=VSS}
T {nfin=2: input pair, INN side, instance 7 of 8, as NINP1} 820 2965 0 0 0.15 0.15 {}
C {nfet.sym} 1260 2700 0 0 {name=NINP8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 2670 0 0 {name=l217 lab=dp}
C {lab_pin.sym} 1240 2700 0 0 {name=l218 lab=gp}
C {lab_pin.sym} 1280 2730 0 0 {name=l219 lab=tl}
C {lab_pin.sym} 1280 2700 0 0 {name=l220 lab=VSS}
T {nfin=2: input pair, INP side, instance 8 of 8, as NINP1} 1240 2745 0 0 0.15 0.15 {}
C {nfet.sym} 1260 2920 0 0 {name=NINN8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 2890 0 0 {name=l221 lab=dn}
C {lab_pin.sym} 1240 2920 0 0 {name=l222 lab=gn}
C {lab_pin.sym} 1280 2950 0 0 {name=l223 lab=tl}
C {lab_pin.sym} 1280 2920 0 0 {name=l224 lab=VSS}
T {nfin=2: input pair, INN side, instance 8 of 8, as NINP1} 1240 2965 0 0 0.15 0.15 {}
C {nfet.sym} 0 3140 0 0 {name=NXP2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3110 0 0 {name=l225 lab=sb}
C {lab_pin.sym} -20 3140 0 0 {name=l226 lab=rb}
C {lab_pin.sym} 20 3170 0 0 {name=l227 lab=dp}
C {lab_pin.sym} 20 3140 0 0 {name=l228 lab=VSS}
T {nfin=1: cross-coupled NMOS, instance 2 of 2, as NXP1} -20 3185 0 0 0.15 0.15 {}
C {nfet.sym} 420 3140 0 0 {name=NXN2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 3110 0 0 {name=l229 lab=rb}
C {lab_pin.sym} 400 3140 0 0 {name=l230 lab=sb}
C {lab_pin.sym} 440 3170 0 0 {name=l231 lab=dn}
C {lab_pin.sym} 440 3140 0 0 {name=l232 lab=VSS}
T {nfin=1: cross-coupled NMOS, instance 2 of 2, as NXN1} 400 3185 0 0 0.15 0.15 {}
