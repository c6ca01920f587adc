* inductor2 w=5u s=2.1u d=60u nr_r=1
.subckt ind2 LA LB sub
L1 LA LB sub inductor2 w=5u s=2.1u d=60u nr_r=1 m=1
.ends
