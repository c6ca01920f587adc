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
C {vsource.sym} -600 -550 0 0 {name=Vtune value="pwl(0 \{vtune_set\} \{t_step\} \{vtune_set\} \{t_step+t_edge\} \{vtune_stress\})"}
C {lab_pin.sym} -600 -580 0 0 {name=p33 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -600 -520 0 0 {name=p34 sig_type=std_logic lab=0}
C {vsource.sym} -500 -550 0 0 {name=Vband0 value="pwl(0 \{vdd*bit0\} \{t_step\} \{vdd*bit0\} \{t_step+t_edge\} \{vdd*stress0\})"}
C {lab_pin.sym} -500 -580 0 0 {name=p35 sig_type=std_logic lab=band0}
C {lab_pin.sym} -500 -520 0 0 {name=p36 sig_type=std_logic lab=0}
C {vsource.sym} -400 -550 0 0 {name=Vband1 value="pwl(0 \{vdd*bit1\} \{t_step\} \{vdd*bit1\} \{t_step+t_edge\} \{vdd*stress1\})"}
C {lab_pin.sym} -400 -580 0 0 {name=p37 sig_type=std_logic lab=band1}
C {lab_pin.sym} -400 -520 0 0 {name=p38 sig_type=std_logic lab=0}
C {vsource.sym} -300 -550 0 0 {name=Vband2 value="pwl(0 \{vdd*bit2\} \{t_step\} \{vdd*bit2\} \{t_step+t_edge\} \{vdd*stress2\})"}
C {lab_pin.sym} -300 -580 0 0 {name=p39 sig_type=std_logic lab=band2}
C {lab_pin.sym} -300 -520 0 0 {name=p40 sig_type=std_logic lab=0}
T {LOADS, TANK NOISE AND BACKWARD DRIVE} -1000 590 0 0 0.4 0.4 {}
C {capa.sym} -1000 700 0 0 {name=Cload0 value="\{cload\}"}
C {lab_pin.sym} -1000 670 0 0 {name=p41 sig_type=std_logic lab=ph0}
C {lab_pin.sym} -1000 730 0 0 {name=p42 sig_type=std_logic lab=0}
C {isource.sym} -1000 850 0 0 {name=Inoise0 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -1000 820 0 0 {name=p43 sig_type=std_logic lab=0}
C {lab_pin.sym} -1000 880 0 0 {name=p44 sig_type=std_logic lab=ph0}
C {isource.sym} -1000 1000 0 0 {name=Iback0 value="pulse(0 \{back_i\} \{t_back+0*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -1000 970 0 0 {name=p45 sig_type=std_logic lab=0}
C {lab_pin.sym} -1000 1030 0 0 {name=p46 sig_type=std_logic lab=ph0}
C {capa.sym} -900 700 0 0 {name=Cload1 value="\{cload\}"}
C {lab_pin.sym} -900 670 0 0 {name=p47 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -900 730 0 0 {name=p48 sig_type=std_logic lab=0}
C {isource.sym} -900 850 0 0 {name=Inoise1 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -900 820 0 0 {name=p49 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 880 0 0 {name=p50 sig_type=std_logic lab=ph1}
C {isource.sym} -900 1000 0 0 {name=Iback1 value="pulse(0 \{back_i\} \{t_back+15*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -900 970 0 0 {name=p51 sig_type=std_logic lab=0}
C {lab_pin.sym} -900 1030 0 0 {name=p52 sig_type=std_logic lab=ph1}
C {capa.sym} -800 700 0 0 {name=Cload2 value="\{cload\}"}
C {lab_pin.sym} -800 670 0 0 {name=p53 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -800 730 0 0 {name=p54 sig_type=std_logic lab=0}
C {isource.sym} -800 850 0 0 {name=Inoise2 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -800 820 0 0 {name=p55 sig_type=std_logic lab=0}
C {lab_pin.sym} -800 880 0 0 {name=p56 sig_type=std_logic lab=ph2}
C {isource.sym} -800 1000 0 0 {name=Iback2 value="pulse(0 \{back_i\} \{t_back+14*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -800 970 0 0 {name=p57 sig_type=std_logic lab=0}
C {lab_pin.sym} -800 1030 0 0 {name=p58 sig_type=std_logic lab=ph2}
C {capa.sym} -700 700 0 0 {name=Cload3 value="\{cload\}"}
C {lab_pin.sym} -700 670 0 0 {name=p59 sig_type=std_logic lab=ph3}
C {lab_pin.sym} -700 730 0 0 {name=p60 sig_type=std_logic lab=0}
C {isource.sym} -700 850 0 0 {name=Inoise3 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -700 820 0 0 {name=p61 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 880 0 0 {name=p62 sig_type=std_logic lab=ph3}
C {isource.sym} -700 1000 0 0 {name=Iback3 value="pulse(0 \{back_i\} \{t_back+13*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -700 970 0 0 {name=p63 sig_type=std_logic lab=0}
C {lab_pin.sym} -700 1030 0 0 {name=p64 sig_type=std_logic lab=ph3}
C {capa.sym} -600 700 0 0 {name=Cload4 value="\{cload\}"}
C {lab_pin.sym} -600 670 0 0 {name=p65 sig_type=std_logic lab=ph4}
C {lab_pin.sym} -600 730 0 0 {name=p66 sig_type=std_logic lab=0}
C {isource.sym} -600 850 0 0 {name=Inoise4 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -600 820 0 0 {name=p67 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 880 0 0 {name=p68 sig_type=std_logic lab=ph4}
C {isource.sym} -600 1000 0 0 {name=Iback4 value="pulse(0 \{back_i\} \{t_back+12*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -600 970 0 0 {name=p69 sig_type=std_logic lab=0}
C {lab_pin.sym} -600 1030 0 0 {name=p70 sig_type=std_logic lab=ph4}
C {capa.sym} -500 700 0 0 {name=Cload5 value="\{cload\}"}
C {lab_pin.sym} -500 670 0 0 {name=p71 sig_type=std_logic lab=ph5}
C {lab_pin.sym} -500 730 0 0 {name=p72 sig_type=std_logic lab=0}
C {isource.sym} -500 850 0 0 {name=Inoise5 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -500 820 0 0 {name=p73 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 880 0 0 {name=p74 sig_type=std_logic lab=ph5}
C {isource.sym} -500 1000 0 0 {name=Iback5 value="pulse(0 \{back_i\} \{t_back+11*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -500 970 0 0 {name=p75 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1030 0 0 {name=p76 sig_type=std_logic lab=ph5}
C {capa.sym} -400 700 0 0 {name=Cload6 value="\{cload\}"}
C {lab_pin.sym} -400 670 0 0 {name=p77 sig_type=std_logic lab=ph6}
C {lab_pin.sym} -400 730 0 0 {name=p78 sig_type=std_logic lab=0}
C {isource.sym} -400 850 0 0 {name=Inoise6 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -400 820 0 0 {name=p79 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 880 0 0 {name=p80 sig_type=std_logic lab=ph6}
C {isource.sym} -400 1000 0 0 {name=Iback6 value="pulse(0 \{back_i\} \{t_back+10*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -400 970 0 0 {name=p81 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 1030 0 0 {name=p82 sig_type=std_logic lab=ph6}
C {capa.sym} -300 700 0 0 {name=Cload7 value="\{cload\}"}
C {lab_pin.sym} -300 670 0 0 {name=p83 sig_type=std_logic lab=ph7}
C {lab_pin.sym} -300 730 0 0 {name=p84 sig_type=std_logic lab=0}
C {isource.sym} -300 850 0 0 {name=Inoise7 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -300 820 0 0 {name=p85 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 880 0 0 {name=p86 sig_type=std_logic lab=ph7}
C {isource.sym} -300 1000 0 0 {name=Iback7 value="pulse(0 \{back_i\} \{t_back+9*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -300 970 0 0 {name=p87 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 1030 0 0 {name=p88 sig_type=std_logic lab=ph7}
C {capa.sym} -200 700 0 0 {name=Cload8 value="\{cload\}"}
C {lab_pin.sym} -200 670 0 0 {name=p89 sig_type=std_logic lab=ph8}
C {lab_pin.sym} -200 730 0 0 {name=p90 sig_type=std_logic lab=0}
C {isource.sym} -200 850 0 0 {name=Inoise8 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -200 820 0 0 {name=p91 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 880 0 0 {name=p92 sig_type=std_logic lab=ph8}
C {isource.sym} -200 1000 0 0 {name=Iback8 value="pulse(0 \{back_i\} \{t_back+8*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -200 970 0 0 {name=p93 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 1030 0 0 {name=p94 sig_type=std_logic lab=ph8}
C {capa.sym} -100 700 0 0 {name=Cload9 value="\{cload\}"}
C {lab_pin.sym} -100 670 0 0 {name=p95 sig_type=std_logic lab=ph9}
C {lab_pin.sym} -100 730 0 0 {name=p96 sig_type=std_logic lab=0}
C {isource.sym} -100 850 0 0 {name=Inoise9 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} -100 820 0 0 {name=p97 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 880 0 0 {name=p98 sig_type=std_logic lab=ph9}
C {isource.sym} -100 1000 0 0 {name=Iback9 value="pulse(0 \{back_i\} \{t_back+7*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} -100 970 0 0 {name=p99 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1030 0 0 {name=p100 sig_type=std_logic lab=ph9}
C {capa.sym} 0 700 0 0 {name=Cload10 value="\{cload\}"}
C {lab_pin.sym} 0 670 0 0 {name=p101 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 0 730 0 0 {name=p102 sig_type=std_logic lab=0}
C {isource.sym} 0 850 0 0 {name=Inoise10 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 0 820 0 0 {name=p103 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 880 0 0 {name=p104 sig_type=std_logic lab=ph10}
C {isource.sym} 0 1000 0 0 {name=Iback10 value="pulse(0 \{back_i\} \{t_back+6*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 0 970 0 0 {name=p105 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 1030 0 0 {name=p106 sig_type=std_logic lab=ph10}
C {capa.sym} 100 700 0 0 {name=Cload11 value="\{cload\}"}
C {lab_pin.sym} 100 670 0 0 {name=p107 sig_type=std_logic lab=ph11}
C {lab_pin.sym} 100 730 0 0 {name=p108 sig_type=std_logic lab=0}
C {isource.sym} 100 850 0 0 {name=Inoise11 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 100 820 0 0 {name=p109 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 880 0 0 {name=p110 sig_type=std_logic lab=ph11}
C {isource.sym} 100 1000 0 0 {name=Iback11 value="pulse(0 \{back_i\} \{t_back+5*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 100 970 0 0 {name=p111 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 1030 0 0 {name=p112 sig_type=std_logic lab=ph11}
C {capa.sym} 200 700 0 0 {name=Cload12 value="\{cload\}"}
C {lab_pin.sym} 200 670 0 0 {name=p113 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 200 730 0 0 {name=p114 sig_type=std_logic lab=0}
C {isource.sym} 200 850 0 0 {name=Inoise12 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 200 820 0 0 {name=p115 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 880 0 0 {name=p116 sig_type=std_logic lab=ph12}
C {isource.sym} 200 1000 0 0 {name=Iback12 value="pulse(0 \{back_i\} \{t_back+4*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 200 970 0 0 {name=p117 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 1030 0 0 {name=p118 sig_type=std_logic lab=ph12}
C {capa.sym} 300 700 0 0 {name=Cload13 value="\{cload\}"}
C {lab_pin.sym} 300 670 0 0 {name=p119 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 300 730 0 0 {name=p120 sig_type=std_logic lab=0}
C {isource.sym} 300 850 0 0 {name=Inoise13 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 300 820 0 0 {name=p121 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 880 0 0 {name=p122 sig_type=std_logic lab=ph13}
C {isource.sym} 300 1000 0 0 {name=Iback13 value="pulse(0 \{back_i\} \{t_back+3*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 300 970 0 0 {name=p123 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 1030 0 0 {name=p124 sig_type=std_logic lab=ph13}
C {capa.sym} 400 700 0 0 {name=Cload14 value="\{cload\}"}
C {lab_pin.sym} 400 670 0 0 {name=p125 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 400 730 0 0 {name=p126 sig_type=std_logic lab=0}
C {isource.sym} 400 850 0 0 {name=Inoise14 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 400 820 0 0 {name=p127 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 880 0 0 {name=p128 sig_type=std_logic lab=ph14}
C {isource.sym} 400 1000 0 0 {name=Iback14 value="pulse(0 \{back_i\} \{t_back+2*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 400 970 0 0 {name=p129 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 1030 0 0 {name=p130 sig_type=std_logic lab=ph14}
C {capa.sym} 500 700 0 0 {name=Cload15 value="\{cload\}"}
C {lab_pin.sym} 500 670 0 0 {name=p131 sig_type=std_logic lab=ph15}
C {lab_pin.sym} 500 730 0 0 {name=p132 sig_type=std_logic lab=0}
C {isource.sym} 500 850 0 0 {name=Inoise15 value="trrandom(2 \{noise_dt\} 0 \{noise_i\} 0)"}
C {lab_pin.sym} 500 820 0 0 {name=p133 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 880 0 0 {name=p134 sig_type=std_logic lab=ph15}
C {isource.sym} 500 1000 0 0 {name=Iback15 value="pulse(0 \{back_i\} \{t_back+1*back_period/16\} \{back_edge\} \{back_edge\} \{back_width\} \{back_period\} \{back_count\})"}
C {lab_pin.sym} 500 970 0 0 {name=p135 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 1030 0 0 {name=p136 sig_type=std_logic lab=ph15}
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
.param code_stress=$::dp(stress,band) vtune_stress=$::dp(stress,vtune)
)"}
C {code_shown.sym} -300 1400 0 0 {name=SIMULATION only_toplevel=false value="* The corners differ in the coil's sheet resistance, which picks the band code. The stress runs start at
* the stress band code instead, with vtune at the low end (stress_run=1) or the high end (stress_run=2).
.param stress_run=0
.param code=\{stress_run > 0.5 ? code_stress : (rsh_tm2 > 0.01275 ? code_ss : (rsh_tm2 < 0.00925 ? code_ff : code_tt))\}
.param bit0=\{code-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\} bit2=\{floor(code/4)-2*floor(code/8)\}
.param stress0=\{code_stress-2*floor(code_stress/2)\} stress1=\{floor(code_stress/2)-2*floor(code_stress/4)\}
+ stress2=\{floor(code_stress/4)-2*floor(code_stress/8)\}
.param vtune_set=\{stress_run > 1.5 ? vtune_hi : (stress_run > 0.5 ? vtune_lo : (vtune_lo+vtune_hi)/2)\}

* TIMING
* The window ends at t_step, where band and vtune move to the stress point. en falls at t_off and rises
* again at t_on in the recovery run only.
.param t_en=0.1n t_edge=10p t_step=6n t_off=1u t_on=2u

* TANK NOISE
* 2kTG/dt at 300 K with G = 2/900 ohm a side, held for noise_dt. noise_on = 0 turns the sources off.
.param noise_on=1 noise_dt=1p noise_i=\{noise_on*sqrt(2*1.380649e-23*300*(2/900)/noise_dt)\}

* BACKWARD DRIVE
* Current pulses in the backward order at 19.2 GHz, off until the recovery run sets back_i.
.param back_i=0 t_back=0.3n back_period=52.08p back_width=12p back_edge=2p back_count=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
set lowplot = none
set highplot = none
* Every run is written on the 1 ps grid of its tstep, which keeps the files small. A corner's main window steps
* at most 0.5 ps. A sample's window, and the stress, start and recovery runs, step at most 1 ps.
option interp

* CORNER OR SAMPLE
* The matched pair carries exactly equal currents at a corner and unequal ones in a mismatch sample.
op
wrdata ring_op.txt i(vmatcha) i(vmatchb)
let spread = abs(i(vmatcha) - i(vmatchb)) / abs(i(vmatcha))
set corner = 0
if spread lt 1e-9
  set corner = 1
end

* MAIN WINDOW AND STRESS POINT
* The noise sources' steps and the pulse sources' edges are breakpoints, which cost a third of a run's time
* points. A sample's window runs without them, at a 1 ps step: its mismatch and the kick set its start, and the
* corners run the noise starts. doc/lcvco16.md compares the forms on one sample.
if $corner
  tran 1p 8n 0 0.5p
else
  alterparam noise_on=0
  alterparam noise_dt=1
  alterparam t_back=1u
  reset
  tran 1p 6n 0 1p
end
set mainplot = $curplot
wrdata ring_main.txt v(en) v(vtune) v(band0) v(band1) v(band2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) i(vdd)

if $corner
  * STRESS POINTS
  * After the band step the off plates take tens of nanoseconds to return to their level, so the settled
  * stress points are run from rest, at both ends of the tuning range, without noise or pulses.
  alterparam stress_run=1
  alterparam noise_on=0
  alterparam noise_dt=1
  alterparam t_back=1u
  reset
  tran 1p 4n 0 1p
  set lowplot = $curplot
  alterparam stress_run=2
  reset
  tran 1p 4n 0 1p
  set highplot = $curplot
  alterparam stress_run=0
  alterparam noise_on=1
  alterparam noise_dt=1p
  alterparam t_back=0.3n

  * NOISE STARTS
  * A reset gives each start the operating point from rest, and it also reseeds the random stream, so each
  * start first draws and discards start x 200000 numbers, more than one run takes.
  foreach start 1 2 3 4 5 6 7 8
    reset
    let skipped = sgauss(vector($start * 200000))
    tran 1p 1.5n 0 1p
    wrdata ring_start\{$start\}.txt v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
    destroy $curplot
  end

  * RECOVERY
  * The pulses leave the ring backward. en then stays low for the 2 ns that doc/lcvco16.md asks, and the
  * band step is moved out of the run.
  alterparam back_i=2m
  alterparam t_off=2.1n
  alterparam t_on=4.1n
  alterparam t_step=1u
  reset
  tran 1p 6.1n 0 1p
  wrdata ring_recovery.txt v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
  destroy $curplot
end

* DEVICE NETS
* ngspice cannot pick vectors by pattern, and the extracted stage names its inner nets after their place,
* so the post script lists every device terminal of x1 from the netlist and writes the commands that save them.
shell $ROOT/.venv/bin/python $ROOT/benches/ring.py --nets cells.spice --plot $mainplot --stress-plot $lowplot --stress-plot $highplot --output ring_nets.sp
source ring_nets.sp
.endc"}
