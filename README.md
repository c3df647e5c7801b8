# Ronsel

Ronsel is an 8-bit, 100 MS/s current-steering transmit DAC on SKY130. A full scale of
1 mA is steered between two 250 ohm res_high_po loads, for a differential swing of
0.5 Vpp at tt. The full-scale current holds at every corner, so the swing follows the
spread of the res_high_po loads. The four MSBs drive 15 thermometer units, each a pair
of half-unit sources of 8 LSB, and the four LSBs drive binary cells of 1, 2, 4 and 8
LSB.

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

The source array, the bias and the four switch cells are drawn (Magic Tcl), and every
whole-circuit row below runs on their extracted netlists (capacitance only). The
oscillator and the load are still schematics, which is why signoff's own table calls every
transistor row "met on the schematic". The tails' routes between the array and the two
rows of cells, and the links of the clock trees and the outputs between the rows, are
estimated from the floorplan in `spice/ronsel_core.spice`. The model rows come from the
model bench, which takes its parameters from runs of the extracted array, the oscillator,
the load and the whole core at the same corner. The figures come from one run of
`.ci/run` (`make test`) in a clean clone of commit 5d889fb on 2026-12-25, on a machine
with 8 cores. That run ended SIGNOFF PASS for the array's, the bias's and the switch
cell's configurations and SIGNOFF OPEN for `signoff/ronsel.toml`, whose only open item is
the project's row dynamic_agreement (listed in `signoff/pending` with three attempts).

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| count_check | <= 2 counts | 0 (2 seeds) | | | drawn array, bias and cells | met |
| ramp | <= 0.5 LSB | 0.0019 | | | drawn array, bias and cells | met |
| dnl_sorted | <= 0.5 LSB | 0.079 to 0.218 (6 seeds) | 0.080 to 0.231 | 0.071 to 0.197 | drawn array, bias and cells | met |
| dnl_unsorted | printed | 0.324 to 0.463 | 0.349 to 0.500 | 0.291 to 0.415 | drawn array, bias and cells | |
| inl_p90_sorted | <= 0.5 LSB | 0.297 | 0.321 | 0.267 | model (2,000 draws) | met |
| inl_p90_unsorted | printed | 0.748 | 0.808 | 0.671 | model | |
| sfdr_sorted (stretch) | >= 55 dBc | 61.89 | 60.67 | 53.84 | model | met at tt and ss_cold, not met at ff_hot, listed in `signoff/pending` |
| sfdr_unsorted | printed | 52.19 | 49.31 | 51.25 | model | |
| model_agreement | <= 0.15 LSB | 0.0023 to 0.0028 (3 seeds) | | | model against the whole circuit | met |
| convert | <= 0.5 LSB | 0.0260 | 0.0469 | 0.0181 | drawn array, bias and cells | met |
| settle | <= 5 ns | 3.28 | 4.38 | 3.05 | drawn array, bias and cells | met |
| power | <= 6 mW | 4.15 (core 3.08, front end 1.07) | | | drawn array, bias and cells; front end from the flow | met |
| osc_gain | >= 0.5 | 1.136 | 0.845 | 1.127 | drawn array, bias and cells | met |
| test_saturation | <= 0.1 % | 0.0110 to 0.0114 (2 seeds) | 0.0292 to 0.0302 | 0.0062 to 0.0066 | drawn array, bias and cells | met |
| logic_failures | <= 0 | 0 | | | RTL in Icarus | met |
| logic_checks | >= 1000 | 244,840 | | | RTL in Icarus | met |
| reset_unknowns | <= 0 | 0 | | | RTL in Icarus | met |
| flow_violations | <= 0 | 0 | | | routed front end | met |
| setup_slack | >= 0 ns | +0.045 (slow and fast, 5% derate) | | | routed front end | met |
| hold_slack | >= 0 ns | +0.105 (slow and fast, 5% derate) | | | routed front end | met |
| dynamic_agreement (project) | <= 2 dB | 3.45 | | | model against the whole circuit's sine | not met, listed in `signoff/pending` |
| swing (project) | 0.475 to 0.525 V | 0.500 | | | drawn array, bias and cells | met |
| convert_dem (project, stretch) | <= 0.5 LSB | 0.0261 | | | drawn array, bias and cells, dem_en high | met |
| step_area_difference (project) | <= 20 ps | 7.83 | 11.65 | 6.73 | drawn array, bias and cells | met |
| tree_skew (project) | <= 5 ps | 0.04 | 0.08 | 0.04 | drawn array, bias and cells | met |
| sleep_current (project) | <= 500 uA | 229.76 | 111.51 | 457.04 | drawn array, bias and cells | met |
| sleep_clock_current (project) | <= 5 uA | 0.68 | 0.59 | 0.92 | drawn array, bias and cells | met |
| wakeup (project) | <= 1000 ns | | 527.52 | | drawn array, bias and cells | met |
| fullscale (array's own row) | 0.95 to 1.05 mA | 0.99968 | 0.99925 | 0.99998 | drawn array and bias | met |
| powerup (bias's own row) | <= 1000 ns | 386 | 410 | 373 | drawn bias and array | met |
| crossing_difference (switch cell's own row) | <= 10 ps | 1.97 | 3.16 | 2.05 | drawn cell, array and bias | met |

The model's DEM rows, printed beside the same figures in normal mode (stretch rows of the
project, each the figure that nine draws in ten meet or beat, same run):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SFDR 1.07 MHz, identity map, normal / DEM (dBc) | 54.61 / 60.63 | 53.94 / 60.08 | 55.37 / 61.24 |
| SFDR 1.07 MHz, sorted map, normal / DEM | 66.37 / 66.17 | 66.25 / 66.02 | 66.34 / 65.89 |
| SFDR 45.21 MHz, identity map, normal / DEM | 52.19 / 60.95 | 49.31 / 58.70 | 51.25 / 53.67 |
| SFDR 45.21 MHz, sorted map, normal / DEM | 61.89 / 61.75 | 60.67 / 61.11 | 53.84 / 53.77 |
| SNDR 1.07 MHz, identity map, normal / DEM (dB) | 48.65 / 48.22 | 48.75 / 48.22 | 48.80 / 48.45 |
| SNDR 1.07 MHz, sorted map, normal / DEM | 50.56 / 50.44 | 51.11 / 50.97 | 50.35 / 50.25 |
| SNDR 45.21 MHz, identity map, normal / DEM | 46.01 / 45.50 | 44.13 / 43.55 | 45.90 / 45.67 |
| SNDR 45.21 MHz, sorted map, normal / DEM | 47.65 / 47.55 | 46.12 / 45.98 | 47.20 / 47.13 |

The switch cell has two equal slaves, so a cell crosses as fast in either direction. As
drawn, with its real clock tree, tail and loads, its gates cross 0.53 ns after ck at tt,
0.96 ns at ss_cold and 0.38 ns at ff_hot (the switch cell's configuration in the same run), twice the
schematic's time, because the minimum-size flip-flop drives its own wiring. The
full-scale step's rising and falling areas differ by 7.8, 11.7 and 6.7 ps.

The SFDR figures are the value that nine draws in ten meet or beat, for a 45.2 MHz
full-scale tone, and come from sample means, so they leave out the sinc of the hold. The
model also converts tones of 4.98, 9.86 and 24.90 MHz, and the worst of the four is
60.13, 59.62 and 53.64 dBc at tt, ss_cold and ff_hot, each at 24.90 MHz. At ff_hot the
level-dependent charge sets the figure: the model's step pairs fit 16.5 fF of effective
crossing tail capacitance there against 6.1 fF at tt (design notes, "Drawn bias and
switch cells", and `signoff/pending`). On the power bench's own sine, with each code's
static level taken out, the transistors' residual second and third harmonics are -65.99
and -69.28 dBc and the model's -67.18 and -65.83 dBc, so the model overstates the third
by 3.4 dB, past the project's 2 dB. The model's noise is an estimate from `.noise` of the
sources and loads (0.011 to 0.015 LSB rms over the Nyquist band), because ngspice has no
periodic noise analysis.

The agreement bench compares the model with the transistors at the 15 unit transitions
and the 15 binary transitions of the first segment. `make agree-record` compares all 255
transitions of one seed (`doc/records/agree_all_codes.txt`). The model's spread of unit
DNL holds the dnl bench's seeds at every corner (`tests/test_dnl_spread.py`, from
`make dnl-record`).

At ss_cold settle splits into 0.83 ns of clock tree, 0.99 ns of latch and 2.57 ns of
output, and the largest output excursion after the fall of ck is 0.080 LSB. The
oscillator runs at 75.0, 57.4 and 64.1 MHz at tt, ss_cold and ff_hot in the whole core
with clk running at 100 MHz. Counts are taken at 27 C and 1.8 V with a count clock of
100, 90 or 80 MHz that a coarse count picks; the count bench's two seeds counted at 90 MHz,
with the ring 11.0 and 10.2% from the nearest simple ratio (`doc/records/count_clock.txt` gives
the ring at the count condition on every process and passive corner). The drawn array
measures 60.4 by 156.5 um (9,450 um2), the bias 64.4 by 35.0 um (2,251 um2) and each
switch cell 24.0 by 37.2 um (892 um2); each has zero errors in both of the kit's DRC decks
and an LVS match. Neither deck flags diff or tap nearer than 0.18 um to hvi (the kit's
hvdifftap.23), which Magic writes around the switch cells' native followers, so
`tests/test_layout_hvi.py` draws the four switch cells and measures it: none is nearer.
The front end routes in the kit's stock flow at 7,832 cells without taps and fillers
(`make flow` at f8b51ca; 2,246 before the DEM logic), and draws 1.07 mW on the power
deck's sine against the aim of 0.8 mW (`fe_power` in `signoff/pending`). All four planted
faults of the sign-off configurations were caught in the same run: a load resistor drawn
twice as long fails swing (0.8545 V), a half-unit drawn with seven atoms fails convert at
every corner (0.700 to 0.721 LSB), the map read in reversed nibble order fails
logic_failures (89,450 failures), and an atom's drain on the neighbouring tail track fails
LVS. The hvi test's own planted fault, the switch cells' top rail 0.23 um above the
followers' row, gives two places at 0.115 um in each cell.

The datasheet, `doc/datasheet.md`, is generated by `make datasheet` from the clean-clone run
of 7138517, which changed only documents after 5d889fb and gave every figure of the rows
equal to this run's.

## Modes

Beside normal mode the converter has two modes that the specification does not ask for.

- **DEM (dem_en high, sample by sample).** Only the units that a code step needs switch,
  chosen from the candidates by a draw of a 31-bit LFSR: the units stand in a list whose
  first n entries are on, the candidates are turned round to start from the drawn rank, and
  a rise switches on the first k of them, a fall the last k. The count of units on always
  equals the code's thermometer value, the binary cells are untouched, and the latency is
  that of normal mode. The front end's bench checks every DEM sample against its own
  reference and the spread of choices over 40,000 samples; `tests/test_dem_rtl.py` holds
  the RTL's unit states to the model's over 3,000 codes; convert_dem converts the convert
  sequence in DEM mode on transistors at tt. In the model (clean-clone run of 5d889fb,
  the table above) DEM raises the SFDR of a die
  that was never sorted by 5.9 to 6.1 dB at 1.07 MHz and by 8.8 to 9.4 dB at 45.21 MHz at
  tt and ss_cold (2.4 dB at ff_hot), at a cost of 0.23 to 0.58 dB of SNDR, and does not
  help a sorted die (design notes, "DEM mode in the model").
- **Sleep (sleep high).** The front end parks every cell and stops its own clock, and
  the core stops the latch clock and turns the bias off. Leaving sleep takes the bias's own
  start-up; the datasheet gives the sequence.

## Sign-off time

The clean-clone run of 5d889fb on 2026-12-25 took 81.9 minutes of wall time (4,915 s for
the whole `.ci/run`), past the 75 minutes on 8 cores that the project allows, so `ci_time`
stands in `signoff/pending`. The clean-clone run of aa6a605 took 48.7 minutes on the same
benches on 2026-12-22, on a faster machine: each bench took 1.3 to 2.9 times as long in
the run of 5d889fb (the bias's power-up bench, unchanged, 2.2 minutes a run against 0.8),
so the machine's speed sets the figure. The tests and the array's, bias's and switch
cell's configurations took 10.5 minutes, the rows of `signoff/ronsel.toml` 64.6 and its
planted faults 6.8. The clean-clone run of 7138517, which changed only documents, took
91.4 minutes (5,481 s) on the same machine. Each bench's minutes, from the run folders
(`scripts/bench_minutes.py`, which takes a run's wall time as its CPU time because signoff
gives each run a core; the flow runs on 2 threads), against the run of aa6a605:

| Bench | Runs | CPU minutes a run | Longest | Budget a run | Total | Total in the run of aa6a605 |
|---|---|---|---|---|---|---|
| count | 2 | 51.4 | 52.0 | 25 | 102.8 | 59.8 |
| ramp | 1 | 32.5 | 32.5 | 30 | 32.5 | 18.7 |
| dnl | 18 | 6.1 | 6.6 | 6 | 109.6 | 61.5 |
| model | 3 | 10.7 | 11.3 | 5 | 32.2 | 18.0 |
| agree | 3 | 7.6 | 8.4 | 8 | 22.9 | 13.4 |
| convert | 3 | 4.9 | 5.0 | 5 | 14.6 | 9.3 |
| convert_dem | 1 | 4.5 | 4.5 | none set | 4.5 | 3.1 |
| settle | 3 | 7.8 | 8.3 | 4 | 23.5 | 14.1 |
| power (with the step pairs) | 1 | 23.7 | 23.7 | 10 | 23.7 | 15.5 |
| osc | 3 | 11.8 | 13.5 | 5 | 35.4 | 21.6 |
| testmode | 6 | 5.6 | 7.7 | 4 | 33.6 | 21.7 |
| sleep | 3 | 1.2 | 1.4 | 2 | 3.6 | 2.2 |
| wakeup | 1 | 6.2 | 6.2 | 6 | 6.2 | 4.6 |
| logic, reset, flow | 3 | 1.8, 0.0 and 33.2 wall (flow: 53.0 CPU on 2 threads) | | 15 together | 35.0 | 15.9 |
| bias_powerup (the bias's configuration) | 3 | 2.2 | 2.3 | 3 | 6.6 | 2.3 |
| latch_crossing (the switch cell's configuration) | 3 | 6.3 | 6.6 | 3 | 18.8 | 7.8 |
| planted faults (ronsel) | 3 | | | 35 in all, with the array's configuration | 6.8 wall | 5.6 wall |
| all benches of `signoff/ronsel.toml` | | | | about 350 in all | 480.1 | 279.5 |

The budget is the plan's (architecture, "Corners and benches"). testmode's operating
points are a fifth of their former cost, because the decks hold each cell's slaves with
sources and switches in place of `.ic`, whose row clearing in ngspice took 80% of every
whole-core operating point, and the power deck runs at trtol 3 (design notes, "Sign-off
time"). The power run, whose row comes late in the specification, still ends the rows: it
started 40.9 minutes into them and took 23.7. The count runs took 51 and 52 minutes, and
the flow 53 CPU minutes, 24.8 minutes of wall time of it in detailed routing.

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
| `make test-exit-record` | The whole circuit at ss_cold leaving test mode with a parked half-unit, each sample after the fall of test_en against its level, written to `doc/records/test_mode_exit.txt` (about 5 CPU minutes). The committed record was taken at commit 3a4af02, before test_en passed a synchroniser, and does not describe this front end; the datasheet does not cite it. |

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
| `rtl/ronsel_fe.sv` | Front end: decode and map routing, DEM selection, sleep, test control with synchronised tester pins, and counter |
| `flow/` | The front end's configuration and constraints for the stock OpenROAD flow, and its power script |
| `ronsel/` | Sorting procedure, count path, measurements and the benches' scripts |
| `benches/` | Whole-circuit decks, the front end's cosimulation driver and Icarus testbenches, and block decks under `benches/blocks/` |
| `signoff/` | The four sign-off configurations, the specification's limits, the own limits of the array, the bias and the switch cell, and the pending list |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots (generated by `scripts/datasheet.py`), design review table, design notes, recorded runs (`doc/records/`) and the layout plots |
