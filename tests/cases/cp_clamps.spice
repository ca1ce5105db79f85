.subckt cp UPP DNP TURBO B0 B1 B2 VBN VBP PRESET VPRE VHI VLO VCTRL CLHI CLLO VDD VSS
NPU0 XU PBIAS VDD VDD pmos_lvt nfin=1 l=20n
NPSU0 VCTRL UPG XU VDD pmos_lvt nfin=1 l=20n
NGUB GU_M HIOK VSS VSS nmos_rvt nfin=2 l=20n
NCU10 CUO VBP CUT VSS nmos_lvt nfin=1 l=20n
NCU11 CUO VBP CUT VSS nmos_lvt nfin=1 l=20n
NCB0 CB CB VSS VSS nmos_lvt nfin=1 l=20n
NOH CLHI HIOK VSS VSS nmos_rvt nfin=1 l=20n
RCB VDD CB {400k*rfac} m=1
.ends
