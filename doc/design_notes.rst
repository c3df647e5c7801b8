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

- **One direction crossed later (L15).** The slave made q from sb and qb from q through
  one more inverter, and sb rose only through the pMOS stack clocked by ckb, so a cell
  switching towards outp crossed 101 ps (tt) to 157 ps (ss_cold) later than one switching
  towards outn. The slave is now two equal slaves, one fed from m and one from mb. At every
  rising edge of ck the gate that falls is pulled down through the same clocked nMOS stack,
  inverter and driver, whichever way the cell switches, and the gate that rises still
  follows it through the cross pMOS. ``make latch-record`` at commit 127012a
  (``doc/records/latch_crossing.txt``) gives crossings 256 and 254 ps after ck at tt, 444
  and 441 ps at ss_cold and 196 and 193 ps at ff_hot, with a worst difference over every
  pair of edges of 2.6, 2.8 and 5.8 ps. The off level stays 0.54 V above the tail at
  ff_hot, the cross-point is 0.05 to 0.14 V, and the rails sit within 5 mV of static at
  every edge in all four cell sizes.
- **The block deck counted a crossing at time zero.** The two slaves are separate latches,
  and at ss_cold the deck's operating point left both gates at 0.03 V, so the first
  "crossing" was read before any edge. The deck now sets the state that d = 0 leaves with
  a nodeset (Newton converges on this small deck, so the nodeset holds), and counts every
  sign change of gp - gn to catch one that no edge made.
- **Both slaves settle alike under gmin stepping.** The testmode deck's operating points go
  straight to gmin stepping, which drops nodesets. Each slave then settles with its stored
  node low (sb and s), so q and qb were both high and both gates of every cell were pulled
  down ("xcell0 does not steer into outp"). The old cell only had one slave, whose natural
  state happened to match code 255. A cross-coupled pair of clocked inverters between sb
  and s, tried in place of the two keepers, settled at its metastable point (both at
  0.83 V) on a one-cell deck, so it was dropped. An ``.ic`` holds its node through every
  step of a transient's operating point, so testmode now holds sb low and s high and takes
  each point as the first row of a 1 ps transient. On the whole core at tt one point cost
  46 s with all six latch nodes of every cell held, 29 s with s alone and 22.6 s with sb
  and s, against 12 s for an op. With s alone testmode took 7.2 minutes a run through
  ``signoff sim`` at tt (5.3 in the clean-clone run of ff1a295), and test_saturation read
  0.0116 to 0.0119%.
- **Both slaves start alike in every whole-circuit deck.** The first clean-clone run with
  the two-slave cell (commit 99e6ffe) read convert at ff_hot as 0.2362 LSB against
  0.0111 before. Its operating point had sb and s both high in every cell at ff_hot (both
  low at tt and ss_cold), so both switches of every cell were off and each tail sat
  at 1.25 V with its cascode crushed. When the first edges resolved the cells, the bias
  took about 100 ns to recover, and the first code-0 samples moved by 0.6 mV. An ``.ic``
  on s alone, with s high, made it no better, because sb then settled high and both
  gates still sat at the rail. The harness now holds sb high and s low in every cell
  through the transient's operating point, the state that the reset code gives, and
  convert at ff_hot reads 0.0115 LSB (``signoff sim`` at 81086ab). Holding both slaves
  also converges faster: a testmode point took 22.6 s against 29 s with s alone.
- **The stretch SFDR still misses at ff_hot.** With equal step areas the level-dependent
  charge sets the figure at ff_hot, where the model's step pairs fit 19.5 fF of crossing
  tail capacitance against 7.1 fF at tt and 5.4 fF at ss_cold, and sfdr_sorted reads
  52.46 dBc (``signoff sim`` model at 4a568fc). Two cuts of the estimated tail wiring were
  run on uncommitted copies: the route estimate from 22 to 5.5 fF gave 54.47 dBc with
  14.9 fF fitted, and that with the cell's own tail wire load from 6 to 2.4 fF gave
  54.87 dBc with 14.1 fF fitted. The wiring alone cannot close the row, and neither
  estimate is kept, because the route comes from the drawn cell row. Most of the charge is
  inside the array and the switch pair. A suspected cause, not tested, is the charge that
  each half-unit's mid node (eight atoms' drains and the 48/1.5 cascode's source and gate
  overlap) takes as the tail moves, divided by the cascode's gain, which falls at 125 C.
- **A one-femtosecond transient aborts.** ``tran 1f 1f`` wrote the operating point and
  then stopped with "Timestep too small", which voids a sign-off run. The transient is 1 ps.
- **Binary cells as copies (L16).** The 2 and 4 LSB cells were two and four whole 1 LSB
  cells, so ck_b carried 21 flip-flops against 17 on ck_a. ronsel_latch_lsb1, lsb2 and lsb4
  are now one flip-flop and one driver each, with switch, driver and cross pair scaled to
  the current (the 8 LSB cell is the half-unit's), so each tree carries 17 flip-flops.
  The binary tails' route estimates are scaled with their current (1/8, 1/4 and 1/2 of a
  half-unit's 22 fF). settle reads a skew of 0 ps between the trees, because each tree is
  one net with its wire load lumped in the schematic.
- **The default reltol scatters step areas.** With trtol at 1 and the default reltol, the
  settle deck at ss_cold read its two full-scale rises as -1367.4 and -1390.2 ps, so the
  worst rise-to-fall difference was 23.3 ps. The gate of cell 29 fell about 20 ps earlier
  in the first. The same deck at reltol 1e-4 read -1367.0 and -1367.2 ps and a fall of
  -1378.5 ps, a difference of 11.4 ps (run by hand on 2026-12-21 from the ``signoff sim``
  folder of commit 83b469a). The settle deck and the step decks of the model and power
  benches now run at reltol 1e-4.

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

Model dynamics
--------------

The model takes its dynamic terms from one whole-core deck at its own corner. The driver's
step pattern gives full-scale steps both ways, then 16 half-units stepping each way at the
low and at the high end of the range (0 to 128, 127 to 255 and back), first under the
identity map and then under the mirrored map, so that each set of half-units steps at both
ends. The map changes only while every half-unit is off. Each step's area is taken between
its normalised shape and an ideal step at clk's crossing at the core, over one period.

- The full-scale areas set the switching term, as before.
- Every tail follows the output that its cell feeds, and the charge that it takes is lost to
  that output. A cell that crosses moves its tail by (a + b - 255) I_LSB R from code a to b,
  and a cell that stays moves it with its output. Two effective capacitances a tail stand
  for this charge, one for crossing and one for staying cells.
- The crossing capacitance is fitted to the difference between the two steps of a pair,
  where the same half-units switch the same way, and the staying one to the pairs' mean
  against the full-scale step, in which no tail moves.

The model bench converts tones of 51, 101, 255 and 463 periods in 1024 samples (4.98, 9.86,
24.90 and 45.21 MHz) and prints the worst sorted SFDR beside the stretch row's. Every SFDR is
taken from sample means, so it leaves out the sinc of the hold.

The power bench runs the step pattern and then the 64-sample sine (its last sample first,
so that the record repeats) in one deck with nominal devices at tt. The model converts the
same codes with that deck's cell currents (read at the transient's operating point), its
load (from the settled full-scale step) and its step shapes. Each code's static level,
from the same cell currents, is taken out of both records, and the residuals' second and
third harmonics are compared in amplitude. The project's row dynamic_agreement holds the
worse of the two within 2 dB.

Figures from ``signoff sim signoff/ronsel.toml model --corner CORNER`` and
``signoff sim signoff/ronsel.toml power --corner tt`` at commit 48d896a on 2026-12-21. The
SFDR is the figure that nine draws in ten meet or beat, sorted map.

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
full-scale rise area (ps)       -964.4      -1446.8     -786.8
full-scale fall area (ps)       -1097.8     -1625.5     -875.4
crossing tail capacitance (fF)  7.05        0.11        21.10
staying tail capacitance (fF)   5.33        7.06        20.62
SFDR at 4.98 MHz (dBc)          57.43       55.21       59.91
SFDR at 9.86 MHz (dBc)          53.17       50.75       56.32
SFDR at 24.90 MHz (dBc)         47.08       44.14       50.75
SFDR at 45.21 MHz (dBc)         43.32       39.63       47.28
SFDR unsorted, 45.21 MHz        41.43       38.08       44.82
==============================  ==========  ==========  ==========

On the power bench's sine the residual's second harmonic is -44.09 dBc in the run and
-43.44 dBc in the model, and the third -64.75 and -63.08 dBc, so dynamic_agreement reads
1.67 dB. The second harmonics' phases agree within 1 degree and the third harmonics' within
9 degrees. With the model's rise and fall areas set equal, its second harmonic falls to
-94.8 dBc, and a unit test on the recorded sine (``tests/cases/power_sine_tt.json``,
written by the power bench at 48d896a) holds that this fails the comparison.

- **xtrtol=7 moves the step areas.** The model's step deck was run by hand at tt on
  2026-12-21 from the model bench's folder, at print steps of 1, 0.5, 0.2, 0.1 and 0.05 ns.
  With ``xtrtol=7`` the full-scale rise area read -1064.8, -1065.1, -1064.8, -1037.2 and
  -990.5 ps and the fall area -1122.5, -1128.8, -1158.2, -1124.4 and -1105.2 ps, so their
  difference moved from 58 to 115 ps (87 ps in the landed model). With trtol left at 1 the
  rise read -964.4, -964.4, -966.5 and -962.6 ps at 1, 0.3, 0.1 and 0.05 ns and the fall
  -1097.8, -1098.9, -1093.4 and -1088.9 ps, a difference of 126 to 134 ps. The earlier A/B
  run that chose ``xtrtol=7`` compared settled levels only. The step decks of the model and
  power benches now keep trtol at 1 with a 1 ns print step. The settle deck still runs at
  ``xtrtol=7``, and its figures were not taken again.
- **The sorted SFDR falls with it.** At trtol 1 the full-scale areas differ by 133 ps at tt,
  179 ps at ss_cold and 89 ps at ff_hot, and the stretch row reads 43.3, 39.6 and 47.3 dBc
  against 46.9, 39.8 and 45.8 dBc in the clean-clone run of ff1a295.
- **A pair of different half-units.** The first pair, 0 to 128 against 127 to 255 under the
  identity map, switches half-units 0 to 15 in one step and 14 to 29 in the other. At
  ``xtrtol=7`` the rising pair read -1071.3 and -1034.7 ps and the fit gave a negative
  capacitance. The same deck with the mirrored map read -1017.3 and -1098.0 ps, so rising
  steps of half-units 0 to 15 were 54 to 63 ps later than those of 14 to 29 at either level,
  with falling steps within 4 ps. At trtol 1 the two sets differ by 5 to 23 ps at tt, and
  at ss_cold by 43 to 57 ps in rising steps and 4 to 41 ps in falling ones, half-units 14
  to 29 being the later. These sets differ both in clock tree (ck_a and ck_b) and in the
  extracted array's capacitance on their tails (13.2 against 8.6 fF on average), and these
  runs do not tell which causes it. Pairs of the same half-units under two maps keep it out
  of the crossing capacitance.
- **Crossing cells alone give the wrong third harmonic.** With the tail charge of crossing
  cells only, as first planned, the fitted model put the third harmonic of the power bench's
  tt sine at -74 dBc and about 100 degrees from the run's. Adding the charge of the cells
  that stay on one side (a code-dependent capacitance on each output), with the same
  capacitance, brings its phase within 5 degrees. Because that term goes with the step's
  size, it peaks near Nyquist, not at a quarter of the sample rate.
- **One capacitance for both missed by 4 dB.** With one capacitance for both kinds of cell,
  fitted to the pair differences alone (7.05 fF at tt), the model's third harmonic was
  -60.61 dBc against the run's -64.75 dBc, and dynamic_agreement read 4.14 dB at commit
  8aad33d. The staying capacitance was then fitted on its own from the same steps (5.33 fF)
  after that comparison had been seen. It comes from the steps alone, not from the sine.
- **Scatter of the step areas.** At trtol 1 the mid-code areas move by up to 19 ps between
  print steps, and the fitted crossing capacitance between 6.4 and 9.6 fF at tt. The run's
  and the model's residuals still differ by 0.088 LSB rms over the 64 samples, about
  -73 dBc in each bin, which could move the comparison of a harmonic near -65 dBc by up to
  about 3 dB, so the row's 1.67 dB against 2 dB lies within that scatter.
- **After equal step areas.** With the rise and fall areas set equal and these tail
  capacitances, ideal cells give 60.9, 57.0 and 50.9 dBc at 45.21 MHz at tt, ss_cold and
  ff_hot (a numpy run of the model, no mismatch and no noise), the worst tone at every
  corner. At ff_hot the tails would then hold the stretch row.
- **Cost.** The power deck runs 857 ns at trtol 1, and took 7.9 CPU minutes through
  ``signoff sim`` at 48d896a on a machine at a load near 4, against 4.8 minutes for the same
  deck at ``xtrtol=7`` before 8aad33d and 9.2 minutes for the 780 ns sine in the clean-clone
  run of ff1a295. The model bench took 2.4, 3.2 and 2.9 CPU minutes at tt, ss_cold and
  ff_hot in the same conditions.

Model spread against the dnl bench
----------------------------------

The agreement row compares the model with one seed's own cell currents, so it never
exercises the model's atom sigma or its corner member. We hold the spread instead.
``make dnl-record`` reads the dnl bench's worst absolute DNL at the unit transitions of
every seed and corner, sorted and unsorted, from a run's folder, together with what the
model bench measured at each corner: the cell of every atom, the nominal cell currents,
the atom sigma, the corner slope and residual, the output conductance, the load and the
oscillator table. It writes ``tests/cases/dnl_record.json``. ``tests/test_dnl_spread.py`` then draws
2,000 arrays at each corner with the model's own functions and seeds, sorts each on its
typical member, and requires the median of the six seeds to lie within the model's 5
to 95% band of the same figure.

The first record was read from ``signoff sim`` runs of dnl and model at tt, ss_cold and
ff_hot at commit 9782368 (2026-12-21, one core each). The bands below were computed
with the test's own functions on that record.

========  ========  ================  ==============  ==============  ==============
Corner    Figure    Median, 6 seeds   Model 5 to 95%  Sigma doubled   Sigma halved
========  ========  ================  ==============  ==============  ==============
tt        sorted    0.153             0.051 to 0.360  0.103 to 0.720  0.026 to 0.180
tt        unsorted  0.313             0.235 to 0.599  0.470 to 1.201  0.118 to 0.299
ss_cold   sorted    0.167             0.056 to 0.390  0.111 to 0.778  0.028 to 0.195
ss_cold   unsorted  0.338             0.254 to 0.647  0.508 to 1.298  0.127 to 0.324
ff_hot    sorted    0.136             0.046 to 0.323  0.093 to 0.646  0.023 to 0.162
ff_hot    unsorted  0.281             0.211 to 0.537  0.422 to 1.076  0.106 to 0.269
========  ========  ================  ==============  ==============  ==============

All figures are in LSB. The model's band holds every median, and the unsorted figure
leaves the band at every corner with the atom sigma doubled or halved.

- **The sorted figure cannot see a wrong sigma.** Its band spans a factor of about
  seven, because after sorting the worst transition is set by a few residuals and the
  binary cells. It holds the transistors' median with the sigma doubled or halved, so
  the test catches a wrong sigma on the unsorted figure alone.
- **The unsorted median sits low in the band.** At every corner it lies at the
  model's 27th percentile, where the sorted median lies at the 49th to 50th. Resampling
  sets of six from the model's draws gives a median that low in 8% of sets. The tt
  half-unit currents of the same runs (``currents.log`` of each dnl sample, spread
  about each seed's mean and pooled over six seeds) spread by 1.25%, against 1.36% from
  the atom sigma of 3.834% over eight atoms. The unsorted bands scale with the sigma,
  so the test passes for a model sigma from about 0.53 to 1.33 times the measured one,
  and the halved model misses by only 4 to 5% of the figure (0.313 against 0.299 LSB at
  tt).
- **Cell currents only in the decks' logs.** The model bench prints its atom sigma,
  slope, residual and load, but its cell currents, conductances and oscillator table
  stay in ``array_tt.log``, ``array_corner.log`` and ``oscillator.log``. The record
  reads them from there with the bench's own conductance rule and checks the load
  against the printed one and the atom count against the netlist. A change to that
  rule in the bench must be made in ``scripts/dnl_record.py`` as well.
- **Two folder layouts.** ``signoff sim --out F`` writes ``F/spec/BENCH``, and a whole
  run writes ``build/signoff/ronsel/spec/BENCH``. The record reads both, takes each
  sample from exactly one of the folders it is given, and fails on a missing seed, a
  header with another seed, a figure that is not a number or a sample given twice.
- **Run cost.** With one core each on a machine shared with other jobs, the 6 dnl
  samples took 17.4, 17.0 and 16.5 CPU minutes at tt, ss_cold and ff_hot, and the model
  bench 2.0, 2.7 and 2.7. The tt dnl figure is its wall time, the others are user and
  system time from ``/usr/bin/time``.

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

Drawn bias and switch cells
---------------------------

The bias and the four switch cells are drawn by ``layout/ronsel_bias.tcl`` and
``layout/ronsel_latch.tcl`` and simulated from their extracted netlists in every
whole-circuit row. The oscillator and the loads are still schematics.

- **Bias dummies failed LVS.** The ring of dummy atoms around the reference half-unit
  has its drains and sources on vdd but its gates on vbp, a signal net, so signoff does
  not drop them as shorted dummies ("pfet_01v8: 3 in the layout, 2 in the schematic").
  The schematic now lists the 18 dummies as ``ronsel_atom`` instances, as the array's
  schematic does. They carry no current and add about 0.1 pF to vbp beside the 2 pF of
  CBP.
- **Bias capacitors larger than the kit's generator.** Magic's MIM generator stops at
  30 um, and CBP and CBC are 31 by 31 um. They are painted directly, and both DRC decks
  pass.
- **A cell drawn over its last run.** Magic loaded the previous run's cell from disk
  and painted over it, which gave DRC errors that were not in the script. The script
  deletes the file before it loads the cell.
- **Port labels off their nets.** The ck and d labels landed beside their own tracks,
  so LVS left a gate net unmatched. Labels now sit at the left end of each net's own
  track.
- **First routing too heavy and unequal.** Two tracks a net, and q and qb taken out to
  metal3 columns at the margins, put the crossing 0.70 ns after ck and the two
  directions 19.3 ps apart at tt. Each net now has one track, the mirrored pairs (q and
  qb, s and sb, gp and gn) sit at mirrored places, and the stubs are minimum width.
- **Metal3 too close to the MIMs.** capm.11 keeps unrelated metal3 1.34 um from a MIM,
  so the metal3 columns moved out and the cell grew to 24 um.
- **Well ties and abutment.** Ties butted against the rail replica's pFETs broke
  nsd.5b and diff/tap.3, so they are a separate strip. The n-wells run to the cell edges
  and the output columns sit 0.4 um in, so that a row of cells is clean in Magic's DRC
  (the KLayout deck was not run on a row).
- **The drawn flip-flop is slower.** The minimum-size flip-flop drives 4 to 13 fF of
  wire on each node (ckb 10.1 fF, q and qb 6.5 fF, s and sb 3.7 fF), so the gates cross
  0.53 ns after ck at tt, 0.96 ns at ss_cold and 0.38 ns at ff_hot, against 0.24, 0.43
  and 0.18 ns on the schematic (the switch cell's configuration in the clean-clone run of
  243191d, and ``make latch-record`` on the schematic, 2026-12-21). Stripping the
  wire capacitors from the extracted netlist gave the schematic's timing back. The cell
  was kept, because settle still holds with 0.6 ns to spare at ss_cold. Wider ckb and
  slave inverters would recover the delay, at the price of a new schematic.
- **Output wiring.** Each cell carries about 9.6 fF on each output, mostly the metal4
  column from the switches down to the output buses at its bottom edge, so 34 cells put
  about 0.33 pF on each output. The estimated output and clock wiring of ronsel_core
  now counts only the links between the rows, because the rows' buses are inside the
  cells.
- **Device probes.** The extracted cells number their devices afresh, so the benches'
  probes of the switch and test-switch currents found nothing. ronsel_core now has a
  0 V source between each tail and its cell and one between the cells and the
  oscillator, and the benches read the cell currents and the counted bus current by
  name. The park record (``make park-record``) still runs on schematic cells and keeps
  its device probes.
- **Rows held on schematics.** The first bias and switch-cell configurations listed
  ronsel_load and ronsel_osc, which are not drawn, so signoff held their rows on the
  schematics. Their decks now take the load's resistors and the oscillator's bus diode
  as kit devices, and list drawn cells only.
- **Start state with the extracted cell.** The latch block deck's ``.nodeset`` is lost
  when the operating point falls back to gmin stepping, which it does with the extracted
  cell at ss_cold, and both slaves then started alike. The switch-cell configuration's
  deck sets the start with ``.ic``.
- **testmode outlasted its time-out.** The first clean-clone run on the drawn cells
  stopped both ss_cold runs of testmode at 20 minutes, after 24 and 25 of their 30 parks,
  because each operating point of the whole core now goes through gmin stepping with the
  extracted cells' capacitors and nodes. The bench's time-out is now an hour; the parks
  are not fewer, because test_saturation is judged on every half-unit.
- **An ideal copy in the crossing deck.** The first crossing deck held the other 33
  tails at 0.79 V and sent their current into outn through a current-controlled copy of
  the hold source, an ideal element between the array and the load. The other tails now
  join on one node that the 16 other cells of the tree steer into outn. The crossing
  difference stayed at 1.97, 3.16 and 2.05 ps (``signoff run signoff/ronsel_latch.toml``,
  2026-12-21, after commit cd293a9).
- **Time step in the crossing deck.** With a 20 ps step limit ngspice stopped at the
  last time point with "Timestep too small" at two stop times, so the deck uses 10 ps.
- **The top rail's tap and the followers' hvi.** The native followers (nfet_03v3_nvt) are
  3.3 V devices, and Magic writes hvi 0.185 um past their diffusion. The kit's rules keep
  any diff or tap outside hvi 0.18 um from it (hvdifftap.23), and neither DRC deck that
  signoff runs flags a tap nearer than that: both passed the cells with the vss rail
  0.23 um above the pull-down row, its tap 0.115 um from hvi in two places in each cell.
  The rail sits 0.3 um above the row, which leaves 0.185 um, and ``tests/test_layout_hvi.py``
  draws the four cells and measures them with KLayout. The switch tier above moved up with
  the rail; latch_crossing at tt reads 1.97 ps (``signoff sim`` at 5d889fb), as in the
  clean-clone run of aa6a605.

Floorplan of the tails
~~~~~~~~~~~~~~~~~~~~~~

A cell is 24 by 37 um, so 34 cells in one row would be 816 um long under an array 60 um
wide. The cells stand in two rows of 17 at a 24 um pitch, centred under the array, one
row for each clock tree. The near row holds cells 17 to 29 with the four binary cells at
its middle columns, the far row cells 0 to 16. Each tail runs on 0.4 um metal3 at a 2.4 um
pitch (0.091 fF/um, which Magic extracted on 2026-12-21 from a 100 um test wire with
neighbours on both sides, drawn for the purpose and not kept) from its cascode lane to its column, and a far-row tail drops a further 37 um. The
half-unit routes are 42 to 210 um (mean 121 um, 0.4 to 19 fF), and the binary routes 6,
9, 25 and 41 um, close to their currents' ratios. ronsel_core gives each tail its own
estimate with its length.

Before and after at tt
~~~~~~~~~~~~~~~~~~~~~~

Before: the clean-clone run of 81086ab (2026-12-21), with the bias and the switch cells
as schematics with estimated wire loads and every tail route estimated at 22 fF. After:
``signoff sim signoff/ronsel.toml BENCH --corner tt`` at commit 6576779 (2026-12-21), on
the drawn array, bias and switch cells with the floorplan's routes.

==============================  =================  =================
Figure at tt                    Before             After
==============================  =================  =================
count_check (counts)            0                  0
ramp (LSB)                      0.0003             0.0019
dnl_sorted (LSB, 6 seeds)       0.085 to 0.326     0.087 to 0.323
inl_p90_sorted (LSB)            0.302              0.297
sfdr_sorted (dBc)               59.56              61.86
model_agreement (LSB)           0.0007 to 0.0011   0.0022 to 0.0025
convert (LSB)                   0.0162             0.026
settle (ns)                     2.28               3.28
power (mW)                      4.36               4.78
osc_gain                        1.068              1.162
test_saturation (%)             0.0116 to 0.0119   0.0107 to 0.0111
dynamic_agreement (dB)          0.97               3.44
step_area_difference (ps)       7.81               7.8
tree_skew (ps)                  0                  0.04
==============================  =================  =================

At the other corners settle reads 4.38 ns at ss_cold, and the model gives sfdr_sorted
60.42 dBc at ss_cold and 53.83 dBc at ff_hot (52.48 before), with 16.5 fF of effective
crossing tail capacitance at ff_hot against 21.1 fF before. settle and power grew with
the slower flip-flop and the output wiring above. The core's power rose from 2.66 to
3.08 mW, most of it the cells' own wiring charged at each clock.

- **The residual comparison no longer holds.** With the cells drawn, the transistors'
  residual third harmonic fell from -62.83 to -69.40 dBc and the model's only to
  -65.96 dBc, so dynamic_agreement reads 3.44 dB. The spread of the tail routes was
  suspected and ruled out three ways (``signoff/pending`` has the figures): cell by cell
  weights in the model's fit, every route padded to the longest, and every route at the
  mean. Output conductance in the static levels changed nothing. After the linear part
  of each step is taken out, model and run still differ by 0.03 LSB rms a sample. The
  row stays pending.

Front end: DEM, sleep and tester pins
-------------------------------------

The front end registers each code on the rising edge of clk and drives hu_d and lsb_d on the
falling edge, in both modes. Each half-unit is on when the registered unit count passes its
place, which in normal mode is its static map position.

In DEM mode the units stand in a list whose first n entries are on, n being the unit count of
the last sample; normal mode leaves them in the order of their positions. A rise of k takes
the m units off as candidates in their list order, a fall the n units on. The draw r turns
the candidates round to start from the one at rank r, and a rise then switches on the first
k of them, a fall switches off the last k. Each candidate switches with probability k/m. The
turn moves each place by an amount that depends only on that place, n and r, so every
half-unit keeps its own copy of its unit's place and works out its next place with two
compares and a 4-bit add, reading no other half-unit; the two copies of a unit agree because
they start from the same map position and take the same steps. The shared amounts (r, n + r,
n - r) are looked up in the DEM cycle, by the registered count, in a table of r against every
m. The tables are registered two DEM samples ahead, so that the multiply does not sit in a
cycle with the selection. Outside DEM mode two sets of kit and2 gates hold the step's counts
at zero, so the lookups and every half-unit's step logic stay still. The places, the tables
and the LFSR are registered only in samples taken in DEM mode, behind a kit clock gate
enabled by dem_en.

Sleep, test_en and test_start enter through two-flop synchronisers. Every register but the
reset and sleep synchronisers sits behind a kit clock gate (sky130_fd_sc_hd__dlclkp_1) that is
off in sleep. The DEM registers and the test registers have gates of their own, which take clk
with the sleep enable as well: the DEM gate runs in DEM samples, and the test gate in test mode
and until the test registers come to rest after it. The gated clock gives one more edge after core_sleep rises, so a count in
progress ends with a count of zero, as a fall of test_en does.

=====================  ==========================================================
Event                  Front end, in rising edges of clk
=====================  ==========================================================
sleep rises            core_sleep, tsel all ones and osc_en low after 2 edges;
                       the gated clock stops from the 4th
sleep falls            core_sleep falls at the 2nd edge; the code at the 3rd edge
                       is the first registered, on hu_d at that edge's fall
test_en, test_start    acted on 2 to 3 cycles after the pin moves
=====================  ==========================================================

- **DEM loop too slow for the slow corner.** The first cut counted each candidate's rank
  along a chain of 14 adders and multiplied the draw in the same cycle. Timing of the
  synthesised netlist at ss_100C_1v60 after the floorplan's sizing gave -6.5 ns. The draws
  for the next sample are now registered with each sample, the ranks come from the DEM
  register alone through a tree of three-input counters, and the run's end and wrap are
  added to the draw before the ranks arrive. The same check gave -1.9 ns, with placement's
  buffering and sizing still to come.
- **Pin isolation in front of the rank count.** Gating the DEM state with dem_en, to hold
  the logic still in normal mode, put the pin's 2 ns input delay in front of the count. The
  ranks of the first DEM sample are taken from the plain thermometer instead, so only the
  DEM register feeds the count.
- **A widened inversion.** `~code[7:4]` inside a 20-bit product is widened before it is
  inverted, so the rising draws were wrong and eight units switched for a step of five. The
  count of units off is now a 4-bit signal of its own.
- **Routing muxes toggling with every code.** In the synthesised netlist on the sine, the
  15-to-1 routing muxes and their fanout buffers drew about 0.3 mW. Normal mode now compares
  the unit count with each half-unit's map position, and the muxes carry only the DEM state.
- **Synchronisers would move every transistor deck's test timing.** The cosim driver runs
  its stimulus two cycles ahead and delays code and map by two cycles, so the front end's
  outputs in every deck are those of the design without synchronisers. Only a count that
  starts after another one's count_valid comes two cycles later (the count deck's second
  count), and tsel falls two cycles earlier than osc_en when test mode ends.
- **The power run measured the wrong window.** The dump opened at the first sample after
  reset, so it held the step pairs and two map changes and only 52 samples of the sine,
  and the report took the idle osc_clk at its 200 MHz definition. The dump now opens at the
  sine's first sample, and the report removes the osc_clk clock before it reads the activity.
- **The first DEM sample's draws through the loop.** A table of the draw against every number
  of candidates, worked out from the LFSR in the same cycle, put the multiply back in front of
  the rank compare: -4.8 ns at ss_100C_1v60 after clock tree synthesis. The table is now
  registered with each DEM sample, for the sample after it.
- **The DEM gates behind the sleep gate.** Fed from the sleep-gated clock, the DEM registers'
  clock came a gate later than hu_d's and took about 0.3 ns from the half cycle of the DEM
  routing. Each gate now takes clk, with the sleep enable in its own enable.
- **Clock trees of clkbuf_16.** The stock tree built every gated clock of under 60 sinks from
  clkbuf_16, with dummy loads, and delayed the synchronisers to match the gated trees. After
  clock tree synthesis at tt that tree drew 0.53 of 1.65 mW. The flow now builds it from
  clkbuf_4 and clkbuf_8 without them, and the ports get no buffers, because the core buffers
  every input that the front end drives.
- **The testbench outgrew its time-out.** After the power changes the two long DEM runs
  of 40000 samples took the logic bench past its 5 minutes. They are now 20000 samples each.
- **The DEM routing's half cycle after the flow.** The first complete flow run (a92aac4) met
  the DEM loop but missed setup by 0.16 ns on eleven paths from the DEM routing copy to hu_d:
  the copy's clock came 0.4 ns late from the DEM gate's tree of about 130 sinks, ahead of two
  mux4 levels. The DEM gate's enable also slewed past its limit on a weak gate with a long
  wire. The copy now has a clock gate and a small tree of its own, and one and2_4 drives both
  enables.
- **Rank bounds moved onto the count.** Turning a rise's bounds into bounds on the count of
  units on saved one rank count a position, but put a subtraction of the pin-derived run end in
  front of every compare. The placed design then missed setup by 1.2 ns on the DEM loop after
  global routing (run of 200cb09, stopped there), and the change was taken back.
- **The routing copy's own gate moved the skew onto the loop.** With a small tree of its own,
  the copy's clock came early, so the DEM loop, launched on the DEM gate's late clock, missed
  setup into the copy instead (-0.27 ns at the end of the run of d4d70bf). The gated
  trees are not balanced against each other, because the flow builds them without insertion
  delay. The list-order selection below has no routing copy.

- **The rank count was longer than a cycle.** The first DEM selection counted the runs in
  the positions' own order, so each candidate's rank was a count of the units below it, and
  counting and comparing took about 8.5 ns of logic at ss_100C_1v60 after the DEM state's
  clock gate. Four flows ended short: 14 violations and -0.16 ns with the draws registered
  ahead (make flow at a92aac4), 31 and -0.27 ns with a routing copy on a gate of its own and
  small clock trees (d4d70bf), -0.21 ns after global routing with the kit's default clock
  tree and the normal-mode compare registered from the code pins, and -0.44 ns with a copy
  of the unit count without reset (both make flow on uncommitted copies of 5819038). The
  selection now counts the runs in a list order that each step turns round, so that every
  half-unit moves its own place by an amount shared by all, and no count of ranks is left.
  The model and the bench's reference changed with it.
- **Routing written as an AND-OR still synthesised to a mux.** The 15-to-1 routing was
  written as an AND-OR against each half-unit's one-hot map position to shorten the half
  cycle before hu_d, and Yosys rebuilt the same mux4 chain from it (the run above with the
  default clock tree). The list order leaves no routing: each half-unit's own place gives
  its state.
- **The turn's amounts behind a table lookup.** The first list-order selection looked r up
  in the registered table by n in the selection's own cycle and added it to n there: the
  flow met the loop but missed by 0.20 ns after global routing, from a table register
  through the lookup and two adders into hu_dem (make flow on an uncommitted copy,
  2026-12-21). The amounts are now registered a sample ahead from the code pins, and the
  tables two DEM samples ahead.
- **The LFSR a word behind.** With the tables two samples ahead, the LFSR's reset value was
  left one word short, and the RTL's unit states parted from the model's at the 13th code
  of ``tests/test_dem_rtl.py``. The LFSR now resets to the third word and gives its low 16
  bits to the table without a step in between.
- **A compare a half-unit decoded once instead.** Decoding the unit count once and taking
  each half-unit's unit by its map position missed the half cycle before hu_d by 0.39 ns
  after clock tree synthesis, against 0.18 ns for the compare (make flow on uncommitted
  copies, 2026-12-21), because synthesis folded the decode into the map's select. The
  compare stayed.
- **The map check in front of the code's path.** The check that every position holds two
  half-units is a chain through all 30 nibbles, and synthesis, which sees no false path,
  shortened that chain at the cost of the code's path behind it. A kit buffer on each
  position bit now parts the two.
- **Adder and majority cells at the slow corner.** The flow extracts the kit's full and
  half adders from every 4-bit compare and sum, and ABC then builds the compares as ripples
  of maj3 cells, each 0.6 to 1.1 ns at ss_100C_1v60 (0.85 ns typical in the paths of the
  runs above). The flow's configuration now has no adder map and does not use maj3. The
  same sums and compares written out as gates in the RTL were tried first: they slowed the
  front end's bench in Icarus from about 1.6 to 5 minutes and were taken back.
- **One dem_q for 150 loads.** dem_q picks every half-unit's place or map position and its
  hu_d; through its buffer tree it took 1.4 ns of the DEM cycle (-0.03 ns after global
  routing, make flow on an uncommitted copy, 2026-12-21). It is now five kit flip-flops of
  six half-units each, since synthesis merges copies written in RTL.
- **Hold buffers on the selection's cycle.** The code pins reach hu_dem through a compare,
  and the DEM clock comes about 2.4 ns after clk, so the flow's hold repair put delay cells
  of about 1.2 ns at the slow corner in front of hu_dem, on the long paths as well. Kit delay
  cells on the step's own copy of the pins were tried (make flow on an uncommitted copy,
  2026-12-21): the hold repair still put one at hu_dem and the run ended no better (+0.03 ns
  after clock tree synthesis against +0.06 ns without them), so they were taken back.
- **Pins beside the last power strap.** With the list-order front end the die is 410 um
  across and the power grid's last met4 strap runs along its right edge; the met3 pads of
  its vias stood too close to the met3 pins there, and detailed routing ended each
  iteration with the same eleven spacing violations (make flow on an uncommitted copy,
  2026-12-21). The flow places no pins on the right edge.
- **The wakeup bench half a cycle off the front end.** The bench dropped sleep and tsel just
  after a falling edge of clk, as planned before the front end's synchroniser was written;
  the landed front end moves core_sleep and tsel just after a rising edge. The bench now
  drops them 0.3 ns after its second rising edge (527.52 ns against 531.52 ns before, at
  ss_cold, clean-clone run of e6335fe).
- **The turn's gating folded into every half-unit.** The turn's amounts were registered
  every sample from the code pins, and synthesis folded their gating by dem_en, written as
  RTL ANDs, into each half-unit's logic. In normal mode the 16 turn registers, their table
  lookups and the step logic of every half-unit toggled with the code, and the code pins
  reached hu_dem through a compare, so the hold repair delayed them by about 1.2 ns at the
  slow corner. The turn's registers and hu_dem are gone. The amounts are looked up from
  code_q in the DEM cycle, the step's counts are gated by kit and2 cells, which synthesis
  cannot fold, and hu_d compares the registered count with the place or map position. An
  Icarus run of the old and new front ends side by side on 400,000 random samples, with
  dem_en, the map, sleep, the tester pins and rst_n changing, gave no difference on any
  output at 1 ns steps (199,365 DEM samples). After clock tree synthesis at tt (estimated
  wires) the front end fell from 2.00 to 1.09 mW, and the routed run gives 1.07 mW (below).
  The lookup in the DEM cycle had missed by 0.20 ns when hu_dem's compare was in that cycle
  as well; the worst setup slack after clock tree synthesis is now +0.12 ns, on the half
  cycle from dem_q to hu_d.
- **Offsets a half-unit grew the netlist.** The first cut took each rise's bound from the
  place's offset above n, so that a single add followed the lookup. Its two extra sums a
  half-unit gave 8,260 cells against 7,299. The sums n + r and n - r are now shared after
  the lookup (7,281 cells).
- **Sample pins on one edge.** Placing clk, code, dem_en, hu_d and lsb_d on 150 um of the
  left edge pulled the hu_d flip-flops there but left each compare beside its half-unit's
  place, and the resizer drove the long D nets with buf_12: 1.19 mW after clock tree
  synthesis against 1.09. The pins are placed freely as before.
- **Denser placement.** A placement density of 0.65 in place of 0.45 gave 1.05 mW after
  clock tree synthesis. It was not taken up, because denser placements left thousands of
  met1 shorts (front end flow, above) and the saving is small. Leaving out buf_12 and buf_16,
  which drive code_q's unit count, also gave 1.05 mW, but with setup slack of +0.003 ns after
  clock tree synthesis against +0.12 ns. A sink cluster diameter of 600 um in place of 300 um
  built the same clock trees.

The DEM spread is tested over the two long runs with uniform codes: each position's
selections against the sum of k/m over the samples where it was a candidate (bound 4.5
standard deviations), and each start rank's histogram against uniform (chi-square bound
(m - 1) + 6 sqrt(2 (m - 1))), the start rank being the draw of the bench's reference, whose
unit states hu_d has matched at every sample. These tests are listed by the bench and kept
out of its failure count, because they are statistical. With the runs counted in the
positions' own order the draw failed them on the identity map run: position 14 was chosen
about 6.6% less often than k/m (-10 standard deviations). Each sample takes 16 steps of the
31-bit register, so the first twelve new bits, the top of x, are sums of bits that the draw
two samples earlier put in. With the runs counted in the list order every test is within its
bound on both runs (0 of 58 outside; the worst position is 2.24 standard deviations off,
the worst chi-square 40.0 against 43.6), from the logic bench run by hand on the tree of
the list-order selection.

Power in the flow's report on the sine, at tt:

==========================================  =========  ==========================================
Design and report                           mW         Run
==========================================  =========  ==========================================
before: steps window, osc_clk at 200 MHz    1.70       the committed record of 1ac2909
rank count: the sine, osc_clk idle          1.38       make flow at d4d70bf
list order: the sine, osc_clk idle          1.99       make flow at 6d773a9
turn looked up in the DEM cycle             1.07       make flow at f8b51ca (the record)
==========================================  =========  ==========================================

The run of 6d773a9 (its tree held uncommitted edits of the design notes only, so its record
read 6d773a9-dirty) ended with no violation, setup slack +0.182 ns and hold slack +0.114 ns.
A copy of it with the flow's setup repair margin at 0.15 ns gave +0.199 ns and 2.04 mW (make
flow on an uncommitted copy, 2026-12-21); the margin is not kept. In that run the turn's
registers and the step logic of every half-unit toggled with the code in normal mode (the
turn's gating, above). The runs of a92aac4 and d4d70bf, with the rank count, ended with 14
and 31 violations (worst -0.16 and -0.27 ns). In the placed design of d4d70bf at tt (clock
tree synthesis, estimated wires) the 30 hu_d flip-flops and their outputs drew about
0.26 mW, the compare of the unit count against each half-unit's map position with its
fanout buffers about 0.15 mW, the clock trees about 0.23 mW and the hold buffers on the code
pins about 0.04 mW.

The run of f8b51ca ends with no violation, setup slack +0.045 ns and hold slack +0.104 ns at
the slow and fast corners, and draws 1.07 mW, still over the goal of 0.8 mW. It took 64.4 CPU
minutes on 2 threads and 34.9 minutes of wall time. Detailed routing took 52.0 of the CPU
minutes: its first pass left 4,929 violations, and it routed clean twice, before and after
the antenna repair. Summed instance by instance from the same report at tt
(``report_power -instances`` on the routed design of f8b51ca, run by hand):

==============================================  =======
Instances                                       mW
==============================================  =======
resizer buffers (1,140)                         0.274
of which the trees of code_q's unit count (10)  0.195
clock buffers (27)                              0.258
hu_d flip-flops (30)                            0.221
other logic, mostly the 30 compares             0.129
code_q flip-flops (8)                           0.055
other flip-flops (182, most of them gated off)  0.041
hold buffers (29)                               0.036
of which on the code pins (16)                  0.029
lsb_d flip-flops (4)                            0.026
dem_q flip-flops (5)                            0.020
clock gates (3)                                 0.011
==============================================  =======

What is left moves in every sample of normal mode: the clocks of 57 flip-flops, each of
which draws about 4 uW at 100 MHz with its data still, code_q's unit count through its buffer
trees to the 30 compares, and the 30 outputs. Each compare is placed beside its half-unit's
place and map logic, which is still on a die 406 um across, so those trees, the clock trees
and the nets into hu_d are long. The hold buffers on the code pins make up for the gated
clock's insertion delay, about 2.2 ns at the slow corner against the pins' 0.5 ns minimum
input delay.

DEM mode in the model
---------------------

The model turns a code sequence into unit states as the front end's DEM selection does it.
In normal mode the 15 positions hold the thermometer of the code's four MSBs. In DEM mode the
units stand in a list whose first n entries are on, in the positions' own order after normal
mode. A step of k units switches k of the units that are off on a rise, or of those that are
on on a fall, taken as candidates in their list order: the candidates are turned round to
start from the one of rank r = (x m) >> 16, and a rise switches on the first k of them, a
fall the last k. Here m is the number of candidates and x holds 16 fresh bits of the 31-bit
LFSR x^31 + x^28 + 1, stepped 16 times a sample from its reset value 1. The binary cells
follow code[3:0] in both modes, and the map routes each unit to its two half-units.

The sample means are taken from the sequence of cell states instead of a code-indexed
on-matrix. Every cell that toggles takes the switching term of its direction and the
crossing tail capacitance, and every cell that stays takes the staying one. A DEM step
that switches one unit on therefore costs what a plain step of one unit costs, and each
extra pair that a step switches adds its own area difference and crossing charge. With
thermometer states the state path meets the code-indexed one to about 1e-16 V, but not bit
for bit, because it sums the tail charge over four classes of cells (staying on outp,
staying on outn, crossing in, crossing out) instead of cell by cell. The existing rows
still come from the code-indexed path, unchanged.

The selection does not depend on a draw's currents, so each tone and mode has one state
sequence for all 2,000 draws. The two half-units of a unit switch together, so each draw's
cells are summed into units by its own map, and the whole set of draws is then a few
matrix products.

- **Record wrap.** The tone is coherent, and in normal mode sample 0 follows the last
  sample of the same record. DEM states do not repeat from one record to the next. The
  model raises dem_en at the start of a record, with the LFSR just out of reset and the
  units in the thermometer state of the record's last code, runs two whole records of
  burn-in and keeps the third. Its sample 0 follows the last sample of the second record,
  one DEM step away. The burn-in also keeps out the first words after reset (0, 18, 0,
  260), which take rank 0 and copy the thermometer.
- **Low tone.** The low tone has 11 periods in 1,024 samples (1.07 MHz). The code moves by
  at most 8.6 LSB a sample there, so no step needs more than one unit, the dynamic terms
  are small, and the static error of the units sets the spurs. Both tones hold the same
  codes in another order, so they share a quantisation floor of 65.67 dBc SFDR and
  49.95 dB SNDR.
- **Toggles.** Because only the units that a step needs switch, DEM toggles the same
  weight of cells as normal mode, though not the same cells: 13.00 LSB a sample at
  1.07 MHz and 166.30 LSB at 45.21 MHz in both modes (runs below).

Results
~~~~~~~

Figures from ``signoff sim signoff/ronsel.toml model --corner CORNER`` on 2026-12-21, one
corner at a time on one core, on the working tree that was then committed as the list-order
selection (the model and its bench as committed). The DEM part took 2.7 to 6.5 s of CPU at
each corner, on a machine that was running a clean-clone CI beside it. Each figure is the one
that nine draws in ten meet or beat over 2,000 draws, with each draw's noise from the noise
run as in the sfdr rows, and the identity map stands for a die that was never sorted. The
normal-mode figures at 45.21 MHz repeat sfdr_sorted and sfdr_unsorted.

======================================  ========  ========  ========
Figure                                  tt        ss_cold   ff_hot
======================================  ========  ========  ========
SFDR 1.07 MHz, identity, normal (dBc)   54.61     53.95     55.37
SFDR 1.07 MHz, identity, DEM            60.63     60.08     61.24
SFDR 1.07 MHz, sorted, normal           66.37     66.24     66.34
SFDR 1.07 MHz, sorted, DEM              66.17     66.04     65.89
SFDR 45.21 MHz, identity, normal        52.18     49.26     51.25
SFDR 45.21 MHz, identity, DEM           60.90     58.60     53.66
SFDR 45.21 MHz, sorted, normal          61.76     60.51     53.83
SFDR 45.21 MHz, sorted, DEM             61.62     61.11     53.77
SNDR 1.07 MHz, identity, normal (dB)    48.65     48.75     48.80
SNDR 1.07 MHz, identity, DEM            48.22     48.23     48.45
SNDR 1.07 MHz, sorted, normal           50.56     51.11     50.35
SNDR 1.07 MHz, sorted, DEM              50.44     50.97     50.25
SNDR 45.21 MHz, identity, normal        46.02     44.12     45.90
SNDR 45.21 MHz, identity, DEM           45.50     43.55     45.66
SNDR 45.21 MHz, sorted, normal          47.65     46.11     47.20
SNDR 45.21 MHz, sorted, DEM             47.55     45.97     47.13
======================================  ========  ========  ========

DEM helps a die that was never sorted. With the identity map it raises SFDR at 1.07 MHz
by 5.9 to 6.1 dB at every corner, and at 45.21 MHz by 8.7 dB at tt and 9.3 dB at ss_cold,
where the unsorted die's spur comes from the static error. At ff_hot it gains only 2.4 dB
near Nyquist, because there the level-dependent tail charge (16.47 fF of crossing
capacitance against 6.1 fF at tt) sets the spur, and DEM does not touch it. SNDR falls by
0.24 to 0.57 dB, since the static error is spread into noise rather than removed.

DEM does not help a sorted die. The pairing has already cancelled most of the static
error, and at 1.07 MHz the sorted figure sits near the record's quantisation floor, so DEM
moves SFDR by -0.45 to +0.60 dB and costs 0.07 to 0.14 dB of SNDR at every corner. It adds
no toggles, since the toggled weight is the same in both modes (13.00 LSB a sample at
1.07 MHz and 166.30 LSB at 45.21 MHz), so the loss is the remaining static error turned
into noise. With DEM an unsorted die comes within 0.9 dB of a sorted one near Nyquist at
tt, and within 1.9 dB at ss_cold.

The first selection counted the runs in the positions' own order. It gave 59.76, 59.30 and
60.30 dBc at 1.07 MHz with the identity map, and 60.72, 57.75 and 53.60 dBc at 45.21 MHz
(the same bench at commit bb0d9ea); the list order is within 0.9 dB of it everywhere and
better at 1.07 MHz at every corner.

- **The LFSR's draws are correlated from sample to sample.** Each candidate should switch
  with probability k/m. With the runs counted in the positions' own order, over 30,000
  random codes (``tests/test_dem.py``) position 14 was chosen 4% less often than that,
  7.5 standard deviations, and positions 6 and 8 about 1.6% more often; with independent
  uniform words the rule stayed within 2.1 standard deviations. The register holds 31 bits
  and gives 16 of them each sample, so every word is a fixed function of the two before
  it, and the draw's top bits repeat bits of the word two samples back. Counting the runs
  in the list order, which every step turns round, takes a position's chance off the
  draw's own pattern: the same test now gives at most 1.94 standard deviations on random
  codes and 1.30 on the low tone, and both cases pass. The draws themselves are still
  correlated.
- **A step's cost is not its distance from the static level.** The first test of a step
  that switches an extra pair compared each sample's distance from its static level,
  and the extra pair came out cheaper. The rise area delays every step, and that linear
  part dominated the distance. The test now holds the difference between the two steps
  against the pair's closed-form area difference and crossing charge.
- **BLAS threads.** Outside signoff the DEM part's matrix products ran on every core, at
  8.2 s of CPU for 3 s of wall time on 200 draws. signoff runs the bench with
  ``OPENBLAS_NUM_THREADS=1``, and a run by hand needs the same.

Sleep mode
----------

The core has a sleep input, placed after osc_en in its port list, for the front end's
synchronised core_sleep. The whole-circuit decks hold the front end awake and tie the
core's sleep low, and the sleep benches drive it from a source; the front end's own bench
checks its sleep pin and core_sleep. In sleep
every half-unit is parked (tsel all ones) and osc_en is low, and the core does two things
of its own:

- The latch clock stops. The clock gate's enable is the inverse of osc_en or sleep. The
  OR gate, the inverter that makes awake from sleep and the bias switches stand at the
  end of ronsel_core, after every device that draws mismatch, so that the seeded decks
  keep the draws they had.
- The bias turns off. Three kit devices beside the bias, in the subcircuit
  ronsel_bias_sleep, take vbp and vbc to vdd, which turns off every atom, the bias's
  copies and every cascode, and open the iref path, so that the reference draws nothing.

============  ====================  ==================================================
Device        Kind, W/L (um)        Sized for
============  ====================  ==================================================
vbp pull-up   pfet_01v8, 0.42/1     picoamperes of leakage into the reference awake
vbc pull-up   pfet_01v8, 0.42/1     the same, against the 16 uA of vbc's diode stack
mref          nfet_01v8, 4/0.15     little gate area on vbp, a small drop at ss_cold
============  ====================  ==================================================

The binary cells keep tsel tied low, so they are not parked in sleep. With the bias off
they carry no current, and they take the code again at the first clock edge after sleep.

An ideal current source into the opened iref pin has no solution, so the sleep benches
sink the reference through an nMOS mirror (nfet_01v8, W = 100, L = 4) fed by an ideal
31.37 uA from dvdd. In sleep its output falls into triode and carries only what leaks
through mref. The pin sits near 0.24 V at ss_cold, below the diode's drain, so there the
copy reads somewhat low. The wake-up is timed against its own run's final value, so this
only slows the slew of vbp a little. The benches report the current from vdd and the
current through iref apart.

Figures
~~~~~~~

``signoff sim signoff/ronsel.toml sleep --corner CORNER`` and ``wakeup --corner
CORNER`` on this change (parent ba441e8, 2026-12-21), extracted array, bias and cells.
The wakeup row is judged at ss_cold alone; the runs at tt and ff_hot confirm that it is
the slowest corner:

=========================  ===========  ===========  ===========
Figure                     tt           ss_cold      ff_hot
=========================  ===========  ===========  ===========
current from vdd (uA)      229.76       111.51       457.04
of it, clocked (uA)        0.68         0.59         0.92
current through iref (nA)  0.0033       -0.0002      1.75
wake-up (ns)               400.31       531.52       370.09
=========================  ===========  ===========  ===========

Nearly all of the sleep current is the static bias of the cells' driver rails, about
7 uA a half-unit cell at tt (an operating point of one parked ronsel_latch, in a deck not
kept). The rail bias runs from the cell's own vdd and has no input that the core could
turn off. A sleep input on ronsel_latch that cuts it would leave the leakage of the
cells' logic, the bias and the clock gate, which these runs do not separate.

At ss_cold waking takes 531 ns, against 411 ns for the bias's own power-up from a supply
ramp. The mirror sink pulls vbp from vdd to ground in about 230 ns while vbc is still near
vdd, because vbc
only falls once the copies conduct. When the cascodes open near 300 ns the sources are
overdriven, the output overshoots to 136% of full scale near 400 ns, and it enters the
band at 531 ns as vbp recovers to 0.25 V. With reltol = 1e-4 the figure read 530.43 ns,
and with a 0.3 ns step limit 531.42 ns (uncommitted copies of this change), so the deck
keeps ngspice's default reltol and a 1 ns step limit, which cost 5.0 CPU minutes against
9.3 and 5.8.

The switches held awake
~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/sleep_awake_powerup.sp`` runs the bias's power-up twice in one deck,
bare and with ronsel_bias_sleep held awake, on the schematic cells (``python3
scripts/crossed_corners.py --corners CORNER --output build/records/sleep_awake_CORNER.txt
benches/blocks/sleep_awake_powerup.sp``, one corner a run, on this change). The bias's own
configuration was also run on the extracted cells, before (ba441e8) and with a copy of
its power-up deck that adds the switches (``signoff sim signoff/ronsel_bias.toml
bias_powerup``, uncommitted copy of this change).

=======================================  ===========  ===========  ===========
Figure                                   tt           ss_cold      ff_hot
=======================================  ===========  ===========  ===========
power-up shift, schematic (ns)           +0.62        +0.69        +0.56
full-scale shift, schematic (ppm)        0            0            2
drop across mref (mV)                    10.7         8.1          15.7
power-up, extracted, before (ns)         385.65       410.32       372.81
power-up, extracted, with switches (ns)  386.25       411.00       373.35
=======================================  ===========  ===========  ===========

settle at tt read 3.2803 ns before (a clone of ba441e8) and 3.2821 ns with the sleep
parts, step_area_difference 7.23 and 7.57 ps, and tree_ns 0.4961 and 0.4952 ns
(``signoff sim signoff/ronsel.toml settle --corner tt``). The parts add no device to the
clock's path, so we take these for the changed time steps of a larger circuit; that was
not traced further.

- **mref first slowed the bias.** At W = 8, L = 0.5 the switch slowed the power-up by
  2.87, 3.03 and 2.71 ns at tt, ss_cold and ff_hot. The shift stayed with the pull-ups
  removed (2.84 ns at tt) and with the sink started after the supply ramp (2.87 ns), and
  fell to 0.73 ns at W = 2, so it is the switch's gate area, which joins vbp's
  capacitance while the switch conducts (all on uncommitted copies of the deck above).
  At W = 4, L = 0.15 the gate area is a seventh, and the drop at ss_cold stays near 8 mV.
- **The first current row missed a running clock.** With the OR gate's sleep input tied
  low in an uncommitted copy, the latch clock ran in sleep and the core drew 315.42 uA at
  ss_cold, under the 500 uA that the ff_hot figure needs. The clocked part of the
  current (204.5 uA in that run) now has its own row, sleep_clock_current, at most 5 uA.

Leaving sleep
~~~~~~~~~~~~~

1. The reference must already sink its 31.37 uA at iref, and clk must run.
2. core_sleep falls just after the second rising edge of clk after sleep falls, from the
   front end's synchroniser, and the wakeup bench drops it there. With it tsel leaves all
   ones for the normal-mode selection (none), and osc_en stays low. The first code is
   registered at the next rising edge and reaches hu_d and lsb_d at the falling edge after it.
3. In the core, the pull-ups release vbp and vbc and mref closes. The clock gate's enable
   rises once clk is low, so the next rising edge of clk clocks every cell.
4. The output is within 0.5 LSB of full scale within the wakeup row's time after
   core_sleep falls at ss_cold, the row's only corner, against the row's 1 us: 527.52 ns in
   the clean-clone run of e6335fe, and 531.52 ns when the bench dropped core_sleep just
   after a falling edge, half a cycle later. Codes before that are not converted accurately.

In sleep the iref pin is open, so the reference must tolerate its own pin falling to vss,
as a mirror does; a reference held to a current by force would drive the pin to its
compliance.


Sign-off time
~~~~~~~~~~~~~

- **Held nodes cost most of an operating point.** The decks held both slaves of every cell
  by ``.ic`` (68 nodes), and testmode's 31 operating points took 53 s each at tt. A
  profile (perf on ngspice-45, testmode's deck at tt, 2026-12-22) put about 80% of the
  time in one loop: in every iteration of a transient's operating point ngspice clears
  each held node's row by looking up every node of the circuit in the matrix, and the
  extracted core has thousands of nodes. The cell nodesets cost the same in the first
  iterations. The same operating point with each held node tied to a source, and the
  cells' nodesets dropped, took 7.2 s of analysis against 41.6 s, in the same 333 to 335
  iterations, and every tail and bus current agreed to 3e-11 of its value. The holding
  sources carry leakage only, under 40 pA. testmode now holds the slaves with sources
  (its two tt samples took 295 s by ``signoff sim``, against about 27 minutes a sample
  before), and the harnesses hold them with a switch from a source that opens in the
  first picosecond of the transient. convert at tt gave the same outputs to 3 nV and the
  same figures (0.026 LSB, 0.5 V), and sleep at tt the same four currents to the last
  printed digit (229.764 uA), each by ``signoff sim`` beside the run before the change.
- **The plain op of the currents deck now holds the slaves too.** ``.ic`` acts only in
  a transient's operating point, so the whole-core ``op`` that reads each half-unit's
  current (count, dnl, model and agree) ran with both slaves free, which settle alike.
  The switch holds them in every analysis, so that op now reads the currents in the
  state that the transient starts from, every cell steering into outn. On seed 1 at tt
  (the currents deck run by hand on the extracted cells with and without the change,
  2026-12-22) every half-unit's current fell by 0.0047 to 0.0063%, and their order, which
  the sort and the count bench's choice of half-units take, stayed the same. That op was
  not slowed by the ``.ic``, which it ignores (16 to 18 s a deck either way).
- **The count deck keeps trtol at 1.** With trtol 3 both seeds' count runs at tt took
  1,954 s against 3,338 s, but the deck's own table ran 0.5 to 0.8% slower (74.51 against
  74.94 MHz at the median on seed 1, 80.18 against 80.82 on seed 2) and three of the four
  counts fell by one (54, 52, 58 and 55 against 55, 52, 59 and 56). count_check read 0
  counts either way, because the path takes the deck's own table, but the counts and the
  table are not the same, so the step is not loosened (``signoff sim`` count at tt, both
  seeds, side by side, 2026-12-22).
- **The power deck takes trtol 3.** The power bench's 857 ns with step shapes is the last
  run to end in a whole sign-off run, because its row comes late in the specification and
  signoff starts the runs in the rows' order. At trtol 3 it took 1,869 s against 2,661 s.
  power_mw read 5.0720 against 5.0713 mW, every step's area moved by 1.2 to 1.8 ps of
  about 1,400 ps in the same direction (the difference between the full-scale rise and fall
  by 0.57 ps, 7.93 against 7.36 ps), the residual harmonics by 0.07 to 0.65 dB, and harmonic_error_db read
  3.686 against 3.784 dB (``signoff sim`` power at tt, side by side, 2026-12-22). The model
  bench's step decks, whose areas set the model's figures at every corner, keep trtol 1.
