* Behavioural StrongARM latch: samples sign(INP - INN) at the rising edge of CLK while EN is high
* (an analog master-slave flip-flop, 1 ps time constants); Q holds between evaluations.
* DONE = CLK and EN, 8 ps after Q has settled (EN changes only while CLK is low).
.subckt salatch INP INN CLK EN Q QB DONE VDD VSS
Bc cmp VSS V = vdd * (0.5 + 0.5*tanh((v(INP)-v(INN))/0.005))
Bg go VSS V = vdd * (0.5+0.5*tanh((v(CLK)-vdd/2)/0.02)) * (0.5+0.5*tanh((v(EN)-vdd/2)/0.02))
Bm VSS m I = 1m * (v(cmp)-v(m)) * (0.5-0.5*tanh((v(go)-vdd/2)/0.02))
Cm m VSS 4f
Rm m VSS 1g
Bs VSS Q I = 1m * (v(m)-v(Q)) * (0.5+0.5*tanh((v(go)-vdd/2)/0.02))
Cs Q VSS 4f
Rs Q VSS 1g
Bq QB VSS V = vdd*(0.5-0.5*tanh((v(Q)-vdd/2)/0.02))
Rd go DONE 1k
Cd DONE VSS 8f
.ends
