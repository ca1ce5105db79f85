v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump into C_loop to VDD, current from VBN and the band, turbo x3, preset, comparator clamps} 0 -320 0 0 0.35 0.35 {}
T {UPP = 1 raises VCTRL (more line delay), DNP = 1 lowers it. Current: VBN -> NR1/NR2 -> PMOS diode (4 fins + band legs 2, 2, 4)} 0 -290 0 0 0.2 0.2 {}
T {-> UP source (2 fins) and, through PM/NDI, the DN source (2 fins); TURBO adds 4-fin legs (x3). Clamps: comparators against the} 0 -270 0 0 0.2 0.2 {}
T {divider taps VHI/VLO block UP above VHI and DN below VLO, so nothing shunts VCTRL inside the range (no clamp leakage).} 0 -250 0 0 0.2 0.2 {}
T {To move the clamps, change the R1:R2:R3 ratio (levels scale with VDD). Fine step tuning: nfin of PD0; trim: CLOOP value.} 0 -230 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=UPP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=DNP}
C {ipin.sym} -300 80 0 0 {name=p3 lab=TURBO}
C {ipin.sym} -300 120 0 0 {name=p4 lab=B0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=B1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=B2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -300 280 0 0 {name=p8 lab=PRESET}
C {ipin.sym} -300 320 0 0 {name=p9 lab=VPRE}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VCTRL}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS}
C {nfet.sym} 100 100 0 0 {name=NR1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=RS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {nfin=1: reference, gate at the line's VBN: pump current follows the line current (R5); lvt like the tail} 190 60 0 0 0.15 0.15 {}
C {nfet.sym} 520 100 0 0 {name=NR2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=RS}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {nfin=1: second reference device in series: halves the current (about 8 uA at VBN 0.45 V, tt) to save power} 610 60 0 0 0.15 0.15 {}
C {pfet.sym} 940 100 0 0 {name=NPD0 model=pmos_lvt nfin=4}
C {lab_pin.sym} 960 130 0 0 {name=l9 lab=PBIAS}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 960 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=VDD}
T {nfin=4: STEP TUNING DEVICE: base diode leg; fine step ~ 1/(4 + band legs); 3 -> x1.33, 5 -> x0.8} 1030 60 0 0 0.15 0.15 {}
C {pfet.sym} 1360 100 0 0 {name=NPD1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 130 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1380 70 0 0 {name=l15 lab=SL0}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=VDD}
T {nfin=2: band leg for B0: diode 4 -> 6 fins, current x0.67 (band 1)} 1450 60 0 0 0.15 0.15 {}
C {pfet.sym} 100 300 0 0 {name=NPS1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=SL0}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=B0B}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=VDD}
T {nfin=2: switch of the B0 leg, on when B0 = 1; at the source so its gate swings the full 0.7 V} 190 260 0 0 0.15 0.15 {}
C {pfet.sym} 520 300 0 0 {name=NPD2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 330 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 540 270 0 0 {name=l23 lab=SL1}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=VDD}
T {nfin=2: band leg for B1: 6 -> 8 fins, x0.75 (band 2)} 610 260 0 0 0.15 0.15 {}
C {pfet.sym} 940 300 0 0 {name=NPS2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 960 330 0 0 {name=l25 lab=SL1}
C {lab_pin.sym} 920 300 0 0 {name=l26 lab=B1B}
C {lab_pin.sym} 960 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 300 0 0 {name=l28 lab=VDD}
T {nfin=2: switch of the B1 leg} 1030 260 0 0 0.15 0.15 {}
C {pfet.sym} 1360 300 0 0 {name=NPD3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1380 330 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 1340 300 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 1380 270 0 0 {name=l31 lab=SL2}
C {lab_pin.sym} 1380 300 0 0 {name=l32 lab=VDD}
T {nfin=4: band leg for B2: 8 -> 12 fins, x0.67 (band 3)} 1450 260 0 0 0.15 0.15 {}
C {pfet.sym} 100 500 0 0 {name=NPS3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 530 0 0 {name=l33 lab=SL2}
C {lab_pin.sym} 80 500 0 0 {name=l34 lab=B2B}
C {lab_pin.sym} 120 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 120 500 0 0 {name=l36 lab=VDD}
T {nfin=2: switch of the B2 leg} 190 460 0 0 0.15 0.15 {}
C {pfet.sym} 520 500 0 0 {name=NPM model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 530 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 500 500 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 540 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 540 500 0 0 {name=l40 lab=VDD}
T {nfin=2: copies the unit current into the NMOS diode; 2 fins = the UP source, so DN matches UP} 610 460 0 0 0.15 0.15 {}
C {nfet.sym} 940 500 0 0 {name=NDI model=nmos_lvt nfin=2}
C {lab_pin.sym} 960 470 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 920 500 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 960 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 960 500 0 0 {name=l44 lab=VSS}
T {nfin=2: NMOS diode; 2 fins = the DN source, 1:1} 1030 460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 500 0 0 {name=NPU model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 530 0 0 {name=l45 lab=XU}
C {lab_pin.sym} 1340 500 0 0 {name=l46 lab=PBIAS}
C {lab_pin.sym} 1380 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l48 lab=VDD}
T {nfin=2: UP fine source, 2 fins: 1:2 of the 4-fin diode} 1450 460 0 0 0.15 0.15 {}
C {pfet.sym} 100 700 0 0 {name=NPUT model=pmos_lvt nfin=4}
C {lab_pin.sym} 120 730 0 0 {name=l49 lab=XUT}
C {lab_pin.sym} 80 700 0 0 {name=l50 lab=PBIAS}
C {lab_pin.sym} 120 670 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 120 700 0 0 {name=l52 lab=VDD}
T {nfin=4: UP turbo source, 4 fins: turbo = 3 x fine} 190 660 0 0 0.15 0.15 {}
C {pfet.sym} 520 700 0 0 {name=NPTU model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 730 0 0 {name=l53 lab=XU}
C {lab_pin.sym} 500 700 0 0 {name=l54 lab=TURBOB}
C {lab_pin.sym} 540 670 0 0 {name=l55 lab=XUT}
C {lab_pin.sym} 540 700 0 0 {name=l56 lab=VDD}
T {nfin=2: turbo enable (static): joins the turbo source to the UP node} 610 660 0 0 0.15 0.15 {}
C {pfet.sym} 940 700 0 0 {name=NPSU model=pmos_lvt nfin=2}
C {lab_pin.sym} 960 730 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 920 700 0 0 {name=l58 lab=UPG}
C {lab_pin.sym} 960 670 0 0 {name=l59 lab=XU}
C {lab_pin.sym} 960 700 0 0 {name=l60 lab=VDD}
T {nfin=2: UP pulse switch; lvt 2 fins: ~30 mV drop at the turbo current, off-leakage < 10 nA} 1030 660 0 0 0.15 0.15 {}
C {nfet.sym} 1360 700 0 0 {name=NDN model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 670 0 0 {name=l61 lab=XD}
C {lab_pin.sym} 1340 700 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 1380 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l64 lab=VSS}
T {nfin=2: DN fine source, 2 fins = the NMOS diode} 1450 660 0 0 0.15 0.15 {}
C {nfet.sym} 100 900 0 0 {name=NDT model=nmos_lvt nfin=4}
C {lab_pin.sym} 120 870 0 0 {name=l65 lab=XDT}
C {lab_pin.sym} 80 900 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 120 930 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 900 0 0 {name=l68 lab=VSS}
T {nfin=4: DN turbo source, 4 fins: turbo = 3 x fine} 190 860 0 0 0.15 0.15 {}
C {nfet.sym} 520 900 0 0 {name=NTD model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 870 0 0 {name=l69 lab=XD}
C {lab_pin.sym} 500 900 0 0 {name=l70 lab=TURBO}
C {lab_pin.sym} 540 930 0 0 {name=l71 lab=XDT}
C {lab_pin.sym} 540 900 0 0 {name=l72 lab=VSS}
T {nfin=2: turbo enable (static)} 610 860 0 0 0.15 0.15 {}
C {nfet.sym} 940 900 0 0 {name=NSD model=nmos_lvt nfin=2}
C {lab_pin.sym} 960 870 0 0 {name=l73 lab=VCTRL}
C {lab_pin.sym} 920 900 0 0 {name=l74 lab=DNG}
C {lab_pin.sym} 960 930 0 0 {name=l75 lab=XD}
C {lab_pin.sym} 960 900 0 0 {name=l76 lab=VSS}
T {nfin=2: DN pulse switch, same size as the UP switch} 1030 860 0 0 0.15 0.15 {}
C {nfet.sym} 1360 900 0 0 {name=NCU1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 870 0 0 {name=l77 lab=CUO}
C {lab_pin.sym} 1340 900 0 0 {name=l78 lab=VCTRL}
C {lab_pin.sym} 1380 930 0 0 {name=l79 lab=CUT}
C {lab_pin.sym} 1380 900 0 0 {name=l80 lab=VSS}
T {nfin=1: upper comparator, VCTRL side: CUO falls when VCTRL > VHI} 1450 860 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=NCU2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 1070 0 0 {name=l81 lab=CUD}
C {lab_pin.sym} 80 1100 0 0 {name=l82 lab=VHI}
C {lab_pin.sym} 120 1130 0 0 {name=l83 lab=CUT}
C {lab_pin.sym} 120 1100 0 0 {name=l84 lab=VSS}
T {nfin=1: upper comparator, VHI side} 190 1060 0 0 0.15 0.15 {}
C {pfet.sym} 520 1100 0 0 {name=NPCU1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1130 0 0 {name=l85 lab=CUD}
C {lab_pin.sym} 500 1100 0 0 {name=l86 lab=CUD}
C {lab_pin.sym} 540 1070 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 540 1100 0 0 {name=l88 lab=VDD}
T {nfin=1: upper comparator mirror diode} 610 1060 0 0 0.15 0.15 {}
C {pfet.sym} 940 1100 0 0 {name=NPCU2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 960 1130 0 0 {name=l89 lab=CUO}
C {lab_pin.sym} 920 1100 0 0 {name=l90 lab=CUD}
C {lab_pin.sym} 960 1070 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 960 1100 0 0 {name=l92 lab=VDD}
T {nfin=1: upper comparator mirror output} 1030 1060 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1100 0 0 {name=NCUT model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 1070 0 0 {name=l93 lab=CUT}
C {lab_pin.sym} 1340 1100 0 0 {name=l94 lab=NBIAS}
C {lab_pin.sym} 1380 1130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l96 lab=VSS}
T {nfin=1: upper comparator tail, half the unit current (~1 uA)} 1450 1060 0 0 0.15 0.15 {}
C {pfet.sym} 100 1300 0 0 {name=NPCL1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1330 0 0 {name=l97 lab=CLO}
C {lab_pin.sym} 80 1300 0 0 {name=l98 lab=VCTRL}
C {lab_pin.sym} 120 1270 0 0 {name=l99 lab=CLT}
C {lab_pin.sym} 120 1300 0 0 {name=l100 lab=VDD}
T {nfin=1: lower comparator, VCTRL side: CLO rises when VCTRL < VLO} 190 1260 0 0 0.15 0.15 {}
C {pfet.sym} 520 1300 0 0 {name=NPCL2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1330 0 0 {name=l101 lab=CLD}
C {lab_pin.sym} 500 1300 0 0 {name=l102 lab=VLO}
C {lab_pin.sym} 540 1270 0 0 {name=l103 lab=CLT}
C {lab_pin.sym} 540 1300 0 0 {name=l104 lab=VDD}
T {nfin=1: lower comparator, VLO side} 610 1260 0 0 0.15 0.15 {}
C {nfet.sym} 940 1300 0 0 {name=NCL1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 1270 0 0 {name=l105 lab=CLD}
C {lab_pin.sym} 920 1300 0 0 {name=l106 lab=CLD}
C {lab_pin.sym} 960 1330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 960 1300 0 0 {name=l108 lab=VSS}
T {nfin=1: lower comparator mirror diode} 1030 1260 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1300 0 0 {name=NCL2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 1270 0 0 {name=l109 lab=CLO}
C {lab_pin.sym} 1340 1300 0 0 {name=l110 lab=CLD}
C {lab_pin.sym} 1380 1330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1380 1300 0 0 {name=l112 lab=VSS}
T {nfin=1: lower comparator mirror output} 1450 1260 0 0 0.15 0.15 {}
C {pfet.sym} 100 1500 0 0 {name=NPCLT model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1530 0 0 {name=l113 lab=CLT}
C {lab_pin.sym} 80 1500 0 0 {name=l114 lab=PBIAS}
C {lab_pin.sym} 120 1470 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 120 1500 0 0 {name=l116 lab=VDD}
T {nfin=1: lower comparator tail, half the unit current} 190 1460 0 0 0.15 0.15 {}
C {pfet.sym} 520 1500 0 0 {name=NPIU1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1530 0 0 {name=l117 lab=HIBAD}
C {lab_pin.sym} 500 1500 0 0 {name=l118 lab=CUO}
C {lab_pin.sym} 540 1470 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 540 1500 0 0 {name=l120 lab=VDD}
T {nfin=1: squares the upper comparator: HIBAD = 1 when VCTRL > VHI} 610 1460 0 0 0.15 0.15 {}
C {nfet.sym} 940 1500 0 0 {name=NIU1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 1470 0 0 {name=l121 lab=HIBAD}
C {lab_pin.sym} 920 1500 0 0 {name=l122 lab=CUO}
C {lab_pin.sym} 960 1530 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 960 1500 0 0 {name=l124 lab=VSS}
T {nfin=1: squares the upper comparator: HIBAD = 1 when VCTRL > VHI} 1030 1460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1500 0 0 {name=NPIU2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 1530 0 0 {name=l125 lab=HIOK}
C {lab_pin.sym} 1340 1500 0 0 {name=l126 lab=HIBAD}
C {lab_pin.sym} 1380 1470 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=l128 lab=VDD}
T {nfin=1: HIOK = 1 while VCTRL < VHI} 1450 1460 0 0 0.15 0.15 {}
C {nfet.sym} 100 1700 0 0 {name=NIU2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 120 1670 0 0 {name=l129 lab=HIOK}
C {lab_pin.sym} 80 1700 0 0 {name=l130 lab=HIBAD}
C {lab_pin.sym} 120 1730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 120 1700 0 0 {name=l132 lab=VSS}
T {nfin=1: HIOK = 1 while VCTRL < VHI} 190 1660 0 0 0.15 0.15 {}
C {pfet.sym} 520 1700 0 0 {name=NPGUA model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1730 0 0 {name=l133 lab=UPG}
C {lab_pin.sym} 500 1700 0 0 {name=l134 lab=UPP}
C {lab_pin.sym} 540 1670 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 540 1700 0 0 {name=l136 lab=VDD}
T {nfin=1: UP switch gate: low (on) while UPP = 1 and VCTRL < VHI} 610 1660 0 0 0.15 0.15 {}
C {pfet.sym} 940 1700 0 0 {name=NPGUB model=pmos_rvt nfin=1}
C {lab_pin.sym} 960 1730 0 0 {name=l137 lab=UPG}
C {lab_pin.sym} 920 1700 0 0 {name=l138 lab=HIOK}
C {lab_pin.sym} 960 1670 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 960 1700 0 0 {name=l140 lab=VDD}
T {nfin=1: UP switch gate: low (on) while UPP = 1 and VCTRL < VHI} 1030 1660 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1700 0 0 {name=NGUA model=nmos_rvt nfin=2}
C {lab_pin.sym} 1380 1670 0 0 {name=l141 lab=UPG}
C {lab_pin.sym} 1340 1700 0 0 {name=l142 lab=UPP}
C {lab_pin.sym} 1380 1730 0 0 {name=l143 lab=GU_M}
C {lab_pin.sym} 1380 1700 0 0 {name=l144 lab=VSS}
T {nfin=2: UP switch gate: low (on) while UPP = 1 and VCTRL < VHI; 2 fins: two in series} 1450 1660 0 0 0.15 0.15 {}
C {nfet.sym} 100 1900 0 0 {name=NGUB model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 1870 0 0 {name=l145 lab=GU_M}
C {lab_pin.sym} 80 1900 0 0 {name=l146 lab=HIOK}
C {lab_pin.sym} 120 1930 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 120 1900 0 0 {name=l148 lab=VSS}
T {nfin=2: UP switch gate: low (on) while UPP = 1 and VCTRL < VHI; 2 fins: two in series} 190 1860 0 0 0.15 0.15 {}
C {pfet.sym} 520 1900 0 0 {name=NPIL1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 1930 0 0 {name=l149 lab=LOOK}
C {lab_pin.sym} 500 1900 0 0 {name=l150 lab=CLO}
C {lab_pin.sym} 540 1870 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 540 1900 0 0 {name=l152 lab=VDD}
T {nfin=1: squares the lower comparator: LOOK = 1 while VCTRL > VLO} 610 1860 0 0 0.15 0.15 {}
C {nfet.sym} 940 1900 0 0 {name=NIL1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 1870 0 0 {name=l153 lab=LOOK}
C {lab_pin.sym} 920 1900 0 0 {name=l154 lab=CLO}
C {lab_pin.sym} 960 1930 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 960 1900 0 0 {name=l156 lab=VSS}
T {nfin=1: squares the lower comparator: LOOK = 1 while VCTRL > VLO} 1030 1860 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1900 0 0 {name=NPGDA model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 1930 0 0 {name=l157 lab=DNGB}
C {lab_pin.sym} 1340 1900 0 0 {name=l158 lab=DNP}
C {lab_pin.sym} 1380 1870 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1380 1900 0 0 {name=l160 lab=VDD}
T {nfin=1: DN gate, inverted} 1450 1860 0 0 0.15 0.15 {}
C {pfet.sym} 100 2100 0 0 {name=NPGDB model=pmos_rvt nfin=1}
C {lab_pin.sym} 120 2130 0 0 {name=l161 lab=DNGB}
C {lab_pin.sym} 80 2100 0 0 {name=l162 lab=LOOK}
C {lab_pin.sym} 120 2070 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 120 2100 0 0 {name=l164 lab=VDD}
T {nfin=1: DN gate, inverted} 190 2060 0 0 0.15 0.15 {}
C {nfet.sym} 520 2100 0 0 {name=NGDA model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 2070 0 0 {name=l165 lab=DNGB}
C {lab_pin.sym} 500 2100 0 0 {name=l166 lab=DNP}
C {lab_pin.sym} 540 2130 0 0 {name=l167 lab=GD_M}
C {lab_pin.sym} 540 2100 0 0 {name=l168 lab=VSS}
T {nfin=2: DN gate, inverted; 2 fins: two in series} 610 2060 0 0 0.15 0.15 {}
C {nfet.sym} 940 2100 0 0 {name=NGDB model=nmos_rvt nfin=2}
C {lab_pin.sym} 960 2070 0 0 {name=l169 lab=GD_M}
C {lab_pin.sym} 920 2100 0 0 {name=l170 lab=LOOK}
C {lab_pin.sym} 960 2130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 960 2100 0 0 {name=l172 lab=VSS}
T {nfin=2: DN gate, inverted; 2 fins: two in series} 1030 2060 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2100 0 0 {name=NPID model=pmos_rvt nfin=2}
C {lab_pin.sym} 1380 2130 0 0 {name=l173 lab=DNG}
C {lab_pin.sym} 1340 2100 0 0 {name=l174 lab=DNGB}
C {lab_pin.sym} 1380 2070 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1380 2100 0 0 {name=l176 lab=VDD}
T {nfin=2: DN switch gate: high while DNP = 1 and VCTRL > VLO} 1450 2060 0 0 0.15 0.15 {}
C {nfet.sym} 100 2300 0 0 {name=NID model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 2270 0 0 {name=l177 lab=DNG}
C {lab_pin.sym} 80 2300 0 0 {name=l178 lab=DNGB}
C {lab_pin.sym} 120 2330 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 120 2300 0 0 {name=l180 lab=VSS}
T {nfin=2: DN switch gate: high while DNP = 1 and VCTRL > VLO} 190 2260 0 0 0.15 0.15 {}
C {pfet.sym} 520 2300 0 0 {name=NPIT model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 2330 0 0 {name=l181 lab=TURBOB}
C {lab_pin.sym} 500 2300 0 0 {name=l182 lab=TURBO}
C {lab_pin.sym} 540 2270 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 540 2300 0 0 {name=l184 lab=VDD}
T {nfin=1: TURBO inverted for the UP turbo enable} 610 2260 0 0 0.15 0.15 {}
C {nfet.sym} 940 2300 0 0 {name=NIT model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 2270 0 0 {name=l185 lab=TURBOB}
C {lab_pin.sym} 920 2300 0 0 {name=l186 lab=TURBO}
C {lab_pin.sym} 960 2330 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 960 2300 0 0 {name=l188 lab=VSS}
T {nfin=1: TURBO inverted for the UP turbo enable} 1030 2260 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2300 0 0 {name=NPIB0 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 2330 0 0 {name=l189 lab=B0B}
C {lab_pin.sym} 1340 2300 0 0 {name=l190 lab=B0}
C {lab_pin.sym} 1380 2270 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1380 2300 0 0 {name=l192 lab=VDD}
T {nfin=1: B0 inverted for its PMOS leg switch} 1450 2260 0 0 0.15 0.15 {}
C {nfet.sym} 100 2500 0 0 {name=NIB0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 120 2470 0 0 {name=l193 lab=B0B}
C {lab_pin.sym} 80 2500 0 0 {name=l194 lab=B0}
C {lab_pin.sym} 120 2530 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 120 2500 0 0 {name=l196 lab=VSS}
T {nfin=1: B0 inverted for its PMOS leg switch} 190 2460 0 0 0.15 0.15 {}
C {pfet.sym} 520 2500 0 0 {name=NPIB1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 2530 0 0 {name=l197 lab=B1B}
C {lab_pin.sym} 500 2500 0 0 {name=l198 lab=B1}
C {lab_pin.sym} 540 2470 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 540 2500 0 0 {name=l200 lab=VDD}
T {nfin=1: B1 inverted} 610 2460 0 0 0.15 0.15 {}
C {nfet.sym} 940 2500 0 0 {name=NIB1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 2470 0 0 {name=l201 lab=B1B}
C {lab_pin.sym} 920 2500 0 0 {name=l202 lab=B1}
C {lab_pin.sym} 960 2530 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 960 2500 0 0 {name=l204 lab=VSS}
T {nfin=1: B1 inverted} 1030 2460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2500 0 0 {name=NPIB2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 2530 0 0 {name=l205 lab=B2B}
C {lab_pin.sym} 1340 2500 0 0 {name=l206 lab=B2}
C {lab_pin.sym} 1380 2470 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1380 2500 0 0 {name=l208 lab=VDD}
T {nfin=1: B2 inverted} 1450 2460 0 0 0.15 0.15 {}
C {nfet.sym} 100 2700 0 0 {name=NIB2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 120 2670 0 0 {name=l209 lab=B2B}
C {lab_pin.sym} 80 2700 0 0 {name=l210 lab=B2}
C {lab_pin.sym} 120 2730 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 120 2700 0 0 {name=l212 lab=VSS}
T {nfin=1: B2 inverted} 190 2660 0 0 0.15 0.15 {}
C {pfet.sym} 520 2700 0 0 {name=NPIP model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 2730 0 0 {name=l213 lab=PRESETB}
C {lab_pin.sym} 500 2700 0 0 {name=l214 lab=PRESET}
C {lab_pin.sym} 540 2670 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 540 2700 0 0 {name=l216 lab=VDD}
T {nfin=1: PRESET inverted for the PMOS of the preset switch} 610 2660 0 0 0.15 0.15 {}
C {nfet.sym} 940 2700 0 0 {name=NIP model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 2670 0 0 {name=l217 lab=PRESETB}
C {lab_pin.sym} 920 2700 0 0 {name=l218 lab=PRESET}
C {lab_pin.sym} 960 2730 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 960 2700 0 0 {name=l220 lab=VSS}
T {nfin=1: PRESET inverted for the PMOS of the preset switch} 1030 2660 0 0 0.15 0.15 {}
C {nfet.sym} 1360 2700 0 0 {name=NPR model=nmos_rvt nfin=8}
C {lab_pin.sym} 1380 2670 0 0 {name=l221 lab=VCTRL}
C {lab_pin.sym} 1340 2700 0 0 {name=l222 lab=PRESET}
C {lab_pin.sym} 1380 2730 0 0 {name=l223 lab=VPRE}
C {lab_pin.sym} 1380 2700 0 0 {name=l224 lab=VSS}
T {nfin=8: preset switch NMOS; rvt: leak < 1 nA when off; 8 fins: tau ~0.8 ns on C_loop (4 fins took 12.6 ns to 0.1 mV)} 1450 2660 0 0 0.15 0.15 {}
C {pfet.sym} 100 2900 0 0 {name=NPPR model=pmos_rvt nfin=8}
C {lab_pin.sym} 120 2930 0 0 {name=l225 lab=VCTRL}
C {lab_pin.sym} 80 2900 0 0 {name=l226 lab=PRESETB}
C {lab_pin.sym} 120 2870 0 0 {name=l227 lab=VPRE}
C {lab_pin.sym} 120 2900 0 0 {name=l228 lab=VDD}
T {nfin=8: preset switch PMOS, passes VPRE near the top of the range; 8 fins like NPR} 190 2860 0 0 0.15 0.15 {}
C {capa.sym} 100 3200 0 0 {name=CLOOP value="\{450f*cfac\}" m=1}
C {lab_pin.sym} 100 3170 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 100 3230 0 0 {name=l230 lab=VCTRL}
T {C_loop 450 fF to VDD (VCTRL is referred to VDD); step = I*t_pulse/C: 4.5 uA*140 ps -> 1.4 mV} 130 3160 0 0 0.15 0.15 {}
C {capa.sym} 520 3200 0 0 {name=Cw_PBIAS value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 3170 0 0 {name=l231 lab=PBIAS}
C {lab_pin.sym} 520 3230 0 0 {name=l232 lab=VSS}
T {wire load of PBIAS} 550 3160 0 0 0.15 0.15 {}
C {capa.sym} 940 3200 0 0 {name=Cw_RS value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 3170 0 0 {name=l233 lab=RS}
C {lab_pin.sym} 940 3230 0 0 {name=l234 lab=VSS}
T {wire load of RS} 970 3160 0 0 0.15 0.15 {}
C {capa.sym} 1360 3200 0 0 {name=Cw_SL0 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 3170 0 0 {name=l235 lab=SL0}
C {lab_pin.sym} 1360 3230 0 0 {name=l236 lab=VSS}
T {wire load of SL0} 1390 3160 0 0 0.15 0.15 {}
C {capa.sym} 100 3400 0 0 {name=Cw_SL1 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 3370 0 0 {name=l237 lab=SL1}
C {lab_pin.sym} 100 3430 0 0 {name=l238 lab=VSS}
T {wire load of SL1} 130 3360 0 0 0.15 0.15 {}
C {capa.sym} 520 3400 0 0 {name=Cw_SL2 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 3370 0 0 {name=l239 lab=SL2}
C {lab_pin.sym} 520 3430 0 0 {name=l240 lab=VSS}
T {wire load of SL2} 550 3360 0 0 0.15 0.15 {}
C {capa.sym} 940 3400 0 0 {name=Cw_NBIAS value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 3370 0 0 {name=l241 lab=NBIAS}
C {lab_pin.sym} 940 3430 0 0 {name=l242 lab=VSS}
T {wire load of NBIAS} 970 3360 0 0 0.15 0.15 {}
C {capa.sym} 1360 3400 0 0 {name=Cw_XU value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 3370 0 0 {name=l243 lab=XU}
C {lab_pin.sym} 1360 3430 0 0 {name=l244 lab=VSS}
T {wire load of XU} 1390 3360 0 0 0.15 0.15 {}
C {capa.sym} 100 3600 0 0 {name=Cw_XUT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 3570 0 0 {name=l245 lab=XUT}
C {lab_pin.sym} 100 3630 0 0 {name=l246 lab=VSS}
T {wire load of XUT} 130 3560 0 0 0.15 0.15 {}
C {capa.sym} 520 3600 0 0 {name=Cw_XD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 3570 0 0 {name=l247 lab=XD}
C {lab_pin.sym} 520 3630 0 0 {name=l248 lab=VSS}
T {wire load of XD} 550 3560 0 0 0.15 0.15 {}
C {capa.sym} 940 3600 0 0 {name=Cw_XDT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 3570 0 0 {name=l249 lab=XDT}
C {lab_pin.sym} 940 3630 0 0 {name=l250 lab=VSS}
T {wire load of XDT} 970 3560 0 0 0.15 0.15 {}
C {capa.sym} 1360 3600 0 0 {name=Cw_CUO value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 3570 0 0 {name=l251 lab=CUO}
C {lab_pin.sym} 1360 3630 0 0 {name=l252 lab=VSS}
T {wire load of CUO} 1390 3560 0 0 0.15 0.15 {}
C {capa.sym} 100 3800 0 0 {name=Cw_CUD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 3770 0 0 {name=l253 lab=CUD}
C {lab_pin.sym} 100 3830 0 0 {name=l254 lab=VSS}
T {wire load of CUD} 130 3760 0 0 0.15 0.15 {}
C {capa.sym} 520 3800 0 0 {name=Cw_CUT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 3770 0 0 {name=l255 lab=CUT}
C {lab_pin.sym} 520 3830 0 0 {name=l256 lab=VSS}
T {wire load of CUT} 550 3760 0 0 0.15 0.15 {}
C {capa.sym} 940 3800 0 0 {name=Cw_CLO value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 3770 0 0 {name=l257 lab=CLO}
C {lab_pin.sym} 940 3830 0 0 {name=l258 lab=VSS}
T {wire load of CLO} 970 3760 0 0 0.15 0.15 {}
C {capa.sym} 1360 3800 0 0 {name=Cw_CLD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 3770 0 0 {name=l259 lab=CLD}
C {lab_pin.sym} 1360 3830 0 0 {name=l260 lab=VSS}
T {wire load of CLD} 1390 3760 0 0 0.15 0.15 {}
C {capa.sym} 100 4000 0 0 {name=Cw_CLT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 3970 0 0 {name=l261 lab=CLT}
C {lab_pin.sym} 100 4030 0 0 {name=l262 lab=VSS}
T {wire load of CLT} 130 3960 0 0 0.15 0.15 {}
C {capa.sym} 520 4000 0 0 {name=Cw_HIBAD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 3970 0 0 {name=l263 lab=HIBAD}
C {lab_pin.sym} 520 4030 0 0 {name=l264 lab=VSS}
T {wire load of HIBAD} 550 3960 0 0 0.15 0.15 {}
C {capa.sym} 940 4000 0 0 {name=Cw_HIOK value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 3970 0 0 {name=l265 lab=HIOK}
C {lab_pin.sym} 940 4030 0 0 {name=l266 lab=VSS}
T {wire load of HIOK} 970 3960 0 0 0.15 0.15 {}
C {capa.sym} 1360 4000 0 0 {name=Cw_UPG value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 3970 0 0 {name=l267 lab=UPG}
C {lab_pin.sym} 1360 4030 0 0 {name=l268 lab=VSS}
T {wire load of UPG} 1390 3960 0 0 0.15 0.15 {}
C {capa.sym} 100 4200 0 0 {name=Cw_GU_M value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4170 0 0 {name=l269 lab=GU_M}
C {lab_pin.sym} 100 4230 0 0 {name=l270 lab=VSS}
T {wire load of GU_M} 130 4160 0 0 0.15 0.15 {}
C {capa.sym} 520 4200 0 0 {name=Cw_LOOK value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4170 0 0 {name=l271 lab=LOOK}
C {lab_pin.sym} 520 4230 0 0 {name=l272 lab=VSS}
T {wire load of LOOK} 550 4160 0 0 0.15 0.15 {}
C {capa.sym} 940 4200 0 0 {name=Cw_DNGB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4170 0 0 {name=l273 lab=DNGB}
C {lab_pin.sym} 940 4230 0 0 {name=l274 lab=VSS}
T {wire load of DNGB} 970 4160 0 0 0.15 0.15 {}
C {capa.sym} 1360 4200 0 0 {name=Cw_GD_M value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4170 0 0 {name=l275 lab=GD_M}
C {lab_pin.sym} 1360 4230 0 0 {name=l276 lab=VSS}
T {wire load of GD_M} 1390 4160 0 0 0.15 0.15 {}
C {capa.sym} 100 4400 0 0 {name=Cw_DNG value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4370 0 0 {name=l277 lab=DNG}
C {lab_pin.sym} 100 4430 0 0 {name=l278 lab=VSS}
T {wire load of DNG} 130 4360 0 0 0.15 0.15 {}
C {capa.sym} 520 4400 0 0 {name=Cw_TURBOB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4370 0 0 {name=l279 lab=TURBOB}
C {lab_pin.sym} 520 4430 0 0 {name=l280 lab=VSS}
T {wire load of TURBOB} 550 4360 0 0 0.15 0.15 {}
C {capa.sym} 940 4400 0 0 {name=Cw_B0B value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4370 0 0 {name=l281 lab=B0B}
C {lab_pin.sym} 940 4430 0 0 {name=l282 lab=VSS}
T {wire load of B0B} 970 4360 0 0 0.15 0.15 {}
C {capa.sym} 1360 4400 0 0 {name=Cw_B1B value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4370 0 0 {name=l283 lab=B1B}
C {lab_pin.sym} 1360 4430 0 0 {name=l284 lab=VSS}
T {wire load of B1B} 1390 4360 0 0 0.15 0.15 {}
C {capa.sym} 100 4600 0 0 {name=Cw_B2B value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4570 0 0 {name=l285 lab=B2B}
C {lab_pin.sym} 100 4630 0 0 {name=l286 lab=VSS}
T {wire load of B2B} 130 4560 0 0 0.15 0.15 {}
C {capa.sym} 520 4600 0 0 {name=Cw_PRESETB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4570 0 0 {name=l287 lab=PRESETB}
C {lab_pin.sym} 520 4630 0 0 {name=l288 lab=VSS}
T {wire load of PRESETB} 550 4560 0 0 0.15 0.15 {}
C {capa.sym} 940 4600 0 0 {name=Cw_VHI value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4570 0 0 {name=l289 lab=VHI}
C {lab_pin.sym} 940 4630 0 0 {name=l290 lab=VSS}
T {wire load of VHI} 970 4560 0 0 0.15 0.15 {}
C {capa.sym} 1360 4600 0 0 {name=Cw_VLO value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4570 0 0 {name=l291 lab=VLO}
C {lab_pin.sym} 1360 4630 0 0 {name=l292 lab=VSS}
T {wire load of VLO} 1390 4560 0 0 0.15 0.15 {}
C {res.sym} 100 4800 0 0 {name=R1 value="\{550k*rfac\}" m=1}
C {lab_pin.sym} 100 4770 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 100 4830 0 0 {name=l294 lab=VHI}
T {clamp divider: VHI = VDD*(R2+R3)/(R1+R2+R3) = 0.425 V at 0.7 V (UP stops at about VHI: just above the line bench range, 0.30-0.42 V); move the top clamp by the R1 share} 130 4760 0 0 0.15 0.15 {}
C {res.sym} 520 4800 0 0 {name=R2 value="\{260k*rfac\}" m=1}
C {lab_pin.sym} 520 4770 0 0 {name=l295 lab=VHI}
C {lab_pin.sym} 520 4830 0 0 {name=l296 lab=VLO}
T {clamp divider: the span VHI - VLO = 0.13 V} 550 4760 0 0 0.15 0.15 {}
C {res.sym} 940 4800 0 0 {name=R3 value="\{590k*rfac\}" m=1}
C {lab_pin.sym} 940 4770 0 0 {name=l297 lab=VLO}
C {lab_pin.sym} 940 4830 0 0 {name=l298 lab=VSS}
T {clamp divider: VLO = VDD*R3/(R1+R2+R3) = 0.295 V (DN stops at about VLO: just below the line bench range); 1.4 Mohm total, 0.5 uA} 970 4760 0 0 0.15 0.15 {}
