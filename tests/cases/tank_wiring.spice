* tank-node capacitances for the wiring test: outp 3 fF and 1 fF to ground, outn 2 fF, 0.5 fF between them
.subckt stage outp outn vss
C0 outp vss 3f
C1 outp a 1f
C2 outn vss 2f
C3 outp outn 0.5f
C4 a vss 7f
.ends
