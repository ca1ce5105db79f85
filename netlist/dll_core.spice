* Deskew DLL core: the whole loop below the logic (architecture §1), hand-written level above the cells.
*   REFP/REFN -> rx -> vcdl (rbias + line) -> d2s -> clkbuf -> spine -> FAR (= CLKOUT, = FB)
*   FAR clocks the latch, which samples the reference at the pins; tspc ÷4 on FAR gives the latch's enable
*   window (ENF) and CKU; a second ÷4 on CKU gives the logic clock CLK_L; pumpctl turns each decision into
*   one pump pulse; cp integrates on the loop capacitor (tied to VDD) into VCTRL.
* Logic-side ports (BAND as thermometer B0..B2, TURBO, FORCE_UP, PUMP_EN, PRESET) are driven by the logic,
* or by the bench until the logic exists. VPRE is the preset level of VCTRL.
.include vcdl.spice
.include spine.spice

.subckt dll_core REFP REFN FAR VCTRL B0 B1 B2 TURBO FORCE_UP PUMP_EN PRESET VPRE CLK_L DEC0 DEC1 DEC2 DEC3 VDD VSS
* forward path
xrx    REFP REFN linp linn VBP VBN VDD VSS rx
xline  linp linn loutp loutn VCTRL VBP VBN B0 B1 B2 VDD VSS vcdl
xd2s   loutp loutn se VDD VSS d2s
xbuf   se NEAR VDD VSS clkbuf
xspine NEAR FAR VSS spine
* detector: reference at the pins, clocked by the spine's far end (the fed-back edge)
xlat   REFP REFN FAR ENF Q QB DONE VDD VSS salatch
xdivf  FAR CKU CKUB ENF VDD VSS tspc_div4
xdivl  CKU CLK_L CLK_LB ENFL VDD VSS tspc_div4
xpc    Q DONE ENF FORCE_UP PUMP_EN UPP DNP DEC0 DEC1 DEC2 DEC3 VDD VSS pumpctl
xcp    UPP DNP TURBO B0 B1 B2 VBN PRESET VPRE VCTRL VDD VSS cp
* local wire load on the nets this level owns
cw1 se   VSS {cwire*cfac}
cw2 Q    VSS {cwire*cfac}
cw3 DONE VSS {cwire*cfac}
cw4 UPP  VSS {cwire*cfac}
cw5 DNP  VSS {cwire*cfac}
cw6 CKU  VSS {cwire*cfac}
.ends dll_core
