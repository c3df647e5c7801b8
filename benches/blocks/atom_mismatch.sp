* ronsel_atom current mismatch, 30 atoms at tt
.include build/models/tt_mm.spice
.include build/netlist/ronsel_bias.spice
.include build/netlist/ronsel_array.spice
.option seed=1

.param iref=31.37u vtail=0.75
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* The sink is ideal here and exists in the bench only
iref iref vss {iref}
xbias vdd vss iref vbp vbc ronsel_bias

* ATOMS
* Each atom gets an eighth of a half-unit's cascode, at the same current density
xatom0 vdd vbp mid0 ronsel_atom
xcascode0 tail0 vbc mid0 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom1 vdd vbp mid1 ronsel_atom
xcascode1 tail1 vbc mid1 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom2 vdd vbp mid2 ronsel_atom
xcascode2 tail2 vbc mid2 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom3 vdd vbp mid3 ronsel_atom
xcascode3 tail3 vbc mid3 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom4 vdd vbp mid4 ronsel_atom
xcascode4 tail4 vbc mid4 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom5 vdd vbp mid5 ronsel_atom
xcascode5 tail5 vbc mid5 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom6 vdd vbp mid6 ronsel_atom
xcascode6 tail6 vbc mid6 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom7 vdd vbp mid7 ronsel_atom
xcascode7 tail7 vbc mid7 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom8 vdd vbp mid8 ronsel_atom
xcascode8 tail8 vbc mid8 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom9 vdd vbp mid9 ronsel_atom
xcascode9 tail9 vbc mid9 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom10 vdd vbp mid10 ronsel_atom
xcascode10 tail10 vbc mid10 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom11 vdd vbp mid11 ronsel_atom
xcascode11 tail11 vbc mid11 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom12 vdd vbp mid12 ronsel_atom
xcascode12 tail12 vbc mid12 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom13 vdd vbp mid13 ronsel_atom
xcascode13 tail13 vbc mid13 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom14 vdd vbp mid14 ronsel_atom
xcascode14 tail14 vbc mid14 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom15 vdd vbp mid15 ronsel_atom
xcascode15 tail15 vbc mid15 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom16 vdd vbp mid16 ronsel_atom
xcascode16 tail16 vbc mid16 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom17 vdd vbp mid17 ronsel_atom
xcascode17 tail17 vbc mid17 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom18 vdd vbp mid18 ronsel_atom
xcascode18 tail18 vbc mid18 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom19 vdd vbp mid19 ronsel_atom
xcascode19 tail19 vbc mid19 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom20 vdd vbp mid20 ronsel_atom
xcascode20 tail20 vbc mid20 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom21 vdd vbp mid21 ronsel_atom
xcascode21 tail21 vbc mid21 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom22 vdd vbp mid22 ronsel_atom
xcascode22 tail22 vbc mid22 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom23 vdd vbp mid23 ronsel_atom
xcascode23 tail23 vbc mid23 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom24 vdd vbp mid24 ronsel_atom
xcascode24 tail24 vbc mid24 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom25 vdd vbp mid25 ronsel_atom
xcascode25 tail25 vbc mid25 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom26 vdd vbp mid26 ronsel_atom
xcascode26 tail26 vbc mid26 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom27 vdd vbp mid27 ronsel_atom
xcascode27 tail27 vbc mid27 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom28 vdd vbp mid28 ronsel_atom
xcascode28 tail28 vbc mid28 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xatom29 vdd vbp mid29 ronsel_atom
xcascode29 tail29 vbc mid29 vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAILS
vtail0 tail0 vss {vtail}
vtail1 tail1 vss {vtail}
vtail2 tail2 vss {vtail}
vtail3 tail3 vss {vtail}
vtail4 tail4 vss {vtail}
vtail5 tail5 vss {vtail}
vtail6 tail6 vss {vtail}
vtail7 tail7 vss {vtail}
vtail8 tail8 vss {vtail}
vtail9 tail9 vss {vtail}
vtail10 tail10 vss {vtail}
vtail11 tail11 vss {vtail}
vtail12 tail12 vss {vtail}
vtail13 tail13 vss {vtail}
vtail14 tail14 vss {vtail}
vtail15 tail15 vss {vtail}
vtail16 tail16 vss {vtail}
vtail17 tail17 vss {vtail}
vtail18 tail18 vss {vtail}
vtail19 tail19 vss {vtail}
vtail20 tail20 vss {vtail}
vtail21 tail21 vss {vtail}
vtail22 tail22 vss {vtail}
vtail23 tail23 vss {vtail}
vtail24 tail24 vss {vtail}
vtail25 tail25 vss {vtail}
vtail26 tail26 vss {vtail}
vtail27 tail27 vss {vtail}
vtail28 tail28 vss {vtail}
vtail29 tail29 vss {vtail}

.control
set num_threads=1
op

* STATISTICS
let count = 30
let sum = 0
let sum_squares = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let sum = sum + i(vtail$n)
  let sum_squares = sum_squares + i(vtail$n)^2
end
let mean = sum / count
let sigma = sqrt((sum_squares - count * mean^2) / (count - 1))
let sigma_pct = 100 * sigma / mean
echo "atom_mean = $&mean"
echo "atom_sigma = $&sigma"
echo "atom_sigma_pct = $&sigma_pct"
.endc
.end
