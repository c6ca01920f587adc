v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2000 -800 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -2000 -760 0 0 {name=p_vss lab=vss}
C {ipin.sym} -2000 -720 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -2000 -680 0 0 {name=p_en lab=en}
C {ipin.sym} -2000 -640 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -2000 -600 0 0 {name=p_band0 lab=band0}
C {ipin.sym} -2000 -560 0 0 {name=p_band1 lab=band1}
C {ipin.sym} -2000 -520 0 0 {name=p_band2 lab=band2}
C {opin.sym} -2000 -480 0 0 {name=p_ph0 lab=ph0}
C {opin.sym} -2000 -440 0 0 {name=p_ph1 lab=ph1}
C {opin.sym} -2000 -400 0 0 {name=p_ph2 lab=ph2}
C {opin.sym} -2000 -360 0 0 {name=p_ph3 lab=ph3}
C {opin.sym} -2000 -320 0 0 {name=p_ph4 lab=ph4}
C {opin.sym} -2000 -280 0 0 {name=p_ph5 lab=ph5}
C {opin.sym} -2000 -240 0 0 {name=p_ph6 lab=ph6}
C {opin.sym} -2000 -200 0 0 {name=p_ph7 lab=ph7}
C {opin.sym} -2000 -160 0 0 {name=p_ph8 lab=ph8}
C {opin.sym} -2000 -120 0 0 {name=p_ph9 lab=ph9}
C {opin.sym} -2000 -80 0 0 {name=p_ph10 lab=ph10}
C {opin.sym} -2000 -40 0 0 {name=p_ph11 lab=ph11}
C {opin.sym} -2000 0 0 0 {name=p_ph12 lab=ph12}
C {opin.sym} -2000 40 0 0 {name=p_ph13 lab=ph13}
C {opin.sym} -2000 80 0 0 {name=p_ph14 lab=ph14}
C {opin.sym} -2000 120 0 0 {name=p_ph15 lab=ph15}
T {BIAS} -1740 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -700 0 0 {name=MN0
l=tcleval($::dp(mirror,l))
w=tcleval($::dp(mirror,w))
ng=tcleval($::dp(mirror,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1680 -730 0 1 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1680 -670 0 1 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1720 -700 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1680 -700 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -700 0 0 {name=MN1
l=tcleval($::dp(mirror,l))
w="tcleval([format %g [expr \{$::dp(mirror,w)*$::dp(mirror,ratio)\}]])"
ng="tcleval([expr \{$::dp(mirror,ng)*$::dp(mirror,ratio)\}])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1480 -730 0 1 {name=p5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1480 -670 0 1 {name=p6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1520 -700 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1480 -700 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -700 0 0 {name=MP0
l=tcleval($::dp(mirror,pl))
w=tcleval($::dp(mirror,pw))
ng=tcleval($::dp(mirror,png))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1280 -730 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 -670 0 1 {name=p10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1320 -700 0 0 {name=p11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1280 -700 0 1 {name=p12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -700 0 0 {name=MP1
l=tcleval($::dp(mirror,pl))
w=tcleval($::dp(mirror,pw))
ng=tcleval($::dp(mirror,png))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1080 -730 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1080 -670 0 1 {name=p14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1120 -700 0 0 {name=p15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1080 -700 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -700 0 0 {name=MREF
l=tcleval($::dp(reference,l))
w=tcleval($::dp(reference,w))
ng=tcleval($::dp(reference,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -730 0 1 {name=p17 sig_type=std_logic lab=nref}
C {lab_pin.sym} -880 -670 0 1 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -700 0 0 {name=p19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -880 -700 0 1 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -700 0 0 {name=MSR
l=tcleval($::dp(switch_reference,l))
w=tcleval($::dp(switch_reference,w))
ng=tcleval($::dp(switch_reference,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -720 -700 0 0 {name=p_replica_gate sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -730 0 1 {name=p_replica_drain sig_type=std_logic lab=nbias}
C {lab_pin.sym} -680 -670 0 1 {name=p_replica_source sig_type=std_logic lab=nref}
C {lab_pin.sym} -680 -700 0 1 {name=p_replica_body sig_type=std_logic lab=vss}
T {PLATE LEVEL AND BAND COMPLEMENTS} -1740 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -1700 -420 0 0 {name=RT
w=tcleval($::dp(plate,w))
l=tcleval($::dp(plate,top_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1700 -450 0 0 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1700 -390 0 0 {name=p22 sig_type=std_logic lab=vplate}
C {sg13g2_pr/rhigh.sym} -1700 -260 0 0 {name=RB
w=tcleval($::dp(plate,w))
l=tcleval($::dp(plate,bottom_l))
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1700 -290 0 0 {name=p23 sig_type=std_logic lab=vplate}
C {lab_pin.sym} -1700 -230 0 0 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1450 -400 0 0 {name=MPB0
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,p_w))
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1450 -280 0 0 {name=MNB0
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,n_w))
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1470 -400 -1490 -400 {lab=band0}
N -1490 -400 -1490 -340 {lab=band0}
N -1490 -340 -1490 -280 {lab=band0}
N -1490 -280 -1470 -280 {lab=band0}
N -1530 -340 -1490 -340 {lab=band0}
N -1430 -370 -1430 -340 {lab=bandb0}
N -1430 -340 -1430 -310 {lab=bandb0}
N -1430 -340 -1390 -340 {lab=bandb0}
C {lab_pin.sym} -1530 -340 0 0 {name=p25 sig_type=std_logic lab=band0}
C {lab_pin.sym} -1390 -340 0 1 {name=p26 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -1430 -430 0 1 {name=p27 sig_type=std_logic lab=vplate}
C {lab_pin.sym} -1430 -400 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1430 -280 0 1 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1430 -250 0 1 {name=p30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -400 0 0 {name=MPB1
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,p_w))
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -280 0 0 {name=MNB1
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,n_w))
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1220 -400 -1240 -400 {lab=band1}
N -1240 -400 -1240 -340 {lab=band1}
N -1240 -340 -1240 -280 {lab=band1}
N -1240 -280 -1220 -280 {lab=band1}
N -1280 -340 -1240 -340 {lab=band1}
N -1180 -370 -1180 -340 {lab=bandb1}
N -1180 -340 -1180 -310 {lab=bandb1}
N -1180 -340 -1140 -340 {lab=bandb1}
C {lab_pin.sym} -1280 -340 0 0 {name=p31 sig_type=std_logic lab=band1}
C {lab_pin.sym} -1140 -340 0 1 {name=p32 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -1180 -430 0 1 {name=p33 sig_type=std_logic lab=vplate}
C {lab_pin.sym} -1180 -400 0 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -280 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -250 0 1 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -400 0 0 {name=MPB2
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,p_w))
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 -280 0 0 {name=MNB2
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,n_w))
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -970 -400 -990 -400 {lab=band2}
N -990 -400 -990 -340 {lab=band2}
N -990 -340 -990 -280 {lab=band2}
N -990 -280 -970 -280 {lab=band2}
N -1030 -340 -990 -340 {lab=band2}
N -930 -370 -930 -340 {lab=bandb2}
N -930 -340 -930 -310 {lab=bandb2}
N -930 -340 -890 -340 {lab=bandb2}
C {lab_pin.sym} -1030 -340 0 0 {name=p37 sig_type=std_logic lab=band2}
C {lab_pin.sym} -890 -340 0 1 {name=p38 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} -930 -430 0 1 {name=p39 sig_type=std_logic lab=vplate}
C {lab_pin.sym} -930 -400 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -930 -280 0 1 {name=p41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -930 -250 0 1 {name=p42 sig_type=std_logic lab=vss}
T {START KICK} -1740 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 -20 0 0 {name=MPK1
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,p_w))
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1650 100 0 0 {name=MNK1
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,n_w))
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1670 -20 -1690 -20 {lab=en}
N -1690 -20 -1690 40 {lab=en}
N -1690 40 -1690 100 {lab=en}
N -1690 100 -1670 100 {lab=en}
N -1730 40 -1690 40 {lab=en}
N -1630 10 -1630 40 {lab=kick0b}
N -1630 40 -1630 70 {lab=kick0b}
N -1630 40 -1590 40 {lab=kick0b}
C {lab_pin.sym} -1730 40 0 0 {name=p43 sig_type=std_logic lab=en}
C {lab_pin.sym} -1590 40 0 1 {name=p44 sig_type=std_logic lab=kick0b}
C {lab_pin.sym} -1630 -50 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1630 -20 0 1 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1630 100 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1630 130 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -20 0 0 {name=MPK2
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w1))
ng=tcleval($::dp(kick,ng1))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 100 0 0 {name=MNK2
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w1))
ng=tcleval($::dp(kick,ng1))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1420 -20 -1440 -20 {lab=kick0b}
N -1440 -20 -1440 40 {lab=kick0b}
N -1440 40 -1440 100 {lab=kick0b}
N -1440 100 -1420 100 {lab=kick0b}
N -1480 40 -1440 40 {lab=kick0b}
N -1380 10 -1380 40 {lab=kick0c}
N -1380 40 -1380 70 {lab=kick0c}
N -1380 40 -1340 40 {lab=kick0c}
C {lab_pin.sym} -1480 40 0 0 {name=p49 sig_type=std_logic lab=kick0b}
C {lab_pin.sym} -1340 40 0 1 {name=p50 sig_type=std_logic lab=kick0c}
C {lab_pin.sym} -1380 -50 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -20 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 100 0 1 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 130 0 1 {name=p54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -20 0 0 {name=MPK3
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,p_w))
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 100 0 0 {name=MNK3
l=tcleval($::dp(logic,l))
w=tcleval($::dp(logic,n_w))
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1170 -20 -1190 -20 {lab=en}
N -1190 -20 -1190 40 {lab=en}
N -1190 40 -1190 100 {lab=en}
N -1190 100 -1170 100 {lab=en}
N -1230 40 -1190 40 {lab=en}
N -1130 10 -1130 40 {lab=kick4b}
N -1130 40 -1130 70 {lab=kick4b}
N -1130 40 -1090 40 {lab=kick4b}
C {lab_pin.sym} -1230 40 0 0 {name=p55 sig_type=std_logic lab=en}
C {lab_pin.sym} -1090 40 0 1 {name=p56 sig_type=std_logic lab=kick4b}
C {lab_pin.sym} -1130 -50 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1130 -20 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1130 100 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1130 130 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -20 0 0 {name=MPK4
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w1))
ng=tcleval($::dp(kick,ng1))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=MNK4
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w1))
ng=tcleval($::dp(kick,ng1))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -920 -20 -940 -20 {lab=kick4b}
N -940 -20 -940 40 {lab=kick4b}
N -940 40 -940 100 {lab=kick4b}
N -940 100 -920 100 {lab=kick4b}
N -980 40 -940 40 {lab=kick4b}
N -880 10 -880 40 {lab=kick4c}
N -880 40 -880 70 {lab=kick4c}
N -880 40 -840 40 {lab=kick4c}
C {lab_pin.sym} -980 40 0 0 {name=p61 sig_type=std_logic lab=kick4b}
C {lab_pin.sym} -840 40 0 1 {name=p62 sig_type=std_logic lab=kick4c}
C {lab_pin.sym} -880 -50 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -20 0 1 {name=p64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 100 0 1 {name=p65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 130 0 1 {name=p66 sig_type=std_logic lab=vss}
T {RING} -40 -460 0 0 0.4 0.4 {}
C {lcvco16_stage.sym} 0 -250 0 0 {name=X0}
C {lab_pin.sym} -100 -380 0 0 {name=p67 sig_type=std_logic lab=ph7}
C {lab_pin.sym} -100 -360 0 0 {name=p68 sig_type=std_logic lab=ph15}
C {lab_pin.sym} -100 -340 0 0 {name=p69 sig_type=std_logic lab=kick0}
C {lab_pin.sym} -100 -320 0 0 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -300 0 0 {name=p71 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -100 -280 0 0 {name=p72 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 -260 0 0 {name=p73 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -100 -240 0 0 {name=p74 sig_type=std_logic lab=band0}
C {lab_pin.sym} -100 -220 0 0 {name=p75 sig_type=std_logic lab=band1}
C {lab_pin.sym} -100 -200 0 0 {name=p76 sig_type=std_logic lab=band2}
C {lab_pin.sym} -100 -180 0 0 {name=p77 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -100 -160 0 0 {name=p78 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -100 -140 0 0 {name=p79 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 100 -270 0 1 {name=p80 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 100 -230 0 1 {name=p81 sig_type=std_logic lab=ph8}
C {lab_pin.sym} 0 -420 0 0 {name=p82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -80 0 0 {name=p83 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 400 -250 0 0 {name=X1}
C {lab_pin.sym} 300 -380 0 0 {name=p84 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 300 -360 0 0 {name=p85 sig_type=std_logic lab=ph8}
C {lab_pin.sym} 300 -340 0 0 {name=p86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -320 0 0 {name=p87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -300 0 0 {name=p88 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 -280 0 0 {name=p89 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 -260 0 0 {name=p90 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 300 -240 0 0 {name=p91 sig_type=std_logic lab=band0}
C {lab_pin.sym} 300 -220 0 0 {name=p92 sig_type=std_logic lab=band1}
C {lab_pin.sym} 300 -200 0 0 {name=p93 sig_type=std_logic lab=band2}
C {lab_pin.sym} 300 -180 0 0 {name=p94 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 300 -160 0 0 {name=p95 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 300 -140 0 0 {name=p96 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 500 -270 0 1 {name=p97 sig_type=std_logic lab=ph9}
C {lab_pin.sym} 500 -230 0 1 {name=p98 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 400 -420 0 0 {name=p99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -80 0 0 {name=p100 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 800 -250 0 0 {name=X2}
C {lab_pin.sym} 700 -380 0 0 {name=p101 sig_type=std_logic lab=ph9}
C {lab_pin.sym} 700 -360 0 0 {name=p102 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 700 -340 0 0 {name=p103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -320 0 0 {name=p104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -300 0 0 {name=p105 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 -280 0 0 {name=p106 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 -260 0 0 {name=p107 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 -240 0 0 {name=p108 sig_type=std_logic lab=band0}
C {lab_pin.sym} 700 -220 0 0 {name=p109 sig_type=std_logic lab=band1}
C {lab_pin.sym} 700 -200 0 0 {name=p110 sig_type=std_logic lab=band2}
C {lab_pin.sym} 700 -180 0 0 {name=p111 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 700 -160 0 0 {name=p112 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 700 -140 0 0 {name=p113 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 900 -270 0 1 {name=p114 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 900 -230 0 1 {name=p115 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 800 -420 0 0 {name=p116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -80 0 0 {name=p117 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 1200 -250 0 0 {name=X3}
C {lab_pin.sym} 1100 -380 0 0 {name=p118 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1100 -360 0 0 {name=p119 sig_type=std_logic lab=ph10}
C {lab_pin.sym} 1100 -340 0 0 {name=p120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -320 0 0 {name=p121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -300 0 0 {name=p122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 -280 0 0 {name=p123 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 -260 0 0 {name=p124 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1100 -240 0 0 {name=p125 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1100 -220 0 0 {name=p126 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1100 -200 0 0 {name=p127 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1100 -180 0 0 {name=p128 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1100 -160 0 0 {name=p129 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1100 -140 0 0 {name=p130 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1300 -270 0 1 {name=p131 sig_type=std_logic lab=ph11}
C {lab_pin.sym} 1300 -230 0 1 {name=p132 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 1200 -420 0 0 {name=p133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -80 0 0 {name=p134 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 0 250 0 0 {name=X4}
C {lab_pin.sym} -100 120 0 0 {name=p135 sig_type=std_logic lab=ph11}
C {lab_pin.sym} -100 140 0 0 {name=p136 sig_type=std_logic lab=ph3}
C {lab_pin.sym} -100 160 0 0 {name=p137 sig_type=std_logic lab=kick4}
C {lab_pin.sym} -100 180 0 0 {name=p138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 200 0 0 {name=p139 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -100 220 0 0 {name=p140 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 240 0 0 {name=p141 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -100 260 0 0 {name=p142 sig_type=std_logic lab=band0}
C {lab_pin.sym} -100 280 0 0 {name=p143 sig_type=std_logic lab=band1}
C {lab_pin.sym} -100 300 0 0 {name=p144 sig_type=std_logic lab=band2}
C {lab_pin.sym} -100 320 0 0 {name=p145 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -100 340 0 0 {name=p146 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -100 360 0 0 {name=p147 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 100 230 0 1 {name=p148 sig_type=std_logic lab=ph4}
C {lab_pin.sym} 100 270 0 1 {name=p149 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 0 80 0 0 {name=p150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 420 0 0 {name=p151 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 400 250 0 0 {name=X5}
C {lab_pin.sym} 300 120 0 0 {name=p152 sig_type=std_logic lab=ph4}
C {lab_pin.sym} 300 140 0 0 {name=p153 sig_type=std_logic lab=ph12}
C {lab_pin.sym} 300 160 0 0 {name=p154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 180 0 0 {name=p155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=p156 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 220 0 0 {name=p157 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 240 0 0 {name=p158 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 300 260 0 0 {name=p159 sig_type=std_logic lab=band0}
C {lab_pin.sym} 300 280 0 0 {name=p160 sig_type=std_logic lab=band1}
C {lab_pin.sym} 300 300 0 0 {name=p161 sig_type=std_logic lab=band2}
C {lab_pin.sym} 300 320 0 0 {name=p162 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 300 340 0 0 {name=p163 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 300 360 0 0 {name=p164 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 500 230 0 1 {name=p165 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 500 270 0 1 {name=p166 sig_type=std_logic lab=ph5}
C {lab_pin.sym} 400 80 0 0 {name=p167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 420 0 0 {name=p168 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 800 250 0 0 {name=X6}
C {lab_pin.sym} 700 120 0 0 {name=p169 sig_type=std_logic lab=ph13}
C {lab_pin.sym} 700 140 0 0 {name=p170 sig_type=std_logic lab=ph5}
C {lab_pin.sym} 700 160 0 0 {name=p171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 180 0 0 {name=p172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=p173 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 220 0 0 {name=p174 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 240 0 0 {name=p175 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 260 0 0 {name=p176 sig_type=std_logic lab=band0}
C {lab_pin.sym} 700 280 0 0 {name=p177 sig_type=std_logic lab=band1}
C {lab_pin.sym} 700 300 0 0 {name=p178 sig_type=std_logic lab=band2}
C {lab_pin.sym} 700 320 0 0 {name=p179 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 700 340 0 0 {name=p180 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 700 360 0 0 {name=p181 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 900 230 0 1 {name=p182 sig_type=std_logic lab=ph6}
C {lab_pin.sym} 900 270 0 1 {name=p183 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 800 80 0 0 {name=p184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=p185 sig_type=std_logic lab=vss}
C {lcvco16_stage.sym} 1200 250 0 0 {name=X7}
C {lab_pin.sym} 1100 120 0 0 {name=p186 sig_type=std_logic lab=ph6}
C {lab_pin.sym} 1100 140 0 0 {name=p187 sig_type=std_logic lab=ph14}
C {lab_pin.sym} 1100 160 0 0 {name=p188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 180 0 0 {name=p189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=p190 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 220 0 0 {name=p191 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 240 0 0 {name=p192 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1100 260 0 0 {name=p193 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1100 280 0 0 {name=p194 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1100 300 0 0 {name=p195 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1100 320 0 0 {name=p196 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1100 340 0 0 {name=p197 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1100 360 0 0 {name=p198 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1300 230 0 1 {name=p199 sig_type=std_logic lab=ph15}
C {lab_pin.sym} 1300 270 0 1 {name=p200 sig_type=std_logic lab=ph7}
C {lab_pin.sym} 1200 80 0 0 {name=p201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 420 0 0 {name=p202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1000 250 0 0 {name=CKD
model=cap_cmim
w=tcleval($::dp(kick,delay_w))
l=tcleval($::dp(kick,delay_l))
m=1
spiceprefix=X
}
C {lab_pin.sym} -1000 220 0 0 {name=p_kickdelay sig_type=std_logic lab=kick4b}
C {lab_pin.sym} -1000 280 0 0 {name=p_kickdelay_vss sig_type=std_logic lab=vss}
T {KICK DRIVERS} -1740 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 450 0 0 {name=MPK5
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w2))
ng=tcleval($::dp(kick,ng2))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1650 570 0 0 {name=MNK5
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w2))
ng=tcleval($::dp(kick,ng2))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1670 450 0 0 {name=p_kick5_0 sig_type=std_logic lab=kick0c}
C {lab_pin.sym} -1670 570 0 0 {name=p_kick5_1 sig_type=std_logic lab=kick0c}
C {lab_pin.sym} -1630 420 0 1 {name=p_kick5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1630 450 0 1 {name=p_kick5_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1630 480 0 1 {name=p_kick5_4 sig_type=std_logic lab=kick0d}
C {lab_pin.sym} -1630 540 0 1 {name=p_kick5_5 sig_type=std_logic lab=kick0d}
C {lab_pin.sym} -1630 570 0 1 {name=p_kick5_6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1630 600 0 1 {name=p_kick5_7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 450 0 0 {name=MPK6
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w3))
ng=tcleval($::dp(kick,ng3))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 570 0 0 {name=MNK6
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w3))
ng=tcleval($::dp(kick,ng3))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1420 450 0 0 {name=p_kick6_0 sig_type=std_logic lab=kick0d}
C {lab_pin.sym} -1420 570 0 0 {name=p_kick6_1 sig_type=std_logic lab=kick0d}
C {lab_pin.sym} -1380 420 0 1 {name=p_kick6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 450 0 1 {name=p_kick6_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 480 0 1 {name=p_kick6_4 sig_type=std_logic lab=kick0}
C {lab_pin.sym} -1380 540 0 1 {name=p_kick6_5 sig_type=std_logic lab=kick0}
C {lab_pin.sym} -1380 570 0 1 {name=p_kick6_6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 600 0 1 {name=p_kick6_7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 450 0 0 {name=MPK7
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w2))
ng=tcleval($::dp(kick,ng2))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 570 0 0 {name=MNK7
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w2))
ng=tcleval($::dp(kick,ng2))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1170 450 0 0 {name=p_kick7_0 sig_type=std_logic lab=kick4c}
C {lab_pin.sym} -1170 570 0 0 {name=p_kick7_1 sig_type=std_logic lab=kick4c}
C {lab_pin.sym} -1130 420 0 1 {name=p_kick7_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1130 450 0 1 {name=p_kick7_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1130 480 0 1 {name=p_kick7_4 sig_type=std_logic lab=kick4d}
C {lab_pin.sym} -1130 540 0 1 {name=p_kick7_5 sig_type=std_logic lab=kick4d}
C {lab_pin.sym} -1130 570 0 1 {name=p_kick7_6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1130 600 0 1 {name=p_kick7_7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 450 0 0 {name=MPK8
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,p_w3))
ng=tcleval($::dp(kick,ng3))
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 570 0 0 {name=MNK8
l=tcleval($::dp(logic,l))
w=tcleval($::dp(kick,n_w3))
ng=tcleval($::dp(kick,ng3))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -920 450 0 0 {name=p_kick8_0 sig_type=std_logic lab=kick4d}
C {lab_pin.sym} -920 570 0 0 {name=p_kick8_1 sig_type=std_logic lab=kick4d}
C {lab_pin.sym} -880 420 0 1 {name=p_kick8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 450 0 1 {name=p_kick8_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 480 0 1 {name=p_kick8_4 sig_type=std_logic lab=kick4}
C {lab_pin.sym} -880 540 0 1 {name=p_kick8_5 sig_type=std_logic lab=kick4}
C {lab_pin.sym} -880 570 0 1 {name=p_kick8_6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 600 0 1 {name=p_kick8_7 sig_type=std_logic lab=vss}
