Design notes
============

Each note is a failure met while designing, its cause and the fix taken.

Source array and bias
---------------------

- **Cascode gate below ground.** A pfet_01v8 cascode needs vbc below ground at
  ss_cold, because its threshold there is about 1.09 V. The cascode is a
  pfet_01v8_lvt with its body at vdd.
- **Low output resistance in the first cut.** With a 2/0.5 cascode and the source
  at only 0.30 V of Vsd at ss_cold, the 0.1% drop point of a half-unit was at a tail
  of 0.56 V (about 3 Mohm). The bias now leaves 0.42 V across the source (MTOP 1/1),
  and each half-unit's shared cascode is 48/1.5, which puts the 0.1% point at 0.993 V
  at ss_cold and the output resistance at 22 Mohm.
- **Cascode margin at ss_cold.** At a 0.97 V tail the cascode is 0.086 V above Vdsat,
  short of the 0.10 V budget. Moving drop from the cascode to the source lowers the
  0.1% point, so this balance is kept, and test mode sits lower on the tail.
- **Device parameters under bracketed names.** ngspice finds no device for
  ``@m.xarray.xh0[0]...`` probes. The array block deck reads Vdsat from the cascode
  ``xarray.xmc1``, whose name has no brackets.
- **A parameter named after a function.** A deck parameter ``ln`` shadowed ln() and
  broke the kit model. Parameters are not named after functions.
- **iref and vbp are one node.** Two ports can't share a net, so a metal link
  (res_generic_m1, well under 1 ohm) joins them.
- **One cascode a cell.** A 6/1.5 cascode beside every 0.84/0.84 atom made the
  matched area about 13 times that of the sources. Each half-unit and binary cell now
  has one cascode (48/1.5 for a half-unit, nf = 4), placed in a block of 6 by 6 slots
  outside the matrix, and the drawn array is 9,450 um2.
- **Series resistance in the schematic only.** The extracted array gave 1.0092 mA at
  tt against 0.9997 mA on the schematic. xschem's symbol sets nrd and nrs to 0.29/W,
  Magic writes none, and the kit then takes 0.14/W, which the pfet's diffusion turns
  into 1% of current. Atoms and cascodes now state 0.14/W, and both views give
  0.9997 mA.
- **Dummy gates.** The first LVS found one merged pfet more in the layout. The
  schematic's dummies had their gates on vdd, while the drawn ones share the row's
  vbp rail. The schematic's dummies now sit on vbp.
- **Contact and via overlaps.** The first draw had 7,760 errors in Magic's full rules,
  because the li straps were exactly a contact wide (li.5) and the metal2 tracks were
  narrower than via1 and via2 (met2.5, via2.4a). The straps are 0.33 um, and every via
  has a metal2 pad.
- **Tail wiring lost with the schematic's loads.** The extraction covers only the 6 to
  15 fF of wiring inside the array. The route from the array to the cell row (about
  22 fF a tail) is now a kit MIM capacitor on each tail in ``ronsel_core``.

Latch and switch cell
---------------------

- **Weak slave rail.** A replica-diode rail fed with 1.4 uA sat only 0.04 V above the
  tail, because every gate edge draws about 20 fC. The rail now has about 5.5 uA of
  bias, a 0.7/1 replica and 200 fF of MIM.
- **Source-follower rail.** An nMOS follower needs its gate at about 1.57 V at
  ss_cold, which a 1.62 V supply cannot bias, and the rail did not follow the tail.
  Dropped for the replica diode.
- **Charge sharing onto the off gate.** With the clocked device below the data device,
  a d change while ck was low pulled the off gate from 0.64 to 0.35 V, below the
  tail. The ck device now sits next to each gate.
- **Weak cross-coupled pMOS.** At W = 1 with the well at vdd the off gate took about
  4 ns to rise. They are now W = 2, with a higher rail.
- **0.1 V above the tail is not enough at ff_hot.** The lvt switch at L = 0.35 leaks
  0.25 uA at 0.1 V and needs 0.34 V to stay under 3 nA. The replica rail gives 0.45 V
  at ff_hot.
- **Slow clock to gate at ss_cold.** It was 0.42 ns with W = 1 pull-downs and a
  180 fF ck load. W = 1.5 gives 0.32 ns.
- **Metastable start at ss_cold.** The cell's nodeset holds when Newton converges
  directly, but after gmin stepping both gates sat at 0.585 V. Benches clock the
  latches during reset before they measure.

- **Clock feedthrough holds the settle row open.** The fall of ck, 5 ns after the
  step, leaves the channel charge of the slave's clocked pull-down on the on switch's
  gate. The gate dips by 26 mV, the tail follows it, and the output rings by 2 LSB
  until about 8 ns. Three attempts are recorded, all at tt with ``signoff sim``:

  1. First cut (ck pull-downs W = 1.5, cross nMOS W = 0.5): settle_ns 7.24.
  2. Half-width dummies on each gate, driven by ckb: 7.38. The inverter delay of ckb
     turned the dip into a dip and an overshoot.
  3. ck pull-downs W = 1, cross nMOS W = 2 to hold the on gate at vss: 6.28, with a
     gate dip of 11 mV and a 3.6 mV output glitch. This cut is kept.

  The row was closed by the cell below.

- **Clocked devices off the switch gates.** A full-swing master-slave flip-flop now
  takes d on the rising edge of ck, and its static outputs q and qb drive nMOS
  pull-downs on gp and gn. Cross-coupled lvt pMOS pull each gate up from the rail
  only after the other has fallen, so the cross-point stays low. The largest
  excursion after the fall of ck is 0.06 LSB, and settle reads 2.46, 3.23 and
  2.12 ns at tt, ss_cold and ff_hot on the schematics.
- **Weak per-cell rail.** The 5.5 uA replica into 200 fF recovered with a time
  constant near 10 ns, so the off level at an edge moved with the cell's recent data.
  Each cell now has a native follower (nfet_03v3_nvt, mult 4) into 400 fF with a
  1 uA replica stack, and the rail at every rising edge of ck is within 3.5 mV of
  static for the patterns 0101, 0011 and 0111 at every corner (5.1 mV in the 1 LSB
  cell).
- **Native replica in triode.** The nvt threshold is negative at tt and ff_hot, so
  the replica diode runs with almost no voltage across it and the follower takes more
  current than its width ratio. It is kept, because the off level stays 0.54 V above
  the tail at ff_hot and a cell idles at 7.1 uA at tt and 14 uA at ff_hot.
- **First follower too costly.** With mult 8 a cell idled at 25 uW at tt. Mult 4
  gives 14 uW with the same edge deviation.
- **No subcircuit parameters from xschem.** With ``top_is_subckt`` the netlister
  writes no parameters on the ``.subckt`` line. The binary cells use a 1 LSB cell
  (ronsel_latch_lsb) scaled with the instance multiplier to 2 and 4 LSB, and the
  8 LSB cell is the half-unit's.
- **A cell nodeset overrides the bench's.** A subcircuit's nodeset is expanded at its
  instance line, and ngspice keeps the last one given for a node. The cell carries
  none, and benches that need a state set q and qb themselves.
- **Overshoot near 3 ns at ss_cold.** The old rail sagged from 0.983 to 0.891 V after
  an edge, so the off-going gate rose slowly (0.85 V only 2.5 ns after clk). While it
  rose, its gate-to-tail charge left through the newly-on switch, which carried up to
  2.0 uA more than its final current at 1.75 to 2.0 ns, in every cell at once. That
  charge arrived after the output RC had nearly settled and showed as +1.10 and
  -1.58 LSB near 3 ns. vbc moved at most 2.2 mV, so the bias was not the cause. In
  the new cell the off gate reaches 0.90 V 2.0 ns after clk, and the same charge
  returns inside the main transition.
- **Control-language traps.** ``$cell.rail`` is read as one variable name, so each
  rail is copied to a plain vector first. Bracketed core nets such as ``t[29]``
  cannot be saved, so switch currents are probed with ``@m...[id]``.

Oscillator and load
-------------------

- **Bench cascode bias below ground.** A W = 1, L = 1 pfet diode at 31 uA pulled its
  gate to -0.16 V. The bench bias runs at a quarter of the current into W = 1, L = 2.
- **alterparam on binned models.** ``alterparam`` with ``reset`` failed with "could
  not find a valid modelname". Current steps use ``alter`` on the sources.
- **Redirect inside .control.** ``>`` in a control expression is read as an output
  redirect and writes a file. Decks use ``gt``, ``lt`` and ``eq``.
- **Vectors lost across runs.** ``let`` vectors vanish when the next ``tran`` opens a
  plot. Values carry across runs in ``set`` variables.
- **Bus diode too narrow.** At W = 64 the bus sat at 0.568 V at ss_cold, 32 mV under
  the ceiling. W = 80 gives 0.559 V.
- **Oscillator next to clk/3.** With 3.2 um stage capacitors the ring ran at 40.4,
  31.2 and 35.3 MHz at tt, ss_cold and ff_hot (block deck, 31.37 uA), so ss_cold and
  ff_hot sat 6% from clk/3. The stage capacitors are now 2.28 um, and the ring runs at
  75.4, 58.1 and 62.8 MHz, at least 15% from clk/2 and clk/3 at every corner.
- **A loose time step locks the ring to clk.** With ``xtrtol=7`` the whole-core ring
  locked to 75.0 MHz (3/4 of clk) at tt and osc_gain read -0.24. With the 3.2 um
  capacitors it sat at 40.00 MHz (2/5 of clk) and read 0.54, against 40.37 MHz and
  0.85 at trtol = 1. The lock is numerical: a run with the ring and clk together
  accepts steps that drag the ring's edges onto clk's breakpoints. Decks with the
  oscillator running (osc, count) keep trtol at 1, and the others set ``xtrtol=7``.

Front end in the decks
----------------------

- **Wide d_cosim ports stall.** With one 65-bit output port, ngspice hung at the first
  time point. The driver module keeps every port within 32 bits. Its ports map to the
  deck's vectors in declaration order, each most significant bit first.
- **always_comb reading its own output.** The first map check read and wrote one
  array inside always_comb, which Icarus re-triggers without end, so ngspice hung at
  time 0. The check is a function with local variables.
- **Strings in case.** Icarus compared an SV string in ``case`` with a width error and
  fell through. The driver uses an if chain.
- **Equals signs in sim_args.** ngspice's parameter parser took ``+bench=ramp`` in a
  ``.model`` line for an expression. Plusargs use a colon (``+bench:ramp``).
- **Unknown outputs before reset.** A d_cosim output that is unknown drove the bench
  buffers to half supply at the operating point. The bridges drive 0 for an unknown.

Front end bench
---------------

- **A closing line from vvp.** Icarus 13 prints "$finish called at" on standard
  output, and the bench's reader refused it as a line it does not know. The
  testbenches end with ``$finish(0)``, which prints nothing.
- **No room for the generator in a count file.** The sorting command line read every
  word of a file as a count, so a generated count file could not say where it came
  from. A ``#`` now starts a comment.
- **Slips that the bench does not see.** Single slips were tried on copies of the RTL,
  with the bench given one sorted map (11,984 checks). It caught a gate one cycle long
  (8 failures), a watchdog that presents the counter (1), tsel from test_sel in place
  of the captured selection (5), hu_d on the rising edge (4,365), a settling time of 2
  cycles (61) and the reversed nibble order (686). It did not catch a synchroniser one
  flop short, on the gate or on the done flag, because an RTL simulation has no
  metastability and the count then moves by less than its tolerance of one at each
  gate edge.

Front end flow
--------------

The front end goes through the kit's stock OpenROAD flow on sky130hd with the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries, a 5% derate early and late,
clk at 100 MHz and osc_clk at 200 MHz (``flow/``, ``python3 -m
ronsel.benches.flow``). Five runs were made on 2 cores on 2026-12-20, in folders
outside the project. The first four were stopped in detailed routing. The fifth,
with the settings now committed, routed with no violation and met setup by 0.317 ns and
hold by 0.099 ns, and its power report gave 1.87 mW at tt.

- **The map check is most of the front end.** Synthesis gives 4,862 cells
  (33,600 um2), and about 6,070 are placed after buffering, tap and repair. A plain
  Yosys synthesis of a copy with map_valid tied high gave 631 cells, so most of
  the logic is the check that every position holds exactly two half-units. The
  map is static, so this logic draws leakage only, but it sets the routing time.
  The check now builds, for each position, a chain that marks it held once and
  held twice over the thirty half-units, and the map is valid when every position is
  held twice. Thirty half-units in fifteen positions are then exactly two each, and a
  field of 15 leaves some position short. The logic bench passes unchanged (15,827
  checks), and an Icarus run of the old and new checks side by side on 200,000 maps
  (shuffled identity maps with up to three fields changed, and one in ten random)
  gave no difference, 52,945 of them valid. A SAT proof of the two in Yosys was
  stopped unfinished after about ten minutes. Synthesis now gives 2,246 cells (16,800 um2),
  and ``make flow`` on commit 1ac2909 routed with no violation, setup slack +0.219 ns,
  hold slack +0.159 ns and 1.70 mW, in 20.6 CPU minutes (11.8 of wall time).
- **met1 shorts between abutted cells.** At 40% utilisation and a placement
  density of 0.6 the detailed router left 3,361 violations after its first pass,
  2,369 after the second and 2,512 after the third, nearly all met1 shorts. At 30%
  and 0.45 it left 3,303 and then 2,184. With signals kept off met1
  (``MIN_ROUTING_LAYER = met2``) the first pass stood at 6,836 violations at 70%
  done, so that change was dropped. Two spare sites beside each cell in global
  placement and one in detailed placement cleared it: 2,456, 1,197, 1,086, 83, 2
  and then 0 violations in six passes, and 0 again after the antenna repair.
- **The flow starts last.** signoff starts the benches in the order of the
  specification's rows, and the flow's rows come last, so in the clean-clone run of
  ff1a295 its 13.6 minutes of wall time and then the planted faults ran after every
  other bench, and the run took 68 minutes of wall time against 46 for b1feb2b.
- **Flow time.** The routed run took 33.3 CPU minutes and 18.7 minutes of wall time
  on 2 threads. Detailed routing took 25.1 CPU minutes and global routing 4.6, 3.5
  of it the router's pin access. Synthesis took 1.3 and the other steps 2.2
  together. This is over the 15 CPU minutes that the logic, reset and flow benches
  share.
- **Power over its budget line.** The front end draws 1.87 mW at tt on the sine,
  against 1.00 mW in the power budget, and the whole circuit 4.54 mW against 6.
  Registers take 0.77 mW and the clock tree 0.62. The VCD annotates the 227 ports,
  and OpenSTA propagates activity to the other pins.
- **Output delay.** With a 2 ns output delay, global routing left hu_d[29] at
  -0.19 ns after repair at the slow corner with signals on met2. hu_d and lsb_d
  leave on the fall of clk and are taken on the next rise of ck, which lags clk
  through the clock gate and kit buffers, so the output delay is now 1 ns.
- **Thin slack before routing.** After clock tree synthesis the worst setup slack
  was +0.006 to +0.039 ns, on the osc_clk counter at 200 MHz, and after global
  routing the repair left timer[13] at -0.032 ns in the routed run. The final
  timing with extracted parasitics is the flow's own figure above.

Test path benches
-----------------

- **Solver tolerance.** The shift is read to 0.01%, and the default reltol of 1e-3
  lets currents balance only to about 0.1%. The testmode deck runs with reltol=1e-4. A
  run at 1e-5 took over half an hour of CPU at tt and showed the same spread, so what
  is left is settling (next note).
- **Parks read before they settle.** The first cut read each park 12 to 19 ns after
  it was selected. The first park starts the osc bus from 0 V (0.30 V at 25 ns and
  0.55 V at 40 ns at ss_cold), and the 7 ns window aliases the oscillator's current
  ripple (1.5% peak to peak), so the bench reported 2.2% at ss_cold where the settled
  shift is +0.03%. The cascode bias was wrongly blamed. In a recorded park vbp moves by
  3 uV, and vbc by 0.27 mV when the first park starts and 0.09 mV at the second. The
  bench now takes operating points, and the recorded transient park at ss_cold
  (``make park-record``, ``doc/records/testmode_park_ss_cold.txt``) agrees with its
  operating point.
- **A transient cannot afford settled parks.** About 3.9 us of the whole core would be
  needed, over an hour a run. The bench takes an operating point for normal mode and
  one for each parked half-unit, with every latch's state set by nodesets on its
  flip-flop.
- **Every operating point needs gmin stepping.** Plain Newton failed on the whole core
  even with itl1 = 1000, and each point spent 12 to 31 s trying. ``noopiter`` sends
  each point straight to gmin stepping, which brings a 31-point run to about 4.6 CPU
  minutes at tt.
- **One sweep through the parks failed.** With behavioural select sources even a plain
  operating point needed source stepping (6,046 iterations, 120 s), against 236 with
  plain DC sources. The bench uses plain DC sources and one ``op`` a point. A second
  try (2026-12-20), one ``dc`` sweep of a select source from normal mode through the
  30 parks so that each point starts from the last, had not finished after 9 minutes,
  against 4 minutes for the whole bench with one ``op`` a point.
- **Ring nodes have no good start.** With nodesets at 0.9 V on the ring, the
  oscillator converges directly in 17 to 75 iterations, against 160 to 340 with gmin
  stepping.
- **A failed point keeps the last plot.** ngspice leaves the previous plot current when
  an ``op`` fails, so the post script refuses two points with one plot name and checks
  every cell's gates at every point.
- **The last parked half-unit read half its current.** The stimulus left test mode one
  cycle after the last park, inside the measuring window. Two cycles now follow the
  last park.
- **Counts off by 3 together.** With the oscillator table taken from a deck of the
  oscillator alone, both counts of a seed sat 3 counts off in the same direction (one
  seed high, the other low), while their differences agreed exactly. The oscillator's
  own mismatch draws differ between a deck of the oscillator alone and the whole
  circuit, and a 3% offset in frequency is 3 counts at 2^8 cycles. The count bench now
  takes its table from the core's own oscillator, in a whole-circuit deck with the core
  as its first instance, stepping the reference by -6%, 0 and +6%.
- **The count deck was too long for CI.** Both counts in one deck at 2^8 cycles took
  about 6 us of whole-circuit time. The count bench now runs the two counts as two
  decks side by side with the same header and seed.
- **Device probes into the drawn array.** The testmode bench printed each cascode's
  Vsd less Vdsat through ``@m.xcore.xarray.xmcN...`` probes. The extracted netlist
  renumbers its devices, so in the clean-clone run every testmode run failed on a
  missing vector. The probes were removed, and the cascode margin is read on the
  array's block deck (``benches/blocks/ronsel_array_dc.sp``) instead.

Simulation time
---------------

- **The ramp bench ran out of time.** With eight or more decks sharing the cores, the
  256-code run took about 36 minutes and was stopped at its 20-minute limit, which had
  been set from a run on an idle machine. The whole-circuit benches now have limits of
  45 to 110 minutes.
- **Pending rows for stretch rows.** The first clean-clone run failed on the pending
  rows of inl_p90_unsorted, sfdr_sorted and sfdr_unsorted. A stretch row with no bench
  is only noted, so nothing fails under such a row. The rows were removed, and the
  model's pending entry names them.

- **The set-up, not the operating point, is the cost.** The operating point was
  blamed for about two minutes of each whole-circuit run. Timed on an idle machine,
  a whole-circuit deck spends 83 to 89 s building its devices and 4 to 8 s on the
  operating point, with or without gmin stepping, at tt and ss_cold. Those timings
  were taken outside signoff; see the next note.
- **Decks outside signoff built without the start-up file.** signoff gives each run
  an ngspice start-up file (``ng_nomodcheck``, ``ngbehavior=hsa``) through
  ``SPICE_USERINIT_DIR``. A deck run by hand or by a ``make`` record had none, and
  built the whole circuit in 157 s where a sign-off run takes 16 s (the same deck at
  tt, 2026-12-20). Decks that the benches' scripts run outside signoff now take the
  project's copy of those settings, ``spice/startup/.spiceinit``.
- **The count deck ran past its last count.** Its stop time allowed 100 cycles a
  count beyond the gate, where a count takes 22, so 1.5 us of the 4 us run followed
  the last count. The stop was cut to 24 cycles a count, and then a run ended before
  its second count at a 40 MHz ring, because the done flag crosses back through the
  synchronisers in up to three oscillator periods. The stop now allows 35 cycles,
  enough for a 20 MHz ring.
- **A cell list kept in three places.** The count record and the demo listed the leaf
  cells themselves and failed on the new ronsel_latch_lsb. Both now take the list
  from ``ronsel/benches/common.py``.
- **The table's bias still moves.** 100 ns after a 6% step of the reference the
  parked current was still rising by 0.3%. Each table point pairs the frequency with
  the current read over the same window, so the point stays on the oscillator's curve,
  and the recorded run at a gate of 2^9 uses 300 ns steps.
- **The count record was taken with a loose time step.** The first record at a gate of
  2^9 ran with ``xtrtol=7``, and the count path missed its counts by 2 to 4 of about
  400. Taken again at trtol 1 (2026-12-20), the path gives exactly the recorded counts
  on both seeds (384 and 361 on seed 1, 416 and 391 on seed 2), and half or twice the
  gain misses their difference by 11 to 25 counts. At trtol 1 one deck a seed, the
  table and both counts in turn, would take about 12 us of the whole core, about
  three hours at the measured cost of a ns; the record now runs the table and each
  count as decks of their own, six at once. Their initial transient solutions agree
  node for node, so the three decks of a seed draw the same mismatch.
- **Time step.** The KLU solver with a print step of 1 ns runs the whole circuit at
  about 0.35 s of CPU a simulated ns at tt, against 5 s with the default solver and
  reltol=1e-4.
- **Where a running ring's deck spends its time.** The osc deck's first 300 ns at tt,
  timed with ``rusage`` beside five other runs (2026-12-20): 3,069 time points, 693 of
  them rejected, 12,618 iterations and 265 s, of which device evaluation took 201 s.
  44% of the accepted points fall within 0.5 ns after an edge of clk, the rest are set
  by the ring's own nodes, and sensing osc_clk for the front end costs nothing
  measurable. Each cheaper setting moved the ring's frequency (75.102 MHz between
  150 and 300 ns at trtol 1): ``xtrtol=2`` took 27% off the points and moved it by
  -0.07%, ``xtrtol=3`` 38% and -0.33%, ``xtrtol=7`` 54% and -0.47% with periods from
  12.71 to 14.07 ns; ``bypass=1`` took 25% off the time and moved it by +0.17%;
  ``method=gear`` took 51% more points. The osc bench, which reads a 1% step, is the
  most sensitive: with ``xtrtol=2`` its gain at tt read 0.996 against 1.123
  (``signoff sim``, 2026-12-20). The decks with the ring running keep trtol at 1, the
  trapezoidal rule and no bypass; whether trtol 1 itself has converged on the gain was
  not checked, and the row's margin (at least 0.5) is far larger than these moves.
- **Shorter oscillator windows read another gain.** With the step at 275 ns, windows
  of 140 to 265 ns and 355 to 485 ns and a stop at 490 ns (a third off the osc deck),
  the gain at tt read 0.965 against 1.123 from the 720 ns deck. The ring's frequency
  still falls by 0.15% between a window starting 140 ns and one starting 220 ns, that
  is 55 to 135 ns after the park, so the shorter first window reads a ring that has
  not settled. The osc deck keeps its 720 ns. On the 720 ns run the gain reads 1.09 to
  1.14 with other window choices, so the figure carries about 0.05 of method. The first
  run of the shorter deck also stopped before the front end's driver wrote its last
  line, because the park's hold still ran to about 500 ns; the post script refused the
  run for that, and the gain above was read from its wave with the bench's own
  frequency function.

Crossed corners
---------------

Every block deck was run once at the crossings of the specification's ranges
(``make crossed-corners``, recorded in ``doc/records/crossed_corners.txt``): ss at
-40 C and 1.62 V with resistors and capacitors high (the slow corner) and low, ff at
125 C and 1.62 V with them low, and ff at 125 C and 1.98 V with them high.

- **Source array and bias.** The full scale stays within 0.07% of 1 mA. At ff and
  1.62 V the cascode has no margin at a 0.97 V tail, but the 0.1% drop point is
  0.83 V against a normal-mode tail near 0.47 V there.
- **Latch and rail.** The rail at every rising edge of ck stays within 5.1 mV of
  static. The off gate sits 0.40 V above the tail at ff and 1.62 V and 0.51 V at ff
  with high resistors, above the 0.35 V needed.
- **Oscillator.** The ring's frequency follows the MIM capacitors' corner. With
  capacitors high at ff, 1.98 V and 125 C it runs at 45.3 MHz, 9.5% from clk/2, so it
  misses the 10% clearance by half a percent. With capacitors low at ss it runs at
  83.7 MHz. The sensitivity stays between 0.87 and 1.17 everywhere. The case stands in
  ``signoff/pending`` (``osc_band_crossed``); a ring whose load is mostly device
  capacitance would follow the MIM corner less.
- **Load.** 209 to 298 ohm across the crossings.

Model
-----

- **Six mismatched arrays took 51 s to solve.** The model's paired draws come from one
  deck with six copies of the bias and the extracted array, and its operating point with
  the default solver took 51 s of CPU at tt. With KLU it takes 17 s. The noise deck keeps
  the default solver, because KLU breaks ``.noise``.
- **The settle stimulus outlasts a short step deck.** The model first ran the settle
  stimulus for 140 ns, and the driver's log had no end line, because that stimulus steps
  twice each way and ends at 160 ns. A stimulus of one step each way (``step``) ends at
  about 130 ns and is used for the model's step shape.
- **The array's ports on a continuation line.** The first all-code agreement record ran
  its whole-circuit deck for 20 minutes and then stopped, because the array schematic's
  ``.subckt`` line goes on in a ``+`` line and the port reader read only the first line.
  The reader now joins continuation lines, and a unit test holds it.
- **The test-exit record read the held code after the stimulus.** The driver ends its
  log and the latches keep the last code, so the run's last samples were all 255 and
  the record found no final level for code 0. The record keeps only the edges before
  the log's end line, and the stimulus gives its first new code with the fall of
  test_en, so that the tightest case is the one run.
- **One fault run ran the whole clean specification.** A copy of the configuration
  with only the seven-atom fault, run with ``--only faults``, first ran every bench
  without the fault to show that the row passes, which is a whole sign-off run. It was
  stopped once the fault's own model runs had printed 0.956 to 0.965 LSB, and the clean
  run of ff1a295 caught it with the other faults.
- **The dynamic error sets the SFDR near Nyquist.** The model's full-scale step areas
  differ by 87 ps at tt and 175 ps at ss_cold between the rising and the falling step,
  and with a code that swings across most of the range every sample the difference
  folds into spurs at about -40 to -47 dBc. The power bench's own wave agrees: the mean
  of each 10 ns period of its 45.3 MHz sine gives 42.5 to 47.8 dBc as the window moves
  by 0 to 2 ns (clean-clone run of b1feb2b, 2026-12-20), where the settled levels give
  54.97 dBc. So the stretch SFDR row is not met, and the cause is the asymmetry between
  the cells' rising and falling transitions, not the static errors.

Planted faults
--------------

A circuit fault must move settle, osc_gain or test_saturation past its limit with a
figure, not a crash. Three slips were tried at one corner before one was kept:

- **Switch wells tied to vdd.** settle read 3.75 ns at ss_cold against 3.47 ns, still
  inside 5 ns, so the slip is not caught by settle.
- **Rail follower's gate on vdd.** settle read 3.68 ns at tt, not caught.
- **An inverting clock buffer on one tree.** Half the cells then take data on the
  falling edge, and the settle post script stopped on a missing window, which is a
  crash and no catch.
- **Load resistors twice as long.** settle reads 5.42 ns at ss_cold, so this slip is
  the planted circuit fault.

The circuit fault that moves a model figure is a half-unit drawn with seven atoms (a
second dummy place in the matrix). On the model's own test arrays a half-unit one atom
short moves the 90th-percentile INL after sorting from 0.29 to about 0.96 LSB, because no
pairing cancels a whole LSB in one unit.

Datasheet and spectrum
----------------------

- **The power bench's sine cannot show the converter's SFDR.** Its 64 samples hold 29
  periods, so the record is coherent and the quantisation error of the codes repeats
  with it. The codes alone give 54.97 dBc, and the whole circuit at tt with the
  identity map gives 54.97 dBc too (power bench of the clean-clone run of b1feb2b,
  2026-12-20). The demo prints both figures, and the SFDR rows stay with the model.
- **A windowed spur search read the DC lobe.** The first spur search of a record that
  is not coherent summed each spur over its main lobe and started two bins from DC, so
  a tone with a harmonic at -60 dBc read 51.3 dB. Spur centres now keep two lobes
  clear of DC as well as of the tone.

Count clock
-----------

Counts are taken only at 27 C and 1.8 V, on a die of any process and passives. The
ring's MIM timing capacitors move it by about 1.46 times across those dies, so no
nominal stays clear of every simple ratio of a fixed clock. The tester takes a coarse
count of half-unit 0 at gate_log2 = 0 with clk at 100 MHz, and ``ronsel.countclock``
picks the count clock from 100, 90 and 80 MHz that leaves the coarse ring furthest from
every ratio p/q of it with q up to 4, and at least 4% from it. The gate stays 2^G cycles
of the chosen clock, and the count path takes the clock as a parameter. Over 15 to
96 MHz the best of the three clocks leaves every ring at least 1/19 (5.26%) clear. The
least clearance falls near 63.2 MHz, between 2/3 of 100 and of 90 MHz, and near
94.7 MHz, between 100 and 90 MHz (unit test on a 5 kHz grid and at every window edge).

The ring at the count condition, from the oscillator's block deck with no mismatch
(``make count-clock-record`` at commit 382e9a9, 2026-12-21, recorded in
``doc/records/count_clock.txt``, 3.5 CPU minutes):

================  =========  ========  ==============  ============  =========  ===========
Process           Passives   Ring MHz  Coarse counts   Clock MHz     Clearance  3 sigma
================  =========  ========  ==============  ============  =========  ===========
tt                typical    75.36     48, 49          90, 90        11.65%     6.71%
ss                low        92.92     59, 60          100, 100      7.08%      3.22%
ss                high       63.68     40, 41          100, 80       4.48%,     0.58%,
                                                                     6.13%      1.75%
ff                low        85.69     54, 55          100, 100      14.25%     8.96%
ff                high       60.53     38, 39          100, 100      9.20%      5.11%
================  =========  ========  ==============  ============  =========  ===========

The clearance is that of the nominal half-unit's ring at the clock chosen from each
coarse count. The last column is the least clearance of the rings of half-units within
three sigma (4.2% of current) at that clock.

- **Half-units at ss with passives high.** At 63.7 MHz the ring sits near the one place
  where the three clocks leave little room. The nominal ring is 4.48% from 2/3 of
  100 MHz, but a half-unit three sigma high comes within 0.58% of it, and no clock of
  the set clears that whole band by more than 1.8%. The 4% margin holds for the
  counted ring only, and the half-units' own spread and the coarse count's step of
  1.56 MHz (2.5% there) are not covered by it. Whether the coupling in silicon is strong
  enough to pull a ring 0.6% away is not known here. At ss with passives low a half-unit
  three sigma high sits 3.22% from the 100 MHz clock itself.
- **The coarse count's step.** A count n over the 640 ns gate means a ring between
  (n - 1) / T and (n + 1) / T, and n / T is its unbiased estimate. A check of n / T
  against 15 to 96 MHz would refuse some rings just inside the range, so the procedure
  refuses a count only when its whole span lies outside (counts under 9 or over 62).
  Every ring from 15 to 96 MHz then passes, and the set clears every estimate that such
  counts give (14.06 to 96.88 MHz). Rings under 12.5 MHz or over 98.4 MHz are always
  refused.
- **osc_band_crossed.** The crossed-corner note above named the ring at ff, 1.98 V and
  125 C with passives high, 9.5% from clk/2. No count is taken there, so the row has
  left ``signoff/pending`` and the record above stands in its place.
- **The count bench's own clock.** The deck's table comes too late to set the deck's
  clock, and a coarse count of the whole core would add about 1 us of the whole core
  to the bench. The bench takes its coarse count through the count path from the
  oscillator's block deck with the sample's mismatch (10 s of CPU a run), sets the
  harness's clock source to the chosen clock with ``alter`` in its own control section,
  and then prints the deck's own ring and its clearance. Every other deck keeps the
  harness's 100 MHz. At 100 MHz the altered pulse equals the harness's (unit test).
- **A longer gate at a slower clock.** With the old allowance of 35 cycles beyond each
  gate, enough for a 20 MHz ring, the deck would run 2.87 us at 90 MHz against 2.64 us at
  100 MHz. The stop now allows 22 cycles and three periods of 0.8 times the coarse
  ring, so the deck runs 2.69 us at 90 MHz and 2.96 us at 80 MHz. The driver's log ended
  115 ns and 135 ns before the stop in the run below.
- **The bench checks its table's gain.** A ring locked to the clock would count alike
  over the table and still read no count error. The bench now fails when any segment of
  its own table gives a gain under 0.5.

The count bench at the chosen clock (``signoff sim signoff/ronsel.toml count --corner tt
--samples 2`` at commit c0a7cf7, 2026-12-21, while other work kept about six more ngspice
runs on the 8 cores):

=======  ============  =========  ========  =========  =====  =================  ============
Seed     Coarse count  Clock MHz  Ring MHz  Clearance  Gain   Counts (measured,  Run minutes
                                                              predicted)
=======  ============  =========  ========  =========  =====  =================  ============
1        47            90         74.39     10.20%     1.035  54, 54 and 52, 52  21.8
2        46            80         71.83     10.21%     1.061  59, 59 and 56, 56  22.6
=======  ============  =========  ========  =========  =====  =================  ============

count_check reads 0 counts on both seeds. The run took 44.4 CPU minutes in all
(``/usr/bin/time``, user and system), and the run minutes come from its run folders
(``scripts/bench_minutes.py``). The README's 46.1 minutes a run were taken in a whole
sign-off run, where the runs slow each other down, so the two are not compared here.

The dnl bench now sorts on counts at the procedure's clock. At tt on seeds 1 and 2 it
read 0.232 to 0.325 LSB sorted and 0.495 to 0.503 LSB unsorted (``signoff sim
signoff/ronsel.toml dnl --corner tt --samples 2`` at commit a545dbf, 5.3 CPU minutes for
both runs). The model bench, whose 2,000 draws now each pick their clock, read 0.3024 LSB
for inl_p90_sorted and 0.7617 LSB unsorted at tt (``signoff sim signoff/ronsel.toml model
--corner tt`` at commit e730efb, 2.0 CPU minutes), as in the clean-clone run of ff1a295.
The agree bench and ``make demo`` call the same procedure and were not run.
