# Ronsel

Ronsel is an 8-bit, 100 MS/s current-steering transmit DAC on SKY130. A full scale of
1 mA is steered between two 250 ohm res_high_po loads, for a differential swing of
0.5 Vpp. The four MSBs drive 15 thermometer units, each a pair of half-unit sources
of 8 LSB, and the four LSBs drive binary cells of 1, 2, 4 and 8 LSB.

The half-units are sorted in production without a comparator or an ADC. A test mode
steers one half-unit at a time into a current-starved ring oscillator, the front end
counts the oscillator over a fixed gate, and a Python procedure (three-stage current
sorting) pairs and orders the half-units so that their errors cancel. The map is
written once to static pins, at 27 C on the typical corner, and holds at every corner.

```
  iref --> bias -- vbp, vbc --> source array -- 34 tails --> 34 latch + switch cells --> outp, outn --> 2 x 250 ohm
                                                                  ^        | osc bus (test mode)
  clk --> clock gate (off in test mode) --> kit clock buffers ----+        v
  code, map, test --> front end -- hu_d, lsb_d, tsel --> cells      ring oscillator -- osc_clk --> front end --> count
```

## Results

Every figure below is on the schematics with estimated wire loads (no block is drawn
yet). All of them come from one run of `.ci/run` (`make test`, so `signoff run
signoff/ronsel.toml` whole) in a clean clone on 2026-12-20, on a machine with 8 cores.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| count_check | <= 2 counts | 0 (2 seeds) | | | met |
| ramp | <= 0.5 LSB | 0.033 | | | met |
| dnl_sorted | <= 0.5 LSB | 0.11 to 0.36 (6 seeds) | 0.12 to 0.40 | 0.09 to 0.32 | met |
| dnl_unsorted | printed | 0.32 to 0.71 | 0.34 to 0.77 | 0.29 to 0.63 | |
| convert | <= 0.5 LSB | 0.128 | 0.094 | 0.146 | met |
| settle | <= 5 ns | 6.28 | 6.70 | 5.54 | missed, pending |
| power | <= 6 mW | 2.45 (core alone) | | | core met, front end pending |
| osc_gain | >= 0.5 | 0.85 | 0.89 | 1.11 | met |
| test_saturation | <= 0.1 % | 1.06 to 1.11 | 2.10 to 2.25 | 0.74 to 0.76 | missed, pending |

The settle figure splits at tt into 0.37 ns of clock tree, 0.29 ns of latch and 5.62 ns
of output, where the output part holds the ring that the fall of ck starts at 5 ns.
The whole run took 80 minutes of wall time and 583 CPU minutes on 8 cores, against
an aim of 30 minutes (R11 of the design review). On a 2-core machine it would not fit
CI's 120 minutes, and this stands in `signoff/pending`.

The model rows (INL, SFDR, model agreement) and the front end's rows (bench, reset,
flow) are not built yet and stand in `signoff/pending`.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make demo` | The whole circuit at tt with a fixed mismatch seed: measures the 30 half-units, sorts them, prints the map, and converts a full-scale sine with it (about 15 minutes in the run of 2026-12-19, with other simulations sharing the machine). |
| `make test` | Builds the netlists and the cosimulated front end, runs the Python tests, then `signoff run signoff/ronsel.toml` whole, and prints `signoff/pending`. |

`make test` needs the sign-off command `signoff` on PATH, with ngspice, xschem and
Icarus Verilog, and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

`.ci/run` installs what the project needs and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ronsel_array (with ronsel_atom), ronsel_bias, ronsel_latch, ronsel_osc, ronsel_load |
| `spice/ronsel_core.spice` | The level above: the cells, the osc bus and the latch clock path |
| `rtl/ronsel_fe.sv` | Front end: decode, map routing, test control and counter |
| `ronsel/` | Sorting procedure, count path, measurements and the benches' scripts |
| `benches/` | Whole-circuit decks, the front end's cosimulation driver, and block decks under `benches/blocks/` |
| `signoff/` | The sign-off configuration, the specification's limits and the pending list |
| `doc/` | Design review table and design notes |
