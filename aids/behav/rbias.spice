* Behavioural replica bias: VBP follows VCTRL with a 0.15 ns time constant; VBN falls as VCTRL rises.
.subckt rbias VCTRL VBP VBN VDD VSS
Rb VCTRL VBP 15k
Cb VBP VSS 10f
Bn VBN VSS V = 0.25 + 0.8*(v(VDD) - v(VBP))
.ends
