* inductor3 tank, centre tap listed last
.subckt ind3_tank LA LC LB sub
L1 LA LB LC sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
.ends
