* Stand-ins for the model bench's pump run: cp puts a current on its own 1 pF loop capacitor while UPP or
* DNP is high, 1 uA up and 0.8 uA down, times 1 + B0 + 2 B1 + 4 B2 for its legs and 4 with TURBO high, so
* the steps of the four pump levels stand 1 : 2 : 4 : 8. rbias and vpre are those of cells_vbp_clamps.spice.
.subckt rbias VCTRL VBP VBN VDD VSS
bvbp VBP VSS v = v(VCTRL) + 0.01
bvbn VBN VSS v = 0.5 * v(VCTRL)
.ends

.subckt vpre VPRE VHI VLO VDD VSS
r1 VDD VHI 22k
r2 VHI VLO 18k
r3 VLO VPRE 12k
r4 VPRE VSS 18k
.ends

.subckt cp UPP DNP TURBO B0 B1 B2 VBN VBP PRESET VPRE VHI VLO VCTRL CLHI CLLO VDD VSS
bhi CLHI VSS v = v(VDD) * (0.5 + 0.5 * tanh((v(VBP) - v(VHI)) / 0.002))
blo CLLO VSS v = v(VDD) * (0.5 + 0.5 * tanh((v(VLO) - v(VBP)) / 0.002))
bgain GAIN VSS v = (1 + v(B0) / v(VDD) + 2 * v(B1) / v(VDD) + 4 * v(B2) / v(VDD)) * (1 + 3 * v(TURBO) / v(VDD))
bup VSS VCTRL i = 1u * v(UPP) / v(VDD) * v(GAIN)
bdn VCTRL VSS i = 0.8u * v(DNP) / v(VDD) * v(GAIN)
cloop VCTRL VSS 1p
rvctrl VCTRL VSS 1e12
.ends
