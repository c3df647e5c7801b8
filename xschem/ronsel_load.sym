v {xschem version=3.4.5 file_version=1.2}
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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
T {outp} -55 -26 0 0 0.2 0.2 {}
T {outn} -55 14 0 0 0.2 0.2 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
T {@symname} -55 -85 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
