v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
T {vdd} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbp dir=in}
T {vbp} -55 -26 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vbc dir=in}
T {vbc} -55 4 0 0 0.15 0.15 {}
L 7 60 -50 80 -50 {bus=true}
B 5 77.5 -52.5 82.5 -47.5 {name=t[29:0] dir=inout}
T {t[29:0]} 55 -56 0 1 0.15 0.15 {}
L 7 60 -20 80 -20 {bus=true}
B 5 77.5 -22.5 82.5 -17.5 {name=b[3:0] dir=inout}
T {b[3:0]} 55 -26 0 1 0.15 0.15 {}
T {@symname} -55 -90 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
