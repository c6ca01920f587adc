v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -400 -280 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -240 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -400 -200 0 0 {name=p_band0 lab=band0}
C {ipin.sym} -400 -160 0 0 {name=p_band1 lab=band1}
C {ipin.sym} -400 -120 0 0 {name=p_band2 lab=band2}
C {ipin.sym} -400 -80 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 0 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 40 0 0 {name=p_outn lab=outn}
C {sg13g2_pr/inductor3.sym} 0 -400 0 0 {name=L1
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
C {lab_pin.sym} 0 -430 0 1 {name=p19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -40 -400 0 0 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=p21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 30 -370 0 1 {name=p22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MX1
l=tcleval($::dp(cross,l))
w=tcleval($::dp(cross,w))
ng=tcleval($::dp(cross,ng))
m=tcleval($::dp(cross,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -230 0 1 {name=p24 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 -170 0 1 {name=p25 sig_type=std_logic lab=xs}
C {lab_pin.sym} -220 -200 0 0 {name=p26 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -200 0 1 {name=p27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MX2
l=tcleval($::dp(cross,l))
w=tcleval($::dp(cross,w))
ng=tcleval($::dp(cross,ng))
m=tcleval($::dp(cross,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=p29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -170 0 1 {name=p30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 180 -200 0 0 {name=p31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -200 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MC1
l=tcleval($::dp(coupling,l))
w=tcleval($::dp(coupling,w))
ng=tcleval($::dp(coupling,ng))
m=tcleval($::dp(coupling,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=p34 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 30 0 1 {name=p35 sig_type=std_logic lab=cs}
C {lab_pin.sym} -220 0 0 0 {name=p36 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 0 0 1 {name=p37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MC2
l=tcleval($::dp(coupling,l))
w=tcleval($::dp(coupling,w))
ng=tcleval($::dp(coupling,ng))
m=tcleval($::dp(coupling,m))
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 30 0 1 {name=p40 sig_type=std_logic lab=cs}
C {lab_pin.sym} 180 0 0 0 {name=p41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 0 0 1 {name=p42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RP
w=tcleval($::dp(lag,w))
l=tcleval($::dp(lag,l))
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -30 0 0 {name=p44 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 30 0 0 {name=p45 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN
w=tcleval($::dp(lag,w))
l=tcleval($::dp(lag,l))
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=p47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=p48 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MTX
l=tcleval($::dp(tail,l))
w=tcleval($::dp(tail,w))
ng=tcleval($::dp(tail,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 170 0 1 {name=p50 sig_type=std_logic lab=xs}
C {lab_pin.sym} -180 230 0 1 {name=p51 sig_type=std_logic lab=xsw}
C {lab_pin.sym} -220 200 0 0 {name=p52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -180 200 0 1 {name=p53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MSX
l=tcleval($::dp(switch,l))
w=tcleval($::dp(switch,w))
ng=tcleval($::dp(switch,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 1 {name=p55 sig_type=std_logic lab=xsw}
C {lab_pin.sym} -180 330 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 300 0 0 {name=p57 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 300 0 1 {name=p58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MTC
l=tcleval($::dp(tail,l))
w=tcleval($::dp(tail,w))
ng=tcleval($::dp(tail,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p60 sig_type=std_logic lab=cs}
C {lab_pin.sym} 220 230 0 1 {name=p61 sig_type=std_logic lab=csw}
C {lab_pin.sym} 180 200 0 0 {name=p62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 200 0 1 {name=p63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MSC
l=tcleval($::dp(switch,l))
w=tcleval($::dp(switch,w))
ng=tcleval($::dp(switch,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=p65 sig_type=std_logic lab=csw}
C {lab_pin.sym} 220 330 0 1 {name=p66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=p67 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 300 0 1 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 100 0 0 {name=CBP0
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} -600 70 0 0 {name=p70 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 130 0 0 {name=p71 sig_type=std_logic lab=bp0}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MBP0
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*1])"
ng="tcleval([expr $::dp(bank,switch_ng)*1])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 170 0 1 {name=p73 sig_type=std_logic lab=bp0}
C {lab_pin.sym} -580 230 0 1 {name=p74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 200 0 0 {name=p75 sig_type=std_logic lab=band0}
C {lab_pin.sym} -580 200 0 1 {name=p76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CBN0
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 70 0 0 {name=p78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 130 0 0 {name=p79 sig_type=std_logic lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MBN0
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*1])"
ng="tcleval([expr $::dp(bank,switch_ng)*1])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=p81 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 620 230 0 1 {name=p82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=p83 sig_type=std_logic lab=band0}
C {lab_pin.sym} 620 200 0 1 {name=p84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 300 0 0 {name=CBP1
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=2
spiceprefix=X
}
C {lab_pin.sym} -600 270 0 0 {name=p86 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 330 0 0 {name=p87 sig_type=std_logic lab=bp1}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MBP1
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*2])"
ng="tcleval([expr $::dp(bank,switch_ng)*2])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 370 0 1 {name=p89 sig_type=std_logic lab=bp1}
C {lab_pin.sym} -580 430 0 1 {name=p90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 400 0 0 {name=p91 sig_type=std_logic lab=band1}
C {lab_pin.sym} -580 400 0 1 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CBN1
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=2
spiceprefix=X
}
C {lab_pin.sym} 600 270 0 0 {name=p94 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 330 0 0 {name=p95 sig_type=std_logic lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MBN1
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*2])"
ng="tcleval([expr $::dp(bank,switch_ng)*2])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=p97 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 620 430 0 1 {name=p98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=p99 sig_type=std_logic lab=band1}
C {lab_pin.sym} 620 400 0 1 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 500 0 0 {name=CBP2
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=4
spiceprefix=X
}
C {lab_pin.sym} -600 470 0 0 {name=p102 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 530 0 0 {name=p103 sig_type=std_logic lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=MBP2
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*4])"
ng="tcleval([expr $::dp(bank,switch_ng)*4])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 570 0 1 {name=p105 sig_type=std_logic lab=bp2}
C {lab_pin.sym} -580 630 0 1 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 600 0 0 {name=p107 sig_type=std_logic lab=band2}
C {lab_pin.sym} -580 600 0 1 {name=p108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CBN2
model=cap_cmim
w=tcleval($::dp(bank,cap_w))
l=tcleval($::dp(bank,cap_l))
m=4
spiceprefix=X
}
C {lab_pin.sym} 600 470 0 0 {name=p110 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 530 0 0 {name=p111 sig_type=std_logic lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MBN2
l=tcleval($::dp(bank,switch_l))
w="tcleval([expr $::dp(bank,switch_w)*4])"
ng="tcleval([expr $::dp(bank,switch_ng)*4])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=p113 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 620 630 0 1 {name=p114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=p115 sig_type=std_logic lab=band2}
C {lab_pin.sym} 620 600 0 1 {name=p116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MVP
l=tcleval($::dp(varactor,l))
w=tcleval($::dp(varactor,w))
ng=tcleval($::dp(varactor,ng))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 530 0 1 {name=p118 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -180 470 0 1 {name=p119 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -220 500 0 0 {name=p120 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 500 0 1 {name=p121 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MVN
l=tcleval($::dp(varactor,l))
w=tcleval($::dp(varactor,w))
ng=tcleval($::dp(varactor,ng))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 1 {name=p123 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 220 470 0 1 {name=p124 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 180 500 0 0 {name=p125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 500 0 1 {name=p126 sig_type=std_logic lab=vtune}
