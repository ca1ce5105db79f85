* Behavioural pump control: one pulse per evaluation while DONE is high; FORCE_UP acts on the pulses
* only; DEC0..DEC3 shift in the raw decision Q on ENF's falling edge (after the pulse).
.subckt pumpctl Q DONE ENF FORCE_UP PUMP_EN UPP DNP DEC0 DEC1 DEC2 DEC3 VDD VSS
Bu UPP VSS V = v(DONE)/vdd * v(PUMP_EN)/vdd * max(v(FORCE_UP), vdd - v(Q))
Bd DNP VSS V = v(DONE)/vdd * v(PUMP_EN)/vdd * v(Q)/vdd * (vdd - v(FORCE_UP))
Bk enfn VSS V = vdd*(0.5-0.5*tanh((v(ENF)-vdd/2)/0.02))
x0 Q enfn DEC0 VDD VSS pc_ff
x1 DEC0 enfn DEC1 VDD VSS pc_ff
x2 DEC1 enfn DEC2 VDD VSS pc_ff
x3 DEC2 enfn DEC3 VDD VSS pc_ff
.ends
.subckt pc_ff D CK Q VDD VSS
Bm VSS m I = 1m * (v(D)-v(m)) * (0.5-0.5*tanh((v(CK)-vdd/2)/0.02))
Cm m VSS 4f
Rm m VSS 1g
Bs VSS Q I = 1m * (v(m)-v(Q)) * (0.5+0.5*tanh((v(CK)-vdd/2)/0.02))
Cs Q VSS 4f
Rs Q VSS 1g
.ends
