* ind3_tank as drawn, written by hand with no wiring capacitance
.subckt ind3_tank LA LC LB sub
XL1 LA LC LB sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
.ends
