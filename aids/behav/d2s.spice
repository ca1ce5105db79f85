* Behavioural converter: full-swing output from the line's differential signal, 6 ps time constant.
.subckt d2s INP INN OUT VDD VSS
Bd nd VSS V = v(VDD) * (1 + tanh((v(INP)-v(INN))/0.03)) / 2
Rd nd OUT 1k
Cd OUT VSS 6f
.ends
