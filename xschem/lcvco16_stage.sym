v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
T {inp} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {inn} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {kp} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {kn} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {nbias} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {en} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vtune} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {band0} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {band1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {band2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {bandb0} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {bandb1} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {bandb2} -75 104 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 0 -170 0 -150 {}
T {vdd} 5 -168 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
T {vss} 5 152 0 0 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=nbias dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vtune dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=band0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=band1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=band2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=bandb0 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=bandb1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=bandb2 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=kp dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=kn dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=inp dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {@symname} -60 -6 0 0 0.25 0.25 {}
T {@name} 85 -170 0 0 0.2 0.2 {}
