v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dstage: symmetric-load delay stage, replica-biased (VBP, VBN), thermometer band loads B0..B6 (eight bands)} -400 -420 0 0 0.35 0.35 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -290 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -170 0 0 {name=p7 lab=B0}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=B1}
C {ipin.sym} -400 -110 0 0 {name=p9 lab=B2}
C {ipin.sym} -400 -80 0 0 {name=p10 lab=B3}
C {ipin.sym} -400 -50 0 0 {name=p11 lab=B4}
C {ipin.sym} -400 -20 0 0 {name=p12 lab=B5}
C {ipin.sym} -400 10 0 0 {name=p13 lab=B6}
C {ipin.sym} -400 40 0 0 {name=p14 lab=BB0}
C {ipin.sym} -400 70 0 0 {name=p15 lab=BB1}
C {ipin.sym} -400 100 0 0 {name=p16 lab=BB2}
C {ipin.sym} -400 130 0 0 {name=p17 lab=BB3}
C {ipin.sym} -400 160 0 0 {name=p18 lab=BB4}
C {ipin.sym} -400 190 0 0 {name=p19 lab=BB5}
C {ipin.sym} -400 220 0 0 {name=p20 lab=BB6}
C {iopin.sym} -400 250 0 0 {name=p21 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p22 lab=VSS}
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
C {capa.sym} 0 470 0 0 {name=CB1 value="\{0.8e-15*cfac\}" m=1}
C {lab_pin.sym} 0 440 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 0 500 0 0 {name=l30 lab=VSS}
T {fixed load 0.8 fF: band 0 must read early at the search level on a slow seed at ss (band 0 at most T_min - 20 ps); the seven pairs of off switches add their own load} 70 430 0 0 0.2 0.2 {}
C {capa.sym} 420 -300 0 0 {name=CB2 value="\{0.8e-15*cfac\}" m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 420 -270 0 0 {name=l32 lab=VSS}
T {as CB1} 490 -340 0 0 0.2 0.2 {}
C {nfet.sym} 420 30 0 0 {name=NS0P model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 0 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 440 60 0 0 {name=l34 lab=XP0}
C {lab_pin.sym} 400 30 0 0 {name=l35 lab=B0}
C {lab_pin.sym} 440 30 0 0 {name=l36 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 2 fins for the small steps} 490 -10 0 0 0.2 0.2 {}
C {pfet.sym} 420 140 0 0 {name=NPS0P model=pmos_slvt nfin=2}
C {lab_pin.sym} 440 110 0 0 {name=l37 lab=XP0}
C {lab_pin.sym} 440 170 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 400 140 0 0 {name=l39 lab=BB0}
C {lab_pin.sym} 440 140 0 0 {name=l40 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 490 100 0 0 0.2 0.2 {}
C {nfet.sym} 420 250 0 0 {name=NK0P model=nmos_rvt nfin=1}
C {lab_pin.sym} 440 220 0 0 {name=l41 lab=XP0}
C {lab_pin.sym} 440 280 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 400 250 0 0 {name=l43 lab=BB0}
C {lab_pin.sym} 440 250 0 0 {name=l44 lab=VSS}
T {nfin=1: keeper: band off holds XP0 at VSS, so the gate is firmly off and the node is defined} 490 210 0 0 0.2 0.2 {}
C {capa.sym} 420 360 0 0 {name=CP0 value="\{0.14e-15*cfac\}" m=1}
C {lab_pin.sym} 420 330 0 0 {name=l45 lab=XP0}
C {lab_pin.sym} 420 390 0 0 {name=l46 lab=VSS}
T {band 1 step 0.14 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 490 320 0 0 0.2 0.2 {}
C {nfet.sym} 420 470 0 0 {name=NS0N model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 440 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=XN0}
C {lab_pin.sym} 400 470 0 0 {name=l49 lab=B0}
C {lab_pin.sym} 440 470 0 0 {name=l50 lab=VSS}
T {nfin=2: as NS0P} 490 430 0 0 0.2 0.2 {}
C {pfet.sym} 840 -300 0 0 {name=NPS0N model=pmos_slvt nfin=2}
C {lab_pin.sym} 860 -330 0 0 {name=l51 lab=XN0}
C {lab_pin.sym} 860 -270 0 0 {name=l52 lab=OUTN}
C {lab_pin.sym} 820 -300 0 0 {name=l53 lab=BB0}
C {lab_pin.sym} 860 -300 0 0 {name=l54 lab=VDD}
C {nfet.sym} 840 -190 0 0 {name=NK0N model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 -220 0 0 {name=l55 lab=XN0}
C {lab_pin.sym} 860 -160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 820 -190 0 0 {name=l57 lab=BB0}
C {lab_pin.sym} 860 -190 0 0 {name=l58 lab=VSS}
T {nfin=1: keeper: band off holds XN0 at VSS, so the gate is firmly off and the node is defined} 910 -230 0 0 0.2 0.2 {}
C {capa.sym} 840 -80 0 0 {name=CN0 value="\{0.14e-15*cfac\}" m=1}
C {lab_pin.sym} 840 -110 0 0 {name=l59 lab=XN0}
C {lab_pin.sym} 840 -50 0 0 {name=l60 lab=VSS}
T {as CP0} 910 -120 0 0 0.2 0.2 {}
C {nfet.sym} 840 30 0 0 {name=NS1P model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 0 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 860 60 0 0 {name=l62 lab=XP1}
C {lab_pin.sym} 820 30 0 0 {name=l63 lab=B1}
C {lab_pin.sym} 860 30 0 0 {name=l64 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 2 fins for the small steps} 910 -10 0 0 0.2 0.2 {}
C {pfet.sym} 840 140 0 0 {name=NPS1P model=pmos_slvt nfin=2}
C {lab_pin.sym} 860 110 0 0 {name=l65 lab=XP1}
C {lab_pin.sym} 860 170 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 820 140 0 0 {name=l67 lab=BB1}
C {lab_pin.sym} 860 140 0 0 {name=l68 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 910 100 0 0 0.2 0.2 {}
C {nfet.sym} 840 250 0 0 {name=NK1P model=nmos_rvt nfin=1}
C {lab_pin.sym} 860 220 0 0 {name=l69 lab=XP1}
C {lab_pin.sym} 860 280 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l71 lab=BB1}
C {lab_pin.sym} 860 250 0 0 {name=l72 lab=VSS}
T {nfin=1: keeper: band off holds XP1 at VSS, so the gate is firmly off and the node is defined} 910 210 0 0 0.2 0.2 {}
C {capa.sym} 840 360 0 0 {name=CP1 value="\{0.25e-15*cfac\}" m=1}
C {lab_pin.sym} 840 330 0 0 {name=l73 lab=XP1}
C {lab_pin.sym} 840 390 0 0 {name=l74 lab=VSS}
T {band 2 step 0.25 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 910 320 0 0 0.2 0.2 {}
C {nfet.sym} 840 470 0 0 {name=NS1N model=nmos_slvt nfin=2}
C {lab_pin.sym} 860 440 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 860 500 0 0 {name=l76 lab=XN1}
C {lab_pin.sym} 820 470 0 0 {name=l77 lab=B1}
C {lab_pin.sym} 860 470 0 0 {name=l78 lab=VSS}
T {nfin=2: as NS1P} 910 430 0 0 0.2 0.2 {}
C {pfet.sym} 1260 -300 0 0 {name=NPS1N model=pmos_slvt nfin=2}
C {lab_pin.sym} 1280 -330 0 0 {name=l79 lab=XN1}
C {lab_pin.sym} 1280 -270 0 0 {name=l80 lab=OUTN}
C {lab_pin.sym} 1240 -300 0 0 {name=l81 lab=BB1}
C {lab_pin.sym} 1280 -300 0 0 {name=l82 lab=VDD}
C {nfet.sym} 1260 -190 0 0 {name=NK1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 -220 0 0 {name=l83 lab=XN1}
C {lab_pin.sym} 1280 -160 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1240 -190 0 0 {name=l85 lab=BB1}
C {lab_pin.sym} 1280 -190 0 0 {name=l86 lab=VSS}
T {nfin=1: keeper: band off holds XN1 at VSS, so the gate is firmly off and the node is defined} 1330 -230 0 0 0.2 0.2 {}
C {capa.sym} 1260 -80 0 0 {name=CN1 value="\{0.25e-15*cfac\}" m=1}
C {lab_pin.sym} 1260 -110 0 0 {name=l87 lab=XN1}
C {lab_pin.sym} 1260 -50 0 0 {name=l88 lab=VSS}
T {as CP1} 1330 -120 0 0 0.2 0.2 {}
C {nfet.sym} 1260 30 0 0 {name=NS2P model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 0 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 1280 60 0 0 {name=l90 lab=XP2}
C {lab_pin.sym} 1240 30 0 0 {name=l91 lab=B2}
C {lab_pin.sym} 1280 30 0 0 {name=l92 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 2 fins for the small steps} 1330 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1260 140 0 0 {name=NPS2P model=pmos_slvt nfin=2}
C {lab_pin.sym} 1280 110 0 0 {name=l93 lab=XP2}
C {lab_pin.sym} 1280 170 0 0 {name=l94 lab=OUTP}
C {lab_pin.sym} 1240 140 0 0 {name=l95 lab=BB2}
C {lab_pin.sym} 1280 140 0 0 {name=l96 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 1330 100 0 0 0.2 0.2 {}
C {nfet.sym} 1260 250 0 0 {name=NK2P model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 220 0 0 {name=l97 lab=XP2}
C {lab_pin.sym} 1280 280 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1240 250 0 0 {name=l99 lab=BB2}
C {lab_pin.sym} 1280 250 0 0 {name=l100 lab=VSS}
T {nfin=1: keeper: band off holds XP2 at VSS, so the gate is firmly off and the node is defined} 1330 210 0 0 0.2 0.2 {}
C {capa.sym} 1260 360 0 0 {name=CP2 value="\{0.35e-15*cfac\}" m=1}
C {lab_pin.sym} 1260 330 0 0 {name=l101 lab=XP2}
C {lab_pin.sym} 1260 390 0 0 {name=l102 lab=VSS}
T {band 3 step 0.35 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 1330 320 0 0 0.2 0.2 {}
C {nfet.sym} 1260 470 0 0 {name=NS2N model=nmos_slvt nfin=2}
C {lab_pin.sym} 1280 440 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1280 500 0 0 {name=l104 lab=XN2}
C {lab_pin.sym} 1240 470 0 0 {name=l105 lab=B2}
C {lab_pin.sym} 1280 470 0 0 {name=l106 lab=VSS}
T {nfin=2: as NS2P} 1330 430 0 0 0.2 0.2 {}
C {pfet.sym} 1680 -300 0 0 {name=NPS2N model=pmos_slvt nfin=2}
C {lab_pin.sym} 1700 -330 0 0 {name=l107 lab=XN2}
C {lab_pin.sym} 1700 -270 0 0 {name=l108 lab=OUTN}
C {lab_pin.sym} 1660 -300 0 0 {name=l109 lab=BB2}
C {lab_pin.sym} 1700 -300 0 0 {name=l110 lab=VDD}
C {nfet.sym} 1680 -190 0 0 {name=NK2N model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 -220 0 0 {name=l111 lab=XN2}
C {lab_pin.sym} 1700 -160 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1660 -190 0 0 {name=l113 lab=BB2}
C {lab_pin.sym} 1700 -190 0 0 {name=l114 lab=VSS}
T {nfin=1: keeper: band off holds XN2 at VSS, so the gate is firmly off and the node is defined} 1750 -230 0 0 0.2 0.2 {}
C {capa.sym} 1680 -80 0 0 {name=CN2 value="\{0.35e-15*cfac\}" m=1}
C {lab_pin.sym} 1680 -110 0 0 {name=l115 lab=XN2}
C {lab_pin.sym} 1680 -50 0 0 {name=l116 lab=VSS}
T {as CP2} 1750 -120 0 0 0.2 0.2 {}
C {nfet.sym} 1680 30 0 0 {name=NS3P model=nmos_slvt nfin=2}
C {lab_pin.sym} 1700 0 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 1700 60 0 0 {name=l118 lab=XP3}
C {lab_pin.sym} 1660 30 0 0 {name=l119 lab=B3}
C {lab_pin.sym} 1700 30 0 0 {name=l120 lab=VSS}
T {nfin=2: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 2 fins for the small steps} 1750 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1680 140 0 0 {name=NPS3P model=pmos_slvt nfin=2}
C {lab_pin.sym} 1700 110 0 0 {name=l121 lab=XP3}
C {lab_pin.sym} 1700 170 0 0 {name=l122 lab=OUTP}
C {lab_pin.sym} 1660 140 0 0 {name=l123 lab=BB3}
C {lab_pin.sym} 1700 140 0 0 {name=l124 lab=VDD}
T {nfin=2: band switch, PMOS half: passes the top of the swing the NMOS cannot} 1750 100 0 0 0.2 0.2 {}
C {nfet.sym} 1680 250 0 0 {name=NK3P model=nmos_rvt nfin=1}
C {lab_pin.sym} 1700 220 0 0 {name=l125 lab=XP3}
C {lab_pin.sym} 1700 280 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1660 250 0 0 {name=l127 lab=BB3}
C {lab_pin.sym} 1700 250 0 0 {name=l128 lab=VSS}
T {nfin=1: keeper: band off holds XP3 at VSS, so the gate is firmly off and the node is defined} 1750 210 0 0 0.2 0.2 {}
C {capa.sym} 1680 360 0 0 {name=CP3 value="\{0.53e-15*cfac\}" m=1}
C {lab_pin.sym} 1680 330 0 0 {name=l129 lab=XP3}
C {lab_pin.sym} 1680 390 0 0 {name=l130 lab=VSS}
T {band 4 step 0.53 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 1750 320 0 0 0.2 0.2 {}
C {nfet.sym} 1680 470 0 0 {name=NS3N model=nmos_slvt nfin=2}
C {lab_pin.sym} 1700 440 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 1700 500 0 0 {name=l132 lab=XN3}
C {lab_pin.sym} 1660 470 0 0 {name=l133 lab=B3}
C {lab_pin.sym} 1700 470 0 0 {name=l134 lab=VSS}
T {nfin=2: as NS3P} 1750 430 0 0 0.2 0.2 {}
C {pfet.sym} 2100 -300 0 0 {name=NPS3N model=pmos_slvt nfin=2}
C {lab_pin.sym} 2120 -330 0 0 {name=l135 lab=XN3}
C {lab_pin.sym} 2120 -270 0 0 {name=l136 lab=OUTN}
C {lab_pin.sym} 2080 -300 0 0 {name=l137 lab=BB3}
C {lab_pin.sym} 2120 -300 0 0 {name=l138 lab=VDD}
C {nfet.sym} 2100 -190 0 0 {name=NK3N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 -220 0 0 {name=l139 lab=XN3}
C {lab_pin.sym} 2120 -160 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2080 -190 0 0 {name=l141 lab=BB3}
C {lab_pin.sym} 2120 -190 0 0 {name=l142 lab=VSS}
T {nfin=1: keeper: band off holds XN3 at VSS, so the gate is firmly off and the node is defined} 2170 -230 0 0 0.2 0.2 {}
C {capa.sym} 2100 -80 0 0 {name=CN3 value="\{0.53e-15*cfac\}" m=1}
C {lab_pin.sym} 2100 -110 0 0 {name=l143 lab=XN3}
C {lab_pin.sym} 2100 -50 0 0 {name=l144 lab=VSS}
T {as CP3} 2170 -120 0 0 0.2 0.2 {}
C {nfet.sym} 2100 30 0 0 {name=NS4P model=nmos_slvt nfin=3}
C {lab_pin.sym} 2120 0 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 2120 60 0 0 {name=l146 lab=XP4}
C {lab_pin.sym} 2080 30 0 0 {name=l147 lab=B4}
C {lab_pin.sym} 2120 30 0 0 {name=l148 lab=VSS}
T {nfin=3: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 3 fins so the switch's resistance stays small against the 0.67 fF step it carries} 2170 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2100 140 0 0 {name=NPS4P model=pmos_slvt nfin=3}
C {lab_pin.sym} 2120 110 0 0 {name=l149 lab=XP4}
C {lab_pin.sym} 2120 170 0 0 {name=l150 lab=OUTP}
C {lab_pin.sym} 2080 140 0 0 {name=l151 lab=BB4}
C {lab_pin.sym} 2120 140 0 0 {name=l152 lab=VDD}
T {nfin=3: band switch, PMOS half: passes the top of the swing the NMOS cannot} 2170 100 0 0 0.2 0.2 {}
C {nfet.sym} 2100 250 0 0 {name=NK4P model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 220 0 0 {name=l153 lab=XP4}
C {lab_pin.sym} 2120 280 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2080 250 0 0 {name=l155 lab=BB4}
C {lab_pin.sym} 2120 250 0 0 {name=l156 lab=VSS}
T {nfin=1: keeper: band off holds XP4 at VSS, so the gate is firmly off and the node is defined} 2170 210 0 0 0.2 0.2 {}
C {capa.sym} 2100 360 0 0 {name=CP4 value="\{0.67e-15*cfac\}" m=1}
C {lab_pin.sym} 2100 330 0 0 {name=l157 lab=XP4}
C {lab_pin.sym} 2100 390 0 0 {name=l158 lab=VSS}
T {band 5 step 0.67 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 2170 320 0 0 0.2 0.2 {}
C {nfet.sym} 2100 470 0 0 {name=NS4N model=nmos_slvt nfin=3}
C {lab_pin.sym} 2120 440 0 0 {name=l159 lab=OUTN}
C {lab_pin.sym} 2120 500 0 0 {name=l160 lab=XN4}
C {lab_pin.sym} 2080 470 0 0 {name=l161 lab=B4}
C {lab_pin.sym} 2120 470 0 0 {name=l162 lab=VSS}
T {nfin=3: as NS4P} 2170 430 0 0 0.2 0.2 {}
C {pfet.sym} 2520 -300 0 0 {name=NPS4N model=pmos_slvt nfin=3}
C {lab_pin.sym} 2540 -330 0 0 {name=l163 lab=XN4}
C {lab_pin.sym} 2540 -270 0 0 {name=l164 lab=OUTN}
C {lab_pin.sym} 2500 -300 0 0 {name=l165 lab=BB4}
C {lab_pin.sym} 2540 -300 0 0 {name=l166 lab=VDD}
C {nfet.sym} 2520 -190 0 0 {name=NK4N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2540 -220 0 0 {name=l167 lab=XN4}
C {lab_pin.sym} 2540 -160 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 2500 -190 0 0 {name=l169 lab=BB4}
C {lab_pin.sym} 2540 -190 0 0 {name=l170 lab=VSS}
T {nfin=1: keeper: band off holds XN4 at VSS, so the gate is firmly off and the node is defined} 2590 -230 0 0 0.2 0.2 {}
C {capa.sym} 2520 -80 0 0 {name=CN4 value="\{0.67e-15*cfac\}" m=1}
C {lab_pin.sym} 2520 -110 0 0 {name=l171 lab=XN4}
C {lab_pin.sym} 2520 -50 0 0 {name=l172 lab=VSS}
T {as CP4} 2590 -120 0 0 0.2 0.2 {}
C {nfet.sym} 2520 30 0 0 {name=NS5P model=nmos_slvt nfin=4}
C {lab_pin.sym} 2540 0 0 0 {name=l173 lab=OUTP}
C {lab_pin.sym} 2540 60 0 0 {name=l174 lab=XP5}
C {lab_pin.sym} 2500 30 0 0 {name=l175 lab=B5}
C {lab_pin.sym} 2540 30 0 0 {name=l176 lab=VSS}
T {nfin=4: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 4 fins so the switch's resistance stays small against the 0.92 fF step it carries} 2590 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2520 140 0 0 {name=NPS5P model=pmos_slvt nfin=4}
C {lab_pin.sym} 2540 110 0 0 {name=l177 lab=XP5}
C {lab_pin.sym} 2540 170 0 0 {name=l178 lab=OUTP}
C {lab_pin.sym} 2500 140 0 0 {name=l179 lab=BB5}
C {lab_pin.sym} 2540 140 0 0 {name=l180 lab=VDD}
T {nfin=4: band switch, PMOS half: passes the top of the swing the NMOS cannot} 2590 100 0 0 0.2 0.2 {}
C {nfet.sym} 2520 250 0 0 {name=NK5P model=nmos_rvt nfin=1}
C {lab_pin.sym} 2540 220 0 0 {name=l181 lab=XP5}
C {lab_pin.sym} 2540 280 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 2500 250 0 0 {name=l183 lab=BB5}
C {lab_pin.sym} 2540 250 0 0 {name=l184 lab=VSS}
T {nfin=1: keeper: band off holds XP5 at VSS, so the gate is firmly off and the node is defined} 2590 210 0 0 0.2 0.2 {}
C {capa.sym} 2520 360 0 0 {name=CP5 value="\{0.92e-15*cfac\}" m=1}
C {lab_pin.sym} 2520 330 0 0 {name=l185 lab=XP5}
C {lab_pin.sym} 2520 390 0 0 {name=l186 lab=VSS}
T {band 6 step 0.92 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 2590 320 0 0 0.2 0.2 {}
C {nfet.sym} 2520 470 0 0 {name=NS5N model=nmos_slvt nfin=4}
C {lab_pin.sym} 2540 440 0 0 {name=l187 lab=OUTN}
C {lab_pin.sym} 2540 500 0 0 {name=l188 lab=XN5}
C {lab_pin.sym} 2500 470 0 0 {name=l189 lab=B5}
C {lab_pin.sym} 2540 470 0 0 {name=l190 lab=VSS}
T {nfin=4: as NS5P} 2590 430 0 0 0.2 0.2 {}
C {pfet.sym} 2940 -300 0 0 {name=NPS5N model=pmos_slvt nfin=4}
C {lab_pin.sym} 2960 -330 0 0 {name=l191 lab=XN5}
C {lab_pin.sym} 2960 -270 0 0 {name=l192 lab=OUTN}
C {lab_pin.sym} 2920 -300 0 0 {name=l193 lab=BB5}
C {lab_pin.sym} 2960 -300 0 0 {name=l194 lab=VDD}
C {nfet.sym} 2940 -190 0 0 {name=NK5N model=nmos_rvt nfin=1}
C {lab_pin.sym} 2960 -220 0 0 {name=l195 lab=XN5}
C {lab_pin.sym} 2960 -160 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 2920 -190 0 0 {name=l197 lab=BB5}
C {lab_pin.sym} 2960 -190 0 0 {name=l198 lab=VSS}
T {nfin=1: keeper: band off holds XN5 at VSS, so the gate is firmly off and the node is defined} 3010 -230 0 0 0.2 0.2 {}
C {capa.sym} 2940 -80 0 0 {name=CN5 value="\{0.92e-15*cfac\}" m=1}
C {lab_pin.sym} 2940 -110 0 0 {name=l199 lab=XN5}
C {lab_pin.sym} 2940 -50 0 0 {name=l200 lab=VSS}
T {as CP5} 3010 -120 0 0 0.2 0.2 {}
C {nfet.sym} 2940 30 0 0 {name=NS6P model=nmos_slvt nfin=5}
C {lab_pin.sym} 2960 0 0 0 {name=l201 lab=OUTP}
C {lab_pin.sym} 2960 60 0 0 {name=l202 lab=XP6}
C {lab_pin.sym} 2920 30 0 0 {name=l203 lab=B6}
C {lab_pin.sym} 2960 30 0 0 {name=l204 lab=VSS}
T {nfin=5: band switch, NMOS half of a transmission gate: the 0.3-0.7 V swing needs both halves, or the load keeps a history (docs: failure 'band load memory'); 5 fins so the switch's resistance stays small against the 1.23 fF step it carries} 3010 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2940 140 0 0 {name=NPS6P model=pmos_slvt nfin=5}
C {lab_pin.sym} 2960 110 0 0 {name=l205 lab=XP6}
C {lab_pin.sym} 2960 170 0 0 {name=l206 lab=OUTP}
C {lab_pin.sym} 2920 140 0 0 {name=l207 lab=BB6}
C {lab_pin.sym} 2960 140 0 0 {name=l208 lab=VDD}
T {nfin=5: band switch, PMOS half: passes the top of the swing the NMOS cannot} 3010 100 0 0 0.2 0.2 {}
C {nfet.sym} 2940 250 0 0 {name=NK6P model=nmos_rvt nfin=1}
C {lab_pin.sym} 2960 220 0 0 {name=l209 lab=XP6}
C {lab_pin.sym} 2960 280 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2920 250 0 0 {name=l211 lab=BB6}
C {lab_pin.sym} 2960 250 0 0 {name=l212 lab=VSS}
T {nfin=1: keeper: band off holds XP6 at VSS, so the gate is firmly off and the node is defined} 3010 210 0 0 0.2 0.2 {}
C {capa.sym} 2940 360 0 0 {name=CP6 value="\{1.23e-15*cfac\}" m=1}
C {lab_pin.sym} 2940 330 0 0 {name=l213 lab=XP6}
C {lab_pin.sym} 2940 390 0 0 {name=l214 lab=VSS}
T {band 7 step 1.23 fF: steps about 1.18x at the light bands and 1.20x at the heavy ones (ff 105 C), so each band tunes at most about 1.6:1 at 0 C (doc: band plan)} 3010 320 0 0 0.2 0.2 {}
C {nfet.sym} 2940 470 0 0 {name=NS6N model=nmos_slvt nfin=5}
C {lab_pin.sym} 2960 440 0 0 {name=l215 lab=OUTN}
C {lab_pin.sym} 2960 500 0 0 {name=l216 lab=XN6}
C {lab_pin.sym} 2920 470 0 0 {name=l217 lab=B6}
C {lab_pin.sym} 2960 470 0 0 {name=l218 lab=VSS}
T {nfin=5: as NS6P} 3010 430 0 0 0.2 0.2 {}
C {pfet.sym} 3360 -300 0 0 {name=NPS6N model=pmos_slvt nfin=5}
C {lab_pin.sym} 3380 -330 0 0 {name=l219 lab=XN6}
C {lab_pin.sym} 3380 -270 0 0 {name=l220 lab=OUTN}
C {lab_pin.sym} 3340 -300 0 0 {name=l221 lab=BB6}
C {lab_pin.sym} 3380 -300 0 0 {name=l222 lab=VDD}
C {nfet.sym} 3360 -190 0 0 {name=NK6N model=nmos_rvt nfin=1}
C {lab_pin.sym} 3380 -220 0 0 {name=l223 lab=XN6}
C {lab_pin.sym} 3380 -160 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 3340 -190 0 0 {name=l225 lab=BB6}
C {lab_pin.sym} 3380 -190 0 0 {name=l226 lab=VSS}
T {nfin=1: keeper: band off holds XN6 at VSS, so the gate is firmly off and the node is defined} 3430 -230 0 0 0.2 0.2 {}
C {capa.sym} 3360 -80 0 0 {name=CN6 value="\{1.23e-15*cfac\}" m=1}
C {lab_pin.sym} 3360 -110 0 0 {name=l227 lab=XN6}
C {lab_pin.sym} 3360 -50 0 0 {name=l228 lab=VSS}
T {as CP6} 3430 -120 0 0 0.2 0.2 {}
C {capa.sym} 3360 30 0 0 {name=CW_OUTP value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3360 0 0 0 {name=l229 lab=OUTP}
C {lab_pin.sym} 3360 60 0 0 {name=l230 lab=VSS}
T {wire load of a line net} 3430 -10 0 0 0.2 0.2 {}
C {capa.sym} 3360 140 0 0 {name=CW_OUTN value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3360 110 0 0 {name=l231 lab=OUTN}
C {lab_pin.sym} 3360 170 0 0 {name=l232 lab=VSS}
T {wire load of a line net} 3430 100 0 0 0.2 0.2 {}
C {capa.sym} 3360 250 0 0 {name=CW_T value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3360 220 0 0 {name=l233 lab=T}
C {lab_pin.sym} 3360 280 0 0 {name=l234 lab=VSS}
T {wire load of a line net} 3430 210 0 0 0.2 0.2 {}
C {capa.sym} 3360 360 0 0 {name=CW_XP0 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3360 330 0 0 {name=l235 lab=XP0}
C {lab_pin.sym} 3360 390 0 0 {name=l236 lab=VSS}
T {wire load of a line net} 3430 320 0 0 0.2 0.2 {}
C {capa.sym} 3360 470 0 0 {name=CW_XN0 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3360 440 0 0 {name=l237 lab=XN0}
C {lab_pin.sym} 3360 500 0 0 {name=l238 lab=VSS}
T {wire load of a line net} 3430 430 0 0 0.2 0.2 {}
C {capa.sym} 3780 -300 0 0 {name=CW_XP1 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 -330 0 0 {name=l239 lab=XP1}
C {lab_pin.sym} 3780 -270 0 0 {name=l240 lab=VSS}
T {wire load of a line net} 3850 -340 0 0 0.2 0.2 {}
C {capa.sym} 3780 -190 0 0 {name=CW_XN1 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 -220 0 0 {name=l241 lab=XN1}
C {lab_pin.sym} 3780 -160 0 0 {name=l242 lab=VSS}
T {wire load of a line net} 3850 -230 0 0 0.2 0.2 {}
C {capa.sym} 3780 -80 0 0 {name=CW_XP2 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 -110 0 0 {name=l243 lab=XP2}
C {lab_pin.sym} 3780 -50 0 0 {name=l244 lab=VSS}
T {wire load of a line net} 3850 -120 0 0 0.2 0.2 {}
C {capa.sym} 3780 30 0 0 {name=CW_XN2 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 0 0 0 {name=l245 lab=XN2}
C {lab_pin.sym} 3780 60 0 0 {name=l246 lab=VSS}
T {wire load of a line net} 3850 -10 0 0 0.2 0.2 {}
C {capa.sym} 3780 140 0 0 {name=CW_XP3 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 110 0 0 {name=l247 lab=XP3}
C {lab_pin.sym} 3780 170 0 0 {name=l248 lab=VSS}
T {wire load of a line net} 3850 100 0 0 0.2 0.2 {}
C {capa.sym} 3780 250 0 0 {name=CW_XN3 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 220 0 0 {name=l249 lab=XN3}
C {lab_pin.sym} 3780 280 0 0 {name=l250 lab=VSS}
T {wire load of a line net} 3850 210 0 0 0.2 0.2 {}
C {capa.sym} 3780 360 0 0 {name=CW_XP4 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 330 0 0 {name=l251 lab=XP4}
C {lab_pin.sym} 3780 390 0 0 {name=l252 lab=VSS}
T {wire load of a line net} 3850 320 0 0 0.2 0.2 {}
C {capa.sym} 3780 470 0 0 {name=CW_XN4 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 3780 440 0 0 {name=l253 lab=XN4}
C {lab_pin.sym} 3780 500 0 0 {name=l254 lab=VSS}
T {wire load of a line net} 3850 430 0 0 0.2 0.2 {}
C {capa.sym} 4200 -300 0 0 {name=CW_XP5 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 4200 -330 0 0 {name=l255 lab=XP5}
C {lab_pin.sym} 4200 -270 0 0 {name=l256 lab=VSS}
T {wire load of a line net} 4270 -340 0 0 0.2 0.2 {}
C {capa.sym} 4200 -190 0 0 {name=CW_XN5 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 4200 -220 0 0 {name=l257 lab=XN5}
C {lab_pin.sym} 4200 -160 0 0 {name=l258 lab=VSS}
T {wire load of a line net} 4270 -230 0 0 0.2 0.2 {}
C {capa.sym} 4200 -80 0 0 {name=CW_XP6 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 4200 -110 0 0 {name=l259 lab=XP6}
C {lab_pin.sym} 4200 -50 0 0 {name=l260 lab=VSS}
T {wire load of a line net} 4270 -120 0 0 0.2 0.2 {}
C {capa.sym} 4200 30 0 0 {name=CW_XN6 value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 4200 0 0 0 {name=l261 lab=XN6}
C {lab_pin.sym} 4200 60 0 0 {name=l262 lab=VSS}
T {wire load of a line net} 4270 -10 0 0 0.2 0.2 {}
