* inductor3 at the minimum d for w=5u s=2.1u nr_r=2
.subckt ind3_dmin LA LC LB sub
L1 LA LC LB sub inductor3 w=5u s=2.1u d=50.585u nr_r=2 m=1
.ends
