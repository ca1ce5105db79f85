v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div4} 0 -260 0 0 0.4 0.4 {}
T {tspc_div4: divide-by-4 on CK's falling edges (2-bit Johnson counter of falling-edge TSPC flops), self-starting.} 0 -200 0 0 0.25 0.25 {}
T {Q4 = B (50 % duty, changes on CK's falling edges); Q4B = not B. ENF = A & B: high for exactly one CK cycle in four,} 0 -175 0 0 0.25 0.25 {}
T {from one falling edge to the next, so it covers one rising edge of CK (the latch's evaluation) and changes only while CK is low.} 0 -150 0 0 0.25 0.25 {}
T {The flops' outputs A and B are dynamic while CK = 1 (half a CK period). Every local net carries cwire*cfac.} 0 -125 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {opin.sym} -300 40 0 0 {name=p2 lab=Q4}
C {opin.sym} -300 80 0 0 {name=p3 lab=Q4B}
C {opin.sym} -300 120 0 0 {name=p4 lab=ENF}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 340 0 0 {name=NA1P model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 310 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=xA}
C {lab_pin.sym} 20 340 0 0 {name=l4 lab=VDD}
T {nfin=1: flop A, A' = not B: stage 1, x = not d while CK = 1} -20 385 0 0 0.15 0.15 {}
C {nfet.sym} 420 340 0 0 {name=NA1C model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 310 0 0 {name=l5 lab=xA}
C {lab_pin.sym} 400 340 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 440 370 0 0 {name=l7 lab=nA}
C {lab_pin.sym} 440 340 0 0 {name=l8 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while CK = 0 a rising d cannot share x's charge with n1} 400 385 0 0 0.15 0.15 {}
C {nfet.sym} 840 340 0 0 {name=NA1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 310 0 0 {name=l9 lab=nA}
C {lab_pin.sym} 820 340 0 0 {name=l10 lab=B}
C {lab_pin.sym} 860 370 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 340 0 0 {name=l12 lab=VSS}
T {nfin=1: stage 1 data NMOS} 820 385 0 0 0.15 0.15 {}
C {nfet.sym} 1260 340 0 0 {name=NA2C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 310 0 0 {name=l13 lab=yA}
C {lab_pin.sym} 1240 340 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1280 370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 340 0 0 {name=l16 lab=VSS}
T {nfin=1: stage 2 reset: y = 0 while CK = 1} 1240 385 0 0 0.15 0.15 {}
C {pfet.sym} 1680 340 0 0 {name=NA2Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 310 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 340 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1700 370 0 0 {name=l19 lab=pA}
C {lab_pin.sym} 1700 340 0 0 {name=l20 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 for the PMOS stack at 0.665 V} 1660 385 0 0 0.15 0.15 {}
C {pfet.sym} 2100 340 0 0 {name=NA2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 310 0 0 {name=l21 lab=pA}
C {lab_pin.sym} 2080 340 0 0 {name=l22 lab=xA}
C {lab_pin.sym} 2120 370 0 0 {name=l23 lab=yA}
C {lab_pin.sym} 2120 340 0 0 {name=l24 lab=VDD}
T {nfin=2: stage 2: y rises after CK falls if x = 0} 2080 385 0 0 0.15 0.15 {}
C {nfet.sym} 0 560 0 0 {name=NA3N model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=A}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=yA}
C {lab_pin.sym} 20 590 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l28 lab=VSS}
T {nfin=1: stage 3 pull-down} -20 605 0 0 0.15 0.15 {}
C {pfet.sym} 420 560 0 0 {name=NA3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 530 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 400 560 0 0 {name=l30 lab=yA}
C {lab_pin.sym} 440 590 0 0 {name=l31 lab=qA}
C {lab_pin.sym} 440 560 0 0 {name=l32 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 400 605 0 0 0.15 0.15 {}
C {pfet.sym} 840 560 0 0 {name=NA3C model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 530 0 0 {name=l33 lab=qA}
C {lab_pin.sym} 820 560 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 860 590 0 0 {name=l35 lab=A}
C {lab_pin.sym} 860 560 0 0 {name=l36 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while CK = 1 z keeps its charge from p3; z is driven only while CK = 0} 820 605 0 0 0.15 0.15 {}
C {pfet.sym} 1260 560 0 0 {name=NB1P model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 530 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 560 0 0 {name=l38 lab=AB}
C {lab_pin.sym} 1280 590 0 0 {name=l39 lab=xB}
C {lab_pin.sym} 1280 560 0 0 {name=l40 lab=VDD}
T {nfin=1: flop B, B' = A (d = AB = not A): stage 1, x = not d while CK = 1} 1240 605 0 0 0.15 0.15 {}
C {nfet.sym} 1680 560 0 0 {name=NB1C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 530 0 0 {name=l41 lab=xB}
C {lab_pin.sym} 1660 560 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1700 590 0 0 {name=l43 lab=nB}
C {lab_pin.sym} 1700 560 0 0 {name=l44 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while CK = 0 a rising d cannot share x's charge with n1} 1660 605 0 0 0.15 0.15 {}
C {nfet.sym} 2100 560 0 0 {name=NB1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 530 0 0 {name=l45 lab=nB}
C {lab_pin.sym} 2080 560 0 0 {name=l46 lab=AB}
C {lab_pin.sym} 2120 590 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 560 0 0 {name=l48 lab=VSS}
T {nfin=1: stage 1 data NMOS} 2080 605 0 0 0.15 0.15 {}
C {nfet.sym} 0 780 0 0 {name=NB2C model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=yB}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 810 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=VSS}
T {nfin=1: stage 2 reset: y = 0 while CK = 1} -20 825 0 0 0.15 0.15 {}
C {pfet.sym} 420 780 0 0 {name=NB2Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 750 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 440 810 0 0 {name=l55 lab=pB}
C {lab_pin.sym} 440 780 0 0 {name=l56 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 for the PMOS stack at 0.665 V} 400 825 0 0 0.15 0.15 {}
C {pfet.sym} 840 780 0 0 {name=NB2P model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 750 0 0 {name=l57 lab=pB}
C {lab_pin.sym} 820 780 0 0 {name=l58 lab=xB}
C {lab_pin.sym} 860 810 0 0 {name=l59 lab=yB}
C {lab_pin.sym} 860 780 0 0 {name=l60 lab=VDD}
T {nfin=2: stage 2: y rises after CK falls if x = 0} 820 825 0 0 0.15 0.15 {}
C {nfet.sym} 1260 780 0 0 {name=NB3N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 750 0 0 {name=l61 lab=B}
C {lab_pin.sym} 1240 780 0 0 {name=l62 lab=yB}
C {lab_pin.sym} 1280 810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l64 lab=VSS}
T {nfin=1: stage 3 pull-down} 1240 825 0 0 0.15 0.15 {}
C {pfet.sym} 1680 780 0 0 {name=NB3P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 750 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 780 0 0 {name=l66 lab=yB}
C {lab_pin.sym} 1700 810 0 0 {name=l67 lab=qB}
C {lab_pin.sym} 1700 780 0 0 {name=l68 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 1660 825 0 0 0.15 0.15 {}
C {pfet.sym} 2100 780 0 0 {name=NB3C model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 750 0 0 {name=l69 lab=qB}
C {lab_pin.sym} 2080 780 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 2120 810 0 0 {name=l71 lab=B}
C {lab_pin.sym} 2120 780 0 0 {name=l72 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while CK = 1 z keeps its charge from p3; z is driven only while CK = 0} 2080 825 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=NIAP model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=A}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=AB}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=VDD}
T {nfin=1: AB = not A, the d of flop B} -20 1045 0 0 0.15 0.15 {}
C {nfet.sym} 420 1000 0 0 {name=NIAN model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 970 0 0 {name=l77 lab=AB}
C {lab_pin.sym} 400 1000 0 0 {name=l78 lab=A}
C {lab_pin.sym} 440 1030 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l80 lab=VSS}
T {nfin=1: AB = not A} 400 1045 0 0 0.15 0.15 {}
C {pfet.sym} 840 1000 0 0 {name=NO1P model=pmos_rvt nfin=2}
C {lab_pin.sym} 860 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l82 lab=B}
C {lab_pin.sym} 860 1030 0 0 {name=l83 lab=Q4B}
C {lab_pin.sym} 860 1000 0 0 {name=l84 lab=VDD}
T {nfin=2: Q4B = not B, buffers the dynamic node B} 820 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1000 0 0 {name=NO1N model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 970 0 0 {name=l85 lab=Q4B}
C {lab_pin.sym} 1240 1000 0 0 {name=l86 lab=B}
C {lab_pin.sym} 1280 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l88 lab=VSS}
T {nfin=2: Q4B driver} 1240 1045 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1000 0 0 {name=NO2P model=pmos_rvt nfin=3}
C {lab_pin.sym} 1700 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1660 1000 0 0 {name=l90 lab=Q4B}
C {lab_pin.sym} 1700 1030 0 0 {name=l91 lab=Q4}
C {lab_pin.sym} 1700 1000 0 0 {name=l92 lab=VDD}
T {nfin=3: Q4 = B: clocks the next divider (8 clocked gates) or the logic} 1660 1045 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1000 0 0 {name=NO2N model=nmos_rvt nfin=2}
C {lab_pin.sym} 2120 970 0 0 {name=l93 lab=Q4}
C {lab_pin.sym} 2080 1000 0 0 {name=l94 lab=Q4B}
C {lab_pin.sym} 2120 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l96 lab=VSS}
T {nfin=2: Q4 driver} 2080 1045 0 0 0.15 0.15 {}
C {pfet.sym} 0 1220 0 0 {name=NE1P model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1190 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l98 lab=A}
C {lab_pin.sym} 20 1250 0 0 {name=l99 lab=EB}
C {lab_pin.sym} 20 1220 0 0 {name=l100 lab=VDD}
T {nfin=1: EB = NAND(A, B)} -20 1265 0 0 0.15 0.15 {}
C {pfet.sym} 420 1220 0 0 {name=NE2P model=pmos_rvt nfin=1}
C {lab_pin.sym} 440 1190 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 400 1220 0 0 {name=l102 lab=B}
C {lab_pin.sym} 440 1250 0 0 {name=l103 lab=EB}
C {lab_pin.sym} 440 1220 0 0 {name=l104 lab=VDD}
T {nfin=1: EB = NAND(A, B)} 400 1265 0 0 0.15 0.15 {}
C {nfet.sym} 840 1220 0 0 {name=NE1N model=nmos_rvt nfin=2}
C {lab_pin.sym} 860 1190 0 0 {name=l105 lab=EB}
C {lab_pin.sym} 820 1220 0 0 {name=l106 lab=A}
C {lab_pin.sym} 860 1250 0 0 {name=l107 lab=e1}
C {lab_pin.sym} 860 1220 0 0 {name=l108 lab=VSS}
T {nfin=2: EB = NAND(A, B), stacked x2} 820 1265 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1220 0 0 {name=NE2N model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 1190 0 0 {name=l109 lab=e1}
C {lab_pin.sym} 1240 1220 0 0 {name=l110 lab=B}
C {lab_pin.sym} 1280 1250 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1220 0 0 {name=l112 lab=VSS}
T {nfin=2: EB = NAND(A, B), stacked x2} 1240 1265 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1220 0 0 {name=NE3P model=pmos_rvt nfin=4}
C {lab_pin.sym} 1700 1190 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1660 1220 0 0 {name=l114 lab=EB}
C {lab_pin.sym} 1700 1250 0 0 {name=l115 lab=ENF}
C {lab_pin.sym} 1700 1220 0 0 {name=l116 lab=VDD}
T {nfin=4: ENF driver: latch enable (32-fin gate), the DEC clock, wire} 1660 1265 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1220 0 0 {name=NE3N model=nmos_rvt nfin=3}
C {lab_pin.sym} 2120 1190 0 0 {name=l117 lab=ENF}
C {lab_pin.sym} 2080 1220 0 0 {name=l118 lab=EB}
C {lab_pin.sym} 2120 1250 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1220 0 0 {name=l120 lab=VSS}
T {nfin=3: ENF driver} 2080 1265 0 0 0.15 0.15 {}
C {capa.sym} 0 1500 0 0 {name=C1 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l121 lab=xA}
C {lab_pin.sym} 0 1530 0 0 {name=l122 lab=VSS}
C {capa.sym} 160 1500 0 0 {name=C2 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 1470 0 0 {name=l123 lab=yA}
C {lab_pin.sym} 160 1530 0 0 {name=l124 lab=VSS}
C {capa.sym} 320 1500 0 0 {name=C3 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 1470 0 0 {name=l125 lab=nA}
C {lab_pin.sym} 320 1530 0 0 {name=l126 lab=VSS}
C {capa.sym} 480 1500 0 0 {name=C4 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 480 1470 0 0 {name=l127 lab=pA}
C {lab_pin.sym} 480 1530 0 0 {name=l128 lab=VSS}
C {capa.sym} 640 1500 0 0 {name=C5 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 640 1470 0 0 {name=l129 lab=qA}
C {lab_pin.sym} 640 1530 0 0 {name=l130 lab=VSS}
C {capa.sym} 800 1500 0 0 {name=C6 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l131 lab=xB}
C {lab_pin.sym} 800 1530 0 0 {name=l132 lab=VSS}
C {capa.sym} 960 1500 0 0 {name=C7 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 960 1470 0 0 {name=l133 lab=yB}
C {lab_pin.sym} 960 1530 0 0 {name=l134 lab=VSS}
C {capa.sym} 1120 1500 0 0 {name=C8 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1120 1470 0 0 {name=l135 lab=nB}
C {lab_pin.sym} 1120 1530 0 0 {name=l136 lab=VSS}
C {capa.sym} 1280 1500 0 0 {name=C9 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1280 1470 0 0 {name=l137 lab=pB}
C {lab_pin.sym} 1280 1530 0 0 {name=l138 lab=VSS}
C {capa.sym} 1440 1500 0 0 {name=C10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1440 1470 0 0 {name=l139 lab=qB}
C {lab_pin.sym} 1440 1530 0 0 {name=l140 lab=VSS}
C {capa.sym} 0 1660 0 0 {name=C11 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 1630 0 0 {name=l141 lab=A}
C {lab_pin.sym} 0 1690 0 0 {name=l142 lab=VSS}
C {capa.sym} 160 1660 0 0 {name=C12 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 1630 0 0 {name=l143 lab=B}
C {lab_pin.sym} 160 1690 0 0 {name=l144 lab=VSS}
C {capa.sym} 320 1660 0 0 {name=C13 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 1630 0 0 {name=l145 lab=AB}
C {lab_pin.sym} 320 1690 0 0 {name=l146 lab=VSS}
C {capa.sym} 480 1660 0 0 {name=C14 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 480 1630 0 0 {name=l147 lab=EB}
C {lab_pin.sym} 480 1690 0 0 {name=l148 lab=VSS}
C {capa.sym} 640 1660 0 0 {name=C15 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 640 1630 0 0 {name=l149 lab=e1}
C {lab_pin.sym} 640 1690 0 0 {name=l150 lab=VSS}
