* Behavioural receiver: limiting differential amplifier, outputs swing from VDD down to VBP (the line's low level).
.subckt rx REFP REFN OUTP OUTN VBP VBN VDD VSS
Bd nd VSS V = tanh((v(REFP)-v(REFN))/0.05)
Rd nd nf 1k
Cd nf VSS 8f          $ 8 ps time constant: a receiver of about 10 ps delay
Bp OUTP VSS V = v(VDD) - (v(VDD)-v(VBP))*(1-v(nf))/2
Bn OUTN VSS V = v(VDD) - (v(VDD)-v(VBP))*(1+v(nf))/2
.ends
