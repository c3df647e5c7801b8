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
extracted netlist (capacitance only). The bias, the switch cells, the oscillator and the
load are schematics with estimated wire loads, which is why signoff's own table calls
every transistor row "met on the schematic". The model rows come from the model bench,
which takes its parameters from runs of the extracted array, the oscillator, the load and
the whole core at the same corner. The figures come from one run of `.ci/run`
(`make test`) in a clean clone of commit 81086ab on 2026-12-21, on a machine with
8 cores. That run ended SIGNOFF PASS for `signoff/ronsel.toml` and SIGNOFF OPEN for the
array's configuration, whose fullscale row waits for the bias to be drawn, and exited 0.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| count_check | <= 2 counts | 0 (2 seeds) | | | extracted array | met |
| ramp | <= 0.5 LSB | 0.0003 | | | extracted array | met |
| dnl_sorted | <= 0.5 LSB | 0.085 to 0.326 (6 seeds) | 0.093 to 0.350 | 0.075 to 0.295 | extracted array | met |
| dnl_unsorted | printed | 0.210 to 0.503 | 0.226 to 0.543 | 0.189 to 0.451 | extracted array | |
| inl_p90_sorted | <= 0.5 LSB | 0.302 | 0.327 | 0.272 | model (2,000 draws) | met |
| inl_p90_unsorted | printed | 0.762 | 0.824 | 0.684 | model | |
| sfdr_sorted (stretch) | >= 55 dBc | 59.56 | 60.97 | 52.48 | model | met at tt and ss_cold, not met at ff_hot, listed in `signoff/pending` |
| sfdr_unsorted | printed | 52.74 | 51.14 | 50.47 | model | |
| model_agreement | <= 0.15 LSB | 0.0007 to 0.0011 (3 seeds) | | | model against the whole circuit | met |
| convert | <= 0.5 LSB | 0.0162 | 0.0251 | 0.0115 | extracted array | met |
| settle | <= 5 ns | 2.28 | 2.96 | 2.32 | extracted array | met |
| power | <= 6 mW | 4.36 (core 2.66, front end 1.70) | | | extracted array; front end from the flow | met |
| osc_gain | >= 0.5 | 1.068 | 0.900 | 1.157 | extracted array | met |
| test_saturation | <= 0.1 % | 0.0116 to 0.0119 (2 seeds) | 0.0314 to 0.0318 | 0.0036 to 0.0037 | extracted array | met |
| logic_failures | <= 0 | 0 | | | RTL in Icarus | met |
| logic_checks | >= 1000 | 15,827 | | | RTL in Icarus | met |
| reset_unknowns | <= 0 | 0 | | | RTL in Icarus | met |
| flow_violations | <= 0 | 0 | | | routed front end | met |
| setup_slack | >= 0 ns | +0.219 (slow and fast, 5% derate) | | | routed front end | met |
| hold_slack | >= 0 ns | +0.159 (slow and fast, 5% derate) | | | routed front end | met |
| dynamic_agreement (project) | <= 2 dB | 0.97 | | | model against the whole circuit's sine | met |
| step_area_difference (project) | <= 20 ps | 7.81 | 11.43 | 6.97 | extracted array | met |
| tree_skew (project) | <= 5 ps | 0 | 0 | 0 | extracted array, each tree one net | met |
| fullscale (array's own row) | 0.95 to 1.05 mA | 0.99968 | 0.99921 | 1.00000 | extracted array, bias schematic | met, pending until the bias is drawn |

The switch cell has two equal slaves, so a cell crosses as fast in either direction: the
latch block deck (`make latch-record`) puts the crossings 256 and 254 ps after ck at tt,
444 and 441 ps at ss_cold and 196 and 193 ps at ff_hot, with a worst difference over all
edges of 2.6, 2.8 and 5.8 ps. The full-scale step's rising and falling areas now differ by
7.8, 11.4 and 7.0 ps (87 to 175 ps before).

The SFDR figures are the value that nine draws in ten meet or beat, for a 45.2 MHz
full-scale tone, and come from sample means, so they leave out the sinc of the hold. The
model also converts tones of 4.98, 9.86 and 24.90 MHz, and the worst of the four is
58.90, 59.84 and 52.40 dBc at tt, ss_cold and ff_hot, each at 24.90 MHz. At ff_hot the
level-dependent charge sets the figure: the model's step pairs fit 19.5 fF of effective
tail capacitance there against 7.1 fF at tt, and cutting the estimated tail wiring to a
fifth raised the figure only to 54.9 dBc (design notes, "Latch and switch cell", and
`signoff/pending`). On the power bench's own sine, with each code's static level taken
out, the transistors' residual second and third harmonics are -67.55 and -62.83 dBc and
the model's -68.52 and -62.50 dBc. The model's noise is an estimate from `.noise` of the
sources and loads (0.011 to 0.015 LSB rms over the Nyquist band), because ngspice has no
periodic noise analysis.

The agreement bench compares the model with the transistors at the 15 unit transitions
and the 15 binary transitions of the first segment. `make agree-record` compares all 255
transitions of one seed (`doc/records/agree_all_codes.txt`). The model's spread of unit
DNL holds the dnl bench's seeds at every corner (`tests/test_dnl_spread.py`, from
`make dnl-record`).

At ss_cold settle splits into 0.62 ns of clock tree, 0.42 ns of latch and 1.93 ns of
output, and the largest output excursion after the fall of ck is 0.054 LSB. The
oscillator runs at 75.0, 57.4 and 64.1 MHz at tt, ss_cold and ff_hot in the whole core
with clk running at 100 MHz. Counts are taken at 27 C and 1.8 V with a count clock of
100, 90 or 80 MHz that a coarse count picks; the count bench's two seeds counted at 90 and
80 MHz, 6.5 and 5.9% from the nearest simple ratio (`doc/records/count_clock.txt` gives
the ring at the count condition on every process and passive corner). The drawn array
measures 60.4 by 156.5 um (9,450 um2), with zero errors in both of the kit's DRC decks
and an LVS match. The front end routes in the kit's stock flow at 2,246 cells. All four
planted faults were caught in the same run: a load resistor drawn twice as long fails
settle (5.09 ns at ss_cold), a half-unit drawn with seven atoms fails inl_p90_sorted
(0.956 to 0.965 LSB), the map read in reversed nibble order fails logic_failures (1,342
failures), and an atom's drain on the neighbouring tail track fails LVS.

The datasheet, `doc/datasheet.md`, is generated from this run by `make datasheet`.

## Sign-off time

The clean-clone run of 81086ab took 53 minutes of wall time (3,204 s for the whole
`.ci/run`, 321 CPU minutes of user and system time). Each bench's CPU minutes, from the run folders of that run
(`scripts/bench_minutes.py`, which takes a run's wall time as its CPU time because
signoff gives each run a core; the flow runs on 2 threads and prints its own CPU
minutes), against its budget:

| Bench | Runs | CPU minutes a run | Budget a run | Total |
|---|---|---|---|---|
| count | 2 | 23.2 | 25 | 46.3 |
| ramp | 1 | 14.8 | 30 | 14.8 |
| dnl | 18 | 3.2 | 6 | 58.0 |
| model | 3 | 5.1 | 5 | 15.2 |
| agree | 3 | 3.8 | 8 | 11.5 |
| convert | 3 | 2.7 | 5 | 8.1 |
| settle | 3 | 4.2 | 4 | 12.6 |
| power (with the step pairs) | 1 | 18.7 | 10 | 18.7 |
| osc | 3 | 6.3 | 5 | 18.8 |
| testmode | 6 | 14.1 | 4 | 84.3 |
| logic, reset, flow | 3 | 0.0, 0.0 and 10.4 | 15 together | 10.4 |
| planted faults (settle, model, logic) | 3, 3 and 1 | 3.7, 4.8 and 0.0 | 35 in all, with the array's configuration | 25.5 |
| array configuration (DRC, LVS, extraction, fullscale, layout fault) | | | (in the 35 above) | under 1 |

The benches add up to about 320 CPU minutes against the budget's 350, and the run is
within the 75 minutes on 8 cores that the project allows. The flow now starts right after
count, so it no longer adds to the end of the run. testmode, power, osc, settle and model
are over their own budgets. testmode takes each point as the operating point of a 1 ps
transient, because only an `.ic` holds the switch cell's two slaves through gmin stepping,
and costs two to three times the ops that it replaced. The power bench and the step decks
of settle and the model keep trtol at 1 and reltol at 1e-4, because looser settings move a
step's area by 10 ps or more (design notes, "Latch and switch cell" and "Model dynamics").
On 2 cores the CPU minutes alone would take about 160 minutes, past CI's 120, so the
project needs a machine of at least 5 cores.

## Use

From the project's root:

| Command | What it does |
|---|---|
| `make test` | Builds the netlists, the array's layout and the cosimulated front end, runs the Python tests, then `signoff run` whole on `signoff/ronsel_array.toml`, `signoff/ronsel_bias.toml`, `signoff/ronsel_latch.toml` and `signoff/ronsel.toml`, and prints `signoff/pending`. |
| `make demo` | The whole circuit at tt with a fixed mismatch seed: measures the 30 half-units, sorts them, prints the map, converts a full-scale sine with it, and prints the sine's SFDR beside its spectrum (`build/demo/spectrum.png`). |
| `make datasheet RUN=build/signoff COMMIT=... DATE=...` | Writes `doc/datasheet.md` and its plots in `doc/plots/` from a sign-off run's folder. `LEAVE_OUT="model agree"` writes it without those benches' records and says so in it. |
| `make layout` | Draws the source array, the bias and the four switch cells in Magic (`build/layout/CELL.gds`); `make layout-plot` renews the three layout plots in `doc/`. |
| `make count-record` | Transistor counts at a gate of 2^9 on two seeds, written to `tests/cases/count_record.json` for the count path's unit test (about 75 minutes on six cores). |
| `make park-record` | One settled transient park at ss_cold beside its operating point, written to `doc/records/testmode_park_ss_cold.txt`. |
| `make latch-record` | The switch cell's crossing time in each direction and the driver rails of every cell size at the three corners, written to `doc/records/latch_crossing.txt`. |
| `make count-clock-record` | The ring at the count condition (27 C, 1.8 V) on tt and on ss and ff with passives low and high, with the count clock that the procedure picks and its clearance, written to `doc/records/count_clock.txt`. |
| `make dnl-record RUN=... COMMIT=...` | The dnl bench's unit DNL for every seed and corner and the model bench's parameters, read from a sign-off run's folder into `tests/cases/dnl_record.json` for the model's spread test. |
| `make flow` | The front end through the kit's stock OpenROAD flow in `build/flow`, with its violations, slack and power at tt; renews `doc/records/front_end_power.txt`. |
| `make crossed-corners` | Every block deck at the crossings of the specification's ranges, written to `doc/records/crossed_corners.txt`. |
| `make agree-record` | Model DNL against transistor DNL at all 255 transitions of one seed, whole circuit at tt, written to `doc/records/agree_all_codes.txt` with every transition over 0.15 LSB listed (about 22 CPU minutes). CI's agree bench compares only the 15 unit transitions and the 15 binary transitions of the first segment. |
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
| `xschem/` | Leaf cells: ronsel_array (with ronsel_atom), ronsel_bias, ronsel_latch (the half-unit's switch cell) and its binary variants ronsel_latch_lsb1, lsb2 and lsb4, ronsel_osc, ronsel_load |
| `layout/` | The Magic Tcl scripts that draw ronsel_array, ronsel_bias and the four switch cells, and the plot script |
| `spice/ronsel_core.spice` | The level above: the cells, the osc bus, the tail routes of the floorplan, 0 V current senses and the latch clock path |
| `spice/startup/.spiceinit` | ngspice start-up for the decks that the project runs outside signoff (records), with the settings that signoff gives its own runs |
| `rtl/ronsel_fe.sv` | Front end: decode, map routing, test control and counter |
| `flow/` | The front end's configuration and constraints for the stock OpenROAD flow, and its power script |
| `ronsel/` | Sorting procedure, count path, measurements and the benches' scripts |
| `benches/` | Whole-circuit decks, the front end's cosimulation driver and Icarus testbenches, and block decks under `benches/blocks/` |
| `signoff/` | The four sign-off configurations, the specification's limits, the own limits of the array, the bias and the switch cell, and the pending list |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots (generated by `scripts/datasheet.py`), design review table, design notes, recorded runs (`doc/records/`) and the layout plots |
