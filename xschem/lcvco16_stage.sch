v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1000 -520 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -1000 -480 0 0 {name=p_en lab=en}
C {ipin.sym} -1000 -440 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -1000 -400 0 0 {name=p_band0 lab=band0}
C {ipin.sym} -1000 -360 0 0 {name=p_band1 lab=band1}
C {ipin.sym} -1000 -320 0 0 {name=p_band2 lab=band2}
C {ipin.sym} -1000 -280 0 0 {name=p_bandb0 lab=bandb0}
C {ipin.sym} -1000 -240 0 0 {name=p_bandb1 lab=bandb1}
C {ipin.sym} -1000 -200 0 0 {name=p_bandb2 lab=bandb2}
C {ipin.sym} -1000 -160 0 0 {name=p_kp lab=kp}
C {ipin.sym} -1000 -120 0 0 {name=p_kn lab=kn}
C {ipin.sym} -1000 -80 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1000 -40 0 0 {name=p_inn lab=inn}
C {opin.sym} -1000 0 0 0 {name=p_outp lab=outp}
C {opin.sym} -1000 40 0 0 {name=p_outn lab=outn}
C {sg13g2_pr/inductor3.sym} 0 -600 0 0 {name=L1
m=1
value=1n
footprint=1206
device=inductor3
spiceprefix=X
w=tcleval($::dp(inductor,w))
s=tcleval($::dp(inductor,s))
d=tcleval($::dp(inductor,d))
nr_r=tcleval($::dp(inductor,nr_r))
}
C {lab_pin.sym} 0 -630 0 1 {name=p1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -40 -600 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -570 0 1 {name=p3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 30 -570 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=MX1
l=tcleval($::dp(cross,l))
w=tcleval($::dp(cross,w))
ng=tcleval($::dp(cross,ng))
m=tcleval($::dp(cross,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -430 0 1 {name=p5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -370 0 1 {name=p6 sig_type=std_logic lab=sx}
C {lab_pin.sym} -220 -400 0 0 {name=p7 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -400 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MX2
l=tcleval($::dp(cross,l))
w=tcleval($::dp(cross,w))
ng=tcleval($::dp(cross,ng))
m=tcleval($::dp(cross,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=p9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -370 0 1 {name=p10 sig_type=std_logic lab=sx}
C {lab_pin.sym} 180 -400 0 0 {name=p11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -400 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MC1
l=tcleval($::dp(coupling,l))
w=tcleval($::dp(coupling,w))
ng=tcleval($::dp(coupling,ng))
m=tcleval($::dp(coupling,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -280 0 1 {name=p13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -220 0 1 {name=p14 sig_type=std_logic lab=sc}
C {lab_pin.sym} -220 -250 0 0 {name=p15 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 -250 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MC2
l=tcleval($::dp(coupling,l))
w=tcleval($::dp(coupling,w))
ng=tcleval($::dp(coupling,ng))
m=tcleval($::dp(coupling,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=p17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -220 0 1 {name=p18 sig_type=std_logic lab=sc}
C {lab_pin.sym} 180 -250 0 0 {name=p19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 -250 0 1 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -400 -250 0 0 {name=RP
w=tcleval($::dp(lag,w))
l=tcleval($::dp(lag,l))
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -280 0 0 {name=p21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -220 0 0 {name=p22 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=RN
w=tcleval($::dp(lag,w))
l=tcleval($::dp(lag,l))
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -280 0 0 {name=p23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 -220 0 0 {name=p24 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MSX
l=tcleval($::dp(switch_cross,l))
w=tcleval($::dp(switch_cross,w))
ng=tcleval($::dp(switch_cross,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -130 0 1 {name=p25 sig_type=std_logic lab=sx}
C {lab_pin.sym} -180 -70 0 1 {name=p26 sig_type=std_logic lab=tx}
C {lab_pin.sym} -220 -100 0 0 {name=p27 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -100 0 1 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MSC
l=tcleval($::dp(switch_coupling,l))
w=tcleval($::dp(switch_coupling,w))
ng=tcleval($::dp(switch_coupling,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=p29 sig_type=std_logic lab=sc}
C {lab_pin.sym} 220 -70 0 1 {name=p30 sig_type=std_logic lab=tc}
C {lab_pin.sym} 180 -100 0 0 {name=p31 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -100 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 50 0 0 {name=MTX
l=tcleval($::dp(tail_cross,l))
w=tcleval($::dp(tail_cross,w))
ng=tcleval($::dp(tail_cross,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 20 0 1 {name=p33 sig_type=std_logic lab=tx}
C {lab_pin.sym} -180 80 0 1 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 50 0 0 {name=p35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 50 0 1 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MTC
l=tcleval($::dp(tail_coupling,l))
w=tcleval($::dp(tail_coupling,w))
ng=tcleval($::dp(tail_coupling,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 1 {name=p37 sig_type=std_logic lab=tc}
C {lab_pin.sym} 220 80 0 1 {name=p38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 50 0 0 {name=p39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 50 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MVP
l=tcleval($::dp(varactor,l))
w=tcleval($::dp(varactor,w))
ng=tcleval($::dp(varactor,ng))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 170 0 1 {name=p41 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -180 230 0 1 {name=p42 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -220 200 0 0 {name=p43 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 200 0 1 {name=p44 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MVN
l=tcleval($::dp(varactor,l))
w=tcleval($::dp(varactor,w))
ng=tcleval($::dp(varactor,ng))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p45 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 220 230 0 1 {name=p46 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 180 200 0 0 {name=p47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 200 0 1 {name=p48 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=CKP
model=cap_cmim
w=tcleval($::dp(kick,cap_w))
l=tcleval($::dp(kick,cap_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} -600 -430 0 0 {name=p49 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 -370 0 0 {name=p50 sig_type=std_logic lab=kp}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CKN
model=cap_cmim
w=tcleval($::dp(kick,cap_w))
l=tcleval($::dp(kick,cap_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -430 0 0 {name=p51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 -370 0 0 {name=p52 sig_type=std_logic lab=kn}
C {sg13g2_pr/cap_cmim.sym} -600 -200 0 0 {name=CBP0
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units0))
spiceprefix=X
}
C {lab_pin.sym} -600 -230 0 0 {name=p53 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 -170 0 0 {name=p54 sig_type=std_logic lab=ap0}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CBN0
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units0))
spiceprefix=X
}
C {lab_pin.sym} 600 -230 0 0 {name=p55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 -170 0 0 {name=p56 sig_type=std_logic lab=an0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MB0
l=tcleval($::dp(bank,switch_l))
w=tcleval($::dp(bank,switch_w0))
ng=tcleval($::dp(bank,switch_ng0))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=p57 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 20 -70 0 1 {name=p58 sig_type=std_logic lab=an0}
C {lab_pin.sym} -20 -100 0 0 {name=p59 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 -100 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -800 -100 0 0 {name=RAP0
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -800 -130 0 0 {name=p61 sig_type=std_logic lab=ap0}
C {lab_pin.sym} -800 -70 0 0 {name=p62 sig_type=std_logic lab=bandb0}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=RAN0
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -130 0 0 {name=p63 sig_type=std_logic lab=an0}
C {lab_pin.sym} 800 -70 0 0 {name=p64 sig_type=std_logic lab=bandb0}
C {sg13g2_pr/cap_cmim.sym} -600 50 0 0 {name=CBP1
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units1))
spiceprefix=X
}
C {lab_pin.sym} -600 20 0 0 {name=p65 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 80 0 0 {name=p66 sig_type=std_logic lab=ap1}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=CBN1
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units1))
spiceprefix=X
}
C {lab_pin.sym} 600 20 0 0 {name=p67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 80 0 0 {name=p68 sig_type=std_logic lab=an1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB1
l=tcleval($::dp(bank,switch_l))
w=tcleval($::dp(bank,switch_w1))
ng=tcleval($::dp(bank,switch_ng1))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=p69 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 20 180 0 1 {name=p70 sig_type=std_logic lab=an1}
C {lab_pin.sym} -20 150 0 0 {name=p71 sig_type=std_logic lab=band1}
C {lab_pin.sym} 20 150 0 1 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -800 150 0 0 {name=RAP1
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -800 120 0 0 {name=p73 sig_type=std_logic lab=ap1}
C {lab_pin.sym} -800 180 0 0 {name=p74 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/rhigh.sym} 800 150 0 0 {name=RAN1
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 120 0 0 {name=p75 sig_type=std_logic lab=an1}
C {lab_pin.sym} 800 180 0 0 {name=p76 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/cap_cmim.sym} -600 300 0 0 {name=CBP2
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units2))
spiceprefix=X
}
C {lab_pin.sym} -600 270 0 0 {name=p77 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 330 0 0 {name=p78 sig_type=std_logic lab=ap2}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CBN2
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=tcleval($::dp(bank,units2))
spiceprefix=X
}
C {lab_pin.sym} 600 270 0 0 {name=p79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 330 0 0 {name=p80 sig_type=std_logic lab=an2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB2
l=tcleval($::dp(bank,switch_l))
w=tcleval($::dp(bank,switch_w2))
ng=tcleval($::dp(bank,switch_ng2))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=p81 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 20 430 0 1 {name=p82 sig_type=std_logic lab=an2}
C {lab_pin.sym} -20 400 0 0 {name=p83 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 400 0 1 {name=p84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -800 400 0 0 {name=RAP2
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -800 370 0 0 {name=p85 sig_type=std_logic lab=ap2}
C {lab_pin.sym} -800 430 0 0 {name=p86 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RAN2
w=tcleval($::dp(bank,resistor_w))
l=tcleval($::dp(bank,resistor_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 370 0 0 {name=p87 sig_type=std_logic lab=an2}
C {lab_pin.sym} 800 430 0 0 {name=p88 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CSC
model=cap_cmim
w=tcleval($::dp(source,cap_w))
l=tcleval($::dp(source,cap_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 0 {name=p_source_top sig_type=std_logic lab=sc}
C {lab_pin.sym} 1100 430 0 0 {name=p_source_bottom sig_type=std_logic lab=vss}
