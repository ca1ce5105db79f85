** the path's cells, cut down for the tests
.subckt rx REFP REFN OUTP OUTN VBP VBN VDD VSS
N1 OUTN REFP T VSS nmos_slvt nfin=8 l=20n
N2 OUTP REFN T VSS nmos_slvt nfin=8 l=20n
.ends
.subckt rbias VCTRL VBP VBN VDD VSS
NR4 REP REP VDD VDD pmos_slvt nfin=2 l=20n
RF1 VDD VFG {70e3*rfac} m=1
.ends
.subckt dstage INP INN OUTP OUTN VBP VBN B0 B1 B2 VDD VSS
N1 OUTN INP T VSS nmos_slvt nfin=4 l=20n
N2 OUTP INN T VSS nmos_slvt nfin=4 l=20n
CB1 OUTP VSS {1.0e-15*cfac} m=1
.ends
.subckt d2s INP INN OUT VDD VSS
NA1 DA INP TA VSS nmos_lvt nfin=2 l=20n
NX X NM VSS VSS nmos_lvt nfin=2 l=20n
.ends
.subckt clkbuf IN OUT VDD VSS
NP1 A1 IN VDD VDD pmos_lvt nfin=10 l=20n
N1 A1 IN VSS VSS nmos_lvt nfin=8 l=20n
.ends
