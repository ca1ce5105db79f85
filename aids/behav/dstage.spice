* Behavioural delay stage: first-order limiting stage, tau = 10 fF / g, with g falling as VBP (= VCTRL)
* rises and with each band line that is high; tau = 10 ps at VBP = 0.3 V in band 0.
.subckt dstage INP INN OUTP OUTN VBP VBN B0 B1 B2 BB0 BB1 BB2 VDD VSS
Bi VSS nd I = (tanh((v(INP)-v(INN))/0.08) - v(nd)) * 1m / ((1 + 0.55*(v(B0)+v(B1)+v(B2))/vdd) * exp((v(VBP)-0.3)/0.12))
Cn nd VSS 10f
Bp OUTP VSS V = v(VDD) - (v(VDD)-v(VBP))*(1-v(nd))/2
Bn OUTN VSS V = v(VDD) - (v(VDD)-v(VBP))*(1+v(nd))/2
.ends
