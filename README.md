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
yet), from `signoff sim signoff/ronsel.toml BENCH --corner CORNER` runs made while
designing on 2026-12-19 and 2026-12-20, with the run named in the last column. The
whole `signoff run` leaves its own figures in `build/signoff/ronsel/report.json` and
`spec/table.md` after `make test`.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| ramp | <= 0.5 LSB | 0.033 | | | met | ramp, tt |
| convert | <= 0.5 LSB | 0.110 | 0.094 | 0.146 | met | convert, each corner |
| dnl_sorted | <= 0.5 LSB | 0.12 to 0.19 | 0.15 to 0.21 | 0.13 to 0.17 | met on 2 seeds | dnl, each corner, seeds 1 and 2 |
| dnl_unsorted | printed | 0.31 to 0.48 | 0.34 to 0.52 | 0.29 to 0.42 | | dnl, each corner, seeds 1 and 2 |
| osc_gain | >= 0.5 | 0.88 | 0.89 | 1.11 | met | osc, each corner |
| power | <= 6 mW | 2.46 (core alone) | | | core met, front end pending | power, tt |
| settle | <= 5 ns | 6.28 | 6.70 | 5.54 | missed, pending | settle, each corner |
| count_check | <= 2 counts | 0 | | | met | count, tt, seeds 1 and 2 |
| test_saturation | <= 0.1 % | 1.11 | 2.24 | | missed, pending | testmode, seed 1 |

The model rows (INL, SFDR, model agreement) and the front end's rows (bench, reset,
flow) are not built yet and stand in `signoff/pending`.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make demo` | The whole circuit at tt with a fixed mismatch seed: measures the 30 half-units, sorts them, prints the map, and converts a full-scale sine with it (about 10 minutes). |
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
