* inductor3 tank, LA and LB exchanged at the device
.subckt ind3_tank LA LC LB sub
L1 LB LC LA sub inductor3 w=5u s=2.1u d=60u nr_r=2 m=1
.ends
