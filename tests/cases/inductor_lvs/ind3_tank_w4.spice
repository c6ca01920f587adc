* inductor3 tank, w 4% wide
.subckt ind3_tank LA LC LB sub
L1 LA LC LB sub inductor3 w=5.2u s=2.1u d=60u nr_r=2 m=1
.ends
