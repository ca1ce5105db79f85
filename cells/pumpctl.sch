v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pumpctl} 0 -260 0 0 0.4 0.4 {}
T {pumpctl: one pump pulse per update from the latch's DONE. UPP = DONE & DLB & PUMP_EN & (FORCE_UP | not Q); DNP = DONE & DLB & PUMP_EN & not FORCE_UP & Q.} 0 -200 0 0 0.25 0.25 {}
T {One-shot: DLB is DONE inverted and delayed by five stages whose slow edges are two or three devices in series, so each pulse ends a fixed delay after DONE rises} 0 -175 0 0 0.25 0.25 {}
T {about 81 ps at tt, 124 ps at ss 105 C, 57 ps at ff 0 C, not on FB's fall: the step does not follow the period, and the pulse ends well inside T_min/2 = 156 ps.} 0 -150 0 0 0.25 0.25 {}
T {Q settles before DONE rises (DONE waits for the SR latch), so L and LB are steady when the window GB opens: no glitch on the other output.} 0 -125 0 0 0.25 0.25 {}
T {DEC0..DEC3 = last four raw decisions (1 = late), DEC0 newest, shifted on ENF's rising edge (FB falling, 3 cycles after the pulse).} 0 -100 0 0 0.25 0.25 {}
T {Every local net carries cwire*cfac.} 0 -75 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=Q}
C {ipin.sym} -300 40 0 0 {name=p2 lab=DONE}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ENF}
C {ipin.sym} -300 120 0 0 {name=p4 lab=FORCE_UP}
C {ipin.sym} -300 160 0 0 {name=p5 lab=PUMP_EN}
C {opin.sym} -300 200 0 0 {name=p6 lab=UPP}
C {opin.sym} -300 240 0 0 {name=p7 lab=DNP}
C {opin.sym} -300 280 0 0 {name=p8 lab=DEC0}
C {opin.sym} -300 320 0 0 {name=p9 lab=DEC1}
C {opin.sym} -300 360 0 0 {name=p10 lab=DEC2}
C {opin.sym} -300 400 0 0 {name=p11 lab=DEC3}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VSS}
C {pfet.sym} 0 620 0 0 {name=NQIP model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 590 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l2 lab=Q}
C {lab_pin.sym} 20 650 0 0 {name=l3 lab=QN}
C {lab_pin.sym} 20 620 0 0 {name=l4 lab=VDD}
T {nfin=1: QN = not Q} -20 665 0 0 0.15 0.15 {}
C {nfet.sym} 420 620 0 0 {name=NQIN model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 590 0 0 {name=l5 lab=QN}
C {lab_pin.sym} 400 620 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 440 650 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 620 0 0 {name=l8 lab=VSS}
T {nfin=1: QN = not Q} 400 665 0 0 0.15 0.15 {}
C {pfet.sym} 840 620 0 0 {name=NLP1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 860 590 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 620 0 0 {name=l10 lab=QN}
C {lab_pin.sym} 860 650 0 0 {name=l11 lab=l1}
C {lab_pin.sym} 860 620 0 0 {name=l12 lab=VDD}
T {nfin=1: L = NOR(QN, FORCE_UP) = Q & not FORCE_UP (late, not forced)} 820 665 0 0 0.15 0.15 {}
C {pfet.sym} 1260 620 0 0 {name=NLP2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 590 0 0 {name=l13 lab=l1}
C {lab_pin.sym} 1240 620 0 0 {name=l14 lab=FORCE_UP}
C {lab_pin.sym} 1280 650 0 0 {name=l15 lab=L}
C {lab_pin.sym} 1280 620 0 0 {name=l16 lab=VDD}
T {nfin=1: L = NOR(QN, FORCE_UP)} 1240 665 0 0 0.15 0.15 {}
C {nfet.sym} 1680 620 0 0 {name=NLN1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 590 0 0 {name=l17 lab=L}
C {lab_pin.sym} 1660 620 0 0 {name=l18 lab=QN}
C {lab_pin.sym} 1700 650 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 620 0 0 {name=l20 lab=VSS}
T {nfin=1: L = NOR(QN, FORCE_UP)} 1660 665 0 0 0.15 0.15 {}
C {nfet.sym} 2100 620 0 0 {name=NLN2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 590 0 0 {name=l21 lab=L}
C {lab_pin.sym} 2080 620 0 0 {name=l22 lab=FORCE_UP}
C {lab_pin.sym} 2120 650 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 620 0 0 {name=l24 lab=VSS}
T {nfin=1: L = NOR(QN, FORCE_UP)} 2080 665 0 0 0.15 0.15 {}
C {pfet.sym} 0 840 0 0 {name=NLIP model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 810 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=L}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=LB}
C {lab_pin.sym} 20 840 0 0 {name=l28 lab=VDD}
T {nfin=1: LB = not L} -20 885 0 0 0.15 0.15 {}
C {nfet.sym} 420 840 0 0 {name=NLIN model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 810 0 0 {name=l29 lab=LB}
C {lab_pin.sym} 400 840 0 0 {name=l30 lab=L}
C {lab_pin.sym} 440 870 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 840 0 0 {name=l32 lab=VSS}
T {nfin=1: LB = not L} 400 885 0 0 0.15 0.15 {}
C {pfet.sym} 840 840 0 0 {name=NGP1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 860 810 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 840 0 0 {name=l34 lab=DONE}
C {lab_pin.sym} 860 870 0 0 {name=l35 lab=GB}
C {lab_pin.sym} 860 840 0 0 {name=l36 lab=VDD}
T {nfin=1: GB = NAND(DONE, PUMP_EN, DLB): the pulse window} 820 885 0 0 0.15 0.15 {}
C {pfet.sym} 1260 840 0 0 {name=NGP2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 810 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 840 0 0 {name=l38 lab=PUMP_EN}
C {lab_pin.sym} 1280 870 0 0 {name=l39 lab=GB}
C {lab_pin.sym} 1280 840 0 0 {name=l40 lab=VDD}
T {nfin=1: GB = NAND(DONE, PUMP_EN, DLB)} 1240 885 0 0 0.15 0.15 {}
C {nfet.sym} 1680 840 0 0 {name=NGN1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1700 810 0 0 {name=l41 lab=GB}
C {lab_pin.sym} 1660 840 0 0 {name=l42 lab=DONE}
C {lab_pin.sym} 1700 870 0 0 {name=l43 lab=g1}
C {lab_pin.sym} 1700 840 0 0 {name=l44 lab=VSS}
T {nfin=2: GB = NAND(DONE, PUMP_EN, DLB), stacked x3} 1660 885 0 0 0.15 0.15 {}
C {nfet.sym} 2100 840 0 0 {name=NGN2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2120 810 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 2080 840 0 0 {name=l46 lab=PUMP_EN}
C {lab_pin.sym} 2120 870 0 0 {name=l47 lab=g2}
C {lab_pin.sym} 2120 840 0 0 {name=l48 lab=VSS}
T {nfin=2: GB = NAND(DONE, PUMP_EN, DLB), stacked x3} 2080 885 0 0 0.15 0.15 {}
C {pfet.sym} 0 1060 0 0 {name=NUP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1030 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 1060 0 0 {name=l50 lab=GB}
C {lab_pin.sym} 20 1090 0 0 {name=l51 lab=u1}
C {lab_pin.sym} 20 1060 0 0 {name=l52 lab=VDD}
T {nfin=2: UPP = NOR(GB, L), LVT x2 stack drives the pump switch} -20 1105 0 0 0.15 0.15 {}
C {pfet.sym} 420 1060 0 0 {name=NUP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 1030 0 0 {name=l53 lab=u1}
C {lab_pin.sym} 400 1060 0 0 {name=l54 lab=L}
C {lab_pin.sym} 440 1090 0 0 {name=l55 lab=UPP}
C {lab_pin.sym} 440 1060 0 0 {name=l56 lab=VDD}
T {nfin=2: UPP = NOR(GB, L)} 400 1105 0 0 0.15 0.15 {}
C {nfet.sym} 840 1060 0 0 {name=NUN1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 1030 0 0 {name=l57 lab=UPP}
C {lab_pin.sym} 820 1060 0 0 {name=l58 lab=GB}
C {lab_pin.sym} 860 1090 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 860 1060 0 0 {name=l60 lab=VSS}
T {nfin=1: UPP = NOR(GB, L)} 820 1105 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1060 0 0 {name=NUN2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 1030 0 0 {name=l61 lab=UPP}
C {lab_pin.sym} 1240 1060 0 0 {name=l62 lab=L}
C {lab_pin.sym} 1280 1090 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 1060 0 0 {name=l64 lab=VSS}
T {nfin=1: UPP = NOR(GB, L)} 1240 1105 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1060 0 0 {name=NDP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1030 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 1060 0 0 {name=l66 lab=GB}
C {lab_pin.sym} 1700 1090 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 1700 1060 0 0 {name=l68 lab=VDD}
T {nfin=2: DNP = NOR(GB, LB), as UPP} 1660 1105 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1060 0 0 {name=NDP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 1030 0 0 {name=l69 lab=d1}
C {lab_pin.sym} 2080 1060 0 0 {name=l70 lab=LB}
C {lab_pin.sym} 2120 1090 0 0 {name=l71 lab=DNP}
C {lab_pin.sym} 2120 1060 0 0 {name=l72 lab=VDD}
T {nfin=2: DNP = NOR(GB, LB)} 2080 1105 0 0 0.15 0.15 {}
C {nfet.sym} 0 1280 0 0 {name=NDN1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1250 0 0 {name=l73 lab=DNP}
C {lab_pin.sym} -20 1280 0 0 {name=l74 lab=GB}
C {lab_pin.sym} 20 1310 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l76 lab=VSS}
T {nfin=1: DNP = NOR(GB, LB)} -20 1325 0 0 0.15 0.15 {}
C {nfet.sym} 420 1280 0 0 {name=NDN2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 1250 0 0 {name=l77 lab=DNP}
C {lab_pin.sym} 400 1280 0 0 {name=l78 lab=LB}
C {lab_pin.sym} 440 1310 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 440 1280 0 0 {name=l80 lab=VSS}
T {nfin=1: DNP = NOR(GB, LB)} 400 1325 0 0 0.15 0.15 {}
C {pfet.sym} 840 1280 0 0 {name=NEIP model=pmos_rvt nfin=2}
C {lab_pin.sym} 860 1250 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 820 1280 0 0 {name=l82 lab=ENF}
C {lab_pin.sym} 860 1310 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 860 1280 0 0 {name=l84 lab=VDD}
T {nfin=2: ENB = not ENF: one sharp local clock for the four flops} 820 1325 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1280 0 0 {name=NEIN model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 1250 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 1240 1280 0 0 {name=l86 lab=ENF}
C {lab_pin.sym} 1280 1310 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 1280 0 0 {name=l88 lab=VSS}
T {nfin=2: ENB = not ENF: one sharp local clock for the four flops} 1240 1325 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1280 0 0 {name=NF01P model=pmos_rvt nfin=1}
C {lab_pin.sym} 1700 1250 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1700 1310 0 0 {name=l91 lab=xF0}
C {lab_pin.sym} 1700 1280 0 0 {name=l92 lab=VDD}
T {nfin=1: DEC0 flop, z0 = not d: stage 1} 1660 1325 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1280 0 0 {name=NF01C model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 1250 0 0 {name=l93 lab=xF0}
C {lab_pin.sym} 2080 1280 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 2120 1310 0 0 {name=l95 lab=nF0}
C {lab_pin.sym} 2120 1280 0 0 {name=l96 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while ENB = 0 a rising d cannot share x's charge with n1} 2080 1325 0 0 0.15 0.15 {}
C {nfet.sym} 0 1500 0 0 {name=NF01N model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l97 lab=nF0}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 20 1530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l100 lab=VSS}
T {nfin=1: stage 1 data NMOS} -20 1545 0 0 0.15 0.15 {}
C {nfet.sym} 420 1500 0 0 {name=NF02C model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 1470 0 0 {name=l101 lab=yF0}
C {lab_pin.sym} 400 1500 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 440 1530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 440 1500 0 0 {name=l104 lab=VSS}
T {nfin=1: stage 2 reset} 400 1545 0 0 0.15 0.15 {}
C {pfet.sym} 840 1500 0 0 {name=NF02Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1470 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1500 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 860 1530 0 0 {name=l107 lab=pF0}
C {lab_pin.sym} 860 1500 0 0 {name=l108 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 (PMOS stack)} 820 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1500 0 0 {name=NF02P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1470 0 0 {name=l109 lab=pF0}
C {lab_pin.sym} 1240 1500 0 0 {name=l110 lab=xF0}
C {lab_pin.sym} 1280 1530 0 0 {name=l111 lab=yF0}
C {lab_pin.sym} 1280 1500 0 0 {name=l112 lab=VDD}
T {nfin=2: stage 2} 1240 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1500 0 0 {name=NF03N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 1470 0 0 {name=l113 lab=z0}
C {lab_pin.sym} 1660 1500 0 0 {name=l114 lab=yF0}
C {lab_pin.sym} 1700 1530 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1500 0 0 {name=l116 lab=VSS}
T {nfin=1: stage 3 pull-down} 1660 1545 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1500 0 0 {name=NF03P model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 1470 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2080 1500 0 0 {name=l118 lab=yF0}
C {lab_pin.sym} 2120 1530 0 0 {name=l119 lab=qF0}
C {lab_pin.sym} 2120 1500 0 0 {name=l120 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 2080 1545 0 0 0.15 0.15 {}
C {pfet.sym} 0 1720 0 0 {name=NF03C model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1690 0 0 {name=l121 lab=qF0}
C {lab_pin.sym} -20 1720 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 20 1750 0 0 {name=l123 lab=z0}
C {lab_pin.sym} 20 1720 0 0 {name=l124 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while ENB = 1 z keeps its charge from p3} -20 1765 0 0 0.15 0.15 {}
C {pfet.sym} 420 1720 0 0 {name=NB0P model=pmos_rvt nfin=1}
C {lab_pin.sym} 440 1690 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 400 1720 0 0 {name=l126 lab=z0}
C {lab_pin.sym} 440 1750 0 0 {name=l127 lab=DEC0}
C {lab_pin.sym} 440 1720 0 0 {name=l128 lab=VDD}
T {nfin=1: DEC0 = not z0: static output, buffers the dynamic z0} 400 1765 0 0 0.15 0.15 {}
C {nfet.sym} 840 1720 0 0 {name=NB0N model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 1690 0 0 {name=l129 lab=DEC0}
C {lab_pin.sym} 820 1720 0 0 {name=l130 lab=z0}
C {lab_pin.sym} 860 1750 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 860 1720 0 0 {name=l132 lab=VSS}
T {nfin=1: DEC0 = not z0: static output, buffers the dynamic z0} 820 1765 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1720 0 0 {name=NF11P model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 1690 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1240 1720 0 0 {name=l134 lab=DEC0}
C {lab_pin.sym} 1280 1750 0 0 {name=l135 lab=xF1}
C {lab_pin.sym} 1280 1720 0 0 {name=l136 lab=VDD}
T {nfin=1: DEC1 flop, z1 = not d: stage 1} 1240 1765 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1720 0 0 {name=NF11C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 1690 0 0 {name=l137 lab=xF1}
C {lab_pin.sym} 1660 1720 0 0 {name=l138 lab=ENB}
C {lab_pin.sym} 1700 1750 0 0 {name=l139 lab=nF1}
C {lab_pin.sym} 1700 1720 0 0 {name=l140 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while ENB = 0 a rising d cannot share x's charge with n1} 1660 1765 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1720 0 0 {name=NF11N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 1690 0 0 {name=l141 lab=nF1}
C {lab_pin.sym} 2080 1720 0 0 {name=l142 lab=DEC0}
C {lab_pin.sym} 2120 1750 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 1720 0 0 {name=l144 lab=VSS}
T {nfin=1: stage 1 data NMOS} 2080 1765 0 0 0.15 0.15 {}
C {nfet.sym} 0 1940 0 0 {name=NF12C model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1910 0 0 {name=l145 lab=yF1}
C {lab_pin.sym} -20 1940 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 20 1970 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1940 0 0 {name=l148 lab=VSS}
T {nfin=1: stage 2 reset} -20 1985 0 0 0.15 0.15 {}
C {pfet.sym} 420 1940 0 0 {name=NF12Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 1910 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 400 1940 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 440 1970 0 0 {name=l151 lab=pF1}
C {lab_pin.sym} 440 1940 0 0 {name=l152 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 (PMOS stack)} 400 1985 0 0 0.15 0.15 {}
C {pfet.sym} 840 1940 0 0 {name=NF12P model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1910 0 0 {name=l153 lab=pF1}
C {lab_pin.sym} 820 1940 0 0 {name=l154 lab=xF1}
C {lab_pin.sym} 860 1970 0 0 {name=l155 lab=yF1}
C {lab_pin.sym} 860 1940 0 0 {name=l156 lab=VDD}
T {nfin=2: stage 2} 820 1985 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1940 0 0 {name=NF13N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 1910 0 0 {name=l157 lab=z1}
C {lab_pin.sym} 1240 1940 0 0 {name=l158 lab=yF1}
C {lab_pin.sym} 1280 1970 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 1940 0 0 {name=l160 lab=VSS}
T {nfin=1: stage 3 pull-down} 1240 1985 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1940 0 0 {name=NF13P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1910 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1660 1940 0 0 {name=l162 lab=yF1}
C {lab_pin.sym} 1700 1970 0 0 {name=l163 lab=qF1}
C {lab_pin.sym} 1700 1940 0 0 {name=l164 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 1660 1985 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1940 0 0 {name=NF13C model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 1910 0 0 {name=l165 lab=qF1}
C {lab_pin.sym} 2080 1940 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} 2120 1970 0 0 {name=l167 lab=z1}
C {lab_pin.sym} 2120 1940 0 0 {name=l168 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while ENB = 1 z keeps its charge from p3} 2080 1985 0 0 0.15 0.15 {}
C {pfet.sym} 0 2160 0 0 {name=NB1P model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 2130 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=l170 lab=z1}
C {lab_pin.sym} 20 2190 0 0 {name=l171 lab=DEC1}
C {lab_pin.sym} 20 2160 0 0 {name=l172 lab=VDD}
T {nfin=1: DEC1 = not z1: static output, buffers the dynamic z1} -20 2205 0 0 0.15 0.15 {}
C {nfet.sym} 420 2160 0 0 {name=NB1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 2130 0 0 {name=l173 lab=DEC1}
C {lab_pin.sym} 400 2160 0 0 {name=l174 lab=z1}
C {lab_pin.sym} 440 2190 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 440 2160 0 0 {name=l176 lab=VSS}
T {nfin=1: DEC1 = not z1: static output, buffers the dynamic z1} 400 2205 0 0 0.15 0.15 {}
C {pfet.sym} 840 2160 0 0 {name=NF21P model=pmos_rvt nfin=1}
C {lab_pin.sym} 860 2130 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 820 2160 0 0 {name=l178 lab=DEC1}
C {lab_pin.sym} 860 2190 0 0 {name=l179 lab=xF2}
C {lab_pin.sym} 860 2160 0 0 {name=l180 lab=VDD}
T {nfin=1: DEC2 flop, z2 = not d: stage 1} 820 2205 0 0 0.15 0.15 {}
C {nfet.sym} 1260 2160 0 0 {name=NF21C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 2130 0 0 {name=l181 lab=xF2}
C {lab_pin.sym} 1240 2160 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 1280 2190 0 0 {name=l183 lab=nF2}
C {lab_pin.sym} 1280 2160 0 0 {name=l184 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while ENB = 0 a rising d cannot share x's charge with n1} 1240 2205 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2160 0 0 {name=NF21N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 2130 0 0 {name=l185 lab=nF2}
C {lab_pin.sym} 1660 2160 0 0 {name=l186 lab=DEC1}
C {lab_pin.sym} 1700 2190 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1700 2160 0 0 {name=l188 lab=VSS}
T {nfin=1: stage 1 data NMOS} 1660 2205 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2160 0 0 {name=NF22C model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 2130 0 0 {name=l189 lab=yF2}
C {lab_pin.sym} 2080 2160 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 2120 2190 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2120 2160 0 0 {name=l192 lab=VSS}
T {nfin=1: stage 2 reset} 2080 2205 0 0 0.15 0.15 {}
C {pfet.sym} 0 2380 0 0 {name=NF22Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2350 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -20 2380 0 0 {name=l194 lab=ENB}
C {lab_pin.sym} 20 2410 0 0 {name=l195 lab=pF2}
C {lab_pin.sym} 20 2380 0 0 {name=l196 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 (PMOS stack)} -20 2425 0 0 0.15 0.15 {}
C {pfet.sym} 420 2380 0 0 {name=NF22P model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 2350 0 0 {name=l197 lab=pF2}
C {lab_pin.sym} 400 2380 0 0 {name=l198 lab=xF2}
C {lab_pin.sym} 440 2410 0 0 {name=l199 lab=yF2}
C {lab_pin.sym} 440 2380 0 0 {name=l200 lab=VDD}
T {nfin=2: stage 2} 400 2425 0 0 0.15 0.15 {}
C {nfet.sym} 840 2380 0 0 {name=NF23N model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 2350 0 0 {name=l201 lab=z2}
C {lab_pin.sym} 820 2380 0 0 {name=l202 lab=yF2}
C {lab_pin.sym} 860 2410 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 860 2380 0 0 {name=l204 lab=VSS}
T {nfin=1: stage 3 pull-down} 820 2425 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2380 0 0 {name=NF23P model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 2350 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1240 2380 0 0 {name=l206 lab=yF2}
C {lab_pin.sym} 1280 2410 0 0 {name=l207 lab=qF2}
C {lab_pin.sym} 1280 2380 0 0 {name=l208 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 1240 2425 0 0 0.15 0.15 {}
C {pfet.sym} 1680 2380 0 0 {name=NF23C model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 2350 0 0 {name=l209 lab=qF2}
C {lab_pin.sym} 1660 2380 0 0 {name=l210 lab=ENB}
C {lab_pin.sym} 1700 2410 0 0 {name=l211 lab=z2}
C {lab_pin.sym} 1700 2380 0 0 {name=l212 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while ENB = 1 z keeps its charge from p3} 1660 2425 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2380 0 0 {name=NB2P model=pmos_rvt nfin=1}
C {lab_pin.sym} 2120 2350 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 2080 2380 0 0 {name=l214 lab=z2}
C {lab_pin.sym} 2120 2410 0 0 {name=l215 lab=DEC2}
C {lab_pin.sym} 2120 2380 0 0 {name=l216 lab=VDD}
T {nfin=1: DEC2 = not z2: static output, buffers the dynamic z2} 2080 2425 0 0 0.15 0.15 {}
C {nfet.sym} 0 2600 0 0 {name=NB2N model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l217 lab=DEC2}
C {lab_pin.sym} -20 2600 0 0 {name=l218 lab=z2}
C {lab_pin.sym} 20 2630 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l220 lab=VSS}
T {nfin=1: DEC2 = not z2: static output, buffers the dynamic z2} -20 2645 0 0 0.15 0.15 {}
C {pfet.sym} 420 2600 0 0 {name=NF31P model=pmos_rvt nfin=1}
C {lab_pin.sym} 440 2570 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 400 2600 0 0 {name=l222 lab=DEC2}
C {lab_pin.sym} 440 2630 0 0 {name=l223 lab=xF3}
C {lab_pin.sym} 440 2600 0 0 {name=l224 lab=VDD}
T {nfin=1: DEC3 flop, z3 = not d: stage 1} 400 2645 0 0 0.15 0.15 {}
C {nfet.sym} 840 2600 0 0 {name=NF31C model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 2570 0 0 {name=l225 lab=xF3}
C {lab_pin.sym} 820 2600 0 0 {name=l226 lab=ENB}
C {lab_pin.sym} 860 2630 0 0 {name=l227 lab=nF3}
C {lab_pin.sym} 860 2600 0 0 {name=l228 lab=VSS}
T {nfin=1: stage 1 clock, next to x: while ENB = 0 a rising d cannot share x's charge with n1} 820 2645 0 0 0.15 0.15 {}
C {nfet.sym} 1260 2600 0 0 {name=NF31N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 2570 0 0 {name=l229 lab=nF3}
C {lab_pin.sym} 1240 2600 0 0 {name=l230 lab=DEC2}
C {lab_pin.sym} 1280 2630 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1280 2600 0 0 {name=l232 lab=VSS}
T {nfin=1: stage 1 data NMOS} 1240 2645 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2600 0 0 {name=NF32C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 2570 0 0 {name=l233 lab=yF3}
C {lab_pin.sym} 1660 2600 0 0 {name=l234 lab=ENB}
C {lab_pin.sym} 1700 2630 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1700 2600 0 0 {name=l236 lab=VSS}
T {nfin=1: stage 2 reset} 1660 2645 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2600 0 0 {name=NF32Q model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 2570 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 2080 2600 0 0 {name=l238 lab=ENB}
C {lab_pin.sym} 2120 2630 0 0 {name=l239 lab=pF3}
C {lab_pin.sym} 2120 2600 0 0 {name=l240 lab=VDD}
T {nfin=2: stage 2 clock, LVT x2 (PMOS stack)} 2080 2645 0 0 0.15 0.15 {}
C {pfet.sym} 0 2820 0 0 {name=NF32P model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2790 0 0 {name=l241 lab=pF3}
C {lab_pin.sym} -20 2820 0 0 {name=l242 lab=xF3}
C {lab_pin.sym} 20 2850 0 0 {name=l243 lab=yF3}
C {lab_pin.sym} 20 2820 0 0 {name=l244 lab=VDD}
T {nfin=2: stage 2} -20 2865 0 0 0.15 0.15 {}
C {nfet.sym} 420 2820 0 0 {name=NF33N model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 2790 0 0 {name=l245 lab=z3}
C {lab_pin.sym} 400 2820 0 0 {name=l246 lab=yF3}
C {lab_pin.sym} 440 2850 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 440 2820 0 0 {name=l248 lab=VSS}
T {nfin=1: stage 3 pull-down} 400 2865 0 0 0.15 0.15 {}
C {pfet.sym} 840 2820 0 0 {name=NF33P model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 2790 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 820 2820 0 0 {name=l250 lab=yF3}
C {lab_pin.sym} 860 2850 0 0 {name=l251 lab=qF3}
C {lab_pin.sym} 860 2820 0 0 {name=l252 lab=VDD}
T {nfin=2: stage 3 pull-up, LVT x2 (stack)} 820 2865 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2820 0 0 {name=NF33C model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 2790 0 0 {name=l253 lab=qF3}
C {lab_pin.sym} 1240 2820 0 0 {name=l254 lab=ENB}
C {lab_pin.sym} 1280 2850 0 0 {name=l255 lab=z3}
C {lab_pin.sym} 1280 2820 0 0 {name=l256 lab=VDD}
T {nfin=2: stage 3 clock, next to z: while ENB = 1 z keeps its charge from p3} 1240 2865 0 0 0.15 0.15 {}
C {pfet.sym} 1680 2820 0 0 {name=NB3P model=pmos_rvt nfin=1}
C {lab_pin.sym} 1700 2790 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1660 2820 0 0 {name=l258 lab=z3}
C {lab_pin.sym} 1700 2850 0 0 {name=l259 lab=DEC3}
C {lab_pin.sym} 1700 2820 0 0 {name=l260 lab=VDD}
T {nfin=1: DEC3 = not z3: static output, buffers the dynamic z3} 1660 2865 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2820 0 0 {name=NB3N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 2790 0 0 {name=l261 lab=DEC3}
C {lab_pin.sym} 2080 2820 0 0 {name=l262 lab=z3}
C {lab_pin.sym} 2120 2850 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2120 2820 0 0 {name=l264 lab=VSS}
T {nfin=1: DEC3 = not z3: static output, buffers the dynamic z3} 2080 2865 0 0 0.15 0.15 {}
C {capa.sym} 0 3100 0 0 {name=C1 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l265 lab=QN}
C {lab_pin.sym} 0 3130 0 0 {name=l266 lab=VSS}
C {capa.sym} 160 3100 0 0 {name=C2 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 3070 0 0 {name=l267 lab=l1}
C {lab_pin.sym} 160 3130 0 0 {name=l268 lab=VSS}
C {capa.sym} 320 3100 0 0 {name=C3 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 3070 0 0 {name=l269 lab=L}
C {lab_pin.sym} 320 3130 0 0 {name=l270 lab=VSS}
C {capa.sym} 480 3100 0 0 {name=C4 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 480 3070 0 0 {name=l271 lab=LB}
C {lab_pin.sym} 480 3130 0 0 {name=l272 lab=VSS}
C {capa.sym} 640 3100 0 0 {name=C5 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 640 3070 0 0 {name=l273 lab=GB}
C {lab_pin.sym} 640 3130 0 0 {name=l274 lab=VSS}
C {capa.sym} 800 3100 0 0 {name=C6 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 800 3070 0 0 {name=l275 lab=g1}
C {lab_pin.sym} 800 3130 0 0 {name=l276 lab=VSS}
C {capa.sym} 960 3100 0 0 {name=C7 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 960 3070 0 0 {name=l277 lab=u1}
C {lab_pin.sym} 960 3130 0 0 {name=l278 lab=VSS}
C {capa.sym} 1120 3100 0 0 {name=C8 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1120 3070 0 0 {name=l279 lab=d1}
C {lab_pin.sym} 1120 3130 0 0 {name=l280 lab=VSS}
C {capa.sym} 1280 3100 0 0 {name=C9 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1280 3070 0 0 {name=l281 lab=ENB}
C {lab_pin.sym} 1280 3130 0 0 {name=l282 lab=VSS}
C {capa.sym} 1440 3100 0 0 {name=C10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1440 3070 0 0 {name=l283 lab=xF0}
C {lab_pin.sym} 1440 3130 0 0 {name=l284 lab=VSS}
C {capa.sym} 0 3260 0 0 {name=C11 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 3230 0 0 {name=l285 lab=yF0}
C {lab_pin.sym} 0 3290 0 0 {name=l286 lab=VSS}
C {capa.sym} 160 3260 0 0 {name=C12 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 3230 0 0 {name=l287 lab=nF0}
C {lab_pin.sym} 160 3290 0 0 {name=l288 lab=VSS}
C {capa.sym} 320 3260 0 0 {name=C13 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 3230 0 0 {name=l289 lab=pF0}
C {lab_pin.sym} 320 3290 0 0 {name=l290 lab=VSS}
C {capa.sym} 480 3260 0 0 {name=C14 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 480 3230 0 0 {name=l291 lab=qF0}
C {lab_pin.sym} 480 3290 0 0 {name=l292 lab=VSS}
C {capa.sym} 640 3260 0 0 {name=C15 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 640 3230 0 0 {name=l293 lab=z0}
C {lab_pin.sym} 640 3290 0 0 {name=l294 lab=VSS}
C {capa.sym} 800 3260 0 0 {name=C16 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 800 3230 0 0 {name=l295 lab=xF1}
C {lab_pin.sym} 800 3290 0 0 {name=l296 lab=VSS}
C {capa.sym} 960 3260 0 0 {name=C17 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 960 3230 0 0 {name=l297 lab=yF1}
C {lab_pin.sym} 960 3290 0 0 {name=l298 lab=VSS}
C {capa.sym} 1120 3260 0 0 {name=C18 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1120 3230 0 0 {name=l299 lab=nF1}
C {lab_pin.sym} 1120 3290 0 0 {name=l300 lab=VSS}
C {capa.sym} 1280 3260 0 0 {name=C19 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1280 3230 0 0 {name=l301 lab=pF1}
C {lab_pin.sym} 1280 3290 0 0 {name=l302 lab=VSS}
C {capa.sym} 1440 3260 0 0 {name=C20 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1440 3230 0 0 {name=l303 lab=qF1}
C {lab_pin.sym} 1440 3290 0 0 {name=l304 lab=VSS}
C {capa.sym} 0 3420 0 0 {name=C21 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 3390 0 0 {name=l305 lab=z1}
C {lab_pin.sym} 0 3450 0 0 {name=l306 lab=VSS}
C {capa.sym} 160 3420 0 0 {name=C22 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 3390 0 0 {name=l307 lab=xF2}
C {lab_pin.sym} 160 3450 0 0 {name=l308 lab=VSS}
C {capa.sym} 320 3420 0 0 {name=C23 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 3390 0 0 {name=l309 lab=yF2}
C {lab_pin.sym} 320 3450 0 0 {name=l310 lab=VSS}
C {capa.sym} 480 3420 0 0 {name=C24 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 480 3390 0 0 {name=l311 lab=nF2}
C {lab_pin.sym} 480 3450 0 0 {name=l312 lab=VSS}
C {capa.sym} 640 3420 0 0 {name=C25 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 640 3390 0 0 {name=l313 lab=pF2}
C {lab_pin.sym} 640 3450 0 0 {name=l314 lab=VSS}
C {capa.sym} 800 3420 0 0 {name=C26 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 800 3390 0 0 {name=l315 lab=qF2}
C {lab_pin.sym} 800 3450 0 0 {name=l316 lab=VSS}
C {capa.sym} 960 3420 0 0 {name=C27 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 960 3390 0 0 {name=l317 lab=z2}
C {lab_pin.sym} 960 3450 0 0 {name=l318 lab=VSS}
C {capa.sym} 1120 3420 0 0 {name=C28 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1120 3390 0 0 {name=l319 lab=xF3}
C {lab_pin.sym} 1120 3450 0 0 {name=l320 lab=VSS}
C {capa.sym} 1280 3420 0 0 {name=C29 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1280 3390 0 0 {name=l321 lab=yF3}
C {lab_pin.sym} 1280 3450 0 0 {name=l322 lab=VSS}
C {capa.sym} 1440 3420 0 0 {name=C30 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1440 3390 0 0 {name=l323 lab=nF3}
C {lab_pin.sym} 1440 3450 0 0 {name=l324 lab=VSS}
C {capa.sym} 0 3580 0 0 {name=C31 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 3550 0 0 {name=l325 lab=pF3}
C {lab_pin.sym} 0 3610 0 0 {name=l326 lab=VSS}
C {capa.sym} 160 3580 0 0 {name=C32 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 160 3550 0 0 {name=l327 lab=qF3}
C {lab_pin.sym} 160 3610 0 0 {name=l328 lab=VSS}
C {capa.sym} 320 3580 0 0 {name=C33 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 320 3550 0 0 {name=l329 lab=z3}
C {lab_pin.sym} 320 3610 0 0 {name=l330 lab=VSS}
C {pfet.sym} 0 3900 0 0 {name=NGP3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 3870 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l502 lab=DLB}
C {lab_pin.sym} 20 3930 0 0 {name=l503 lab=GB}
C {lab_pin.sym} 20 3900 0 0 {name=l504 lab=VDD}
T {nfin=1: GB = NAND(DONE, PUMP_EN, DLB): DLB ends the pulse} -20 3945 0 0 0.15 0.15 {}
C {nfet.sym} 420 3900 0 0 {name=NGN3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 440 3870 0 0 {name=l505 lab=g2}
C {lab_pin.sym} 400 3900 0 0 {name=l506 lab=DLB}
C {lab_pin.sym} 440 3930 0 0 {name=l507 lab=VSS}
C {lab_pin.sym} 440 3900 0 0 {name=l508 lab=VSS}
T {nfin=2: GB = NAND(DONE, PUMP_EN, DLB), stacked x3} 400 3945 0 0 0.15 0.15 {}
C {nfet.sym} 840 3900 0 0 {name=NDL0A model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 3870 0 0 {name=l509 lab=dm00}
C {lab_pin.sym} 820 3900 0 0 {name=l510 lab=DONE}
C {lab_pin.sym} 860 3930 0 0 {name=l511 lab=VSS}
C {lab_pin.sym} 860 3900 0 0 {name=l512 lab=VSS}
T {nfin=1: one-shot delay stage 1, slow fall: 2 in series} 820 3945 0 0 0.15 0.15 {}
C {nfet.sym} 1260 3900 0 0 {name=NDL0B model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 3870 0 0 {name=l513 lab=dl1}
C {lab_pin.sym} 1240 3900 0 0 {name=l514 lab=DONE}
C {lab_pin.sym} 1280 3930 0 0 {name=l515 lab=dm00}
C {lab_pin.sym} 1280 3900 0 0 {name=l516 lab=VSS}
T {nfin=1: one-shot delay stage 1, slow fall: 2 in series} 1240 3945 0 0 0.15 0.15 {}
C {pfet.sym} 1680 3900 0 0 {name=NDL0R model=pmos_rvt nfin=1}
C {lab_pin.sym} 1700 3870 0 0 {name=l517 lab=VDD}
C {lab_pin.sym} 1660 3900 0 0 {name=l518 lab=DONE}
C {lab_pin.sym} 1700 3930 0 0 {name=l519 lab=dl1}
C {lab_pin.sym} 1700 3900 0 0 {name=l520 lab=VDD}
T {nfin=1: one-shot delay stage 1, fast reset} 1660 3945 0 0 0.15 0.15 {}
C {pfet.sym} 2100 3900 0 0 {name=NDL1A model=pmos_rvt nfin=1}
C {lab_pin.sym} 2120 3870 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} 2080 3900 0 0 {name=l522 lab=dl1}
C {lab_pin.sym} 2120 3930 0 0 {name=l523 lab=dm10}
C {lab_pin.sym} 2120 3900 0 0 {name=l524 lab=VDD}
T {nfin=1: one-shot delay stage 2, slow rise: 2 in series} 2080 3945 0 0 0.15 0.15 {}
C {pfet.sym} 0 4120 0 0 {name=NDL1B model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 4090 0 0 {name=l525 lab=dm10}
C {lab_pin.sym} -20 4120 0 0 {name=l526 lab=dl1}
C {lab_pin.sym} 20 4150 0 0 {name=l527 lab=dl2}
C {lab_pin.sym} 20 4120 0 0 {name=l528 lab=VDD}
T {nfin=1: one-shot delay stage 2, slow rise: 2 in series} -20 4165 0 0 0.15 0.15 {}
C {nfet.sym} 420 4120 0 0 {name=NDL1R model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 4090 0 0 {name=l529 lab=dl2}
C {lab_pin.sym} 400 4120 0 0 {name=l530 lab=dl1}
C {lab_pin.sym} 440 4150 0 0 {name=l531 lab=VSS}
C {lab_pin.sym} 440 4120 0 0 {name=l532 lab=VSS}
T {nfin=1: one-shot delay stage 2, fast reset} 400 4165 0 0 0.15 0.15 {}
C {nfet.sym} 840 4120 0 0 {name=NDL2A model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 4090 0 0 {name=l533 lab=dm20}
C {lab_pin.sym} 820 4120 0 0 {name=l534 lab=dl2}
C {lab_pin.sym} 860 4150 0 0 {name=l535 lab=VSS}
C {lab_pin.sym} 860 4120 0 0 {name=l536 lab=VSS}
T {nfin=1: one-shot delay stage 3, slow fall: 2 in series} 820 4165 0 0 0.15 0.15 {}
C {nfet.sym} 1260 4120 0 0 {name=NDL2B model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 4090 0 0 {name=l537 lab=dl3}
C {lab_pin.sym} 1240 4120 0 0 {name=l538 lab=dl2}
C {lab_pin.sym} 1280 4150 0 0 {name=l539 lab=dm20}
C {lab_pin.sym} 1280 4120 0 0 {name=l540 lab=VSS}
T {nfin=1: one-shot delay stage 3, slow fall: 2 in series} 1240 4165 0 0 0.15 0.15 {}
C {pfet.sym} 1680 4120 0 0 {name=NDL2R model=pmos_rvt nfin=1}
C {lab_pin.sym} 1700 4090 0 0 {name=l541 lab=VDD}
C {lab_pin.sym} 1660 4120 0 0 {name=l542 lab=dl2}
C {lab_pin.sym} 1700 4150 0 0 {name=l543 lab=dl3}
C {lab_pin.sym} 1700 4120 0 0 {name=l544 lab=VDD}
T {nfin=1: one-shot delay stage 3, fast reset} 1660 4165 0 0 0.15 0.15 {}
C {pfet.sym} 2100 4120 0 0 {name=NDL3A model=pmos_rvt nfin=1}
C {lab_pin.sym} 2120 4090 0 0 {name=l545 lab=VDD}
C {lab_pin.sym} 2080 4120 0 0 {name=l546 lab=dl3}
C {lab_pin.sym} 2120 4150 0 0 {name=l547 lab=dm30}
C {lab_pin.sym} 2120 4120 0 0 {name=l548 lab=VDD}
T {nfin=1: one-shot delay stage 4, slow rise: 2 in series} 2080 4165 0 0 0.15 0.15 {}
C {pfet.sym} 0 4340 0 0 {name=NDL3B model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 4310 0 0 {name=l549 lab=dm30}
C {lab_pin.sym} -20 4340 0 0 {name=l550 lab=dl3}
C {lab_pin.sym} 20 4370 0 0 {name=l551 lab=dl4}
C {lab_pin.sym} 20 4340 0 0 {name=l552 lab=VDD}
T {nfin=1: one-shot delay stage 4, slow rise: 2 in series} -20 4385 0 0 0.15 0.15 {}
C {nfet.sym} 420 4340 0 0 {name=NDL3R model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 4310 0 0 {name=l553 lab=dl4}
C {lab_pin.sym} 400 4340 0 0 {name=l554 lab=dl3}
C {lab_pin.sym} 440 4370 0 0 {name=l555 lab=VSS}
C {lab_pin.sym} 440 4340 0 0 {name=l556 lab=VSS}
T {nfin=1: one-shot delay stage 4, fast reset} 400 4385 0 0 0.15 0.15 {}
C {nfet.sym} 840 4340 0 0 {name=NDL4A model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 4310 0 0 {name=l557 lab=dm40}
C {lab_pin.sym} 820 4340 0 0 {name=l558 lab=dl4}
C {lab_pin.sym} 860 4370 0 0 {name=l559 lab=VSS}
C {lab_pin.sym} 860 4340 0 0 {name=l560 lab=VSS}
T {nfin=1: one-shot delay stage 5, slow fall: 3 in series} 820 4385 0 0 0.15 0.15 {}
C {nfet.sym} 1260 4340 0 0 {name=NDL4B model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 4310 0 0 {name=l561 lab=dm41}
C {lab_pin.sym} 1240 4340 0 0 {name=l562 lab=dl4}
C {lab_pin.sym} 1280 4370 0 0 {name=l563 lab=dm40}
C {lab_pin.sym} 1280 4340 0 0 {name=l564 lab=VSS}
T {nfin=1: one-shot delay stage 5, slow fall: 3 in series} 1240 4385 0 0 0.15 0.15 {}
C {nfet.sym} 1680 4340 0 0 {name=NDL4C model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 4310 0 0 {name=l565 lab=DLB}
C {lab_pin.sym} 1660 4340 0 0 {name=l566 lab=dl4}
C {lab_pin.sym} 1700 4370 0 0 {name=l567 lab=dm41}
C {lab_pin.sym} 1700 4340 0 0 {name=l568 lab=VSS}
T {nfin=1: one-shot delay stage 5, slow fall: 3 in series} 1660 4385 0 0 0.15 0.15 {}
C {pfet.sym} 2100 4340 0 0 {name=NDL4R model=pmos_rvt nfin=1}
C {lab_pin.sym} 2120 4310 0 0 {name=l569 lab=VDD}
C {lab_pin.sym} 2080 4340 0 0 {name=l570 lab=dl4}
C {lab_pin.sym} 2120 4370 0 0 {name=l571 lab=DLB}
C {lab_pin.sym} 2120 4340 0 0 {name=l572 lab=VDD}
T {nfin=1: one-shot delay stage 5, fast reset} 2080 4385 0 0 0.15 0.15 {}
C {capa.sym} 0 4560 0 0 {name=C41 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 4530 0 0 {name=l573 lab=g2}
C {lab_pin.sym} 0 4590 0 0 {name=l574 lab=VSS}
C {capa.sym} 420 4560 0 0 {name=C42 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 420 4530 0 0 {name=l575 lab=dl1}
C {lab_pin.sym} 420 4590 0 0 {name=l576 lab=VSS}
C {capa.sym} 840 4560 0 0 {name=C43 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 4530 0 0 {name=l577 lab=dl2}
C {lab_pin.sym} 840 4590 0 0 {name=l578 lab=VSS}
C {capa.sym} 1260 4560 0 0 {name=C44 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1260 4530 0 0 {name=l579 lab=dl3}
C {lab_pin.sym} 1260 4590 0 0 {name=l580 lab=VSS}
C {capa.sym} 1680 4560 0 0 {name=C45 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1680 4530 0 0 {name=l581 lab=dl4}
C {lab_pin.sym} 1680 4590 0 0 {name=l582 lab=VSS}
C {capa.sym} 2100 4560 0 0 {name=C46 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 2100 4530 0 0 {name=l583 lab=DLB}
C {lab_pin.sym} 2100 4590 0 0 {name=l584 lab=VSS}
C {capa.sym} 0 4780 0 0 {name=C47 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 0 4750 0 0 {name=l585 lab=dm00}
C {lab_pin.sym} 0 4810 0 0 {name=l586 lab=VSS}
C {capa.sym} 420 4780 0 0 {name=C48 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 420 4750 0 0 {name=l587 lab=dm10}
C {lab_pin.sym} 420 4810 0 0 {name=l588 lab=VSS}
C {capa.sym} 840 4780 0 0 {name=C49 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 4750 0 0 {name=l589 lab=dm20}
C {lab_pin.sym} 840 4810 0 0 {name=l590 lab=VSS}
C {capa.sym} 1260 4780 0 0 {name=C50 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1260 4750 0 0 {name=l591 lab=dm30}
C {lab_pin.sym} 1260 4810 0 0 {name=l592 lab=VSS}
C {capa.sym} 1680 4780 0 0 {name=C51 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1680 4750 0 0 {name=l593 lab=dm40}
C {lab_pin.sym} 1680 4810 0 0 {name=l594 lab=VSS}
C {capa.sym} 2100 4780 0 0 {name=C52 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 2100 4750 0 0 {name=l595 lab=dm41}
C {lab_pin.sym} 2100 4810 0 0 {name=l596 lab=VSS}
