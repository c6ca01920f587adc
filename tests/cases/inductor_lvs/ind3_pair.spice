* two inductor3 tanks in one cell
.subckt ind3_pair LA1 LC1 LB1 LA2 LC2 LB2 sub
L1 LA1 LC1 LB1 sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
L2 LA2 LC2 LB2 sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
.ends
