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
  of 0.56 V (about 3 Mohm). The bias now leaves 0.43 V across the source (MTOP 1/1)
  and the cascode is 6/1.5, which puts the 0.1% point at 0.986 V at ss_cold.
- **Cascode margin at ss_cold.** At a 0.97 V tail the cascode is 0.086 V above Vdsat,
  short of the 0.10 V budget. Moving drop from the cascode to the source lowers the
  0.1% point, so this balance is kept, and test mode sits lower on the tail.
- **Device parameters under bracketed names.** ngspice finds no device for
  ``@m.xarray.xh0[0]...`` probes. The array block deck reads Vdsat from a probe atom
  on the same vbp and vbc instead.
- **A parameter named after a function.** A deck parameter ``ln`` shadowed ln() and
  broke the kit model. Parameters are not named after functions.
- **iref and vbp are one node.** Two ports can't share a net, so a metal link
  (res_generic_m1, well under 1 ohm) joins them.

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

  The row stays pending. A shorter high phase of the latch clock, which would move the
  glitch ahead of the 5 ns mark, is the next thing to try.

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

Test path benches
-----------------

- **Solver tolerance.** The shift is read to 0.01%, and the default reltol of 1e-3
  lets currents balance only to about 0.1%. The testmode deck runs with reltol=1e-4. A
  run at 1e-5 took over half an hour of CPU at tt and showed the same spread, so what
  is left is settling (next note).
- **Parks read before the bias settles.** Even at reltol=1e-5 the shifts stayed near
  0.1% either way, and the current was still moving 12 ns after each park. Parking a
  half-unit moves its tail by about 0.14 V, which couples into the cascode bias, and the
  bias decoupling recovers with a time constant near 10 ns. The first park also starts
  the osc bus from 0 V and reads 1.1% low. The row stays pending until the bench parks
  each half-unit for as long as the front end's 16-cycle settle.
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

- **The whole-circuit operating point takes about two minutes.** ngspice needs
  dynamic gmin stepping for the 34 bistable cells, and each whole-circuit run pays it
  once. Starting without an operating point (``uic``) left the bias unsettled after
  100 ns, so the operating point is kept.
- **Time step.** The KLU solver with a print step of 1 ns runs the whole circuit at
  about 0.35 s of CPU a simulated ns at tt, against 5 s with the default solver and
  reltol=1e-4.
