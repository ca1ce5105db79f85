.subckt cp UPP DNP VCTRL VDD VSS
NSU0 VCTRL UPP XU VDD pmos_lvt nfin=1 l=20n
NSD0 VCTRL DNP XD VSS nmos_lvt nfin=1 l=20n
CLOOP VDD VCTRL {500f*cfac} m=1
CR VR VSS {300f*cfac} m=1
Cw_XU XU VSS {cwire*cfac} m=1
.ends
