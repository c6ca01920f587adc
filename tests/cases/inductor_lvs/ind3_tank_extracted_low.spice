* ind3_tank by hand, with 5.4 fF of wiring, under half of what Magic finds
.subckt ind3_tank LA LC LB sub
XL1 LA LC LB sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
CLA LA sub 2.7f
CLB LB sub 2.7f
.ends
