* Behavioural charge pump into 400 fF tied to VDD. Fine current 5 uA (2 mV in a 156 ps pulse), x3 with TURBO,
* clamped smoothly to [0.20, 0.55] V; PRESET connects VCTRL to VPRE through 500 ohm.
.subckt cp UPP DNP TURBO B0 B1 B2 VBN PRESET VPRE VCTRL VDD VSS
Cl VDD VCTRL 400f
Bu VDD VCTRL I = 5u*(1+2*v(TURBO)/vdd) * (v(UPP)/vdd) * (0.5+0.5*tanh((0.55-v(VCTRL))/0.01))
Bd VCTRL VSS I = 5u*(1+2*v(TURBO)/vdd) * (v(DNP)/vdd) * (0.5+0.5*tanh((v(VCTRL)-0.20)/0.01))
Bp VPRE VCTRL I = (v(VPRE)-v(VCTRL)) * v(PRESET)/vdd / 500
.ends
