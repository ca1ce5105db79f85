v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rbias: replica half-stage + amplifier sets VBN so the replica low level = VCTRL; VBP from a diode-loaded half replica; VBN floor} -400 -420 0 0 0.35 0.35 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -400 -320 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -290 0 0 {name=p3 lab=VBN}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 -300 0 0 {name=NR4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=REP}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=REP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {nfin=2: replica load, diode half: equal to a line stage's N4} 70 -340 0 0 0.2 0.2 {}
C {pfet.sym} 0 -190 0 0 {name=NR5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=REP}
C {lab_pin.sym} -20 -190 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} 20 -190 0 0 {name=l8 lab=VDD}
T {nfin=2: replica load, bias half at VCTRL (as Maneatis), equal to a line stage's N5} 70 -230 0 0 0.2 0.2 {}
C {nfet.sym} 0 -80 0 0 {name=NR1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=REP}
C {lab_pin.sym} 20 -50 0 0 {name=l10 lab=RT}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=VSS}
T {nfin=4: replica input device, on (gate at VDD), equal to a line stage's N1} 70 -120 0 0 0.2 0.2 {}
C {nfet.sym} 0 30 0 0 {name=NR3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=RT}
C {lab_pin.sym} 20 60 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 30 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=VSS}
T {nfin=4: replica tail, equal to a line stage's N3} 70 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 140 0 0 {name=NA1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=AS}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=AD}
C {lab_pin.sym} -20 140 0 0 {name=l19 lab=REP}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=VDD}
T {nfin=2: amplifier pair: PMOS slvt takes 0.3-0.45 V inputs with the sources near 0.6 V} 70 100 0 0 0.2 0.2 {}
C {pfet.sym} 0 250 0 0 {name=NA2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=AS}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=VCTRL}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VDD}
T {nfin=2: amplifier pair, output side: REP above VCTRL raises VBN} 70 210 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=NA5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=AS}
C {lab_pin.sym} -20 360 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VDD}
T {nfin=1: amplifier tail, gate at VSS (mostly triode, 5-30 uA): no bias to start, so the cell starts with the supply} 70 320 0 0 0.2 0.2 {}
C {nfet.sym} 0 470 0 0 {name=NA3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 440 0 0 {name=l29 lab=AD}
C {lab_pin.sym} 20 500 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 470 0 0 {name=l31 lab=AD}
C {lab_pin.sym} 20 470 0 0 {name=l32 lab=VSS}
T {nfin=1: mirror load, diode side} 70 430 0 0 0.2 0.2 {}
C {nfet.sym} 420 -300 0 0 {name=NA4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 -330 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 440 -270 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 400 -300 0 0 {name=l35 lab=AD}
C {lab_pin.sym} 440 -300 0 0 {name=l36 lab=VSS}
T {nfin=1: mirror load, output side; with NA2 sets the amplifier's output resistance at VBN (dominant pole)} 490 -340 0 0 0.2 0.2 {}
C {pfet.sym} 420 -190 0 0 {name=NB4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 440 -220 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 440 -160 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 400 -190 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 440 -190 0 0 {name=l40 lab=VDD}
T {nfin=2: VBP buffer: half replica with both load halves diode-connected; at the replica's current its level is VCTRL} 490 -230 0 0 0.2 0.2 {}
C {pfet.sym} 420 -80 0 0 {name=NB5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 440 -110 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 440 -50 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 400 -80 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 440 -80 0 0 {name=l44 lab=VDD}
T {nfin=2: second load half of the VBP buffer, as NB4} 490 -120 0 0 0.2 0.2 {}
C {nfet.sym} 420 30 0 0 {name=NB1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 440 0 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 440 60 0 0 {name=l46 lab=BT}
C {lab_pin.sym} 400 30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 440 30 0 0 {name=l48 lab=VSS}
T {nfin=4: VBP buffer input device, on, as NR1} 490 -10 0 0 0.2 0.2 {}
C {nfet.sym} 420 140 0 0 {name=NB3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 440 110 0 0 {name=l49 lab=BT}
C {lab_pin.sym} 440 170 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 400 140 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 440 140 0 0 {name=l52 lab=VSS}
T {nfin=4: VBP buffer tail, as NR3} 490 100 0 0 0.2 0.2 {}
C {nfet.sym} 420 250 0 0 {name=NF model=nmos_slvt nfin=2}
C {lab_pin.sym} 440 220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 440 280 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 400 250 0 0 {name=l55 lab=VFG}
C {lab_pin.sym} 440 250 0 0 {name=l56 lab=VSS}
T {nfin=2: floor: source follower holds VBN at about 0.2 V when VCTRL is above the window, off inside it; the line passes no clock at that level} 490 210 0 0 0.2 0.2 {}
C {res.sym} 420 360 0 0 {name=RF1 value="\{70e3*rfac\}" m=1}
C {lab_pin.sym} 420 330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 420 390 0 0 {name=l58 lab=VFG}
T {floor divider, upper leg: VFG = 0.37 V, 5 uA} 490 320 0 0 0.2 0.2 {}
C {res.sym} 420 470 0 0 {name=RF2 value="\{80e3*rfac\}" m=1}
C {lab_pin.sym} 420 440 0 0 {name=l59 lab=VFG}
C {lab_pin.sym} 420 500 0 0 {name=l60 lab=VSS}
T {floor divider, lower leg} 490 430 0 0 0.2 0.2 {}
C {capa.sym} 840 -300 0 0 {name=CW_REP value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 -330 0 0 {name=l61 lab=REP}
C {lab_pin.sym} 840 -270 0 0 {name=l62 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 -340 0 0 0.2 0.2 {}
C {capa.sym} 840 -190 0 0 {name=CW_RT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 -220 0 0 {name=l63 lab=RT}
C {lab_pin.sym} 840 -160 0 0 {name=l64 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 -230 0 0 0.2 0.2 {}
C {capa.sym} 840 -80 0 0 {name=CW_AD value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 -110 0 0 {name=l65 lab=AD}
C {lab_pin.sym} 840 -50 0 0 {name=l66 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 -120 0 0 0.2 0.2 {}
C {capa.sym} 840 30 0 0 {name=CW_AS value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 0 0 0 {name=l67 lab=AS}
C {lab_pin.sym} 840 60 0 0 {name=l68 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 -10 0 0 0.2 0.2 {}
C {capa.sym} 840 140 0 0 {name=CW_BT value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 110 0 0 {name=l69 lab=BT}
C {lab_pin.sym} 840 170 0 0 {name=l70 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 100 0 0 0.2 0.2 {}
C {capa.sym} 840 250 0 0 {name=CW_VFG value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 840 220 0 0 {name=l71 lab=VFG}
C {lab_pin.sym} 840 280 0 0 {name=l72 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 210 0 0 0.2 0.2 {}
C {capa.sym} 840 360 0 0 {name=CW_VBP value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 840 330 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 840 390 0 0 {name=l74 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 320 0 0 0.2 0.2 {}
C {capa.sym} 840 470 0 0 {name=CW_VBN value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 840 440 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 840 500 0 0 {name=l76 lab=VSS}
T {wire load of a local net (VBP and VBN: their drivers are here)} 910 430 0 0 0.2 0.2 {}
