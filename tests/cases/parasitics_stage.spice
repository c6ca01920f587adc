* A stage as our extraction writes it, cut down to what valphi parasitics reads: the tank nodes with
* their wiring, and the bank plates of three bits on rhigh resistors to bandb0 to bandb2.
.subckt lcvco16_stage vdd vss bandb0 bandb1 bandb2 outp outn
C1 outp vss 40f
C2 outn vss 40f
C3 outp outn 2.5f
X1 a_1# bandb0 vss rhigh l=8u w=0.5u
X2 a_2# bandb0 vss rhigh l=8u w=0.5u
X3 bandb1 a_3# vss rhigh l=8u w=0.5u
X4 bandb1 a_4# vss rhigh l=8u w=0.5u
X5 a_5# bandb2 vss rhigh l=8u w=0.5u
X6 a_6# bandb2 vss rhigh l=8u w=0.5u
C4 a_1# vss 5f
C5 a_2# vss 5f
C6 a_3# vss 7f
C7 a_4# vss 7f
C8 a_5# vss 11f
C9 a_6# vss 11f
.ends
