v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx: reference receiver, a line stage at twice the size on the replica bias (no band loads)} -400 -420 0 0 0.35 0.35 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=REFP}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=REFN}
C {opin.sym} -400 -290 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {iopin.sym} -400 -170 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=VSS}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=T}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=REFP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {nfin=8: input pair, 2x a line stage: the 0.4 V p-p reference at 0.35 V common mode steers the whole tail} 70 -340 0 0 0.2 0.2 {}
C {nfet.sym} 0 -190 0 0 {name=N2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=T}
C {lab_pin.sym} -20 -190 0 0 {name=l7 lab=REFN}
C {lab_pin.sym} 20 -190 0 0 {name=l8 lab=VSS}
T {nfin=8: as N1} 70 -230 0 0 0.2 0.2 {}
C {nfet.sym} 0 -80 0 0 {name=N3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=T}
C {lab_pin.sym} 20 -50 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=VSS}
T {nfin=8: tail, 2x a line stage: twice its current, so the output low level is still VCTRL} 70 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 30 0 0 {name=N4 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -20 30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=VDD}
T {nfin=4: diode half of the symmetric load, 2x a line stage} 70 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 140 0 0 {name=N5 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} -20 140 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=VDD}
T {nfin=4: bias half of the symmetric load, equal to N4} 70 100 0 0 0.2 0.2 {}
C {pfet.sym} 0 250 0 0 {name=N6 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VDD}
T {nfin=4: as N4} 70 210 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=N7 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} -20 360 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VDD}
T {nfin=4: as N5} 70 320 0 0 0.2 0.2 {}
C {capa.sym} 0 470 0 0 {name=CW_OUTP value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 0 440 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 0 500 0 0 {name=l30 lab=VSS}
T {wire load: the receiver is the line's first stage} 70 430 0 0 0.2 0.2 {}
C {capa.sym} 420 -300 0 0 {name=CW_OUTN value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 420 -270 0 0 {name=l32 lab=VSS}
T {wire load: the receiver is the line's first stage} 490 -340 0 0 0.2 0.2 {}
C {capa.sym} 420 -190 0 0 {name=CW_T value="\{cwire*cfac*kwire_ld\}" m=1}
C {lab_pin.sym} 420 -220 0 0 {name=l33 lab=T}
C {lab_pin.sym} 420 -160 0 0 {name=l34 lab=VSS}
T {wire load: the receiver is the line's first stage} 490 -230 0 0 0.2 0.2 {}
