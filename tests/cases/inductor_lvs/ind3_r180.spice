* inductor3 tank placed with R180
.subckt ind3_r180 LA LC LB sub
L1 LA LC LB sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
.ends
