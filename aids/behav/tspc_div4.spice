* Behavioural divide-by-4: a two-bit ripple counter of analog master-slave flip-flops on CK's rising
* edge; ENF, retimed on CK's falling edge, is high for the one cycle whose rising edge takes the count
* from 3 to 0. Each inversion is a limiting B-source, which gives the flip-flops their regeneration.
.subckt tspc_div4 CK Q4 Q4B ENF VDD VSS
Bn0 n0 VSS V = vdd*(0.5-0.5*tanh((v(s0)-vdd/2)/0.02))
x0 n0 CK s0 VDD VSS div_ff
Bk1 k1 VSS V = vdd*(0.5-0.5*tanh((v(s0)-vdd/2)/0.02))
Bn1 n1 VSS V = vdd*(0.5-0.5*tanh((v(Q4)-vdd/2)/0.02))
x1 n1 k1 Q4 VDD VSS div_ff
Bq Q4B VSS V = vdd*(0.5-0.5*tanh((v(Q4)-vdd/2)/0.02))
Ba all3 VSS V = vdd*(0.5+0.5*tanh((v(s0)-vdd/2)/0.02))*vdd*(0.5+0.5*tanh((v(Q4)-vdd/2)/0.02))/vdd
Bk ckn VSS V = vdd*(0.5-0.5*tanh((v(CK)-vdd/2)/0.02))
x2 all3 ckn ENF VDD VSS div_ff
.ends
.subckt div_ff D CK Q VDD VSS
Bm VSS m I = 1m * (v(D)-v(m)) * (0.5-0.5*tanh((v(CK)-vdd/2)/0.02))
Cm m VSS 4f
Rm m VSS 1g
Bs VSS Q I = 1m * (v(m)-v(Q)) * (0.5+0.5*tanh((v(CK)-vdd/2)/0.02))
Cs Q VSS 4f
Rs Q VSS 1g
.ends
