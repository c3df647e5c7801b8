Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through the plan by reading and arithmetic and ran no
circuit simulation. The table keeps each fault that they could show, its
severity, the fix taken into the plan, and the run of this project that covers it.
Where the covering run is not built yet, the table says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Data changes on clk falling and reached a level-sensitive latch just before
       its delayed clock closed on that same edge, so pairs switched half a cycle early.
     - breaks settle and convert
     - Each cell is edge-triggered: a full-swing master-slave flip-flop takes the data on
       the rising edge of ck and drives the low-swing stage on the switch gates.
     - ``convert`` at every corner; the latch block deck
       ``benches/blocks/ronsel_latch_tran.sp`` moves the data edge from 0.2 to 4 ns
       after clk falling and finds every gate crossing after a rising edge (18 of 18
       for the flip-flop cell, run at tt only).
   * - R2
     - Stage 2 of the sorting pairs 15 units into 7 groups and leaves one over, so two
       half-units had no position and the identity map was used.
     - breaks dnl_sorted
     - The median unit stays single at position 7, and the procedure checks that every
       position holds exactly two half-units.
     - ``tests/test_sorting.py``; ``dnl`` raises if the front end reports map_error.
   * - R3
     - The count deck was four times over its CPU budget, a random phase spent half the
       2-count limit, and a path with half the gain still passed.
     - eats count_check and CI time
     - Two seeds at tt, the seed's highest and lowest half-units, the phase from the
       deck's own gate edges, and the error of their difference in the figure.
     - ``count`` (row count_check), and ``tests/test_count_record.py``, in which a path
       with half or twice the oscillator gain must miss transistor counts recorded at a
       gate of 2^9 on both seeds (``make count-record``).
   * - R4
     - Settling was timed from clk at the core, but the budget left out the clock tree
       and the drains of wide switches.
     - eats settle
     - Budget 0.8 ns for the gate and buffers with at most 17 latches each and count the
       switch drains, 3.9 ns in all.
     - ``settle`` prints tree_ns, latch_ns and output_ns beside settle_ns.
   * - R5
     - With test_sel of 30 or a stopped oscillator no done flag returned and
       count_valid never rose.
     - breaks the port contract
     - A clk-domain watchdog ends the count 64 cycles after the gate closes and presents
       zero with count_valid.
     - Built into ``rtl/ronsel_fe.sv``. ``logic`` holds osc_clk low and high, and
       counts selections 30 and 31 with the oscillator stopped.
   * - R6
     - gate_log2 was too narrow and the latency was stated as two cycles, where the path
       gives one.
     - minor
     - G = 6 + gate_log2, one cycle of latency.
     - ``ramp`` at tt reads each code one cycle after it is registered.
   * - R7
     - With no mismatch every half-unit is equal, so a reversed nibble order or a
       misrouted tsel passes every row and leaves silicon unsorted.
     - breaks inl_p90_sorted in silicon
     - testmode runs on two seeds at every corner, dnl drives the map through the front
       end's map pins, and the front end's bench checks each code's on-set.
     - ``testmode`` (2 seeds, 3 corners) and ``dnl``. ``logic`` checks every code's
       on-set against the maps that the procedure's command line writes for four
       count files, and the planted fault ``map_nibble_reversed`` must fail it.
   * - R8
     - A parked pair held at the low-swing off level leaked 0.6% of the half-unit at
       ff_hot.
     - eats test_saturation
     - tsel pulls both gates of the parked pair to vdd.
     - ``testmode`` prints parked_leak_pct.
   * - R9
     - test_sel changed during a gate moved the oscillator to another half-unit and the
       count was still flagged valid.
     - minor
     - test_sel and gate_log2 are captured at test_start, and a fall of test_en ends
       the count through the watchdog path.
     - Built into ``rtl/ronsel_fe.sv``. ``logic`` changes test_sel and gate_log2 in
       the settling time and in the gate, and drops test_en in the gate.
   * - R10
     - A switch in a well at vdd had too little overdrive at ss_cold, and the nMOS test
       switch on a 0.75 V bus had almost none.
     - eats test_saturation and settle
     - Each switch pair sits in an n-well tied to its tail, and the osc bus is held at or
       below 0.60 V by a wide low-Vt diode.
     - ``testmode`` prints both tails and the osc bus voltage at every corner.
   * - R11
     - Rows ran in file order and the count deck queued behind 41 runs, and the whole
       run neared the CI limit on 2 cores.
     - eats CI time
     - Longest rows first, dnl on 6 seeds, model_agreement on 3, faults aimed at short
       benches.
     - The whole signoff run timed in the README.
   * - R12
     - A nominal oscillator frequency near clk/2 or clk/3 can be pulled by the latches
       switching at 100 MHz.
     - eats osc_gain and the sorting
     - The latch clock is gated off in test mode, the nominal frequency stays away from
       33 and 50 MHz, and the osc bench runs with clk running.
     - ``osc`` at every corner.
   * - R13
     - The count resolution was stated at one frequency only.
     - minor
     - The resolution is stated at the band edges.
     - none needed

Second review
-------------

A second reading of the plan and the specification raised three more cases, again
without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every row is taken against the endpoint line or is a ratio, so a bias mirror
       wrong by two (0.5 mA full scale) or swapped outputs pass every row.
     - breaks the full scale unseen
     - The endpoint line refuses an output that does not rise from code 0 to 255, so
       ramp, convert, settle and dnl fail on swapped outputs. A row on the steered
       full-scale current is still to come.
     - ``tests/test_measure.py`` for the polarity; the full-scale row is pending
       (``fullscale_row``).
   * - S2
     - After a good count, a stopped oscillator leaves the done flag and the counter
       standing in its own domain, so the watchdog never acts and the old count is
       presented as valid.
     - breaks the sorting
     - Every test_start clears the oscillator-domain synchroniser, counter and done flag
       from the clk domain, and releases them before the gate opens.
     - Built into ``rtl/ronsel_fe.sv``. ``logic`` stops the oscillator straight after
       a good count and in the gate, and expects a count of zero each time.
   * - S3
     - The model draws errors at its own corner only, so it cannot show that the tt map
       still cancels errors that move with the corner.
     - hides an INL loss at ss_cold
     - The model must draw paired tt and corner errors from the same seeds, sort on the
       tt member and take INL on the corner member.
     - ``inl_p90_sorted``: the model bench draws the tt and corner members of each atom
       in two decks of the same devices, order and seed, fits the corner member to the
       typical one (slope 1.081 at ss_cold, 0.897 at ff_hot, residual under 0.01%),
       sorts on the tt member and takes INL on the corner member.

Review of the first landed circuit
----------------------------------

The first landed circuit was read as netlists and waveforms, through single bench runs
and one timed clean-clone run. Each fault below was shown in a waveform, a netlist or
that run, and the plan was fixed before the work that answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The fall of ck, 5.4 ns after a full-scale step, left the slave's clocked
       pull-down charge on all 34 on-gates at once, so the output took a 2.2 LSB
       doublet and settle read 6.28 ns at tt.
     - breaks settle
     - No clocked device touches a switch gate. A full-swing flip-flop drives a
       static low-swing cross-coupled stage.
     - ``settle`` at every corner, which prints the largest excursion after the fall
       of ck.
   * - L2
     - Each cell's slave rail recovered from an edge in about 40 ns, so the off level
       at an edge moved with the cell's recent data by 60 to 90 mV, and the rails drew
       19% of the full scale.
     - eats settle and dynamic linearity
     - The rail at each rising edge stays within 10 mV of its static value for any
       data history.
     - The latch rail decks ``benches/blocks/ronsel_latch_rail_*.sp`` with the patterns
       0101, 0011 and 0111 at tt, ss_cold and ff_hot.
   * - L3
     - The testmode bench read each park 12 to 19 ns after selection, before the osc
       bus had settled and inside a window that aliased the oscillator's ripple, and
       reported 2.2% where the settled shift is about 0.03%.
     - holds test_saturation open
     - The bench takes operating points of the whole core with every latch's state
       set. A recorded transient park at ss_cold shows that the two agree.
     - ``testmode`` on two seeds at every corner; ``make park-record``.
   * - L4
     - A clean-clone run took 83 minutes and 536 CPU minutes on 8 cores, and the work
       still to come would pass CI's 120 minutes.
     - blocks every later landing
     - A CPU budget for each bench, one ngspice run at a time in each worker, and
       each run only as long as its figure needs.
     - The whole ``.ci/run``, timed bench by bench in the README (clean clone of
       commit ff1a295, 2026-12-21: 68 minutes of wall time, about 413 CPU minutes).
       count, osc, testmode, power and the flow stay over their budgets, listed in
       ``signoff/pending`` (``ci_time``, ``flow_time``) with three attempts.
   * - L5
     - The binary cells used the half-unit's switches, so the 1 and 2 LSB cells had
       switches 8 to 16 times wider than their current needs.
     - eats settle
     - Binary cells with switch and driver widths scaled to their current.
     - ``settle`` and ``convert`` at every corner.
   * - L6
     - The oscillator ran at 31 to 32 MHz at ss_cold, within 3 to 7% of clk/3.
     - eats osc_gain and the sorting
     - The nominal frequency stays at least 10% away from 33.3 and 50 MHz at every
       corner.
     - ``osc`` prints the nominal frequency at every corner.
   * - L7
     - Every atom carried its own cascode, which would make the matched matrix about
       13 times the area of the sources and added 221 devices to every whole-circuit run.
     - eats dnl_sorted after layout, and CI time
     - One cascode per half-unit and per binary cell, in a block beside the matrix.
     - The drawn array (DRC, LVS, extraction) and ``dnl`` on its extracted netlist.
   * - L8
     - No row held the full-scale current, so a bias mirror wrong by two passed every
       row.
     - breaks the product unseen
     - A row of the array's own configuration holds the full scale to 1 mA +/- 5% at
       every corner. convert and ramp refuse a falling output.
     - ``fullscale`` in ``signoff/ronsel_array.toml``, on the drawn array and the drawn
       bias.
   * - L9
     - The bias takes about 160 ns to settle at power-up at ss_cold, and a cell
       released from test mode holds no defined state until the next edge of ck.
     - minor
     - The datasheet states the power-up time and that the first two samples after test
       mode are not valid.
     - The row ``powerup`` of ``signoff/ronsel_bias.toml``, on the drawn bias with the
       drawn array's gates, and the datasheet (``make datasheet``), section "Power-up and
       test mode", which takes its power-up times from that row. The rule for leaving test
       mode is covered by the front end's RTL: test_en passes a two-flop synchroniser and
       the osc_en register, so osc_en falls on the third rising edge of clk after test_en
       falls, and the front end's bench checks osc_en low three cycles after the fall.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - The first CPU budget matched an idle machine. At the loaded rate, count, dnl
       and ramp alone came to 463 CPU minutes against a budget of 240.
     - eats CI time
     - Budgets from the loaded rate. count runs one deck at a gate of 2^6, dnl takes
       its unsorted figure from the same deck's operating point, and testmode takes
       operating points.
     - The whole run, bench by bench, in the README.
   * - L11
     - Run one after another, the count bench's three decks would pass the bench's
       time limit and CI's 120 minutes.
     - breaks count_check
     - One deck with the table and both counts at 2^6. The guard against a wrong path
       gain moves to a unit test against counts recorded at 2^9.
     - ``count_check``; ``tests/test_count_record.py`` against ``make count-record``.
   * - L12
     - Parking all 30 half-units in a transient until each settles costs over an hour
       a run.
     - eats CI time
     - testmode takes operating points, and one settled transient park is a recorded
       ``make`` run.
     - ``test_saturation``; ``make park-record``.
   * - L13
     - ngspice draws mismatch in device order, so a model fed from a deck of the array
       alone gets other atom errors than the whole-circuit deck it is compared with.
     - breaks model_agreement
     - The agreement bench probes the half-unit and binary currents at the operating
       point of the same whole-circuit deck, and the model pairs tt and corner draws in
       decks of the same device order.
     - ``model_agreement`` and ``inl_p90_sorted``.
   * - L14
     - All 256 codes on transistors cost about 44 CPU minutes a seed, and an off level
       0.1 V above the tail was stated where 0.35 V is needed at ff_hot.
     - eats CI time; minor
     - CI compares the model at the 15 unit transitions and the first segment's
       binary transitions, a recorded ``make`` run compares all 255, and the off-level
       rule reads 0.35 V at ff_hot.
     - ``model_agreement``; ``make agree-record`` (``doc/records/agree_all_codes.txt``);
       the latch's off level in the latch rail decks.

Review of the specification as built
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L15
     - The slave made q from sb and qb from q through one more inverter, and sb rose
       only through a ckb-clocked pMOS stack, so a cell switching towards outp crossed
       101 to 157 ps later than one switching towards outn, and the full-scale step's
       rising and falling areas differed by 87 to 175 ps.
     - holds the stretch SFDR row
     - Two equal slaves, one from m and one from mb, so the gate that falls is pulled
       down through the same stages from the rising edge of ck in both directions.
     - ``make latch-record`` (``doc/records/latch_crossing.txt``: worst crossing
       difference 2.6, 2.8 and 5.8 ps at tt, ss_cold and ff_hot); the project's row
       step_area_difference on the settle bench (7.8, 11.4 and 7.0 ps in the clean-clone run
       of 81086ab); sfdr_sorted on the model (59.56, 60.97 and 52.48 dBc, ff_hot in
       ``signoff/pending``).
   * - L16
     - The 2 and 4 LSB cells were copies of whole 1 LSB cells, so ck_b carried 21
       latches against 17, and the 1 LSB cell's route was a half-unit's.
     - eats dynamic linearity
     - One flip-flop and one driver a binary cell with its switch scaled to its current
       (ronsel_latch_lsb1, lsb2, lsb4), 17 latches on each tree, binary tail routes
       scaled with current.
     - The project's row tree_skew on the settle bench (0 ps; each tree is one net in
       the schematic, so the figure counts only the loads).
   * - L17
     - A cell moving between codes a and b moves its tail by about (a + b - 255) I_LSB
       R, and the model had no such term.
     - eats SFDR, unseen by the model
     - The model fits a crossing and a staying tail capacitance to pairs of mid-code
       steps taken in the same deck as the full-scale steps, and applies them per
       switching cell.
     - The model bench's step deck at every corner (fitted capacitances in the design
       notes, "Model dynamics"); dynamic_agreement.
   * - L18
     - The agreement row exercised none of the model's own parameters, so a doubled
       atom sigma or a wrong step shape passed it.
     - the model's dynamic part is never checked
     - The power bench converts its sine after the step pairs in one deck, and the
       model's residual second and third harmonics are held within 2 dB of the
       transistors' (each code's static level taken out first). The model's spread of
       unit DNL is held against the dnl bench's seeds.
     - The project's row dynamic_agreement (0.97 dB in the
       clean-clone run of 81086ab); ``tests/test_model.py`` (equal
       step areas fail it); ``tests/test_dnl_spread.py`` against ``make dnl-record``
       (a doubled or halved atom sigma fails it).
   * - L19
     - No known-answer test held the model's percentile, INL scale, corner member or
       step-area reader, so p10 for p90, a halved INL or a swapped clock edge passed.
     - a wrong model figure passes
     - Known-answer tests of each, in both orders where a worst is picked.
     - ``tests/test_model.py`` and ``tests/test_measure.py``.
   * - L20
     - The datasheet called every stretch row "printed", so sfdr_sorted read as met.
     - a missed figure reads as met
     - A stretch row with a limit is compared with it and stated as not met where it
       misses, and the SFDR is stated as taken from sample means, without the hold's
       sinc.
     - ``tests/test_datasheet.py`` with a failing stretch row in its fixture.
   * - L21
     - The ring sat 0.015% from 3/4 of clk at tt, the count bench never checked its
       table's gain, and osc_band_crossed named a condition at which no count is taken.
     - eats the sorting in silicon
     - Counts are taken at 27 C and 1.8 V; the count clock is picked by the procedure
       (L28); the count bench fails on a table gain under 0.5 and runs at the picked
       clock.
     - count_check (0 counts on both seeds, counted at 90 and 80 MHz); ``tests/test_countpath.py``; ``make count-clock-record``
       (``doc/records/count_clock.txt``).
   * - L22
     - test_en, test_start, test_sel and gate_log2 are sampled straight into clk-domain
       flops.
     - breaks the production test
     - Two-flop synchronisers on test_en and test_start, test_sel and gate_log2 captured
       on the synchronised edge of test_start, which must come at least two clk cycles
       after they settle.
     - The front end's bench (logic_failures, logic_checks) moves the pins from 1 ns
       before to 1 ns after the clock edge and drops test_en inside the gate, where
       count_valid must rise with a count of zero; the reset bench (reset_unknowns).
   * - L23
     - The run costs about 413 CPU minutes and 68 minutes on 8 cores, with the flow and
       the faults starting last.
     - eats CI time
     - The lock lists the front end's rows after count_check, so the flow starts early.
       The oscillator-alone table stops 10 ns past its last measured edge, and the count
       deck already stopped within a few ring periods of its last count. The circuit
       fault aims at the tt row swing (one convert run) and the layout fault at convert,
       in place of settle and the model at three corners. The count deck's time step is
       unchanged, because an A/B run on both seeds at trtol 3 moved its table by 0.5 to
       0.8% and three of four counts by one. The decks hold the cells' slaves with sources
       and switches in place of ``.ic``, which cut testmode to a fifth, and the power deck,
       the last run of the rows, takes trtol 3 after an A/B run at tt.
     - The whole run timed, each bench's CPU minutes in the README (clean-clone run of
       5d889fb, 81.9 minutes; 48.7 minutes for the same benches in that of aa6a605 on a
       faster machine); ``ci_time`` in ``signoff/pending`` while a run on the slower
       machines is over 75 minutes.
   * - L24
     - Two design notes no longer matched the code.
     - minor
     - Notes corrected.
     - None needed.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L25
     - The plan added four terms at -61 dBc in power, though they fall on separate
       bins.
     - minor
     - The rule is stated as the largest term.
     - sfdr_sorted on the model.
   * - L26
     - The level-dependent charge goes as A^2 sin(wT) and peaks near fs/4, where no row
       looked.
     - eats SFDR away from Nyquist
     - The model prints the worst sorted SFDR over tones of 4.98, 9.86, 24.90 and
       45.21 MHz beside the stretch row's.
     - The model bench's sfdr_band_sorted_dbc at every corner (58.90, 59.84 and 52.40
       dBc, all at 24.90 MHz).
   * - L27
     - A DEM that rotates every sample toggles about 63 LSB of cells a sample.
     - makes the mode worse than no mode
     - Only the units that the step needs switch, a run of consecutive candidates in
       the units' list order from a drawn rank; the model counts toggled cells.
     - The front end's bench in DEM mode (count of units on, no needless switch,
       latency, spread of choices: every spread test within its bound on both long
       runs), ``tests/test_dem_rtl.py`` (the RTL's unit states against the model's,
       3,000 codes), ``tests/test_dem.py`` (the share of every position on random codes
       and the low tone), the model's DEM rows at every corner, and convert_dem at tt.
   * - L28
     - The ring's MIM capacitors move it by 1.44 times at the count condition, so no
       fixed clock keeps it clear of simple ratios.
     - a planned row that cannot be met
     - A coarse count at 100 MHz picks the count clock from 100, 90 and 80 MHz, at
       least 4% from every ratio p/q with q up to 4.
     - ``tests/test_countpath.py`` (rings from 15 to 96 MHz, and out of range);
       count_check; ``make count-clock-record``.
   * - L29
     - The 64-sample sine's worst spur is a quantisation bin at -55 dBc, so a 3 dB
       agreement of spectra could not fail.
     - the planned check cannot fail
     - Each code's static level is taken out of both records and the residuals' second
       and third harmonics are compared within 2 dB.
     - dynamic_agreement; ``tests/test_model.py``.
   * - L30
     - The planned rows bring the run to about 460 CPU minutes, about 76 minutes on 8
       cores.
     - eats CI time
     - The aim is 75 minutes on 8 cores, new rows aimed at short runs: wakeup at
       ss_cold alone, sleep_current and sleep_clock_current from short runs, convert_dem
       at tt alone, and the model's DEM rows from about 3 s of its run.
     - The whole run timed in the README; ``ci_time`` in ``signoff/pending`` while the
       run is over 75 minutes.
   * - L31
     - Sleep as first planned left the front end's clock tree running.
     - minor
     - Sleep stops the front end's clock tree.
     - The front end's bench (no gated register toggles in sleep); the project's rows
       sleep_current, sleep_clock_current (every corner) and wakeup (ss_cold).
