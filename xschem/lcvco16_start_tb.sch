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
C {vsource.sym} -700 -550 0 0 {name=Ven value="pwl(0 0 \{t_en\} 0 \{t_en+t_edge\} \{vdd\} \{t_off\} \{vdd\} \{t_off+t_edge\} 0 \{t_on\} 0 \{t_on+t_edge\} \{vdd\})"}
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
T {LOADS, THERMAL STATE AND BACKWARD DRIVE} -1000 590 0 0 0.4 0.4 {}
C {capa.sym} -1000 700 0 0 {name=Cload0 value="\{cload\}"}
C {lab_pin.sym} -1000 670 0 0 {name=p201 sig_type=std_logic lab=ph0}
C {lab_pin.sym} -1000 730 0 0 {name=p202 sig_type=std_logic lab=0}
C {isource.sym} -1000 850 0 0 {name=Ithermal0 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za0/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb0/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -1000 820 0 0 {name=p203 sig_type=std_logic lab=0}
C {lab_pin.sym} -1000 880 0 0 {name=p204 sig_type=std_logic lab=ph0}
C {isource.sym} -1000 1000 0 0 {name=Iback0 value="pulse(0 \{back_i\} \{t_back+0*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -1000 970 0 0 {name=p205 sig_type=std_logic lab=0}
C {lab_pin.sym} -1000 1030 0 0 {name=p206 sig_type=std_logic lab=ph0}
C {capa.sym} -900 700 0 0 {name=Cload1 value="\{cload\}"}
C {lab_pin.sym} -900 670 0 0 {name=p207 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -900 730 0 0 {name=p208 sig_type=std_logic lab=0}
C {isource.sym} -900 850 0 0 {name=Ithermal1 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za1/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb1/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -900 820 0 0 {name=p209 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 880 0 0 {name=p210 sig_type=std_logic lab=ph1}
C {isource.sym} -900 1000 0 0 {name=Iback1 value="pulse(0 \{back_i\} \{t_back+15*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -900 970 0 0 {name=p211 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 1030 0 0 {name=p212 sig_type=std_logic lab=ph1}
C {capa.sym} -800 700 0 0 {name=Cload2 value="\{cload\}"}
C {lab_pin.sym} -800 670 0 0 {name=p213 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -800 730 0 0 {name=p214 sig_type=std_logic lab=0}
C {isource.sym} -800 850 0 0 {name=Ithermal2 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za2/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb2/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -800 820 0 0 {name=p215 sig_type=std_logic lab=0}
C {lab_pin.sym} -800 880 0 0 {name=p216 sig_type=std_logic lab=ph2}
C {isource.sym} -800 1000 0 0 {name=Iback2 value="pulse(0 \{back_i\} \{t_back+14*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -800 970 0 0 {name=p217 sig_type=std_logic lab=0}
C {lab_pin.sym} -800 1030 0 0 {name=p218 sig_type=std_logic lab=ph2}
C {capa.sym} -700 700 0 0 {name=Cload3 value="\{cload\}"}
C {lab_pin.sym} -700 670 0 0 {name=p219 sig_type=std_logic lab=ph3}
C {lab_pin.sym} -700 730 0 0 {name=p220 sig_type=std_logic lab=0}
C {isource.sym} -700 850 0 0 {name=Ithermal3 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za3/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb3/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -700 820 0 0 {name=p221 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 880 0 0 {name=p222 sig_type=std_logic lab=ph3}
C {isource.sym} -700 1000 0 0 {name=Iback3 value="pulse(0 \{back_i\} \{t_back+13*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -700 970 0 0 {name=p223 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 1030 0 0 {name=p224 sig_type=std_logic lab=ph3}
C {capa.sym} -600 700 0 0 {name=Cload4 value="\{cload\}"}
C {lab_pin.sym} -600 670 0 0 {name=p225 sig_type=std_logic lab=ph4}
C {lab_pin.sym} -600 730 0 0 {name=p226 sig_type=std_logic lab=0}
C {isource.sym} -600 850 0 0 {name=Ithermal4 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za4/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb4/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -600 820 0 0 {name=p227 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 880 0 0 {name=p228 sig_type=std_logic lab=ph4}
C {isource.sym} -600 1000 0 0 {name=Iback4 value="pulse(0 \{back_i\} \{t_back+12*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -600 970 0 0 {name=p229 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 1030 0 0 {name=p230 sig_type=std_logic lab=ph4}
C {capa.sym} -500 700 0 0 {name=Cload5 value="\{cload\}"}
C {lab_pin.sym} -500 670 0 0 {name=p231 sig_type=std_logic lab=ph5}
C {lab_pin.sym} -500 730 0 0 {name=p232 sig_type=std_logic lab=0}
C {isource.sym} -500 850 0 0 {name=Ithermal5 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za5/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb5/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -500 820 0 0 {name=p233 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 880 0 0 {name=p234 sig_type=std_logic lab=ph5}
C {isource.sym} -500 1000 0 0 {name=Iback5 value="pulse(0 \{back_i\} \{t_back+11*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -500 970 0 0 {name=p235 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1030 0 0 {name=p236 sig_type=std_logic lab=ph5}
C {capa.sym} -400 700 0 0 {name=Cload6 value="\{cload\}"}
C {lab_pin.sym} -400 670 0 0 {name=p237 sig_type=std_logic lab=ph6}
C {lab_pin.sym} -400 730 0 0 {name=p238 sig_type=std_logic lab=0}
C {isource.sym} -400 850 0 0 {name=Ithermal6 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za6/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb6/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -400 820 0 0 {name=p239 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 880 0 0 {name=p240 sig_type=std_logic lab=ph6}
C {isource.sym} -400 1000 0 0 {name=Iback6 value="pulse(0 \{back_i\} \{t_back+10*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -400 970 0 0 {name=p241 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 1030 0 0 {name=p242 sig_type=std_logic lab=ph6}
C {capa.sym} -300 700 0 0 {name=Cload7 value="\{cload\}"}
C {lab_pin.sym} -300 670 0 0 {name=p243 sig_type=std_logic lab=ph7}
C {lab_pin.sym} -300 730 0 0 {name=p244 sig_type=std_logic lab=0}
C {isource.sym} -300 850 0 0 {name=Ithermal7 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za7/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb7/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -300 820 0 0 {name=p245 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 880 0 0 {name=p246 sig_type=std_logic lab=ph7}
C {isource.sym} -300 1000 0 0 {name=Iback7 value="pulse(0 \{back_i\} \{t_back+9*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -300 970 0 0 {name=p247 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 1030 0 0 {name=p248 sig_type=std_logic lab=ph7}
C {capa.sym} -200 700 0 0 {name=Cload8 value="\{cload\}"}
C {lab_pin.sym} -200 670 0 0 {name=p249 sig_type=std_logic lab=ph8}
C {lab_pin.sym} -200 730 0 0 {name=p250 sig_type=std_logic lab=0}
C {isource.sym} -200 850 0 0 {name=Ithermal8 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za8/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb8/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -200 820 0 0 {name=p251 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 880 0 0 {name=p252 sig_type=std_logic lab=ph8}
C {isource.sym} -200 1000 0 0 {name=Iback8 value="pulse(0 \{back_i\} \{t_back+8*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -200 970 0 0 {name=p253 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 1030 0 0 {name=p254 sig_type=std_logic lab=ph8}
C {capa.sym} -100 700 0 0 {name=Cload9 value="\{cload\}"}
C {lab_pin.sym} -100 670 0 0 {name=p255 sig_type=std_logic lab=ph9}
C {lab_pin.sym} -100 730 0 0 {name=p256 sig_type=std_logic lab=0}
C {isource.sym} -100 850 0 0 {name=Ithermal9 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za9/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb9/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} -100 820 0 0 {name=p257 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 880 0 0 {name=p258 sig_type=std_logic lab=ph9}
C {isource.sym} -100 1000 0 0 {name=Iback9 value="pulse(0 \{back_i\} \{t_back+7*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -100 970 0 0 {name=p259 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1030 0 0 {name=p260 sig_type=std_logic lab=ph9}
C {capa.sym} 0 700 0 0 {name=Cload10 value="\{cload\}"}
C {lab_pin.sym} 0 670 0 0 {name=p261 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 0 730 0 0 {name=p262 sig_type=std_logic lab=0}
C {isource.sym} 0 850 0 0 {name=Ithermal10 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za10/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb10/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 0 820 0 0 {name=p263 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 880 0 0 {name=p264 sig_type=std_logic lab=ph10}
C {isource.sym} 0 1000 0 0 {name=Iback10 value="pulse(0 \{back_i\} \{t_back+6*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 0 970 0 0 {name=p265 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 1030 0 0 {name=p266 sig_type=std_logic lab=ph10}
C {capa.sym} 100 700 0 0 {name=Cload11 value="\{cload\}"}
C {lab_pin.sym} 100 670 0 0 {name=p267 sig_type=std_logic lab=ph11}
C {lab_pin.sym} 100 730 0 0 {name=p268 sig_type=std_logic lab=0}
C {isource.sym} 100 850 0 0 {name=Ithermal11 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za11/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb11/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 100 820 0 0 {name=p269 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 880 0 0 {name=p270 sig_type=std_logic lab=ph11}
C {isource.sym} 100 1000 0 0 {name=Iback11 value="pulse(0 \{back_i\} \{t_back+5*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 100 970 0 0 {name=p271 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 1030 0 0 {name=p272 sig_type=std_logic lab=ph11}
C {capa.sym} 200 700 0 0 {name=Cload12 value="\{cload\}"}
C {lab_pin.sym} 200 670 0 0 {name=p273 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 200 730 0 0 {name=p274 sig_type=std_logic lab=0}
C {isource.sym} 200 850 0 0 {name=Ithermal12 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za12/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb12/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 200 820 0 0 {name=p275 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 880 0 0 {name=p276 sig_type=std_logic lab=ph12}
C {isource.sym} 200 1000 0 0 {name=Iback12 value="pulse(0 \{back_i\} \{t_back+4*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 200 970 0 0 {name=p277 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 1030 0 0 {name=p278 sig_type=std_logic lab=ph12}
C {capa.sym} 300 700 0 0 {name=Cload13 value="\{cload\}"}
C {lab_pin.sym} 300 670 0 0 {name=p279 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 300 730 0 0 {name=p280 sig_type=std_logic lab=0}
C {isource.sym} 300 850 0 0 {name=Ithermal13 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za13/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb13/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 300 820 0 0 {name=p281 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 880 0 0 {name=p282 sig_type=std_logic lab=ph13}
C {isource.sym} 300 1000 0 0 {name=Iback13 value="pulse(0 \{back_i\} \{t_back+3*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 300 970 0 0 {name=p283 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 1030 0 0 {name=p284 sig_type=std_logic lab=ph13}
C {capa.sym} 400 700 0 0 {name=Cload14 value="\{cload\}"}
C {lab_pin.sym} 400 670 0 0 {name=p285 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 400 730 0 0 {name=p286 sig_type=std_logic lab=0}
C {isource.sym} 400 850 0 0 {name=Ithermal14 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za14/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb14/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 400 820 0 0 {name=p287 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 880 0 0 {name=p288 sig_type=std_logic lab=ph14}
C {isource.sym} 400 1000 0 0 {name=Iback14 value="pulse(0 \{back_i\} \{t_back+2*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 400 970 0 0 {name=p289 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 1030 0 0 {name=p290 sig_type=std_logic lab=ph14}
C {capa.sym} 500 700 0 0 {name=Cload15 value="\{cload\}"}
C {lab_pin.sym} 500 670 0 0 {name=p291 sig_type=std_logic lab=ph15}
C {lab_pin.sym} 500 730 0 0 {name=p292 sig_type=std_logic lab=0}
C {isource.sym} 500 850 0 0 {name=Ithermal15 value="pwl(0 0 \{t_draw\} 0 \{t_draw+t_impulse\} \{q_rms*za15/t_impulse\} \{t_draw+2*t_impulse\} 0 \{t_draw+t_quarter\} 0 \{t_draw+t_quarter+t_impulse\} \{q_rms*zb15/t_impulse\} \{t_draw+t_quarter+2*t_impulse\} 0)"}
C {lab_pin.sym} 500 820 0 0 {name=p293 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 880 0 0 {name=p294 sig_type=std_logic lab=ph15}
C {isource.sym} 500 1000 0 0 {name=Iback15 value="pulse(0 \{back_i\} \{t_back+1*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 500 970 0 0 {name=p295 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 1030 0 0 {name=p296 sig_type=std_logic lab=ph15}
C {code_shown.sym} -1000 1400 0 0 {name=DESIGN only_toplevel=false value="tcleval(.param code_tt=$::dp(band,tt) code_ss=$::dp(band,ss) code_ff=$::dp(band,ff)
)"}
C {code_shown.sym} -300 1400 0 0 {name=SIMULATION only_toplevel=false value="* The corners differ in the coil's sheet resistance, which picks the band code.
.param code=\{rsh_tm2 > 0.01275 ? code_ss : (rsh_tm2 < 0.00925 ? code_ff : code_tt)\}
.param bit0=\{code-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\} bit2=\{floor(code/4)-2*floor(code/8)\}
.param vtune_set=\{(vtune_lo+vtune_hi)/2\}
.param t_en=0.1n t_edge=10p t_off=1u t_on=2u

* THERMAL STATE
* Each tank node takes two charge impulses a quarter period apart just before en rises, with normal draws
* za and zb scaled to sqrt(kT C) at 300 K and 166 fF a side (valphi ring's thermal amplitude at tt), which
* leaves every tank in a random state of kT on average.
.param q_rms=\{sqrt(1.380649e-23*300*166f)\} t_draw=60p t_impulse=2p t_quarter=13p
.param za0=0 zb0=0 za1=0 zb1=0 za2=0 zb2=0 za3=0 zb3=0 za4=0 zb4=0 za5=0 zb5=0 za6=0 zb6=0 za7=0 zb7=0 za8=0 zb8=0 za9=0 zb9=0 za10=0 zb10=0 za11=0 zb11=0 za12=0 zb12=0 za13=0 zb13=0 za14=0 zb14=0 za15=0 zb15=0

* BACKWARD DRIVE
* Current pulses in the backward order at 19.2 GHz. They start after the end of every run until the recovery run
* moves them in, because their edges would cut the starts' time step even at zero current.
.param back_i=0 t_back=1u back_period=52.08p back_width=12p back_edge=2p back_count=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9

* TIME STEP
* Set by the accuracy study of doc/lcvco16.md (Run time).
set step = 2.5p

* REST
save v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
op
wrdata start_op.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)

* DRAWS
* All 256 draws are taken from one fixed seed before the first reset, which would reseed the stream.
set rndseed = 11
setplot const
let draws = sgauss(vector(256))

* STARTS FROM REST
foreach start 1 2 3 4 5 6 7 8
  let base = ($start - 1) * 32
  foreach node 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let pick = const.draws[base + $node]
    alterparam za\{$node\} = $&pick
    let pick = const.draws[base + 16 + $node]
    alterparam zb\{$node\} = $&pick
  end
  reset
  tran $step 1.5n 0 $step
  wrdata start\{$start\}.txt v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
  destroy $curplot
end

* RECOVERY
* The pulses leave the ring backward, and en then stays low for the 2 ns that doc/lcvco16.md asks.
foreach node 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam za\{$node\} = 0
  alterparam zb\{$node\} = 0
end
alterparam back_i=2m
alterparam t_back=0.3n
alterparam t_off=2.1n
alterparam t_on=4.1n
reset
tran $step 6.1n 0 $step
wrdata start_recovery.txt v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc"}
