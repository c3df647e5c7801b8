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

The source array is drawn (Magic Tcl) and every whole-circuit row below runs on its
extracted netlist (capacitance only). The bias, latch, oscillator and load are
schematics with estimated wire loads, which is why signoff's own table calls every
row "met on the schematic". The figures come from one run of `.ci/run` (`make test`)
in a clean clone of commit b1feb2b on 2026-12-20, on a machine with 8 cores. That run
ended SIGNOFF OPEN for both configurations and exited 0. Earlier clean-clone runs of
commits ce68d1f and 9a7e83b the same day gave the same figures.

The front end's rows and its share of the power come from other runs of the same day.
The stock flow was run by hand in a folder outside the project with the settings of
commit 9d48b7d, and the flow bench's script (`python3 -m ronsel.benches.flow`) read
its reports and wrote `doc/records/front_end_power.txt`. The power row is from
`signoff sim signoff/ronsel.toml power` on this record. Neither is from a clean-clone
run, and the flow bench has not yet run inside signoff.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| count_check | <= 2 counts | 0 (2 seeds) | | | extracted array | met |
| ramp | <= 0.5 LSB | 0.0008 | | | extracted array | met |
| dnl_sorted | <= 0.5 LSB | 0.085 to 0.325 (6 seeds) | 0.093 to 0.349 | 0.076 to 0.294 | extracted array | met |
| dnl_unsorted | printed | 0.210 to 0.503 | 0.226 to 0.543 | 0.190 to 0.451 | extracted array | |
| convert | <= 0.5 LSB | 0.0174 | 0.0317 | 0.0111 | extracted array | met |
| settle | <= 5 ns | 2.70 | 3.47 | 2.57 | extracted array | met |
| power | <= 6 mW | 4.54 (core 2.67, front end 1.87) | | | extracted array, routed front end | met |
| flow_violations | <= 0 | 0 | | | routed front end | met |
| setup_slack | >= 0 ns | 0.317 (slow and fast libraries, 5% derate) | | | routed front end | met |
| hold_slack | >= 0 ns | 0.099 (slow and fast libraries, 5% derate) | | | routed front end | met |
| osc_gain | >= 0.5 | 1.123 | 0.915 | 1.136 | extracted array | met |
| test_saturation | <= 0.1 % | 0.0119 (2 seeds) | 0.0319 to 0.0323 | 0.0038 | extracted array | met |
| fullscale (array's own row) | 0.95 to 1.05 mA | 0.99968 | 0.99921 | 1.00000 | extracted array, bias schematic | met, pending until the bias is drawn |

At ss_cold settle splits into 0.61 ns of clock tree, 0.67 ns of latch and 2.18 ns of
output, and the largest output excursion after the fall of ck is 0.054 LSB. The
oscillator runs at 75.0, 57.4 and 64.1 MHz at tt, ss_cold and ff_hot in the whole core
with clk running. The drawn array measures 60.4 by 156.5 um (9,450 um2), with zero
errors in both of the kit's DRC decks and an LVS match. Both planted faults were
caught in the same run: a load resistor drawn twice as long fails settle, and an
atom's drain on the neighbouring tail track fails LVS.

The front end's bench and reset test have not yet been through a clean-clone run.
Run one at a time with `signoff sim signoff/ronsel.toml logic` and `reset` on commit
6c7458e, the bench compared 15,827 outputs with no failure, and no output bit was
unknown after reset. The planted logic fault (the map read in reversed nibble order)
was caught with 1,342 failures, in a `signoff run --only faults` of a copy of the
configuration that held this fault alone. The model rows (INL, SFDR, model agreement)
and the front end's flow rows are not built yet and stand in `signoff/pending`.

## Sign-off time

The clean-clone run of b1feb2b took 46 minutes of wall time (2,773 s for the whole
`.ci/run`). Each bench's CPU minutes, from the run folders of that run
(`scripts/bench_minutes.py`), against its budget:

| Bench | Runs | CPU minutes a run | Budget a run | Total |
|---|---|---|---|---|
| count | 2 | 42.7 | 25 | 85.4 |
| ramp | 1 | 27.9 | 30 | 27.9 |
| dnl | 18 | 5.7 | 6 | 102.6 |
| convert | 3 | 4.8 | 5 | 14.3 |
| osc | 3 | 11.7 | 5 | 35.1 |
| settle | 3 | 3.3 | 4 | 9.8 |
| power | 1 | 8.5 | 8 | 8.5 |
| flow (routed run by hand, not the clean-clone run) | 1 | 33.3 | 15, with logic and reset | 33.3 |
| testmode | 6 | 4.9 | 4 | 29.6 |
| planted circuit fault (settle) | 3 | 2.6 | 35 in all, with the array's configuration and all four faults | 7.8 |
| array configuration (DRC, LVS, extraction, fullscale, layout fault) | | | (in the 35 above) | under 1 |

The benches add up to about 321 CPU minutes. The two earlier clean-clone runs of the
day, on the same machine, took 48 minutes and about 330 CPU minutes (ce68d1f) and 42
minutes and about 296 (9a7e83b): the same benches vary by about a tenth from run to run.
count, osc and testmode are over their budgets in all three runs, and power (8.0 to 8.5)
is at or over its 8. count and osc run the oscillator with trtol at 1: every cheaper
time step that was tried moved the ring's frequency, and a shorter osc deck read a ring
that had not settled (design notes, "Simulation time"). Counting CPU minutes over 2
cores, the run would take over two and a half hours on a 2-core machine, past CI's 120
minutes; runs slow each other less on 2 cores, but that was not measured. The budget
stands in `signoff/pending` (`ci_time`).

The front end's benches are not in that run. Timed alone under `signoff sim` on commit
6c7458e, logic took 8.9 CPU seconds and reset 2.3, and the planted logic fault took
20 CPU seconds, against the 15 minutes that logic, reset and the flow share.

## Use

From the project's root:

| Command | What it does |
|---|---|
| `make test` | Builds the netlists, the array's layout and the cosimulated front end, runs the Python tests, then `signoff run` whole on `signoff/ronsel_array.toml` and `signoff/ronsel.toml`, and prints `signoff/pending`. |
| `make demo` | The whole circuit at tt with a fixed mismatch seed: measures the 30 half-units, sorts them, prints the map, converts a full-scale sine with it, and prints the sine's SFDR beside its spectrum (`build/demo/spectrum.png`). |
| `make datasheet RUN=build/signoff COMMIT=... DATE=...` | Writes `doc/datasheet.md` and its plots in `doc/plots/` from a sign-off run's folder. `LEAVE_OUT="model agree"` writes it without those benches' records and says so in it. |
| `make layout` | Draws the source array in Magic (`build/layout/ronsel_array.gds`); `make layout-plot` renews `doc/ronsel_array_layout.png`. |
| `make count-record` | Transistor counts at a gate of 2^9 on two seeds, written to `tests/cases/count_record.json` for the count path's unit test (about 75 minutes on six cores). |
| `make park-record` | One settled transient park at ss_cold beside its operating point, written to `doc/records/testmode_park_ss_cold.txt`. |
| `make flow` | The front end through the kit's stock OpenROAD flow in `build/flow`, with its violations, slack and power at tt; renews `doc/records/front_end_power.txt`. |
| `make crossed-corners` | Every block deck at the crossings of the specification's ranges, written to `doc/records/crossed_corners.txt`. |
| `make agree-record` | Model DNL against transistor DNL at all 255 transitions of one seed, whole circuit at tt, written to `doc/records/agree_all_codes.txt` with every transition over 0.15 LSB listed (about 22 CPU minutes). CI's agree bench compares only the 15 unit transitions and the 15 binary transitions of the first segment. |
| `make power-up-record` | The bias and array powering up into one load at tt, ss_cold and ff_hot, written to `doc/records/bias_powerup.txt`. |
| `make test-exit-record` | The whole circuit at ss_cold leaving test mode with a parked half-unit, each sample after the fall of test_en against its level, written to `doc/records/test_mode_exit.txt` (about 5 CPU minutes). |

`make test` needs the sign-off command `signoff` on PATH, with ngspice, xschem, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys, the OpenROAD flow scripts under
`$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Its last signoff line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending` with its reason.

`.ci/run` installs what the project needs and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ronsel_array (with ronsel_atom), ronsel_bias, ronsel_latch, ronsel_latch_lsb, ronsel_osc, ronsel_load |
| `layout/` | The Magic Tcl script that draws ronsel_array, and the plot script |
| `spice/ronsel_core.spice` | The level above: the cells, the osc bus, tail wiring and the latch clock path |
| `spice/startup/.spiceinit` | ngspice start-up for the decks that the project runs outside signoff (records), with the settings that signoff gives its own runs |
| `rtl/ronsel_fe.sv` | Front end: decode, map routing, test control and counter |
| `flow/` | The front end's configuration and constraints for the stock OpenROAD flow, and its power script |
| `ronsel/` | Sorting procedure, count path, measurements and the benches' scripts |
| `benches/` | Whole-circuit decks, the front end's cosimulation driver and Icarus testbenches, and block decks under `benches/blocks/` |
| `signoff/` | The two sign-off configurations, the specification's limits, the array's own limits and the pending list |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots (generated by `scripts/datasheet.py`), design review table, design notes, recorded runs (`doc/records/`) and the layout plot |
