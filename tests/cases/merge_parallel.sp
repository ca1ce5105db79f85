* three parallel 3-fin PMOS against one 9-fin PMOS
.include {pdk}/models/ngspice/7nm_TT.pm
.temp 25
Vd d1 0 PULSE(0 0.7 10p 20p 20p 50p 140p)
Vd2 d2 0 PULSE(0 0.7 10p 20p 20p 50p 140p)
Vg g 0 PULSE(0.7 0 30p 20p 20p 50p 140p)
Vs s 0 0.7
N1 d1 g s s pmos_lvt nfin=3 l=20n
N2 d1 g s s pmos_lvt nfin=3 l=20n
N3 d1 g s s pmos_lvt nfin=3 l=20n
N4 d2 g s s pmos_lvt nfin=9 l=20n
.tran 0.5p 300p
.control
run
let diff = i(vd) - i(vd2)
meas tran dmax max diff
meas tran dmin min diff
meas tran imax max i(vd)
.endc
.end
