.subckt cp UPP DNP VCTRL VDD VSS
CR VR VSS {300f*cfac} m=1
.ends
