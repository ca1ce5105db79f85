* Deskew DLL core: the whole loop below the logic (architecture §1), hand-written level above the cells.
*   REFP/REFN -> rx -> vcdl (rbias + line) -> d2s -> clkbuf -> spine -> FAR (= CLKOUT)
*   FAR comes back over the return wire as FB, which clocks the latch; the latch samples the reference at
*   the pins. tspc ÷4 on FB gives the latch's enable window (ENF) and CKU; a second ÷4 on CKU gives the
*   logic clock CLK_L; pumpctl turns each decision into one pump pulse; cp integrates on the loop capacitor
*   (tied to VDD) into VCTRL.
* Logic-side ports (BAND as thermometer B0..B6, TURBO, FORCE_UP, PUMP_EN, PRESET) are driven by the logic,
* or by the bench until the logic exists. VPRE is the preset level of VCTRL; VHI and VLO are the clamp
* references, taps of the vpre cell's string, which the comparators hold VBP (the line's own level) against.
.include vcdl.spice
.include spine.spice

.subckt dll_core REFP REFN FAR VCTRL B0 B1 B2 B3 B4 B5 B6 TURBO FORCE_UP PUMP_EN PRESET VPRE VHI VLO CLK_L DEC0 DEC1 DEC2 DEC3 CLHI CLLO VDD VSS
* forward path
xrx    REFP REFN linp linn VBP VBN VDD VSS rx
xline  linp linn loutp loutn VCTRL VBP VBN B0 B1 B2 B3 B4 B5 B6 VDD VSS vcdl
xd2s   loutp loutn se VDD VSS d2s
xbuf   se NEAR VDD VSS clkbuf
xspine NEAR FAR VSS spine
* FB return from the far end to the detector, as long as the spine and routed beside it. The spine's
* 50 ohm (rspine) is read as M7 at 8x minimum width (12.5 ohm/um at minimum width in the flow's asap7 RC
* table), so about 32 um; the return is M7 at 2x minimum width over that length: 4*rspine = 200 ohm and
* about 0.18 fF/um, 6 fF, as two sections. Its delay (about 1 ps with the latch and divider) moves the
* far end early, so the static error includes it.
rr1    FAR  fbr1 {4*rspine*rfac/2}
cr1    fbr1 VSS  {6e-15*cfac/2}
rr2    fbr1 FB   {4*rspine*rfac/2}
cr2    FB   VSS  {6e-15*cfac/2}
* detector: reference at the pins, clocked by the returned far-end edge
xlat   REFP REFN FB ENF Q QB DONE VDD VSS salatch
xdivf  FB CKU CKUB ENF VDD VSS tspc_div4
xdivl  CKU CLK_L CLK_LB ENFL VDD VSS tspc_div4
xpc    Q DONE ENF FORCE_UP PUMP_EN UPP DNP DEC0 DEC1 DEC2 DEC3 VDD VSS pumpctl
* The pump's three band legs scale its current for pairs of bands (on B1, B3, B5): the line's gain grows
* about 1.2x a band, so one leg every two bands keeps the fine step in ps within about 0.8-1.4x of band
* 0's over bands 0-6 (doc: band plan).
xcp    UPP DNP TURBO B1 B3 B5 VBN VBP PRESET VPRE VHI VLO VCTRL CLHI CLLO VDD VSS cp
* local wire load on the nets this level owns
cw1 se   VSS {cwire*cfac}
cw2 Q    VSS {cwire*cfac}
cw3 DONE VSS {cwire*cfac}
cw4 UPP  VSS {cwire*cfac}
cw5 DNP  VSS {cwire*cfac}
cw6 CKU  VSS {cwire*cfac}
cw7 ENF  VSS {cwire*cfac}
cw8 QB   VSS {cwire*cfac}
cw9 CKUB VSS {cwire*cfac}
cw10 ENFL VSS {cwire*cfac}
cw11 CLK_LB VSS {cwire*cfac}
* nets to the logic: wire only, the logic's input pins are the bench's
cw12 CLK_L VSS {cwire*cfac}
cw13 DEC0 VSS {cwire*cfac}
cw14 DEC1 VSS {cwire*cfac}
cw15 DEC2 VSS {cwire*cfac}
cw16 DEC3 VSS {cwire*cfac}
cw17 CLHI VSS {cwire*cfac}
cw18 CLLO VSS {cwire*cfac}
.ends dll_core
