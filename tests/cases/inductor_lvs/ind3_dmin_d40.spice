* inductor3 drawn with d=40u, below its minimum
.subckt ind3_dmin LA LC LB sub
L1 LA LC LB sub inductor3 w=5u s=2.1u d=40u nr_r=2 m=1
.ends
