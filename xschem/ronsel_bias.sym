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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vbp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vbc dir=inout}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {iref} -55 -6 0 0 0.15 0.15 {}
T {vbp} 55 -26 0 1 0.15 0.15 {}
T {vbc} 55 14 0 1 0.15 0.15 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
