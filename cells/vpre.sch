v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vpre: preset level of VCTRL and the clamp taps, fixed drops below VDD} 0 -160 0 0 0.35 0.35 {}
T {The reference current is VGS(NR1) / RR, which does not depend on VDD. The same current flows from VDD through RS1, RS3 and RS2,} 0 -110 0 0 0.2 0.2 {}
T {so VHI and VLO are VDD less VGS(NR1) times a resistor ratio, with no mirror in the way. NRB, whose VSG is the whole drop, biases NR1.} 0 -85 0 0 0.2 0.2 {}
T {The OTA buffers VLO with a gain of 1.33 below VDD (RF1, RF2), so VPRE sits 0.52 V below VDD, and sinks the preset current of C_loop.} 0 -60 0 0 0.2 0.2 {}
T {VHI and VLO go out unbuffered to gates only. The drops follow VGS(NR1) and shrink slowly with temperature (VLO by about 0.3 mV/K).} 0 -35 0 0 0.2 0.2 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=VPRE}
C {opin.sym} -300 40 0 0 {name=p4 lab=VHI}
C {opin.sym} -300 80 0 0 {name=p5 lab=VLO}
C {iopin.sym} -300 120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p3 lab=VSS}
C {nfet.sym} 100 100 0 0 {name=NR100 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=NR1M00}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=RX}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 190 60 0 0 0.15 0.15 {}
C {nfet.sym} 520 100 0 0 {name=NR101 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=RY}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=RX}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=NR1M00}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 610 60 0 0 0.15 0.15 {}
C {nfet.sym} 940 100 0 0 {name=NR110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 70 0 0 {name=l9 lab=NR1M10}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=RX}
C {lab_pin.sym} 960 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 1030 60 0 0 0.15 0.15 {}
C {nfet.sym} 1360 100 0 0 {name=NR111 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 70 0 0 {name=l13 lab=RY}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=RX}
C {lab_pin.sym} 1380 130 0 0 {name=l15 lab=NR1M10}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 1450 60 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=NR120 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=NR1M20}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=RX}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 190 260 0 0 0.15 0.15 {}
C {nfet.sym} 520 300 0 0 {name=NR121 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 270 0 0 {name=l21 lab=RY}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=RX}
C {lab_pin.sym} 540 330 0 0 {name=l23 lab=NR1M20}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 610 260 0 0 0.15 0.15 {}
C {nfet.sym} 940 300 0 0 {name=NR130 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 270 0 0 {name=l25 lab=NR1M30}
C {lab_pin.sym} 920 300 0 0 {name=l26 lab=RX}
C {lab_pin.sym} 960 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 960 300 0 0 {name=l28 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 1030 260 0 0 0.15 0.15 {}
C {nfet.sym} 1360 300 0 0 {name=NR131 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 270 0 0 {name=l29 lab=RY}
C {lab_pin.sym} 1340 300 0 0 {name=l30 lab=RX}
C {lab_pin.sym} 1380 330 0 0 {name=l31 lab=NR1M30}
C {lab_pin.sym} 1380 300 0 0 {name=l32 lab=VSS}
T {reference device: its VGS sits across RR; 4 columns of 2 in series, a long device drawn as 8} 1450 260 0 0 0.15 0.15 {}
C {nfet.sym} 100 500 0 0 {name=NR2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 470 0 0 {name=l33 lab=VPB}
C {lab_pin.sym} 80 500 0 0 {name=l34 lab=RY}
C {lab_pin.sym} 120 530 0 0 {name=l35 lab=RX}
C {lab_pin.sym} 120 500 0 0 {name=l36 lab=VSS}
T {follower: carries VGS(NR1) / RR from VDD through RS1 and RS2 into RR} 190 460 0 0 0.15 0.15 {}
C {pfet.sym} 520 500 0 0 {name=NRB00 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 470 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 500 500 0 0 {name=l38 lab=VPB}
C {lab_pin.sym} 540 530 0 0 {name=l39 lab=NRBM00}
C {lab_pin.sym} 540 500 0 0 {name=l40 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 610 460 0 0 0.15 0.15 {}
C {pfet.sym} 940 500 0 0 {name=NRB01 model=pmos_lvt nfin=1}
C {lab_pin.sym} 960 470 0 0 {name=l41 lab=NRBM00}
C {lab_pin.sym} 920 500 0 0 {name=l42 lab=VPB}
C {lab_pin.sym} 960 530 0 0 {name=l43 lab=NRBM01}
C {lab_pin.sym} 960 500 0 0 {name=l44 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1030 460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 500 0 0 {name=NRB02 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 470 0 0 {name=l45 lab=NRBM01}
C {lab_pin.sym} 1340 500 0 0 {name=l46 lab=VPB}
C {lab_pin.sym} 1380 530 0 0 {name=l47 lab=NRBM02}
C {lab_pin.sym} 1380 500 0 0 {name=l48 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1450 460 0 0 0.15 0.15 {}
C {pfet.sym} 100 700 0 0 {name=NRB03 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 670 0 0 {name=l49 lab=NRBM02}
C {lab_pin.sym} 80 700 0 0 {name=l50 lab=VPB}
C {lab_pin.sym} 120 730 0 0 {name=l51 lab=NRBM03}
C {lab_pin.sym} 120 700 0 0 {name=l52 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 190 660 0 0 0.15 0.15 {}
C {pfet.sym} 520 700 0 0 {name=NRB04 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 670 0 0 {name=l53 lab=NRBM03}
C {lab_pin.sym} 500 700 0 0 {name=l54 lab=VPB}
C {lab_pin.sym} 540 730 0 0 {name=l55 lab=NRBM04}
C {lab_pin.sym} 540 700 0 0 {name=l56 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 610 660 0 0 0.15 0.15 {}
C {pfet.sym} 940 700 0 0 {name=NRB05 model=pmos_lvt nfin=1}
C {lab_pin.sym} 960 670 0 0 {name=l57 lab=NRBM04}
C {lab_pin.sym} 920 700 0 0 {name=l58 lab=VPB}
C {lab_pin.sym} 960 730 0 0 {name=l59 lab=RY}
C {lab_pin.sym} 960 700 0 0 {name=l60 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1030 660 0 0 0.15 0.15 {}
C {pfet.sym} 1360 700 0 0 {name=NRB10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 670 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1340 700 0 0 {name=l62 lab=VPB}
C {lab_pin.sym} 1380 730 0 0 {name=l63 lab=NRBM10}
C {lab_pin.sym} 1380 700 0 0 {name=l64 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1450 660 0 0 0.15 0.15 {}
C {pfet.sym} 100 900 0 0 {name=NRB11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 870 0 0 {name=l65 lab=NRBM10}
C {lab_pin.sym} 80 900 0 0 {name=l66 lab=VPB}
C {lab_pin.sym} 120 930 0 0 {name=l67 lab=NRBM11}
C {lab_pin.sym} 120 900 0 0 {name=l68 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 190 860 0 0 0.15 0.15 {}
C {pfet.sym} 520 900 0 0 {name=NRB12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 870 0 0 {name=l69 lab=NRBM11}
C {lab_pin.sym} 500 900 0 0 {name=l70 lab=VPB}
C {lab_pin.sym} 540 930 0 0 {name=l71 lab=NRBM12}
C {lab_pin.sym} 540 900 0 0 {name=l72 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 610 860 0 0 0.15 0.15 {}
C {pfet.sym} 940 900 0 0 {name=NRB13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 960 870 0 0 {name=l73 lab=NRBM12}
C {lab_pin.sym} 920 900 0 0 {name=l74 lab=VPB}
C {lab_pin.sym} 960 930 0 0 {name=l75 lab=NRBM13}
C {lab_pin.sym} 960 900 0 0 {name=l76 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1030 860 0 0 0.15 0.15 {}
C {pfet.sym} 1360 900 0 0 {name=NRB14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 870 0 0 {name=l77 lab=NRBM13}
C {lab_pin.sym} 1340 900 0 0 {name=l78 lab=VPB}
C {lab_pin.sym} 1380 930 0 0 {name=l79 lab=NRBM14}
C {lab_pin.sym} 1380 900 0 0 {name=l80 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 1450 860 0 0 0.15 0.15 {}
C {pfet.sym} 100 1100 0 0 {name=NRB15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1070 0 0 {name=l81 lab=NRBM14}
C {lab_pin.sym} 80 1100 0 0 {name=l82 lab=VPB}
C {lab_pin.sym} 120 1130 0 0 {name=l83 lab=RY}
C {lab_pin.sym} 120 1100 0 0 {name=l84 lab=VDD}
T {bias of the reference device, its VSG is the drop; 2 columns of 6 in series, strong inversion so the loop stays negative} 190 1060 0 0 0.15 0.15 {}
C {pfet.sym} 520 1100 0 0 {name=NBD model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 1070 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 500 1100 0 0 {name=l86 lab=BD}
C {lab_pin.sym} 540 1130 0 0 {name=l87 lab=BD}
C {lab_pin.sym} 540 1100 0 0 {name=l88 lab=VDD}
T {buffer bias diode, fed by RB: the tail's gate is kept off VPB, where the preset's kick would reach the reference} 610 1060 0 0 0.15 0.15 {}
C {pfet.sym} 940 1100 0 0 {name=NBT0 model=pmos_lvt nfin=2}
C {lab_pin.sym} 960 1070 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 920 1100 0 0 {name=l90 lab=BD}
C {lab_pin.sym} 960 1130 0 0 {name=l91 lab=AS}
C {lab_pin.sym} 960 1100 0 0 {name=l92 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 1030 1060 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1100 0 0 {name=NBT1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 1070 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1340 1100 0 0 {name=l94 lab=BD}
C {lab_pin.sym} 1380 1130 0 0 {name=l95 lab=AS}
C {lab_pin.sym} 1380 1100 0 0 {name=l96 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 1450 1060 0 0 0.15 0.15 {}
C {pfet.sym} 100 1300 0 0 {name=NBT2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 120 1270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l98 lab=BD}
C {lab_pin.sym} 120 1330 0 0 {name=l99 lab=AS}
C {lab_pin.sym} 120 1300 0 0 {name=l100 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 190 1260 0 0 0.15 0.15 {}
C {pfet.sym} 520 1300 0 0 {name=NBA0 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 1270 0 0 {name=l101 lab=AS}
C {lab_pin.sym} 500 1300 0 0 {name=l102 lab=VLO}
C {lab_pin.sym} 540 1330 0 0 {name=l103 lab=OA}
C {lab_pin.sym} 540 1300 0 0 {name=l104 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 610 1260 0 0 0.15 0.15 {}
C {pfet.sym} 940 1300 0 0 {name=NBA1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 1270 0 0 {name=l105 lab=AS}
C {lab_pin.sym} 920 1300 0 0 {name=l106 lab=VLO}
C {lab_pin.sym} 960 1330 0 0 {name=l107 lab=OA}
C {lab_pin.sym} 960 1300 0 0 {name=l108 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1030 1260 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1300 0 0 {name=NBA2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 1270 0 0 {name=l109 lab=AS}
C {lab_pin.sym} 1340 1300 0 0 {name=l110 lab=VLO}
C {lab_pin.sym} 1380 1330 0 0 {name=l111 lab=OA}
C {lab_pin.sym} 1380 1300 0 0 {name=l112 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1450 1260 0 0 0.15 0.15 {}
C {pfet.sym} 100 1500 0 0 {name=NBA3 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 1470 0 0 {name=l113 lab=AS}
C {lab_pin.sym} 80 1500 0 0 {name=l114 lab=VLO}
C {lab_pin.sym} 120 1530 0 0 {name=l115 lab=OA}
C {lab_pin.sym} 120 1500 0 0 {name=l116 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 190 1460 0 0 0.15 0.15 {}
C {pfet.sym} 520 1500 0 0 {name=NBA4 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 1470 0 0 {name=l117 lab=AS}
C {lab_pin.sym} 500 1500 0 0 {name=l118 lab=VLO}
C {lab_pin.sym} 540 1530 0 0 {name=l119 lab=OA}
C {lab_pin.sym} 540 1500 0 0 {name=l120 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 610 1460 0 0 0.15 0.15 {}
C {pfet.sym} 940 1500 0 0 {name=NBA5 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 1470 0 0 {name=l121 lab=AS}
C {lab_pin.sym} 920 1500 0 0 {name=l122 lab=VLO}
C {lab_pin.sym} 960 1530 0 0 {name=l123 lab=OA}
C {lab_pin.sym} 960 1500 0 0 {name=l124 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1030 1460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1500 0 0 {name=NBA6 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 1470 0 0 {name=l125 lab=AS}
C {lab_pin.sym} 1340 1500 0 0 {name=l126 lab=VLO}
C {lab_pin.sym} 1380 1530 0 0 {name=l127 lab=OA}
C {lab_pin.sym} 1380 1500 0 0 {name=l128 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1450 1460 0 0 0.15 0.15 {}
C {pfet.sym} 100 1700 0 0 {name=NBA7 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 1670 0 0 {name=l129 lab=AS}
C {lab_pin.sym} 80 1700 0 0 {name=l130 lab=VLO}
C {lab_pin.sym} 120 1730 0 0 {name=l131 lab=OA}
C {lab_pin.sym} 120 1700 0 0 {name=l132 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 190 1660 0 0 0.15 0.15 {}
C {pfet.sym} 520 1700 0 0 {name=NBA8 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 1670 0 0 {name=l133 lab=AS}
C {lab_pin.sym} 500 1700 0 0 {name=l134 lab=VLO}
C {lab_pin.sym} 540 1730 0 0 {name=l135 lab=OA}
C {lab_pin.sym} 540 1700 0 0 {name=l136 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 610 1660 0 0 0.15 0.15 {}
C {pfet.sym} 940 1700 0 0 {name=NBA9 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 1670 0 0 {name=l137 lab=AS}
C {lab_pin.sym} 920 1700 0 0 {name=l138 lab=VLO}
C {lab_pin.sym} 960 1730 0 0 {name=l139 lab=OA}
C {lab_pin.sym} 960 1700 0 0 {name=l140 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1030 1660 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1700 0 0 {name=NBA10 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 1670 0 0 {name=l141 lab=AS}
C {lab_pin.sym} 1340 1700 0 0 {name=l142 lab=VLO}
C {lab_pin.sym} 1380 1730 0 0 {name=l143 lab=OA}
C {lab_pin.sym} 1380 1700 0 0 {name=l144 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1450 1660 0 0 0.15 0.15 {}
C {pfet.sym} 100 1900 0 0 {name=NBA11 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 1870 0 0 {name=l145 lab=AS}
C {lab_pin.sym} 80 1900 0 0 {name=l146 lab=VLO}
C {lab_pin.sym} 120 1930 0 0 {name=l147 lab=OA}
C {lab_pin.sym} 120 1900 0 0 {name=l148 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 190 1860 0 0 0.15 0.15 {}
C {pfet.sym} 520 1900 0 0 {name=NBA12 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 1870 0 0 {name=l149 lab=AS}
C {lab_pin.sym} 500 1900 0 0 {name=l150 lab=VLO}
C {lab_pin.sym} 540 1930 0 0 {name=l151 lab=OA}
C {lab_pin.sym} 540 1900 0 0 {name=l152 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 610 1860 0 0 0.15 0.15 {}
C {pfet.sym} 940 1900 0 0 {name=NBA13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 1870 0 0 {name=l153 lab=AS}
C {lab_pin.sym} 920 1900 0 0 {name=l154 lab=VLO}
C {lab_pin.sym} 960 1930 0 0 {name=l155 lab=OA}
C {lab_pin.sym} 960 1900 0 0 {name=l156 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1030 1860 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1900 0 0 {name=NBA14 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 1870 0 0 {name=l157 lab=AS}
C {lab_pin.sym} 1340 1900 0 0 {name=l158 lab=VLO}
C {lab_pin.sym} 1380 1930 0 0 {name=l159 lab=OA}
C {lab_pin.sym} 1380 1900 0 0 {name=l160 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 1450 1860 0 0 0.15 0.15 {}
C {pfet.sym} 100 2100 0 0 {name=NBA15 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 2070 0 0 {name=l161 lab=AS}
C {lab_pin.sym} 80 2100 0 0 {name=l162 lab=VLO}
C {lab_pin.sym} 120 2130 0 0 {name=l163 lab=OA}
C {lab_pin.sym} 120 2100 0 0 {name=l164 lab=VDD}
T {buffer pair, reference side; split: drawn as 16 devices} 190 2060 0 0 0.15 0.15 {}
C {pfet.sym} 520 2100 0 0 {name=NBB0 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 2070 0 0 {name=l165 lab=AS}
C {lab_pin.sym} 500 2100 0 0 {name=l166 lab=FB}
C {lab_pin.sym} 540 2130 0 0 {name=l167 lab=VPRE}
C {lab_pin.sym} 540 2100 0 0 {name=l168 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 610 2060 0 0 0.15 0.15 {}
C {pfet.sym} 940 2100 0 0 {name=NBB1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 2070 0 0 {name=l169 lab=AS}
C {lab_pin.sym} 920 2100 0 0 {name=l170 lab=FB}
C {lab_pin.sym} 960 2130 0 0 {name=l171 lab=VPRE}
C {lab_pin.sym} 960 2100 0 0 {name=l172 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1030 2060 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2100 0 0 {name=NBB2 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 2070 0 0 {name=l173 lab=AS}
C {lab_pin.sym} 1340 2100 0 0 {name=l174 lab=FB}
C {lab_pin.sym} 1380 2130 0 0 {name=l175 lab=VPRE}
C {lab_pin.sym} 1380 2100 0 0 {name=l176 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1450 2060 0 0 0.15 0.15 {}
C {pfet.sym} 100 2300 0 0 {name=NBB3 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 2270 0 0 {name=l177 lab=AS}
C {lab_pin.sym} 80 2300 0 0 {name=l178 lab=FB}
C {lab_pin.sym} 120 2330 0 0 {name=l179 lab=VPRE}
C {lab_pin.sym} 120 2300 0 0 {name=l180 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 190 2260 0 0 0.15 0.15 {}
C {pfet.sym} 520 2300 0 0 {name=NBB4 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 2270 0 0 {name=l181 lab=AS}
C {lab_pin.sym} 500 2300 0 0 {name=l182 lab=FB}
C {lab_pin.sym} 540 2330 0 0 {name=l183 lab=VPRE}
C {lab_pin.sym} 540 2300 0 0 {name=l184 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 610 2260 0 0 0.15 0.15 {}
C {pfet.sym} 940 2300 0 0 {name=NBB5 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 2270 0 0 {name=l185 lab=AS}
C {lab_pin.sym} 920 2300 0 0 {name=l186 lab=FB}
C {lab_pin.sym} 960 2330 0 0 {name=l187 lab=VPRE}
C {lab_pin.sym} 960 2300 0 0 {name=l188 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1030 2260 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2300 0 0 {name=NBB6 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 2270 0 0 {name=l189 lab=AS}
C {lab_pin.sym} 1340 2300 0 0 {name=l190 lab=FB}
C {lab_pin.sym} 1380 2330 0 0 {name=l191 lab=VPRE}
C {lab_pin.sym} 1380 2300 0 0 {name=l192 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1450 2260 0 0 0.15 0.15 {}
C {pfet.sym} 100 2500 0 0 {name=NBB7 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 2470 0 0 {name=l193 lab=AS}
C {lab_pin.sym} 80 2500 0 0 {name=l194 lab=FB}
C {lab_pin.sym} 120 2530 0 0 {name=l195 lab=VPRE}
C {lab_pin.sym} 120 2500 0 0 {name=l196 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 190 2460 0 0 0.15 0.15 {}
C {pfet.sym} 520 2500 0 0 {name=NBB8 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 2470 0 0 {name=l197 lab=AS}
C {lab_pin.sym} 500 2500 0 0 {name=l198 lab=FB}
C {lab_pin.sym} 540 2530 0 0 {name=l199 lab=VPRE}
C {lab_pin.sym} 540 2500 0 0 {name=l200 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 610 2460 0 0 0.15 0.15 {}
C {pfet.sym} 940 2500 0 0 {name=NBB9 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 2470 0 0 {name=l201 lab=AS}
C {lab_pin.sym} 920 2500 0 0 {name=l202 lab=FB}
C {lab_pin.sym} 960 2530 0 0 {name=l203 lab=VPRE}
C {lab_pin.sym} 960 2500 0 0 {name=l204 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1030 2460 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2500 0 0 {name=NBB10 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 2470 0 0 {name=l205 lab=AS}
C {lab_pin.sym} 1340 2500 0 0 {name=l206 lab=FB}
C {lab_pin.sym} 1380 2530 0 0 {name=l207 lab=VPRE}
C {lab_pin.sym} 1380 2500 0 0 {name=l208 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1450 2460 0 0 0.15 0.15 {}
C {pfet.sym} 100 2700 0 0 {name=NBB11 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 2670 0 0 {name=l209 lab=AS}
C {lab_pin.sym} 80 2700 0 0 {name=l210 lab=FB}
C {lab_pin.sym} 120 2730 0 0 {name=l211 lab=VPRE}
C {lab_pin.sym} 120 2700 0 0 {name=l212 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 190 2660 0 0 0.15 0.15 {}
C {pfet.sym} 520 2700 0 0 {name=NBB12 model=pmos_slvt nfin=1}
C {lab_pin.sym} 540 2670 0 0 {name=l213 lab=AS}
C {lab_pin.sym} 500 2700 0 0 {name=l214 lab=FB}
C {lab_pin.sym} 540 2730 0 0 {name=l215 lab=VPRE}
C {lab_pin.sym} 540 2700 0 0 {name=l216 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 610 2660 0 0 0.15 0.15 {}
C {pfet.sym} 940 2700 0 0 {name=NBB13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 2670 0 0 {name=l217 lab=AS}
C {lab_pin.sym} 920 2700 0 0 {name=l218 lab=FB}
C {lab_pin.sym} 960 2730 0 0 {name=l219 lab=VPRE}
C {lab_pin.sym} 960 2700 0 0 {name=l220 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1030 2660 0 0 0.15 0.15 {}
C {pfet.sym} 1360 2700 0 0 {name=NBB14 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1380 2670 0 0 {name=l221 lab=AS}
C {lab_pin.sym} 1340 2700 0 0 {name=l222 lab=FB}
C {lab_pin.sym} 1380 2730 0 0 {name=l223 lab=VPRE}
C {lab_pin.sym} 1380 2700 0 0 {name=l224 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 1450 2660 0 0 0.15 0.15 {}
C {pfet.sym} 100 2900 0 0 {name=NBB15 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 2870 0 0 {name=l225 lab=AS}
C {lab_pin.sym} 80 2900 0 0 {name=l226 lab=FB}
C {lab_pin.sym} 120 2930 0 0 {name=l227 lab=VPRE}
C {lab_pin.sym} 120 2900 0 0 {name=l228 lab=VDD}
T {buffer pair, feedback side; split: drawn as 16 devices} 190 2860 0 0 0.15 0.15 {}
C {nfet.sym} 520 2900 0 0 {name=NBL100 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 2870 0 0 {name=l229 lab=NBL1M00}
C {lab_pin.sym} 500 2900 0 0 {name=l230 lab=OA}
C {lab_pin.sym} 540 2930 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 540 2900 0 0 {name=l232 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 610 2860 0 0 0.15 0.15 {}
C {nfet.sym} 940 2900 0 0 {name=NBL101 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 2870 0 0 {name=l233 lab=OA}
C {lab_pin.sym} 920 2900 0 0 {name=l234 lab=OA}
C {lab_pin.sym} 960 2930 0 0 {name=l235 lab=NBL1M00}
C {lab_pin.sym} 960 2900 0 0 {name=l236 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 1030 2860 0 0 0.15 0.15 {}
C {nfet.sym} 1360 2900 0 0 {name=NBL110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 2870 0 0 {name=l237 lab=NBL1M10}
C {lab_pin.sym} 1340 2900 0 0 {name=l238 lab=OA}
C {lab_pin.sym} 1380 2930 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1380 2900 0 0 {name=l240 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 1450 2860 0 0 0.15 0.15 {}
C {nfet.sym} 100 3100 0 0 {name=NBL111 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3070 0 0 {name=l241 lab=OA}
C {lab_pin.sym} 80 3100 0 0 {name=l242 lab=OA}
C {lab_pin.sym} 120 3130 0 0 {name=l243 lab=NBL1M10}
C {lab_pin.sym} 120 3100 0 0 {name=l244 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 190 3060 0 0 0.15 0.15 {}
C {nfet.sym} 520 3100 0 0 {name=NBL120 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 3070 0 0 {name=l245 lab=NBL1M20}
C {lab_pin.sym} 500 3100 0 0 {name=l246 lab=OA}
C {lab_pin.sym} 540 3130 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 540 3100 0 0 {name=l248 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 610 3060 0 0 0.15 0.15 {}
C {nfet.sym} 940 3100 0 0 {name=NBL121 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 3070 0 0 {name=l249 lab=OA}
C {lab_pin.sym} 920 3100 0 0 {name=l250 lab=OA}
C {lab_pin.sym} 960 3130 0 0 {name=l251 lab=NBL1M20}
C {lab_pin.sym} 960 3100 0 0 {name=l252 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 1030 3060 0 0 0.15 0.15 {}
C {nfet.sym} 1360 3100 0 0 {name=NBL130 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 3070 0 0 {name=l253 lab=NBL1M30}
C {lab_pin.sym} 1340 3100 0 0 {name=l254 lab=OA}
C {lab_pin.sym} 1380 3130 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1380 3100 0 0 {name=l256 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 1450 3060 0 0 0.15 0.15 {}
C {nfet.sym} 100 3300 0 0 {name=NBL131 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3270 0 0 {name=l257 lab=OA}
C {lab_pin.sym} 80 3300 0 0 {name=l258 lab=OA}
C {lab_pin.sym} 120 3330 0 0 {name=l259 lab=NBL1M30}
C {lab_pin.sym} 120 3300 0 0 {name=l260 lab=VSS}
T {buffer load diode; 4 columns of 2 in series, drawn as 8: long, so its mismatch adds little offset} 190 3260 0 0 0.15 0.15 {}
C {nfet.sym} 520 3300 0 0 {name=NBL200 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 3270 0 0 {name=l261 lab=NBL2M00}
C {lab_pin.sym} 500 3300 0 0 {name=l262 lab=OA}
C {lab_pin.sym} 540 3330 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 540 3300 0 0 {name=l264 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 610 3260 0 0 0.15 0.15 {}
C {nfet.sym} 940 3300 0 0 {name=NBL201 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 3270 0 0 {name=l265 lab=VPRE}
C {lab_pin.sym} 920 3300 0 0 {name=l266 lab=OA}
C {lab_pin.sym} 960 3330 0 0 {name=l267 lab=NBL2M00}
C {lab_pin.sym} 960 3300 0 0 {name=l268 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 1030 3260 0 0 0.15 0.15 {}
C {nfet.sym} 1360 3300 0 0 {name=NBL210 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 3270 0 0 {name=l269 lab=NBL2M10}
C {lab_pin.sym} 1340 3300 0 0 {name=l270 lab=OA}
C {lab_pin.sym} 1380 3330 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1380 3300 0 0 {name=l272 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 1450 3260 0 0 0.15 0.15 {}
C {nfet.sym} 100 3500 0 0 {name=NBL211 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3470 0 0 {name=l273 lab=VPRE}
C {lab_pin.sym} 80 3500 0 0 {name=l274 lab=OA}
C {lab_pin.sym} 120 3530 0 0 {name=l275 lab=NBL2M10}
C {lab_pin.sym} 120 3500 0 0 {name=l276 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 190 3460 0 0 0.15 0.15 {}
C {nfet.sym} 520 3500 0 0 {name=NBL220 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 3470 0 0 {name=l277 lab=NBL2M20}
C {lab_pin.sym} 500 3500 0 0 {name=l278 lab=OA}
C {lab_pin.sym} 540 3530 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 540 3500 0 0 {name=l280 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 610 3460 0 0 0.15 0.15 {}
C {nfet.sym} 940 3500 0 0 {name=NBL221 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 3470 0 0 {name=l281 lab=VPRE}
C {lab_pin.sym} 920 3500 0 0 {name=l282 lab=OA}
C {lab_pin.sym} 960 3530 0 0 {name=l283 lab=NBL2M20}
C {lab_pin.sym} 960 3500 0 0 {name=l284 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 1030 3460 0 0 0.15 0.15 {}
C {nfet.sym} 1360 3500 0 0 {name=NBL230 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 3470 0 0 {name=l285 lab=NBL2M30}
C {lab_pin.sym} 1340 3500 0 0 {name=l286 lab=OA}
C {lab_pin.sym} 1380 3530 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1380 3500 0 0 {name=l288 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 1450 3460 0 0 0.15 0.15 {}
C {nfet.sym} 100 3700 0 0 {name=NBL231 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3670 0 0 {name=l289 lab=VPRE}
C {lab_pin.sym} 80 3700 0 0 {name=l290 lab=OA}
C {lab_pin.sym} 120 3730 0 0 {name=l291 lab=NBL2M30}
C {lab_pin.sym} 120 3700 0 0 {name=l292 lab=VSS}
T {buffer load output, sinks the preset current; drawn as 8} 190 3660 0 0 0.15 0.15 {}
C {res.sym} 520 3700 0 0 {name=RR value="\{150k*rfac\}" m=1}
C {lab_pin.sym} 520 3670 0 0 {name=l293 lab=RX}
C {lab_pin.sym} 520 3730 0 0 {name=l294 lab=VSS}
T {reference current = VGS(NR1) / RR, about 2 uA} 550 3660 0 0 0.15 0.15 {}
C {res.sym} 940 3700 0 0 {name=RS1 value="\{127.6k*rfac\}" m=1}
C {lab_pin.sym} 940 3670 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 940 3730 0 0 {name=l296 lab=VHI}
T {VHI = VDD - VGS(NR1) RS1 / RR: 0.22 V below VDD at 25 C} 970 3660 0 0 0.15 0.15 {}
C {res.sym} 100 6300 0 0 {name=RS3 value="\{104.4k*rfac\}" m=1}
C {lab_pin.sym} 100 6270 0 0 {name=l1001 lab=VHI}
C {lab_pin.sym} 100 6330 0 0 {name=l1002 lab=VLO}
T {VLO = VDD - VGS(NR1) (RS1 + RS3) / RR: 0.40 V below VDD at 25 C} 130 6260 0 0 0.15 0.15 {}
C {res.sym} 520 6300 0 0 {name=RF1 value="\{600k*rfac\}" m=1}
C {lab_pin.sym} 520 6270 0 0 {name=l1003 lab=VDD}
C {lab_pin.sym} 520 6330 0 0 {name=l1004 lab=FB}
T {feedback divider: VDD - VPRE = 1.33 (VDD - VLO), 0.52 V; high ohmic, its 0.65 uA offsets the buffer by a few mV} 550 6260 0 0 0.15 0.15 {}
C {res.sym} 940 6300 0 0 {name=RF2 value="\{200k*rfac\}" m=1}
C {lab_pin.sym} 940 6270 0 0 {name=l1005 lab=FB}
C {lab_pin.sym} 940 6330 0 0 {name=l1006 lab=VPRE}
T {feedback divider, lower leg} 970 6260 0 0 0.15 0.15 {}
C {capa.sym} 1360 6300 0 0 {name=Cw_FB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 6270 0 0 {name=l1007 lab=FB}
C {lab_pin.sym} 1360 6330 0 0 {name=l1008 lab=VSS}
T {wire load of FB} 1390 6260 0 0 0.15 0.15 {}
C {capa.sym} 100 6500 0 0 {name=Cw_VHI value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 6470 0 0 {name=l1009 lab=VHI}
C {lab_pin.sym} 100 6530 0 0 {name=l1010 lab=VSS}
T {wire load of VHI} 130 6460 0 0 0.15 0.15 {}
C {res.sym} 1360 3700 0 0 {name=RS2 value="\{18k*rfac\}" m=1}
C {lab_pin.sym} 1360 3670 0 0 {name=l297 lab=VLO}
C {lab_pin.sym} 1360 3730 0 0 {name=l298 lab=VPB}
T {the rest of the drop, 0.43 V in all, is the VSG of NRB} 1390 3660 0 0 0.15 0.15 {}
C {res.sym} 100 3900 0 0 {name=RB value="\{260k*rfac\}" m=1}
C {lab_pin.sym} 100 3870 0 0 {name=l299 lab=BD}
C {lab_pin.sym} 100 3930 0 0 {name=l300 lab=VSS}
T {buffer bias from a resistor: (VDD - VSG) / RB falls by a third from tt to ss 0 C, where a copy of the weak-inversion reference fell by two thirds} 130 3860 0 0 0.15 0.15 {}
C {res.sym} 520 3900 0 0 {name=RSU value="\{20meg*rfac\}" m=1}
C {lab_pin.sym} 520 3870 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 520 3930 0 0 {name=l302 lab=RY}
T {start-up: about 20 nA into RY leaves the zero-current state} 550 3860 0 0 0.15 0.15 {}
C {capa.sym} 940 3900 0 0 {name=CRY value="\{20f*cfac\}" m=1}
C {lab_pin.sym} 940 3870 0 0 {name=l303 lab=RY}
C {lab_pin.sym} 940 3930 0 0 {name=l304 lab=VSS}
T {dominant pole of the reference loop: without it a kick on VPRE (preset) set it ringing} 970 3860 0 0 0.15 0.15 {}
C {capa.sym} 1360 3900 0 0 {name=CVP value="\{20f*cfac\}" m=1}
C {lab_pin.sym} 1360 3870 0 0 {name=l305 lab=VPRE}
C {lab_pin.sym} 1360 3930 0 0 {name=l306 lab=VSS}
T {keeps the buffer stable with the preset switch open} 1390 3860 0 0 0.15 0.15 {}
C {capa.sym} 100 4100 0 0 {name=Cw_AS value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4070 0 0 {name=l307 lab=AS}
C {lab_pin.sym} 100 4130 0 0 {name=l308 lab=VSS}
T {wire load of AS} 130 4060 0 0 0.15 0.15 {}
C {capa.sym} 520 4100 0 0 {name=Cw_BD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4070 0 0 {name=l309 lab=BD}
C {lab_pin.sym} 520 4130 0 0 {name=l310 lab=VSS}
T {wire load of BD} 550 4060 0 0 0.15 0.15 {}
C {capa.sym} 940 4100 0 0 {name=Cw_NBL1M00 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4070 0 0 {name=l311 lab=NBL1M00}
C {lab_pin.sym} 940 4130 0 0 {name=l312 lab=VSS}
T {wire load of NBL1M00} 970 4060 0 0 0.15 0.15 {}
C {capa.sym} 1360 4100 0 0 {name=Cw_NBL1M10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4070 0 0 {name=l313 lab=NBL1M10}
C {lab_pin.sym} 1360 4130 0 0 {name=l314 lab=VSS}
T {wire load of NBL1M10} 1390 4060 0 0 0.15 0.15 {}
C {capa.sym} 100 4300 0 0 {name=Cw_NBL1M20 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4270 0 0 {name=l315 lab=NBL1M20}
C {lab_pin.sym} 100 4330 0 0 {name=l316 lab=VSS}
T {wire load of NBL1M20} 130 4260 0 0 0.15 0.15 {}
C {capa.sym} 520 4300 0 0 {name=Cw_NBL1M30 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4270 0 0 {name=l317 lab=NBL1M30}
C {lab_pin.sym} 520 4330 0 0 {name=l318 lab=VSS}
T {wire load of NBL1M30} 550 4260 0 0 0.15 0.15 {}
C {capa.sym} 940 4300 0 0 {name=Cw_NBL2M00 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4270 0 0 {name=l319 lab=NBL2M00}
C {lab_pin.sym} 940 4330 0 0 {name=l320 lab=VSS}
T {wire load of NBL2M00} 970 4260 0 0 0.15 0.15 {}
C {capa.sym} 1360 4300 0 0 {name=Cw_NBL2M10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4270 0 0 {name=l321 lab=NBL2M10}
C {lab_pin.sym} 1360 4330 0 0 {name=l322 lab=VSS}
T {wire load of NBL2M10} 1390 4260 0 0 0.15 0.15 {}
C {capa.sym} 100 4500 0 0 {name=Cw_NBL2M20 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4470 0 0 {name=l323 lab=NBL2M20}
C {lab_pin.sym} 100 4530 0 0 {name=l324 lab=VSS}
T {wire load of NBL2M20} 130 4460 0 0 0.15 0.15 {}
C {capa.sym} 520 4500 0 0 {name=Cw_NBL2M30 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4470 0 0 {name=l325 lab=NBL2M30}
C {lab_pin.sym} 520 4530 0 0 {name=l326 lab=VSS}
T {wire load of NBL2M30} 550 4460 0 0 0.15 0.15 {}
C {capa.sym} 940 4500 0 0 {name=Cw_NR1M00 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4470 0 0 {name=l327 lab=NR1M00}
C {lab_pin.sym} 940 4530 0 0 {name=l328 lab=VSS}
T {wire load of NR1M00} 970 4460 0 0 0.15 0.15 {}
C {capa.sym} 1360 4500 0 0 {name=Cw_NR1M10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4470 0 0 {name=l329 lab=NR1M10}
C {lab_pin.sym} 1360 4530 0 0 {name=l330 lab=VSS}
T {wire load of NR1M10} 1390 4460 0 0 0.15 0.15 {}
C {capa.sym} 100 4700 0 0 {name=Cw_NR1M20 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4670 0 0 {name=l331 lab=NR1M20}
C {lab_pin.sym} 100 4730 0 0 {name=l332 lab=VSS}
T {wire load of NR1M20} 130 4660 0 0 0.15 0.15 {}
C {capa.sym} 520 4700 0 0 {name=Cw_NR1M30 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4670 0 0 {name=l333 lab=NR1M30}
C {lab_pin.sym} 520 4730 0 0 {name=l334 lab=VSS}
T {wire load of NR1M30} 550 4660 0 0 0.15 0.15 {}
C {capa.sym} 940 4700 0 0 {name=Cw_NRBM00 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4670 0 0 {name=l335 lab=NRBM00}
C {lab_pin.sym} 940 4730 0 0 {name=l336 lab=VSS}
T {wire load of NRBM00} 970 4660 0 0 0.15 0.15 {}
C {capa.sym} 1360 4700 0 0 {name=Cw_NRBM01 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4670 0 0 {name=l337 lab=NRBM01}
C {lab_pin.sym} 1360 4730 0 0 {name=l338 lab=VSS}
T {wire load of NRBM01} 1390 4660 0 0 0.15 0.15 {}
C {capa.sym} 100 4900 0 0 {name=Cw_NRBM02 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 4870 0 0 {name=l339 lab=NRBM02}
C {lab_pin.sym} 100 4930 0 0 {name=l340 lab=VSS}
T {wire load of NRBM02} 130 4860 0 0 0.15 0.15 {}
C {capa.sym} 520 4900 0 0 {name=Cw_NRBM03 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 4870 0 0 {name=l341 lab=NRBM03}
C {lab_pin.sym} 520 4930 0 0 {name=l342 lab=VSS}
T {wire load of NRBM03} 550 4860 0 0 0.15 0.15 {}
C {capa.sym} 940 4900 0 0 {name=Cw_NRBM04 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 4870 0 0 {name=l343 lab=NRBM04}
C {lab_pin.sym} 940 4930 0 0 {name=l344 lab=VSS}
T {wire load of NRBM04} 970 4860 0 0 0.15 0.15 {}
C {capa.sym} 1360 4900 0 0 {name=Cw_NRBM10 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 4870 0 0 {name=l345 lab=NRBM10}
C {lab_pin.sym} 1360 4930 0 0 {name=l346 lab=VSS}
T {wire load of NRBM10} 1390 4860 0 0 0.15 0.15 {}
C {capa.sym} 100 5100 0 0 {name=Cw_NRBM11 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 5070 0 0 {name=l347 lab=NRBM11}
C {lab_pin.sym} 100 5130 0 0 {name=l348 lab=VSS}
T {wire load of NRBM11} 130 5060 0 0 0.15 0.15 {}
C {capa.sym} 520 5100 0 0 {name=Cw_NRBM12 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 5070 0 0 {name=l349 lab=NRBM12}
C {lab_pin.sym} 520 5130 0 0 {name=l350 lab=VSS}
T {wire load of NRBM12} 550 5060 0 0 0.15 0.15 {}
C {capa.sym} 940 5100 0 0 {name=Cw_NRBM13 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 5070 0 0 {name=l351 lab=NRBM13}
C {lab_pin.sym} 940 5130 0 0 {name=l352 lab=VSS}
T {wire load of NRBM13} 970 5060 0 0 0.15 0.15 {}
C {capa.sym} 1360 5100 0 0 {name=Cw_NRBM14 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 5070 0 0 {name=l353 lab=NRBM14}
C {lab_pin.sym} 1360 5130 0 0 {name=l354 lab=VSS}
T {wire load of NRBM14} 1390 5060 0 0 0.15 0.15 {}
C {capa.sym} 100 5300 0 0 {name=Cw_OA value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 5270 0 0 {name=l355 lab=OA}
C {lab_pin.sym} 100 5330 0 0 {name=l356 lab=VSS}
T {wire load of OA} 130 5260 0 0 0.15 0.15 {}
C {capa.sym} 520 5300 0 0 {name=Cw_RX value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 5270 0 0 {name=l357 lab=RX}
C {lab_pin.sym} 520 5330 0 0 {name=l358 lab=VSS}
T {wire load of RX} 550 5260 0 0 0.15 0.15 {}
C {capa.sym} 940 5300 0 0 {name=Cw_RY value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 5270 0 0 {name=l359 lab=RY}
C {lab_pin.sym} 940 5330 0 0 {name=l360 lab=VSS}
T {wire load of RY} 970 5260 0 0 0.15 0.15 {}
C {capa.sym} 1360 5300 0 0 {name=Cw_VPB value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 1360 5270 0 0 {name=l361 lab=VPB}
C {lab_pin.sym} 1360 5330 0 0 {name=l362 lab=VSS}
T {wire load of VPB} 1390 5260 0 0 0.15 0.15 {}
C {capa.sym} 100 5500 0 0 {name=Cw_VLO value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 5470 0 0 {name=l363 lab=VLO}
C {lab_pin.sym} 100 5530 0 0 {name=l364 lab=VSS}
T {wire load of VLO} 130 5460 0 0 0.15 0.15 {}
C {pfet.sym} 520 6700 0 0 {name=NBT3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 6670 0 0 {name=l1112 lab=VDD}
C {lab_pin.sym} 500 6700 0 0 {name=l1113 lab=BD}
C {lab_pin.sym} 540 6730 0 0 {name=l1114 lab=AS}
C {lab_pin.sym} 540 6700 0 0 {name=l1115 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 610 6660 0 0 0.15 0.15 {}
C {pfet.sym} 940 6700 0 0 {name=NBT4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 960 6670 0 0 {name=l1116 lab=VDD}
C {lab_pin.sym} 920 6700 0 0 {name=l1117 lab=BD}
C {lab_pin.sym} 960 6730 0 0 {name=l1118 lab=AS}
C {lab_pin.sym} 960 6700 0 0 {name=l1119 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 1030 6660 0 0 0.15 0.15 {}
C {pfet.sym} 1360 6700 0 0 {name=NBT5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 6670 0 0 {name=l1120 lab=VDD}
C {lab_pin.sym} 1340 6700 0 0 {name=l1121 lab=BD}
C {lab_pin.sym} 1380 6730 0 0 {name=l1122 lab=AS}
C {lab_pin.sym} 1380 6700 0 0 {name=l1123 lab=VDD}
T {buffer tail, 12 times the diode; drawn as 6 devices} 1450 6660 0 0 0.15 0.15 {}