* Spine: the channel's clock spine from the buffer's output (NEAR) to the far-end load (FAR).
* Wire and load as a 5-section RC ladder (Deskew DLL specification, section 2: 150 fF spine load;
* architecture section 2: cspine with its rspine of wire). Each section is one fifth of the wire's
* resistance in series, then one fifth of the load to VSS at the section's end, so the Elmore delay
* from NEAR to FAR is 0.6*rspine*cspine (4.5 ps at 50 ohm, 150 fF) on top of the driver's R*cspine.
* rspine and cspine come from the corner header; rfac and cfac carry the +-15 % spread of ideal R and C.
.subckt spine NEAR FAR VSS
R1 NEAR s1 {rspine*rfac/5}
C1 s1 VSS {cspine*cfac/5}
R2 s1 s2 {rspine*rfac/5}
C2 s2 VSS {cspine*cfac/5}
R3 s2 s3 {rspine*rfac/5}
C3 s3 VSS {cspine*cfac/5}
R4 s3 s4 {rspine*rfac/5}
C4 s4 VSS {cspine*cfac/5}
R5 s4 FAR {rspine*rfac/5}
C5 FAR VSS {cspine*cfac/5}
.ends spine
