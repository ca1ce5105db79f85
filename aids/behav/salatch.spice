* Behavioural StrongARM latch: samples sign(INP - INN) at the rising edge of CLK while EN is high
* (an analog master-slave flip-flop, 1 ps time constants); Q holds between evaluations.
* DONE = CLK and EN, 8 ps after Q has settled (EN changes only while CLK is low).
.subckt salatch INP INN CLK EN Q QB DONE VDD VSS
Bc cmp VSS V = vdd * (0.5 + 0.5*tanh((v(INP)-v(INN))/0.005))
Bg go VSS V = vdd * (0.5+0.5*tanh((v(CLK)-vdd/2)/0.02)) * (0.5+0.5*tanh((v(EN)-vdd/2)/0.02))
Bm VSS m I = 1m * (v(cmp)-v(m)) * (0.5-0.5*tanh((v(go)-vdd/2)/0.02))
Cm m VSS 4f
Rm m VSS 1g
Bs VSS sl I = 1m * (v(m)-v(sl)) * (0.5+0.5*tanh((v(go)-vdd/2)/0.02))
Cs sl VSS 4f
Rs sl VSS 1g
* regeneration: the held sample resolves to a rail unless it lies within 1 mV of mid-swing
Bo Q VSS V = vdd*(0.5+0.5*tanh((v(sl)-vdd/2)/0.001))
Bq QB VSS V = vdd*(0.5-0.5*tanh((v(sl)-vdd/2)/0.001))
Rd go DONE 1k
Cd DONE VSS 8f
.ends
