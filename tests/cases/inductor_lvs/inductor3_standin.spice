* stand-in inductor3 for the study
* Only the node structure matters to the checks here. The values are placeholders, not the tank's model.
.subckt inductor3 LA LC LB B w=5u s=2.1u d=60u nr_r=2
LA LA A 100p
RA A LC 1
LB LC C 100p
RB C LB 1
CA LA B 10f
CB LB B 10f
.ends
