v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dstage: symmetric-load delay stage, replica-biased (VBP, VBN), thermometer band loads B0..B2} -400 -420 0 0 0.35 0.35 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -290 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -170 0 0 {name=p7 lab=B0}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=B1}
C {ipin.sym} -400 -110 0 0 {name=p9 lab=B2}
C {ipin.sym} -400 -80 0 0 {name=p10 lab=BB0}
C {ipin.sym} -400 -50 0 0 {name=p11 lab=BB1}
C {ipin.sym} -400 -20 0 0 {name=p12 lab=BB2}
C {iopin.sym} -400 10 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p14 lab=VSS}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=T}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {nfin=4: input pair, slvt: input low level = VCTRL (0.3-0.45 V) must turn it off while the on side leaves the tail 0.3 V} 70 -340 0 0 0.2 0.2 {}
C {nfet.sym} 0 -190 0 0 {name=N2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=T}
C {lab_pin.sym} -20 -190 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 20 -190 0 0 {name=l8 lab=VSS}
T {nfin=4: input pair, same as N1} 70 -230 0 0 0.2 0.2 {}
C {nfet.sym} 0 -80 0 0 {name=N3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=T}
C {lab_pin.sym} 20 -50 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=VSS}
T {nfin=4: tail, same fins as the replica tail in rbias; 4 keeps VBN below 0.5 V at the VCTRL floor} 70 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 30 0 0 {name=N4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -20 30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=VDD}
T {nfin=2: diode half of the symmetric load; slvt so VDD-VCTRL = 0.25-0.4 V is above threshold} 70 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 140 0 0 {name=N5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} -20 140 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=VDD}
T {nfin=2: bias half of the symmetric load, equal to N4 (symmetric load needs equal halves)} 70 100 0 0 0.2 0.2 {}
C {pfet.sym} 0 250 0 0 {name=N6 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VDD}
T {nfin=2: as N4} 70 210 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=N7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} -20 360 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VDD}
T {nfin=2: as N5} 70 320 0 0 0.2 0.2 {}
C {capa.sym} 0 470 0 0 {name=CB1 value="\{1.0e-15*cfac\}" m=1}
C {lab_pin.sym} 0 440 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 0 500 0 0 {name=l30 lab=VSS}
T {fixed load: sets band 0 at the VCTRL floor near 10 ps a stage} 70 430 0 0 0.2 0.2 {}
C {capa.sym} 420 -300 0 0 {name=CB2 value="\{1.0e-15*cfac\}" m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 420 -270 0 0 {name=l32 lab=VSS}
T {as CB1} 490 -340 0 0 0.2 0.2 {}
C {nfet.sym} 420 30 0 0 {name=NS0P model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 0 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 440 60 0 0 {name=l42 lab=XP0}
C {lab_pin.sym} 400 30 0 0 {name=l43 lab=B0}
C {lab_pin.sym} 440 30 0 0 {name=l44 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 490 -10 0 0 0.2 0.2 {}
C {pfet.sym} 420 140 0 0 {name=NPS0P model=pmos_slvt nfin=2}
C {lab_pin.sym} 440 110 0 0 {name=l45 lab=XP0}
C {lab_pin.sym} 440 170 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 400 140 0 0 {name=l47 lab=BB0}
C {lab_pin.sym} 440 140 0 0 {name=l48 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 490 100 0 0 0.2 0.2 {}
C {nfet.sym} 420 250 0 0 {name=NK0P model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 220 0 0 {name=l49 lab=XP0}
C {lab_pin.sym} 440 280 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 400 250 0 0 {name=l51 lab=BB0}
C {lab_pin.sym} 440 250 0 0 {name=l52 lab=VSS}
T {nfin=1: keeper: band off holds XP0 at VSS, so the gate is firmly off and the node is defined} 490 210 0 0 0.2 0.2 {}
C {capa.sym} 420 360 0 0 {name=CP0 value="\{0.45e-15*cfac\}" m=1}
C {lab_pin.sym} 420 330 0 0 {name=l53 lab=XP0}
C {lab_pin.sym} 420 390 0 0 {name=l54 lab=VSS}
T {band 1 load: each band about 1.4x the delay of the one below} 490 320 0 0 0.2 0.2 {}
C {nfet.sym} 420 470 0 0 {name=NS0N model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 440 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 440 500 0 0 {name=l56 lab=XN0}
C {lab_pin.sym} 400 470 0 0 {name=l57 lab=B0}
C {lab_pin.sym} 440 470 0 0 {name=l58 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 490 430 0 0 0.2 0.2 {}
C {pfet.sym} 840 -300 0 0 {name=NPS0N model=pmos_slvt nfin=2}
C {lab_pin.sym} 860 -330 0 0 {name=l59 lab=XN0}
C {lab_pin.sym} 860 -270 0 0 {name=l60 lab=OUTN}
C {lab_pin.sym} 820 -300 0 0 {name=l61 lab=BB0}
C {lab_pin.sym} 860 -300 0 0 {name=l62 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 910 -340 0 0 0.2 0.2 {}
C {nfet.sym} 840 -190 0 0 {name=NK0N model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 -220 0 0 {name=l63 lab=XN0}
C {lab_pin.sym} 860 -160 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 820 -190 0 0 {name=l65 lab=BB0}
C {lab_pin.sym} 860 -190 0 0 {name=l66 lab=VSS}
T {nfin=1: keeper: band off holds XN0 at VSS, so the gate is firmly off and the node is defined} 910 -230 0 0 0.2 0.2 {}
C {capa.sym} 840 -80 0 0 {name=CN0 value="\{0.45e-15*cfac\}" m=1}
C {lab_pin.sym} 840 -110 0 0 {name=l67 lab=XN0}
C {lab_pin.sym} 840 -50 0 0 {name=l68 lab=VSS}
T {band 1 load: each band about 1.4x the delay of the one below} 910 -120 0 0 0.2 0.2 {}
C {nfet.sym} 840 250 0 0 {name=NS1P model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 220 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 860 280 0 0 {name=l78 lab=XP1}
C {lab_pin.sym} 820 250 0 0 {name=l79 lab=B1}
C {lab_pin.sym} 860 250 0 0 {name=l80 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 910 210 0 0 0.2 0.2 {}
C {pfet.sym} 840 360 0 0 {name=NPS1P model=pmos_slvt nfin=2}
C {lab_pin.sym} 860 330 0 0 {name=l81 lab=XP1}
C {lab_pin.sym} 860 390 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 820 360 0 0 {name=l83 lab=BB1}
C {lab_pin.sym} 860 360 0 0 {name=l84 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 910 320 0 0 0.2 0.2 {}
C {nfet.sym} 840 470 0 0 {name=NK1P model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 440 0 0 {name=l85 lab=XP1}
C {lab_pin.sym} 860 500 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 820 470 0 0 {name=l87 lab=BB1}
C {lab_pin.sym} 860 470 0 0 {name=l88 lab=VSS}
T {nfin=1: keeper: band off holds XP1 at VSS, so the gate is firmly off and the node is defined} 910 430 0 0 0.2 0.2 {}
C {capa.sym} 1260 -300 0 0 {name=CP1 value="\{0.75e-15*cfac\}" m=1}
C {lab_pin.sym} 1260 -330 0 0 {name=l89 lab=XP1}
C {lab_pin.sym} 1260 -270 0 0 {name=l90 lab=VSS}
T {band 2 load: each band about 1.4x the delay of the one below} 1330 -340 0 0 0.2 0.2 {}
C {nfet.sym} 1260 -190 0 0 {name=NS1N model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 -220 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1280 -160 0 0 {name=l92 lab=XN1}
C {lab_pin.sym} 1240 -190 0 0 {name=l93 lab=B1}
C {lab_pin.sym} 1280 -190 0 0 {name=l94 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 1330 -230 0 0 0.2 0.2 {}
C {pfet.sym} 1260 -80 0 0 {name=NPS1N model=pmos_slvt nfin=2}
C {lab_pin.sym} 1280 -110 0 0 {name=l95 lab=XN1}
C {lab_pin.sym} 1280 -50 0 0 {name=l96 lab=OUTN}
C {lab_pin.sym} 1240 -80 0 0 {name=l97 lab=BB1}
C {lab_pin.sym} 1280 -80 0 0 {name=l98 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 1330 -120 0 0 0.2 0.2 {}
C {nfet.sym} 1260 30 0 0 {name=NK1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 0 0 0 {name=l99 lab=XN1}
C {lab_pin.sym} 1280 60 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1240 30 0 0 {name=l101 lab=BB1}
C {lab_pin.sym} 1280 30 0 0 {name=l102 lab=VSS}
T {nfin=1: keeper: band off holds XN1 at VSS, so the gate is firmly off and the node is defined} 1330 -10 0 0 0.2 0.2 {}
C {capa.sym} 1260 140 0 0 {name=CN1 value="\{0.75e-15*cfac\}" m=1}
C {lab_pin.sym} 1260 110 0 0 {name=l103 lab=XN1}
C {lab_pin.sym} 1260 170 0 0 {name=l104 lab=VSS}
T {band 2 load: each band about 1.4x the delay of the one below} 1330 100 0 0 0.2 0.2 {}
C {nfet.sym} 1260 470 0 0 {name=NS2P model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 440 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 1280 500 0 0 {name=l114 lab=XP2}
C {lab_pin.sym} 1240 470 0 0 {name=l115 lab=B2}
C {lab_pin.sym} 1280 470 0 0 {name=l116 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 1330 430 0 0 0.2 0.2 {}
C {pfet.sym} 1680 -300 0 0 {name=NPS2P model=pmos_slvt nfin=2}
C {lab_pin.sym} 1700 -330 0 0 {name=l117 lab=XP2}
C {lab_pin.sym} 1700 -270 0 0 {name=l118 lab=OUTP}
C {lab_pin.sym} 1660 -300 0 0 {name=l119 lab=BB2}
C {lab_pin.sym} 1700 -300 0 0 {name=l120 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 1750 -340 0 0 0.2 0.2 {}
C {nfet.sym} 1680 -190 0 0 {name=NK2P model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 -220 0 0 {name=l121 lab=XP2}
C {lab_pin.sym} 1700 -160 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1660 -190 0 0 {name=l123 lab=BB2}
C {lab_pin.sym} 1700 -190 0 0 {name=l124 lab=VSS}
T {nfin=1: keeper: band off holds XP2 at VSS, so the gate is firmly off and the node is defined} 1750 -230 0 0 0.2 0.2 {}
C {capa.sym} 1680 -80 0 0 {name=CP2 value="\{1.05e-15*cfac\}" m=1}
C {lab_pin.sym} 1680 -110 0 0 {name=l125 lab=XP2}
C {lab_pin.sym} 1680 -50 0 0 {name=l126 lab=VSS}
T {band 3 load: each band about 1.4x the delay of the one below} 1750 -120 0 0 0.2 0.2 {}
C {nfet.sym} 1680 30 0 0 {name=NS2N model=nmos_slvt nfin=2}
C {lab_pin.sym} 1700 0 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 1700 60 0 0 {name=l128 lab=XN2}
C {lab_pin.sym} 1660 30 0 0 {name=l129 lab=B2}
C {lab_pin.sym} 1700 30 0 0 {name=l130 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory')} 1750 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1680 140 0 0 {name=NPS2N model=pmos_slvt nfin=2}
C {lab_pin.sym} 1700 110 0 0 {name=l131 lab=XN2}
C {lab_pin.sym} 1700 170 0 0 {name=l132 lab=OUTN}
C {lab_pin.sym} 1660 140 0 0 {name=l133 lab=BB2}
C {lab_pin.sym} 1700 140 0 0 {name=l134 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 1750 100 0 0 0.2 0.2 {}
C {nfet.sym} 1680 250 0 0 {name=NK2N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 220 0 0 {name=l135 lab=XN2}
C {lab_pin.sym} 1700 280 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1660 250 0 0 {name=l137 lab=BB2}
C {lab_pin.sym} 1700 250 0 0 {name=l138 lab=VSS}
T {nfin=1: keeper: band off holds XN2 at VSS, so the gate is firmly off and the node is defined} 1750 210 0 0 0.2 0.2 {}
C {capa.sym} 1680 360 0 0 {name=CN2 value="\{1.05e-15*cfac\}" m=1}
C {lab_pin.sym} 1680 330 0 0 {name=l139 lab=XN2}
C {lab_pin.sym} 1680 390 0 0 {name=l140 lab=VSS}
T {band 3 load: each band about 1.4x the delay of the one below} 1750 320 0 0 0.2 0.2 {}
C {capa.sym} 1680 470 0 0 {name=CW_OUTP value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 1680 440 0 0 {name=l141 lab=OUTP}
C {lab_pin.sym} 1680 500 0 0 {name=l142 lab=VSS}
T {wire load of a line net} 1750 430 0 0 0.2 0.2 {}
C {capa.sym} 2100 -300 0 0 {name=CW_OUTN value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 -330 0 0 {name=l143 lab=OUTN}
C {lab_pin.sym} 2100 -270 0 0 {name=l144 lab=VSS}
T {wire load of a line net} 2170 -340 0 0 0.2 0.2 {}
C {capa.sym} 2100 -190 0 0 {name=CW_T value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 -220 0 0 {name=l145 lab=T}
C {lab_pin.sym} 2100 -160 0 0 {name=l146 lab=VSS}
T {wire load of a line net} 2170 -230 0 0 0.2 0.2 {}
C {capa.sym} 2100 -80 0 0 {name=CW_XP0 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 -110 0 0 {name=l147 lab=XP0}
C {lab_pin.sym} 2100 -50 0 0 {name=l148 lab=VSS}
T {wire load of a line net} 2170 -120 0 0 0.2 0.2 {}
C {capa.sym} 2100 30 0 0 {name=CW_XN0 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 0 0 0 {name=l149 lab=XN0}
C {lab_pin.sym} 2100 60 0 0 {name=l150 lab=VSS}
T {wire load of a line net} 2170 -10 0 0 0.2 0.2 {}
C {capa.sym} 2100 140 0 0 {name=CW_XP1 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 110 0 0 {name=l151 lab=XP1}
C {lab_pin.sym} 2100 170 0 0 {name=l152 lab=VSS}
T {wire load of a line net} 2170 100 0 0 0.2 0.2 {}
C {capa.sym} 2100 250 0 0 {name=CW_XN1 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l153 lab=XN1}
C {lab_pin.sym} 2100 280 0 0 {name=l154 lab=VSS}
T {wire load of a line net} 2170 210 0 0 0.2 0.2 {}
C {capa.sym} 2100 360 0 0 {name=CW_XP2 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 330 0 0 {name=l155 lab=XP2}
C {lab_pin.sym} 2100 390 0 0 {name=l156 lab=VSS}
T {wire load of a line net} 2170 320 0 0 0.2 0.2 {}
C {capa.sym} 2100 470 0 0 {name=CW_XN2 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 2100 440 0 0 {name=l157 lab=XN2}
C {lab_pin.sym} 2100 500 0 0 {name=l158 lab=VSS}
T {wire load of a line net} 2170 430 0 0 0.2 0.2 {}
