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

RESULTS_PLACEHOLDER

## Use

From the project's root:

| Command | What it does |
|---|---|
| `make test` | Builds the netlists, the array's layout and the cosimulated front end, runs the Python tests, then `signoff run` whole on `signoff/ronsel_array.toml` and `signoff/ronsel.toml`, and prints `signoff/pending`. |
| `make demo` | The whole circuit at tt with a fixed mismatch seed: measures the 30 half-units, sorts them, prints the map, and converts a full-scale sine with it. |
| `make layout` | Draws the source array in Magic (`build/layout/ronsel_array.gds`); `make layout-plot` renews `doc/ronsel_array_layout.png`. |
| `make count-record` | Transistor counts at a gate of 2^9 on two seeds, written to `tests/cases/count_record.json` for the count path's unit test (about 100 minutes). |
| `make park-record` | One settled transient park at ss_cold beside its operating point, written to `doc/records/testmode_park_ss_cold.txt`. |
| `make crossed-corners` | Every block deck at the crossings of the specification's ranges, written to `doc/records/crossed_corners.txt`. |

`make test` needs the sign-off command `signoff` on PATH, with ngspice, xschem, Icarus
Verilog, Magic, Netgen and KLayout, and the sky130A kit under `$PDK_ROOT`. Its last
signoff line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending` with its reason.

`.ci/run` installs what the project needs and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ronsel_array (with ronsel_atom), ronsel_bias, ronsel_latch, ronsel_latch_lsb, ronsel_osc, ronsel_load |
| `layout/` | The Magic Tcl script that draws ronsel_array, and the plot script |
| `spice/ronsel_core.spice` | The level above: the cells, the osc bus, tail wiring and the latch clock path |
| `rtl/ronsel_fe.sv` | Front end: decode, map routing, test control and counter |
| `ronsel/` | Sorting procedure, count path, measurements and the benches' scripts |
| `benches/` | Whole-circuit decks, the front end's cosimulation driver, and block decks under `benches/blocks/` |
| `signoff/` | The two sign-off configurations, the specification's limits, the array's own limits and the pending list |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design review table, design notes, recorded runs (`doc/records/`) and the layout plot |
