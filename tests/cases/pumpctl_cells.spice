.subckt salatch INP INN CLK EN Q QB DONE VDD VSS
NTCK tl CLK ten VSS nmos_slvt nfin=20 l=20n
NINP1 dp INP tl VSS nmos_slvt nfin=4 l=20n
NINN1 dn INN tl VSS nmos_slvt nfin=4 l=20n
C1 tl VSS {cwire*cfac*kwire_ld} m=1
.ends
.subckt tspc_div4 CK Q4 Q4B ENF VDD VSS
NA1P xA B VDD VDD pmos_rvt nfin=1 l=20n
NA1C xA CK nA VSS nmos_rvt nfin=1 l=20n
NO1N Q4B B VSS VSS nmos_rvt nfin=2 l=20n
C1 xA VSS {cwire*cfac} m=1
.ends
.subckt pumpctl Q DONE ENF FORCE_UP PUMP_EN UPP DNP DEC0 DEC1 DEC2 DEC3 VDD VSS
NQIP QN Q VDD VDD pmos_rvt nfin=1 l=20n
NQIN QN Q VSS VSS nmos_rvt nfin=1 l=20n
C1 QN VSS {cwire*cfac} m=1
.ends
