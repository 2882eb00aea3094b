v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=phir dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -55 -36 0 0 0.2 0.2 {}
T {inn} -55 -16 0 0 0.2 0.2 {}
T {outp} 55 -36 0 1 0.2 0.2 {}
T {outn} 55 -16 0 1 0.2 0.2 {}
T {phir} -55 24 0 0 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {ringamp} -30 0 0 0 0.3 0.3 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
