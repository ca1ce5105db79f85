.subckt cp UPP DNP VCTRL VDD VSS
CLOOP VDD VCTRL {250f*cfac} m=1
CLOOP2 VCTRL VSS {250f*cfac} m=1
.ends
