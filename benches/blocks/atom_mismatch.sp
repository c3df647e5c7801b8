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
xatom0 vdd vbp vbc tail0 ronsel_atom
xatom1 vdd vbp vbc tail1 ronsel_atom
xatom2 vdd vbp vbc tail2 ronsel_atom
xatom3 vdd vbp vbc tail3 ronsel_atom
xatom4 vdd vbp vbc tail4 ronsel_atom
xatom5 vdd vbp vbc tail5 ronsel_atom
xatom6 vdd vbp vbc tail6 ronsel_atom
xatom7 vdd vbp vbc tail7 ronsel_atom
xatom8 vdd vbp vbc tail8 ronsel_atom
xatom9 vdd vbp vbc tail9 ronsel_atom
xatom10 vdd vbp vbc tail10 ronsel_atom
xatom11 vdd vbp vbc tail11 ronsel_atom
xatom12 vdd vbp vbc tail12 ronsel_atom
xatom13 vdd vbp vbc tail13 ronsel_atom
xatom14 vdd vbp vbc tail14 ronsel_atom
xatom15 vdd vbp vbc tail15 ronsel_atom
xatom16 vdd vbp vbc tail16 ronsel_atom
xatom17 vdd vbp vbc tail17 ronsel_atom
xatom18 vdd vbp vbc tail18 ronsel_atom
xatom19 vdd vbp vbc tail19 ronsel_atom
xatom20 vdd vbp vbc tail20 ronsel_atom
xatom21 vdd vbp vbc tail21 ronsel_atom
xatom22 vdd vbp vbc tail22 ronsel_atom
xatom23 vdd vbp vbc tail23 ronsel_atom
xatom24 vdd vbp vbc tail24 ronsel_atom
xatom25 vdd vbp vbc tail25 ronsel_atom
xatom26 vdd vbp vbc tail26 ronsel_atom
xatom27 vdd vbp vbc tail27 ronsel_atom
xatom28 vdd vbp vbc tail28 ronsel_atom
xatom29 vdd vbp vbc tail29 ronsel_atom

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
