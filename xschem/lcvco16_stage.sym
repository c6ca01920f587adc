v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90.0 80 -90.0 80 90.0 -80 90.0 -80 -90.0 {}
L 4 -100 -70.0 -80 -70.0 {}
T {inp} -75 -76.0 0 0 0.2 0.2 {}
L 4 -100 -50.0 -80 -50.0 {}
T {inn} -75 -56.0 0 0 0.2 0.2 {}
L 4 -100 -30.0 -80 -30.0 {}
T {nbias} -75 -36.0 0 0 0.2 0.2 {}
L 4 -100 -10.0 -80 -10.0 {}
T {en} -75 -16.0 0 0 0.2 0.2 {}
L 4 -100 10.0 -80 10.0 {}
T {vtune} -75 4.0 0 0 0.2 0.2 {}
L 4 -100 30.0 -80 30.0 {}
T {band0} -75 24.0 0 0 0.2 0.2 {}
L 4 -100 50.0 -80 50.0 {}
T {band1} -75 44.0 0 0 0.2 0.2 {}
L 4 -100 70.0 -80 70.0 {}
T {band2} -75 64.0 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 0 -110.0 0 -90.0 {}
T {vdd} 5 -108.0 0 0 0.2 0.2 {}
L 4 0 90.0 0 110.0 {}
T {vss} 5 92.0 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=nbias dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=en dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vtune dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=band0 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=band1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=band2 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {@symname} -60 -6 0 0 0.25 0.25 {}
T {@name} 85 -110.0 0 0 0.2 0.2 {}
