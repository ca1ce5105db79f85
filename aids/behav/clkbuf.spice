* Behavioural buffer: ideal inverter pair driving the spine through 30 ohm.
.subckt clkbuf IN OUT VDD VSS
Bd nd VSS V = v(VDD) * (1 + tanh((v(IN)-v(VDD)/2)/0.03)) / 2
Rd nd nm 100
Cd nm VSS 5f
Bo no VSS V = v(VDD) * (1 + tanh((v(nm)-v(VDD)/2)/0.03)) / 2
Ro no OUT 30
.ends
