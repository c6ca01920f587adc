v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lcvco16_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -130 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 -110 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 -90 0 0 {name=p3 sig_type=std_logic lab=kp}
C {lab_pin.sym} -100 -70 0 0 {name=p4 sig_type=std_logic lab=kn}
C {lab_pin.sym} -100 -50 0 0 {name=p5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -100 -30 0 0 {name=p6 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 -10 0 0 {name=p7 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -100 10 0 0 {name=p8 sig_type=std_logic lab=band0}
C {lab_pin.sym} -100 30 0 0 {name=p9 sig_type=std_logic lab=band1}
C {lab_pin.sym} -100 50 0 0 {name=p10 sig_type=std_logic lab=band2}
C {lab_pin.sym} -100 70 0 0 {name=p11 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -100 90 0 0 {name=p12 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -100 110 0 0 {name=p13 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 100 -20 0 1 {name=p14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 20 0 1 {name=p15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -170 0 0 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=p17 sig_type=std_logic lab=vss}
C {vsource.sym} -700 -350 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -700 -380 0 0 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -320 0 0 {name=p19 sig_type=std_logic lab=0}
C {vsource.sym} -600 -350 0 0 {name=Vss value="0"}
C {lab_pin.sym} -600 -380 0 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -320 0 0 {name=p21 sig_type=std_logic lab=0}
C {vsource.sym} -500 -350 0 0 {name=Ven value="\{vdd\}"}
C {lab_pin.sym} -500 -380 0 0 {name=p22 sig_type=std_logic lab=en}
C {lab_pin.sym} -500 -320 0 0 {name=p23 sig_type=std_logic lab=0}
C {vsource.sym} -400 -350 0 0 {name=Vtune value="\{vtune\}"}
C {lab_pin.sym} -400 -380 0 0 {name=p24 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -400 -320 0 0 {name=p25 sig_type=std_logic lab=0}
C {vsource.sym} -300 -350 0 0 {name=Vinp value="\{vdd\}"}
C {lab_pin.sym} -300 -380 0 0 {name=p26 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -320 0 0 {name=p27 sig_type=std_logic lab=0}
C {vsource.sym} -200 -350 0 0 {name=Vinn value="\{vdd\}"}
C {lab_pin.sym} -200 -380 0 0 {name=p28 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 -320 0 0 {name=p29 sig_type=std_logic lab=0}
C {vsource.sym} -100 -350 0 0 {name=Vkp value="\{vdd*kp\}"}
C {lab_pin.sym} -100 -380 0 0 {name=p30 sig_type=std_logic lab=kp}
C {lab_pin.sym} -100 -320 0 0 {name=p31 sig_type=std_logic lab=0}
C {vsource.sym} 0 -350 0 0 {name=Vkn value="\{vdd*kn\}"}
C {lab_pin.sym} 0 -380 0 0 {name=p32 sig_type=std_logic lab=kn}
C {lab_pin.sym} 0 -320 0 0 {name=p33 sig_type=std_logic lab=0}
C {vsource.sym} -700 -200 0 0 {name=Vband0 value="\{vdd*band0\}"}
C {lab_pin.sym} -700 -230 0 0 {name=p34 sig_type=std_logic lab=band0}
C {lab_pin.sym} -700 -170 0 0 {name=p35 sig_type=std_logic lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vbandb0 value="tcleval(\{$::dp(bank,plate_v)*(1-band0)\})"}
C {lab_pin.sym} -400 -230 0 0 {name=p36 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -400 -170 0 0 {name=p37 sig_type=std_logic lab=0}
C {vsource.sym} -600 -200 0 0 {name=Vband1 value="\{vdd*band1\}"}
C {lab_pin.sym} -600 -230 0 0 {name=p38 sig_type=std_logic lab=band1}
C {lab_pin.sym} -600 -170 0 0 {name=p39 sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vbandb1 value="tcleval(\{$::dp(bank,plate_v)*(1-band1)\})"}
C {lab_pin.sym} -300 -230 0 0 {name=p40 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -300 -170 0 0 {name=p41 sig_type=std_logic lab=0}
C {vsource.sym} -500 -200 0 0 {name=Vband2 value="\{vdd*band2\}"}
C {lab_pin.sym} -500 -230 0 0 {name=p42 sig_type=std_logic lab=band2}
C {lab_pin.sym} -500 -170 0 0 {name=p43 sig_type=std_logic lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vbandb2 value="tcleval(\{$::dp(bank,plate_v)*(1-band2)\})"}
C {lab_pin.sym} -200 -230 0 0 {name=p44 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} -200 -170 0 0 {name=p45 sig_type=std_logic lab=0}
C {isource.sym} -600 150 0 0 {name=Iref value="tcleval($::dp(bias,line_current))"}
C {lab_pin.sym} -600 120 0 0 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 180 0 0 {name=p47 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=Mref
w=tcleval($::dp(reference,w))
l=tcleval($::dp(reference,l))
ng=tcleval($::dp(reference,ng))
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 270 0 1 {name=p48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -480 330 0 1 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 300 0 0 {name=p50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -480 300 0 1 {name=p51 sig_type=std_logic lab=vss}
C {capa.sym} 300 -100 0 0 {name=Cloadp value="\{cload\}"}
C {lab_pin.sym} 300 -130 0 0 {name=p52 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -70 0 0 {name=p53 sig_type=std_logic lab=0}
C {capa.sym} 400 -100 0 0 {name=Cloadn value="\{cload\}"}
C {lab_pin.sym} 400 -130 0 0 {name=p54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -70 0 0 {name=p55 sig_type=std_logic lab=0}
C {isource.sym} 500 -100 0 0 {name=Itest value="dc 0 ac 1"}
C {lab_pin.sym} 500 -130 0 0 {name=p56 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -70 0 0 {name=p57 sig_type=std_logic lab=outp}
C {vccs.sym} 300 150 0 0 {name=Gxp value="\{-gmx_p\}"}
C {lab_pin.sym} 300 120 0 0 {name=p58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 180 0 0 {name=p59 sig_type=std_logic lab=0}
C {lab_pin.sym} 260 130 0 0 {name=p60 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 170 0 0 {name=p61 sig_type=std_logic lab=0}
C {vccs.sym} 450 150 0 0 {name=Gxn value="\{-gmx_n\}"}
C {lab_pin.sym} 450 120 0 0 {name=p62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 450 180 0 0 {name=p63 sig_type=std_logic lab=0}
C {lab_pin.sym} 410 130 0 0 {name=p64 sig_type=std_logic lab=outp}
C {lab_pin.sym} 410 170 0 0 {name=p65 sig_type=std_logic lab=0}
C {code_shown.sym} -650 450 0 0 {name=SIMULATION only_toplevel=false value=".lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 cload=20f rsh_tm2=0.011 rho_sub=50
.param vtune=0.6 band0=1 band1=1 band2=0 kp=0 kn=0
.param gmx_p=0 gmx_n=0
.control
ac lin 801 10G 30G
let zdiff = v(outp) - v(outn)
let ydiff = 1 / zdiff
let yr = real(ydiff)
let yi = imag(ydiff)
wrdata tank.txt yr yi
.endc"}
