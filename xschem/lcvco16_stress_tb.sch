v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lcvco16.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -100 0 0 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 -60 0 0 {name=p2 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 -20 0 0 {name=p3 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -100 20 0 0 {name=p4 sig_type=std_logic lab=band0}
C {lab_pin.sym} -100 60 0 0 {name=p5 sig_type=std_logic lab=band1}
C {lab_pin.sym} -100 100 0 0 {name=p6 sig_type=std_logic lab=band2}
C {lab_pin.sym} 100 -150 0 1 {name=p7 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 100 -130 0 1 {name=p8 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 100 -110 0 1 {name=p9 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 100 -90 0 1 {name=p10 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 100 -70 0 1 {name=p11 sig_type=std_logic lab=ph4}
C {lab_pin.sym} 100 -50 0 1 {name=p12 sig_type=std_logic lab=ph5}
C {lab_pin.sym} 100 -30 0 1 {name=p13 sig_type=std_logic lab=ph6}
C {lab_pin.sym} 100 -10 0 1 {name=p14 sig_type=std_logic lab=ph7}
C {lab_pin.sym} 100 10 0 1 {name=p15 sig_type=std_logic lab=ph8}
C {lab_pin.sym} 100 30 0 1 {name=p16 sig_type=std_logic lab=ph9}
C {lab_pin.sym} 100 50 0 1 {name=p17 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 100 70 0 1 {name=p18 sig_type=std_logic lab=ph11}
C {lab_pin.sym} 100 90 0 1 {name=p19 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 100 110 0 1 {name=p20 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 100 130 0 1 {name=p21 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 100 150 0 1 {name=p22 sig_type=std_logic lab=ph15}
C {lab_pin.sym} 0 -200 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 200 0 0 {name=p24 sig_type=std_logic lab=vss}
T {SUPPLY, BIAS AND CONTROLS} -1000 -660 0 0 0.4 0.4 {}
C {vsource.sym} -1000 -550 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -1000 -580 0 0 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 -520 0 0 {name=p26 sig_type=std_logic lab=0}
C {vsource.sym} -900 -550 0 0 {name=Vss value="0"}
C {lab_pin.sym} -900 -580 0 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -520 0 0 {name=p28 sig_type=std_logic lab=0}
C {isource.sym} -800 -550 0 0 {name=Ibias value="tcleval($::dp(bias,ibias))"}
C {lab_pin.sym} -800 -580 0 0 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 -520 0 0 {name=p30 sig_type=std_logic lab=ibias}
C {vsource.sym} -700 -550 0 0 {name=Ven value="pwl(0 0 \{t_en\} 0 \{t_en+t_edge\} \{vdd\})"}
C {lab_pin.sym} -700 -580 0 0 {name=p31 sig_type=std_logic lab=en}
C {lab_pin.sym} -700 -520 0 0 {name=p32 sig_type=std_logic lab=0}
C {vsource.sym} -600 -550 0 0 {name=Vtune value="\{vtune_set\}"}
C {lab_pin.sym} -600 -580 0 0 {name=p33 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -600 -520 0 0 {name=p34 sig_type=std_logic lab=0}
C {vsource.sym} -500 -550 0 0 {name=Vband0 value="\{vdd*bit0\}"}
C {lab_pin.sym} -500 -580 0 0 {name=p35 sig_type=std_logic lab=band0}
C {lab_pin.sym} -500 -520 0 0 {name=p36 sig_type=std_logic lab=0}
C {vsource.sym} -400 -550 0 0 {name=Vband1 value="\{vdd*bit1\}"}
C {lab_pin.sym} -400 -580 0 0 {name=p37 sig_type=std_logic lab=band1}
C {lab_pin.sym} -400 -520 0 0 {name=p38 sig_type=std_logic lab=0}
C {vsource.sym} -300 -550 0 0 {name=Vband2 value="\{vdd*bit2\}"}
C {lab_pin.sym} -300 -580 0 0 {name=p39 sig_type=std_logic lab=band2}
C {lab_pin.sym} -300 -520 0 0 {name=p40 sig_type=std_logic lab=0}
T {LOADS} -1000 590 0 0 0.4 0.4 {}
C {capa.sym} -1000 700 0 0 {name=Cload0 value="\{cload\}"}
C {lab_pin.sym} -1000 670 0 0 {name=p201 sig_type=std_logic lab=ph0}
C {lab_pin.sym} -1000 730 0 0 {name=p202 sig_type=std_logic lab=0}
C {capa.sym} -900 700 0 0 {name=Cload1 value="\{cload\}"}
C {lab_pin.sym} -900 670 0 0 {name=p203 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -900 730 0 0 {name=p204 sig_type=std_logic lab=0}
C {capa.sym} -800 700 0 0 {name=Cload2 value="\{cload\}"}
C {lab_pin.sym} -800 670 0 0 {name=p205 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -800 730 0 0 {name=p206 sig_type=std_logic lab=0}
C {capa.sym} -700 700 0 0 {name=Cload3 value="\{cload\}"}
C {lab_pin.sym} -700 670 0 0 {name=p207 sig_type=std_logic lab=ph3}
C {lab_pin.sym} -700 730 0 0 {name=p208 sig_type=std_logic lab=0}
C {capa.sym} -600 700 0 0 {name=Cload4 value="\{cload\}"}
C {lab_pin.sym} -600 670 0 0 {name=p209 sig_type=std_logic lab=ph4}
C {lab_pin.sym} -600 730 0 0 {name=p210 sig_type=std_logic lab=0}
C {capa.sym} -500 700 0 0 {name=Cload5 value="\{cload\}"}
C {lab_pin.sym} -500 670 0 0 {name=p211 sig_type=std_logic lab=ph5}
C {lab_pin.sym} -500 730 0 0 {name=p212 sig_type=std_logic lab=0}
C {capa.sym} -400 700 0 0 {name=Cload6 value="\{cload\}"}
C {lab_pin.sym} -400 670 0 0 {name=p213 sig_type=std_logic lab=ph6}
C {lab_pin.sym} -400 730 0 0 {name=p214 sig_type=std_logic lab=0}
C {capa.sym} -300 700 0 0 {name=Cload7 value="\{cload\}"}
C {lab_pin.sym} -300 670 0 0 {name=p215 sig_type=std_logic lab=ph7}
C {lab_pin.sym} -300 730 0 0 {name=p216 sig_type=std_logic lab=0}
C {capa.sym} -200 700 0 0 {name=Cload8 value="\{cload\}"}
C {lab_pin.sym} -200 670 0 0 {name=p217 sig_type=std_logic lab=ph8}
C {lab_pin.sym} -200 730 0 0 {name=p218 sig_type=std_logic lab=0}
C {capa.sym} -100 700 0 0 {name=Cload9 value="\{cload\}"}
C {lab_pin.sym} -100 670 0 0 {name=p219 sig_type=std_logic lab=ph9}
C {lab_pin.sym} -100 730 0 0 {name=p220 sig_type=std_logic lab=0}
C {capa.sym} 0 700 0 0 {name=Cload10 value="\{cload\}"}
C {lab_pin.sym} 0 670 0 0 {name=p221 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 0 730 0 0 {name=p222 sig_type=std_logic lab=0}
C {capa.sym} 100 700 0 0 {name=Cload11 value="\{cload\}"}
C {lab_pin.sym} 100 670 0 0 {name=p223 sig_type=std_logic lab=ph11}
C {lab_pin.sym} 100 730 0 0 {name=p224 sig_type=std_logic lab=0}
C {capa.sym} 200 700 0 0 {name=Cload12 value="\{cload\}"}
C {lab_pin.sym} 200 670 0 0 {name=p225 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 200 730 0 0 {name=p226 sig_type=std_logic lab=0}
C {capa.sym} 300 700 0 0 {name=Cload13 value="\{cload\}"}
C {lab_pin.sym} 300 670 0 0 {name=p227 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 300 730 0 0 {name=p228 sig_type=std_logic lab=0}
C {capa.sym} 400 700 0 0 {name=Cload14 value="\{cload\}"}
C {lab_pin.sym} 400 670 0 0 {name=p229 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 400 730 0 0 {name=p230 sig_type=std_logic lab=0}
C {capa.sym} 500 700 0 0 {name=Cload15 value="\{cload\}"}
C {lab_pin.sym} 500 670 0 0 {name=p231 sig_type=std_logic lab=ph15}
C {lab_pin.sym} 500 730 0 0 {name=p232 sig_type=std_logic lab=0}
C {code_shown.sym} -1000 1400 0 0 {name=DESIGN only_toplevel=false value="tcleval(.param code_stress=$::dp(stress,band)
)"}
C {code_shown.sym} -300 1400 0 0 {name=SIMULATION only_toplevel=false value="* Both runs take the band code that valphi size names as the worst for device stress.
.param bit0=\{code_stress-2*floor(code_stress/2)\} bit1=\{floor(code_stress/2)-2*floor(code_stress/4)\}
+ bit2=\{floor(code_stress/4)-2*floor(code_stress/8)\}
.param stress_run=1
.param vtune_set=\{stress_run > 1.5 ? vtune_hi : vtune_lo\}
.param t_en=0.1n t_edge=10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9

* TIME STEP
* Set by the accuracy study of doc/lcvco16.md (Run time).
set step = 1.5p

* RUNS FROM REST
* After a band step the off plates take tens of nanoseconds to return to their level, so each stress point
* starts from rest at its own code and tuning voltage.
tran $step 4n 0 $step
set lowplot = $curplot
alterparam stress_run=2
reset
tran $step 4n 0 $step
set highplot = $curplot

* DEVICE NETS
* ngspice cannot pick vectors by pattern, and an extracted netlist names its inner nets after their place,
* so the post script lists every device terminal of x1 from the netlist and writes the commands that save them.
shell $ROOT/.venv/bin/python $ROOT/benches/stress.py --nets cells.spice --plot $lowplot --plot $highplot --output stress_nets.sp
source stress_nets.sp
.endc"}
