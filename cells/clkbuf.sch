v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: four tapered inverters (x4) driving the spine; OUT in phase with IN} 0 -320 0 0 0.35 0.35 {}
T {Far-end 20-80 % edge: the spine alone (50 ohm, 150 fF, 5 sections) gives 7.1 ps at ss from an ideal step;} 0 -290 0 0 0.2 0.2 {}
T {this driver adds ~5 ps (tt 8.5 ps, ss 12.5 ps in the first-cut sweep) at 0.44 mW with the spine at 3.2 GHz.} 0 -270 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {pfet.sym} 100 100 0 0 {name=NP1 model=pmos_lvt nfin=10}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {nfin=10: first stage, FO3 load for the d2s inverter; P = 1.25 N for equal rise and fall} 190 60 0 0 0.15 0.15 {}
C {nfet.sym} 520 100 0 0 {name=N1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=A1}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {nfin=8: first stage, FO3 load for the d2s inverter} 610 60 0 0 0.15 0.15 {}
C {pfet.sym} 940 100 0 0 {name=NP2 model=pmos_lvt nfin=40}
C {lab_pin.sym} 960 130 0 0 {name=l9 lab=A2}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 960 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=VDD}
T {nfin=40: taper x4; P = 1.25 N for equal rise and fall} 1030 60 0 0 0.15 0.15 {}
C {nfet.sym} 1360 100 0 0 {name=N2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1380 70 0 0 {name=l13 lab=A2}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1380 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=VSS}
T {nfin=32: taper x4} 1450 60 0 0 0.15 0.15 {}
C {pfet.sym} 100 300 0 0 {name=NP3 model=pmos_lvt nfin=160}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=A3}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=A2}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l20 lab=VDD}
T {nfin=160: taper x4; P = 1.25 N for equal rise and fall} 190 260 0 0 0.15 0.15 {}
C {nfet.sym} 520 300 0 0 {name=N3 model=nmos_lvt nfin=128}
C {lab_pin.sym} 540 270 0 0 {name=l21 lab=A3}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=A2}
C {lab_pin.sym} 540 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=VSS}
T {nfin=128: taper x4} 610 260 0 0 0.15 0.15 {}
C {pfet.sym} 940 300 0 0 {name=NP4 model=pmos_lvt nfin=640}
C {lab_pin.sym} 960 330 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 920 300 0 0 {name=l26 lab=A3}
C {lab_pin.sym} 960 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 300 0 0 {name=l28 lab=VDD}
T {nfin=640: spine driver: ~20 ohm at tt, the most the 0.45 mW budget buys; P = 1.25 N for equal rise and fall} 1030 260 0 0 0.15 0.15 {}
C {nfet.sym} 1360 300 0 0 {name=N4 model=nmos_lvt nfin=512}
C {lab_pin.sym} 1380 270 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1340 300 0 0 {name=l30 lab=A3}
C {lab_pin.sym} 1380 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l32 lab=VSS}
T {nfin=512: spine driver: ~20 ohm at tt, the most the 0.45 mW budget buys} 1450 260 0 0 0.15 0.15 {}
C {capa.sym} 100 600 0 0 {name=Cw_A1 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 100 570 0 0 {name=l33 lab=A1}
C {lab_pin.sym} 100 630 0 0 {name=l34 lab=VSS}
T {wire load of A1} 130 560 0 0 0.15 0.15 {}
C {capa.sym} 520 600 0 0 {name=Cw_A2 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l35 lab=A2}
C {lab_pin.sym} 520 630 0 0 {name=l36 lab=VSS}
T {wire load of A2} 550 560 0 0 0.15 0.15 {}
C {capa.sym} 940 600 0 0 {name=Cw_A3 value="\{cwire*cfac\}" m=1}
C {lab_pin.sym} 940 570 0 0 {name=l37 lab=A3}
C {lab_pin.sym} 940 630 0 0 {name=l38 lab=VSS}
T {wire load of A3} 970 560 0 0 0.15 0.15 {}
