lcvco16_stage operating point with an ideal stand-in for the tank inductor
* Run from build/study after make netlist, with the kit's .spiceinit copied beside it:
*   PDK=ihp-sg13g2 ngspice -b ../../doc/studies/stage_op.sp
* The stand-in is two 250 pH halves with 3 ohm each, until the inductor3 model exists.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../netlist/lcvco16_stage.spice

.subckt inductor3 LA LC LB B w=1 s=1 d=1 nr_r=2 m=1
L1 LA LC 250p
L2 LC LB 250p
R1 LA LC 3
R2 LC LB 3
.ends

* REFERENCE BRANCH (sizes of [reference] in design/lcvco16.toml)
Vdd vdd 0 1.2
Ibias vdd nbias 100u
Xref nbias nbias replica 0 sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1 m=1
Xreplica replica vdd 0 0 sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1

* STAGE WITH ITS INPUTS AT THE TANK COMMON MODE
Ven en 0 1.2
Vtune vtune 0 0.6
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vinp inp 0 1.2
Vinn inn 0 1.2
Xstage vdd 0 nbias en vtune band0 band1 band2 inp inn outp outn lcvco16_stage

.control
op
let tails = (-i(Vdd) - 100u) / 2
print tails v(nbias) v(xstage.xs) v(xstage.xsw) v(xstage.cs) v(xstage.csw)
.endc
.end
