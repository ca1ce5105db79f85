* Stand-ins with the ports of cp, vpre and rbias where the clamp comparators sense VBP: VBP is VCTRL
* plus 10 mV, the string gives VHI, VLO and VPRE at 0.22, 0.40 and 0.52 V below VDD, and each comparator
* turns at its tap within a few millivolts.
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
rvr VR VSS 1meg
rvctrl VCTRL VSS 1e12
.ends
