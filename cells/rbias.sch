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
T {VBP buffer: 24 copies of the half replica on shared nodes, each device its own draw. Its offset to the line's level falls by the square root of 24, at 24 times a stage's current.} 1300 -460 0 0 0.2 0.2 {}
C {pfet.sym} 1300 -300 0 0 {name=NB4_0 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1320 -330 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1320 -270 0 0 {name=l201 lab=VBP}
C {lab_pin.sym} 1280 -300 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 1320 -300 0 0 {name=l203 lab=VDD}
C {pfet.sym} 1300 -190 0 0 {name=NB5_0 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1320 -220 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 1320 -160 0 0 {name=l205 lab=VBP}
C {lab_pin.sym} 1280 -190 0 0 {name=l206 lab=VBP}
C {lab_pin.sym} 1320 -190 0 0 {name=l207 lab=VDD}
C {nfet.sym} 1300 140 0 0 {name=NB3_0 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1320 110 0 0 {name=l208 lab=BT}
C {lab_pin.sym} 1320 170 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1280 140 0 0 {name=l210 lab=VBN}
C {lab_pin.sym} 1320 140 0 0 {name=l211 lab=VSS}
C {pfet.sym} 1440 -300 0 0 {name=NB4_1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1460 -330 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1460 -270 0 0 {name=l213 lab=VBP}
C {lab_pin.sym} 1420 -300 0 0 {name=l214 lab=VBP}
C {lab_pin.sym} 1460 -300 0 0 {name=l215 lab=VDD}
C {pfet.sym} 1440 -190 0 0 {name=NB5_1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1460 -220 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 1460 -160 0 0 {name=l217 lab=VBP}
C {lab_pin.sym} 1420 -190 0 0 {name=l218 lab=VBP}
C {lab_pin.sym} 1460 -190 0 0 {name=l219 lab=VDD}
C {nfet.sym} 1440 140 0 0 {name=NB3_1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1460 110 0 0 {name=l220 lab=BT}
C {lab_pin.sym} 1460 170 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1420 140 0 0 {name=l222 lab=VBN}
C {lab_pin.sym} 1460 140 0 0 {name=l223 lab=VSS}
C {pfet.sym} 1580 -300 0 0 {name=NB4_2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1600 -330 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 1600 -270 0 0 {name=l225 lab=VBP}
C {lab_pin.sym} 1560 -300 0 0 {name=l226 lab=VBP}
C {lab_pin.sym} 1600 -300 0 0 {name=l227 lab=VDD}
C {pfet.sym} 1580 -190 0 0 {name=NB5_2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1600 -220 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 1600 -160 0 0 {name=l229 lab=VBP}
C {lab_pin.sym} 1560 -190 0 0 {name=l230 lab=VBP}
C {lab_pin.sym} 1600 -190 0 0 {name=l231 lab=VDD}
C {nfet.sym} 1580 140 0 0 {name=NB3_2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1600 110 0 0 {name=l232 lab=BT}
C {lab_pin.sym} 1600 170 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1560 140 0 0 {name=l234 lab=VBN}
C {lab_pin.sym} 1600 140 0 0 {name=l235 lab=VSS}
C {pfet.sym} 1720 -300 0 0 {name=NB4_3 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1740 -330 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 1740 -270 0 0 {name=l237 lab=VBP}
C {lab_pin.sym} 1700 -300 0 0 {name=l238 lab=VBP}
C {lab_pin.sym} 1740 -300 0 0 {name=l239 lab=VDD}
C {pfet.sym} 1720 -190 0 0 {name=NB5_3 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1740 -220 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 1740 -160 0 0 {name=l241 lab=VBP}
C {lab_pin.sym} 1700 -190 0 0 {name=l242 lab=VBP}
C {lab_pin.sym} 1740 -190 0 0 {name=l243 lab=VDD}
C {nfet.sym} 1720 140 0 0 {name=NB3_3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1740 110 0 0 {name=l244 lab=BT}
C {lab_pin.sym} 1740 170 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1700 140 0 0 {name=l246 lab=VBN}
C {lab_pin.sym} 1740 140 0 0 {name=l247 lab=VSS}
C {pfet.sym} 1860 -300 0 0 {name=NB4_4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 -330 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 1880 -270 0 0 {name=l249 lab=VBP}
C {lab_pin.sym} 1840 -300 0 0 {name=l250 lab=VBP}
C {lab_pin.sym} 1880 -300 0 0 {name=l251 lab=VDD}
C {pfet.sym} 1860 -190 0 0 {name=NB5_4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 -220 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 1880 -160 0 0 {name=l253 lab=VBP}
C {lab_pin.sym} 1840 -190 0 0 {name=l254 lab=VBP}
C {lab_pin.sym} 1880 -190 0 0 {name=l255 lab=VDD}
C {nfet.sym} 1860 140 0 0 {name=NB3_4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1880 110 0 0 {name=l256 lab=BT}
C {lab_pin.sym} 1880 170 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1840 140 0 0 {name=l258 lab=VBN}
C {lab_pin.sym} 1880 140 0 0 {name=l259 lab=VSS}
C {pfet.sym} 2000 -300 0 0 {name=NB4_5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2020 -330 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 2020 -270 0 0 {name=l261 lab=VBP}
C {lab_pin.sym} 1980 -300 0 0 {name=l262 lab=VBP}
C {lab_pin.sym} 2020 -300 0 0 {name=l263 lab=VDD}
C {pfet.sym} 2000 -190 0 0 {name=NB5_5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2020 -220 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 2020 -160 0 0 {name=l265 lab=VBP}
C {lab_pin.sym} 1980 -190 0 0 {name=l266 lab=VBP}
C {lab_pin.sym} 2020 -190 0 0 {name=l267 lab=VDD}
C {nfet.sym} 2000 140 0 0 {name=NB3_5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2020 110 0 0 {name=l268 lab=BT}
C {lab_pin.sym} 2020 170 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 1980 140 0 0 {name=l270 lab=VBN}
C {lab_pin.sym} 2020 140 0 0 {name=l271 lab=VSS}
C {pfet.sym} 2140 -300 0 0 {name=NB4_6 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2160 -330 0 0 {name=l272 lab=VDD}
C {lab_pin.sym} 2160 -270 0 0 {name=l273 lab=VBP}
C {lab_pin.sym} 2120 -300 0 0 {name=l274 lab=VBP}
C {lab_pin.sym} 2160 -300 0 0 {name=l275 lab=VDD}
C {pfet.sym} 2140 -190 0 0 {name=NB5_6 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2160 -220 0 0 {name=l276 lab=VDD}
C {lab_pin.sym} 2160 -160 0 0 {name=l277 lab=VBP}
C {lab_pin.sym} 2120 -190 0 0 {name=l278 lab=VBP}
C {lab_pin.sym} 2160 -190 0 0 {name=l279 lab=VDD}
C {nfet.sym} 2140 140 0 0 {name=NB3_6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2160 110 0 0 {name=l280 lab=BT}
C {lab_pin.sym} 2160 170 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 2120 140 0 0 {name=l282 lab=VBN}
C {lab_pin.sym} 2160 140 0 0 {name=l283 lab=VSS}
C {pfet.sym} 2280 -300 0 0 {name=NB4_7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2300 -330 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 2300 -270 0 0 {name=l285 lab=VBP}
C {lab_pin.sym} 2260 -300 0 0 {name=l286 lab=VBP}
C {lab_pin.sym} 2300 -300 0 0 {name=l287 lab=VDD}
C {pfet.sym} 2280 -190 0 0 {name=NB5_7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2300 -220 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 2300 -160 0 0 {name=l289 lab=VBP}
C {lab_pin.sym} 2260 -190 0 0 {name=l290 lab=VBP}
C {lab_pin.sym} 2300 -190 0 0 {name=l291 lab=VDD}
C {nfet.sym} 2280 140 0 0 {name=NB3_7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2300 110 0 0 {name=l292 lab=BT}
C {lab_pin.sym} 2300 170 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 2260 140 0 0 {name=l294 lab=VBN}
C {lab_pin.sym} 2300 140 0 0 {name=l295 lab=VSS}
C {pfet.sym} 2420 -300 0 0 {name=NB4_8 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2440 -330 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 2440 -270 0 0 {name=l297 lab=VBP}
C {lab_pin.sym} 2400 -300 0 0 {name=l298 lab=VBP}
C {lab_pin.sym} 2440 -300 0 0 {name=l299 lab=VDD}
C {pfet.sym} 2420 -190 0 0 {name=NB5_8 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2440 -220 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 2440 -160 0 0 {name=l301 lab=VBP}
C {lab_pin.sym} 2400 -190 0 0 {name=l302 lab=VBP}
C {lab_pin.sym} 2440 -190 0 0 {name=l303 lab=VDD}
C {nfet.sym} 2420 140 0 0 {name=NB3_8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2440 110 0 0 {name=l304 lab=BT}
C {lab_pin.sym} 2440 170 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 2400 140 0 0 {name=l306 lab=VBN}
C {lab_pin.sym} 2440 140 0 0 {name=l307 lab=VSS}
C {pfet.sym} 2560 -300 0 0 {name=NB4_9 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2580 -330 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 2580 -270 0 0 {name=l309 lab=VBP}
C {lab_pin.sym} 2540 -300 0 0 {name=l310 lab=VBP}
C {lab_pin.sym} 2580 -300 0 0 {name=l311 lab=VDD}
C {pfet.sym} 2560 -190 0 0 {name=NB5_9 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2580 -220 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 2580 -160 0 0 {name=l313 lab=VBP}
C {lab_pin.sym} 2540 -190 0 0 {name=l314 lab=VBP}
C {lab_pin.sym} 2580 -190 0 0 {name=l315 lab=VDD}
C {nfet.sym} 2560 140 0 0 {name=NB3_9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2580 110 0 0 {name=l316 lab=BT}
C {lab_pin.sym} 2580 170 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2540 140 0 0 {name=l318 lab=VBN}
C {lab_pin.sym} 2580 140 0 0 {name=l319 lab=VSS}
C {pfet.sym} 2700 -300 0 0 {name=NB4_10 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2720 -330 0 0 {name=l320 lab=VDD}
C {lab_pin.sym} 2720 -270 0 0 {name=l321 lab=VBP}
C {lab_pin.sym} 2680 -300 0 0 {name=l322 lab=VBP}
C {lab_pin.sym} 2720 -300 0 0 {name=l323 lab=VDD}
C {pfet.sym} 2700 -190 0 0 {name=NB5_10 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2720 -220 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 2720 -160 0 0 {name=l325 lab=VBP}
C {lab_pin.sym} 2680 -190 0 0 {name=l326 lab=VBP}
C {lab_pin.sym} 2720 -190 0 0 {name=l327 lab=VDD}
C {nfet.sym} 2700 140 0 0 {name=NB3_10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2720 110 0 0 {name=l328 lab=BT}
C {lab_pin.sym} 2720 170 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 2680 140 0 0 {name=l330 lab=VBN}
C {lab_pin.sym} 2720 140 0 0 {name=l331 lab=VSS}
C {pfet.sym} 2840 -300 0 0 {name=NB4_11 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2860 -330 0 0 {name=l332 lab=VDD}
C {lab_pin.sym} 2860 -270 0 0 {name=l333 lab=VBP}
C {lab_pin.sym} 2820 -300 0 0 {name=l334 lab=VBP}
C {lab_pin.sym} 2860 -300 0 0 {name=l335 lab=VDD}
C {pfet.sym} 2840 -190 0 0 {name=NB5_11 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2860 -220 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 2860 -160 0 0 {name=l337 lab=VBP}
C {lab_pin.sym} 2820 -190 0 0 {name=l338 lab=VBP}
C {lab_pin.sym} 2860 -190 0 0 {name=l339 lab=VDD}
C {nfet.sym} 2840 140 0 0 {name=NB3_11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2860 110 0 0 {name=l340 lab=BT}
C {lab_pin.sym} 2860 170 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 2820 140 0 0 {name=l342 lab=VBN}
C {lab_pin.sym} 2860 140 0 0 {name=l343 lab=VSS}
C {pfet.sym} 2980 -300 0 0 {name=NB4_12 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3000 -330 0 0 {name=l344 lab=VDD}
C {lab_pin.sym} 3000 -270 0 0 {name=l345 lab=VBP}
C {lab_pin.sym} 2960 -300 0 0 {name=l346 lab=VBP}
C {lab_pin.sym} 3000 -300 0 0 {name=l347 lab=VDD}
C {pfet.sym} 2980 -190 0 0 {name=NB5_12 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3000 -220 0 0 {name=l348 lab=VDD}
C {lab_pin.sym} 3000 -160 0 0 {name=l349 lab=VBP}
C {lab_pin.sym} 2960 -190 0 0 {name=l350 lab=VBP}
C {lab_pin.sym} 3000 -190 0 0 {name=l351 lab=VDD}
C {nfet.sym} 2980 140 0 0 {name=NB3_12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3000 110 0 0 {name=l352 lab=BT}
C {lab_pin.sym} 3000 170 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 2960 140 0 0 {name=l354 lab=VBN}
C {lab_pin.sym} 3000 140 0 0 {name=l355 lab=VSS}
C {pfet.sym} 3120 -300 0 0 {name=NB4_13 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3140 -330 0 0 {name=l356 lab=VDD}
C {lab_pin.sym} 3140 -270 0 0 {name=l357 lab=VBP}
C {lab_pin.sym} 3100 -300 0 0 {name=l358 lab=VBP}
C {lab_pin.sym} 3140 -300 0 0 {name=l359 lab=VDD}
C {pfet.sym} 3120 -190 0 0 {name=NB5_13 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3140 -220 0 0 {name=l360 lab=VDD}
C {lab_pin.sym} 3140 -160 0 0 {name=l361 lab=VBP}
C {lab_pin.sym} 3100 -190 0 0 {name=l362 lab=VBP}
C {lab_pin.sym} 3140 -190 0 0 {name=l363 lab=VDD}
C {nfet.sym} 3120 140 0 0 {name=NB3_13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3140 110 0 0 {name=l364 lab=BT}
C {lab_pin.sym} 3140 170 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 3100 140 0 0 {name=l366 lab=VBN}
C {lab_pin.sym} 3140 140 0 0 {name=l367 lab=VSS}
C {pfet.sym} 3260 -300 0 0 {name=NB4_14 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3280 -330 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} 3280 -270 0 0 {name=l369 lab=VBP}
C {lab_pin.sym} 3240 -300 0 0 {name=l370 lab=VBP}
C {lab_pin.sym} 3280 -300 0 0 {name=l371 lab=VDD}
C {pfet.sym} 3260 -190 0 0 {name=NB5_14 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3280 -220 0 0 {name=l372 lab=VDD}
C {lab_pin.sym} 3280 -160 0 0 {name=l373 lab=VBP}
C {lab_pin.sym} 3240 -190 0 0 {name=l374 lab=VBP}
C {lab_pin.sym} 3280 -190 0 0 {name=l375 lab=VDD}
C {nfet.sym} 3260 140 0 0 {name=NB3_14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3280 110 0 0 {name=l376 lab=BT}
C {lab_pin.sym} 3280 170 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 3240 140 0 0 {name=l378 lab=VBN}
C {lab_pin.sym} 3280 140 0 0 {name=l379 lab=VSS}
C {pfet.sym} 3400 -300 0 0 {name=NB4_15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3420 -330 0 0 {name=l380 lab=VDD}
C {lab_pin.sym} 3420 -270 0 0 {name=l381 lab=VBP}
C {lab_pin.sym} 3380 -300 0 0 {name=l382 lab=VBP}
C {lab_pin.sym} 3420 -300 0 0 {name=l383 lab=VDD}
C {pfet.sym} 3400 -190 0 0 {name=NB5_15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3420 -220 0 0 {name=l384 lab=VDD}
C {lab_pin.sym} 3420 -160 0 0 {name=l385 lab=VBP}
C {lab_pin.sym} 3380 -190 0 0 {name=l386 lab=VBP}
C {lab_pin.sym} 3420 -190 0 0 {name=l387 lab=VDD}
C {nfet.sym} 3400 140 0 0 {name=NB3_15 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3420 110 0 0 {name=l388 lab=BT}
C {lab_pin.sym} 3420 170 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 3380 140 0 0 {name=l390 lab=VBN}
C {lab_pin.sym} 3420 140 0 0 {name=l391 lab=VSS}
C {pfet.sym} 3540 -300 0 0 {name=NB4_16 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3560 -330 0 0 {name=l392 lab=VDD}
C {lab_pin.sym} 3560 -270 0 0 {name=l393 lab=VBP}
C {lab_pin.sym} 3520 -300 0 0 {name=l394 lab=VBP}
C {lab_pin.sym} 3560 -300 0 0 {name=l395 lab=VDD}
C {pfet.sym} 3540 -190 0 0 {name=NB5_16 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3560 -220 0 0 {name=l396 lab=VDD}
C {lab_pin.sym} 3560 -160 0 0 {name=l397 lab=VBP}
C {lab_pin.sym} 3520 -190 0 0 {name=l398 lab=VBP}
C {lab_pin.sym} 3560 -190 0 0 {name=l399 lab=VDD}
C {nfet.sym} 3540 140 0 0 {name=NB3_16 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3560 110 0 0 {name=l400 lab=BT}
C {lab_pin.sym} 3560 170 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 3520 140 0 0 {name=l402 lab=VBN}
C {lab_pin.sym} 3560 140 0 0 {name=l403 lab=VSS}
C {pfet.sym} 3680 -300 0 0 {name=NB4_17 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3700 -330 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} 3700 -270 0 0 {name=l405 lab=VBP}
C {lab_pin.sym} 3660 -300 0 0 {name=l406 lab=VBP}
C {lab_pin.sym} 3700 -300 0 0 {name=l407 lab=VDD}
C {pfet.sym} 3680 -190 0 0 {name=NB5_17 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3700 -220 0 0 {name=l408 lab=VDD}
C {lab_pin.sym} 3700 -160 0 0 {name=l409 lab=VBP}
C {lab_pin.sym} 3660 -190 0 0 {name=l410 lab=VBP}
C {lab_pin.sym} 3700 -190 0 0 {name=l411 lab=VDD}
C {nfet.sym} 3680 140 0 0 {name=NB3_17 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3700 110 0 0 {name=l412 lab=BT}
C {lab_pin.sym} 3700 170 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 3660 140 0 0 {name=l414 lab=VBN}
C {lab_pin.sym} 3700 140 0 0 {name=l415 lab=VSS}
C {pfet.sym} 3820 -300 0 0 {name=NB4_18 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3840 -330 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 3840 -270 0 0 {name=l417 lab=VBP}
C {lab_pin.sym} 3800 -300 0 0 {name=l418 lab=VBP}
C {lab_pin.sym} 3840 -300 0 0 {name=l419 lab=VDD}
C {pfet.sym} 3820 -190 0 0 {name=NB5_18 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3840 -220 0 0 {name=l420 lab=VDD}
C {lab_pin.sym} 3840 -160 0 0 {name=l421 lab=VBP}
C {lab_pin.sym} 3800 -190 0 0 {name=l422 lab=VBP}
C {lab_pin.sym} 3840 -190 0 0 {name=l423 lab=VDD}
C {nfet.sym} 3820 140 0 0 {name=NB3_18 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3840 110 0 0 {name=l424 lab=BT}
C {lab_pin.sym} 3840 170 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 3800 140 0 0 {name=l426 lab=VBN}
C {lab_pin.sym} 3840 140 0 0 {name=l427 lab=VSS}
C {pfet.sym} 3960 -300 0 0 {name=NB4_19 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3980 -330 0 0 {name=l428 lab=VDD}
C {lab_pin.sym} 3980 -270 0 0 {name=l429 lab=VBP}
C {lab_pin.sym} 3940 -300 0 0 {name=l430 lab=VBP}
C {lab_pin.sym} 3980 -300 0 0 {name=l431 lab=VDD}
C {pfet.sym} 3960 -190 0 0 {name=NB5_19 model=pmos_slvt nfin=2}
C {lab_pin.sym} 3980 -220 0 0 {name=l432 lab=VDD}
C {lab_pin.sym} 3980 -160 0 0 {name=l433 lab=VBP}
C {lab_pin.sym} 3940 -190 0 0 {name=l434 lab=VBP}
C {lab_pin.sym} 3980 -190 0 0 {name=l435 lab=VDD}
C {nfet.sym} 3960 140 0 0 {name=NB3_19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3980 110 0 0 {name=l436 lab=BT}
C {lab_pin.sym} 3980 170 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 3940 140 0 0 {name=l438 lab=VBN}
C {lab_pin.sym} 3980 140 0 0 {name=l439 lab=VSS}
C {pfet.sym} 4100 -300 0 0 {name=NB4_20 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4120 -330 0 0 {name=l440 lab=VDD}
C {lab_pin.sym} 4120 -270 0 0 {name=l441 lab=VBP}
C {lab_pin.sym} 4080 -300 0 0 {name=l442 lab=VBP}
C {lab_pin.sym} 4120 -300 0 0 {name=l443 lab=VDD}
C {pfet.sym} 4100 -190 0 0 {name=NB5_20 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4120 -220 0 0 {name=l444 lab=VDD}
C {lab_pin.sym} 4120 -160 0 0 {name=l445 lab=VBP}
C {lab_pin.sym} 4080 -190 0 0 {name=l446 lab=VBP}
C {lab_pin.sym} 4120 -190 0 0 {name=l447 lab=VDD}
C {nfet.sym} 4100 140 0 0 {name=NB3_20 model=nmos_lvt nfin=4}
C {lab_pin.sym} 4120 110 0 0 {name=l448 lab=BT}
C {lab_pin.sym} 4120 170 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 4080 140 0 0 {name=l450 lab=VBN}
C {lab_pin.sym} 4120 140 0 0 {name=l451 lab=VSS}
C {pfet.sym} 4240 -300 0 0 {name=NB4_21 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4260 -330 0 0 {name=l452 lab=VDD}
C {lab_pin.sym} 4260 -270 0 0 {name=l453 lab=VBP}
C {lab_pin.sym} 4220 -300 0 0 {name=l454 lab=VBP}
C {lab_pin.sym} 4260 -300 0 0 {name=l455 lab=VDD}
C {pfet.sym} 4240 -190 0 0 {name=NB5_21 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4260 -220 0 0 {name=l456 lab=VDD}
C {lab_pin.sym} 4260 -160 0 0 {name=l457 lab=VBP}
C {lab_pin.sym} 4220 -190 0 0 {name=l458 lab=VBP}
C {lab_pin.sym} 4260 -190 0 0 {name=l459 lab=VDD}
C {nfet.sym} 4240 140 0 0 {name=NB3_21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 4260 110 0 0 {name=l460 lab=BT}
C {lab_pin.sym} 4260 170 0 0 {name=l461 lab=VSS}
C {lab_pin.sym} 4220 140 0 0 {name=l462 lab=VBN}
C {lab_pin.sym} 4260 140 0 0 {name=l463 lab=VSS}
C {pfet.sym} 4380 -300 0 0 {name=NB4_22 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4400 -330 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} 4400 -270 0 0 {name=l465 lab=VBP}
C {lab_pin.sym} 4360 -300 0 0 {name=l466 lab=VBP}
C {lab_pin.sym} 4400 -300 0 0 {name=l467 lab=VDD}
C {pfet.sym} 4380 -190 0 0 {name=NB5_22 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4400 -220 0 0 {name=l468 lab=VDD}
C {lab_pin.sym} 4400 -160 0 0 {name=l469 lab=VBP}
C {lab_pin.sym} 4360 -190 0 0 {name=l470 lab=VBP}
C {lab_pin.sym} 4400 -190 0 0 {name=l471 lab=VDD}
C {nfet.sym} 4380 140 0 0 {name=NB3_22 model=nmos_lvt nfin=4}
C {lab_pin.sym} 4400 110 0 0 {name=l472 lab=BT}
C {lab_pin.sym} 4400 170 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 4360 140 0 0 {name=l474 lab=VBN}
C {lab_pin.sym} 4400 140 0 0 {name=l475 lab=VSS}
C {pfet.sym} 4520 -300 0 0 {name=NB4_23 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4540 -330 0 0 {name=l476 lab=VDD}
C {lab_pin.sym} 4540 -270 0 0 {name=l477 lab=VBP}
C {lab_pin.sym} 4500 -300 0 0 {name=l478 lab=VBP}
C {lab_pin.sym} 4540 -300 0 0 {name=l479 lab=VDD}
C {pfet.sym} 4520 -190 0 0 {name=NB5_23 model=pmos_slvt nfin=2}
C {lab_pin.sym} 4540 -220 0 0 {name=l480 lab=VDD}
C {lab_pin.sym} 4540 -160 0 0 {name=l481 lab=VBP}
C {lab_pin.sym} 4500 -190 0 0 {name=l482 lab=VBP}
C {lab_pin.sym} 4540 -190 0 0 {name=l483 lab=VDD}
C {nfet.sym} 4520 140 0 0 {name=NB3_23 model=nmos_lvt nfin=4}
C {lab_pin.sym} 4540 110 0 0 {name=l484 lab=BT}
C {lab_pin.sym} 4540 170 0 0 {name=l485 lab=VSS}
C {lab_pin.sym} 4500 140 0 0 {name=l486 lab=VBN}
C {lab_pin.sym} 4540 140 0 0 {name=l487 lab=VSS}
C {nfet.sym} 1300 30 0 0 {name=NB1 model=nmos_slvt nfin=96}
C {lab_pin.sym} 1320 0 0 0 {name=l488 lab=VBP}
C {lab_pin.sym} 1320 60 0 0 {name=l489 lab=BT}
C {lab_pin.sym} 1280 30 0 0 {name=l490 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l491 lab=VSS}
T {input device of every copy, on} 1370 -10 0 0 0.2 0.2 {}
