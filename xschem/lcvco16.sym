v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -180 80 -180 80 180 -80 180 -80 -180 {}
L 4 -100 -100 -80 -100 {}
T {ibias} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {en} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {vtune} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {band0} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {band1} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {band2} -75 94 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
T {ph0} 75 -156 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
T {ph1} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {ph2} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {ph3} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {ph4} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {ph5} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ph6} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ph7} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ph8} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {ph9} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {ph10} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {ph11} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {ph12} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {ph13} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {ph14} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {ph15} 75 144 0 1 0.2 0.2 {}
L 4 0 -200 0 -180 {}
T {vdd} 5 -198 0 0 0.2 0.2 {}
L 4 0 180 0 200 {}
T {vss} 5 182 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ibias dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vtune dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=band1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=band2 dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=ph0 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=ph1 dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=ph2 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=ph3 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=ph4 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=ph5 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ph6 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ph7 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ph8 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ph9 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ph10 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=ph11 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=ph12 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=ph13 dir=out}
B 5 97.5 127.5 102.5 132.5 {name=ph14 dir=out}
B 5 97.5 147.5 102.5 152.5 {name=ph15 dir=out}
T {@symname} -60 -6 0 0 0.25 0.25 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
