v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=ck dir=in sim_pinnumber=3}
B 5 -122.5 37.5 -117.5 42.5 {name=d dir=in sim_pinnumber=4}
B 5 -122.5 77.5 -117.5 82.5 {name=tsel dir=in sim_pinnumber=5}
B 5 117.5 -82.5 122.5 -77.5 {name=tail dir=inout sim_pinnumber=6}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=inout sim_pinnumber=7}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=inout sim_pinnumber=8}
B 5 117.5 37.5 122.5 42.5 {name=osc dir=inout sim_pinnumber=9}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {vdd} -95 -87.5 0 0 0.18 0.18 {}
T {vss} -95 -47.5 0 0 0.18 0.18 {}
T {ck} -95 -7.5 0 0 0.18 0.18 {}
T {d} -95 32.5 0 0 0.18 0.18 {}
T {tsel} -95 72.5 0 0 0.18 0.18 {}
T {tail} 95 -87.5 0 1 0.18 0.18 {}
T {outp} 95 -47.5 0 1 0.18 0.18 {}
T {outn} 95 -7.5 0 1 0.18 0.18 {}
T {osc} 95 32.5 0 1 0.18 0.18 {}
