v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 -60 0 -40 0 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vbp dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=out dir=inout}
T {@symname} -35 -45 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
T {vbp} -35 -5 0 0 0.15 0.15 {}
T {out} 5 52 0 0 0.15 0.15 {}
