* vcdl: the forward path's voltage-controlled delay line, hand-written level above the cells
* (architecture §2; design review R1, R8).
*   rbias: replica half-stage + amplifier. VBN makes the replica's low level equal VCTRL; VBP is a
*          diode-loaded half replica on the same VBN, so VBP = VCTRL buffered (the line's PMOS gates
*          never load VCTRL, which sits on the pump's capacitor). VBN has a floor of about 0.2 V, which
*          is too low for the line to pass a clock above the window (VCTRL near VDD).
*   11 x dstage: symmetric-load stages, non-inverting (INP high -> OUTP high). Eleven is inside the
*          review's 10-12 (R8); eight bands of at most about 1.6:1 each carry the spread of process and
*          temperature (doc: band plan); more stages would only add power and noise.
* Higher VCTRL = less PMOS overdrive = less swing current = more delay (the pump's UP raises VCTRL).
* BAND is thermometer-coded on B0..B6: band k has B0..B(k-1) at VDD, the rest at VSS; each high line adds
* one load step to both outputs of every stage (steps of about 1.2x in delay, doc: band plan).
* VBP and VBN are ports because the receiver (rx) and the charge pump (cp) use the same bias.
* Wire loads: each cell loads the nets it drives (outputs and internal nets); this level loads the
* complement band lines, which it drives.
.subckt vcdl INP INN OUTP OUTN VCTRL VBP VBN B0 B1 B2 B3 B4 B5 B6 VDD VSS
xbias VCTRL VBP VBN VDD VSS rbias

* band line complements, one set for the line
* The band switches take both polarities. Each BB line drives the PMOS halves and keepers of its step
* over the eleven stages (2 x (fins + 1) x 11 fins: 66 for the 2-fin steps, 132 for the 5-fin one) and
* is static, so a 2-fin inverter (3 fins on the two heaviest lines) settles it well inside the first
* reference period after a band change.
NI0  BB0 B0 VSS VSS nmos_rvt nfin=2 l=20n
NPI0 BB0 B0 VDD VDD pmos_rvt nfin=2 l=20n
NI1  BB1 B1 VSS VSS nmos_rvt nfin=2 l=20n
NPI1 BB1 B1 VDD VDD pmos_rvt nfin=2 l=20n
NI2  BB2 B2 VSS VSS nmos_rvt nfin=2 l=20n
NPI2 BB2 B2 VDD VDD pmos_rvt nfin=2 l=20n
NI3  BB3 B3 VSS VSS nmos_rvt nfin=2 l=20n
NPI3 BB3 B3 VDD VDD pmos_rvt nfin=2 l=20n
NI4  BB4 B4 VSS VSS nmos_rvt nfin=2 l=20n
NPI4 BB4 B4 VDD VDD pmos_rvt nfin=2 l=20n
NI5  BB5 B5 VSS VSS nmos_rvt nfin=3 l=20n
NPI5 BB5 B5 VDD VDD pmos_rvt nfin=3 l=20n
NI6  BB6 B6 VSS VSS nmos_rvt nfin=3 l=20n
NPI6 BB6 B6 VDD VDD pmos_rvt nfin=3 l=20n
CW_BB0 BB0 VSS {11*cwire*cfac}
CW_BB1 BB1 VSS {11*cwire*cfac}
CW_BB2 BB2 VSS {11*cwire*cfac}
CW_BB3 BB3 VSS {11*cwire*cfac}
CW_BB4 BB4 VSS {11*cwire*cfac}
CW_BB5 BB5 VSS {11*cwire*cfac}
CW_BB6 BB6 VSS {11*cwire*cfac}

* the chain: stage k drives stage k+1; the first takes the receiver's output, the last is the port
x1  INP  INN  l1p  l1n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x2  l1p  l1n  l2p  l2n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x3  l2p  l2n  l3p  l3n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x4  l3p  l3n  l4p  l4n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x5  l4p  l4n  l5p  l5n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x6  l5p  l5n  l6p  l6n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x7  l6p  l6n  l7p  l7n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x8  l7p  l7n  l8p  l8n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x9  l8p  l8n  l9p  l9n  VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x10 l9p  l9n  l10p l10n VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
x11 l10p l10n OUTP OUTN VBP VBN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 VDD VSS dstage
.ends vcdl
