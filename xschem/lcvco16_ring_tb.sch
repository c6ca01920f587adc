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
T {MATCHED PAIR} -1000 1130 0 0 0.4 0.4 {}
C {vsource.sym} -1000 1250 0 0 {name=Vmatcha value="\{vdd/2\}"}
C {lab_pin.sym} -1000 1220 0 0 {name=p137 sig_type=std_logic lab=matcha}
C {lab_pin.sym} -1000 1280 0 0 {name=p138 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1250 0 0 {name=Mmatcha
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 1220 0 1 {name=p139 sig_type=std_logic lab=matcha}
C {lab_pin.sym} -880 1280 0 1 {name=p140 sig_type=std_logic lab=0}
C {lab_pin.sym} -920 1250 0 0 {name=p141 sig_type=std_logic lab=matcha}
C {lab_pin.sym} -880 1250 0 1 {name=p142 sig_type=std_logic lab=0}
C {vsource.sym} -800 1250 0 0 {name=Vmatchb value="\{vdd/2\}"}
C {lab_pin.sym} -800 1220 0 0 {name=p143 sig_type=std_logic lab=matchb}
C {lab_pin.sym} -800 1280 0 0 {name=p144 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1250 0 0 {name=Mmatchb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 1220 0 1 {name=p145 sig_type=std_logic lab=matchb}
C {lab_pin.sym} -680 1280 0 1 {name=p146 sig_type=std_logic lab=0}
C {lab_pin.sym} -720 1250 0 0 {name=p147 sig_type=std_logic lab=matchb}
C {lab_pin.sym} -680 1250 0 1 {name=p148 sig_type=std_logic lab=0}
C {code_shown.sym} -1000 1400 0 0 {name=DESIGN only_toplevel=false value="tcleval(.param code_tt=$::dp(band,tt) code_ss=$::dp(band,ss) code_ff=$::dp(band,ff)
)"}
C {code_shown.sym} -300 1400 0 0 {name=SIMULATION only_toplevel=false value="* The corners differ in the coil's sheet resistance, which picks the band code.
.param code=\{rsh_tm2 > 0.01275 ? code_ss : (rsh_tm2 < 0.00925 ? code_ff : code_tt)\}
.param bit0=\{code-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\} bit2=\{floor(code/4)-2*floor(code/8)\}
.param vtune_set=\{(vtune_lo+vtune_hi)/2\}
.param t_en=0.1n t_edge=10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9

* TIME STEPS
* Set by the accuracy study of doc/lcvco16.md (Run time). Every run writes the points it computed.
set corner_step = 1p
set sample_step = 2.5p

* CORNER OR SAMPLE
* The matched pair carries exactly equal currents at a corner and unequal ones in a mismatch sample.
save v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) i(vdd) i(vmatcha) i(vmatchb)
op
wrdata ring_op.txt i(vmatcha) i(vmatchb)
let spread = abs(i(vmatcha) - i(vmatchb)) / abs(i(vmatcha))
set step = $sample_step
if spread lt 1e-9
  set step = $corner_step
end

* WINDOW
tran $step 6n 0 $step
wrdata ring_main.txt v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) i(vdd)
.endc"}
