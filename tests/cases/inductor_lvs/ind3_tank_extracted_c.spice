* ind3_tank by hand, the 11.11 fF that Magic finds on the spiral split over LA and LB
.subckt ind3_tank LA LC LB sub
XL1 LA LC LB sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
CLA LA sub 5.56f
CLB LB sub 5.56f
.ends
