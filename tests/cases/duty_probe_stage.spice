.subckt dstage INP INN OUTP OUTN VBP VBN B0 B1 B2 VDD VSS
N1 OUTN INP T VSS nmos_slvt nfin=4 l=20n
N2 OUTP INN T VSS nmos_slvt nfin=4 l=20n
N3 T VBN VSS VSS nmos_lvt nfin=4 l=20n
N4 OUTP OUTP VDD VDD pmos_slvt nfin=2 l=20n
N5 OUTP VBP VDD VDD pmos_slvt nfin=2 l=20n
N6 OUTN OUTN VDD VDD pmos_slvt nfin=2 l=20n
N7 OUTN VBP VDD VDD pmos_slvt nfin=2 l=20n
CB1 OUTP VSS {1.0e-15*cfac} m=1
NI0 BB0 B0 VSS VSS nmos_rvt nfin=1 l=20n
NS0P OUTP B0 XP0 VSS nmos_slvt nfin=2 l=20n
NPS0P OUTP BB0 XP0 VDD pmos_slvt nfin=2 l=20n
NK0P XP0 BB0 VSS VSS nmos_rvt nfin=1 l=20n
CP0 XP0 VSS {0.45e-15*cfac} m=1
CW_OUTP OUTP VSS {cwire*cfac*kwire_ld} m=1
.ends
