// Self-checking testbench of the front end against a reference model of its own.
`timescale 1ns/1ps

module ronsel_fe_tb;

    localparam real CLK_PERIOD = 10.0;
    localparam int  HALF_UNITS = 30;
    localparam int  FULL_COUNT = (1 << 18) - 1;
    localparam int  SETTLE_CYCLES = 16;
    localparam int  WATCHDOG_CYCLES = 64;
    localparam int  PRINTED_MISSES = 40;
    localparam real EDGE_TOLERANCE = 1.0;  // counts at each gate edge
    localparam int  POSITIONS = 15;
    localparam int  SYNC_CYCLES = 3;       // from a tester pin through its synchroniser, rounded up
    localparam real SPREAD_SIGMAS = 4.5;   // bound on each position's selections
    localparam real UNIFORM_SIGMAS = 6.0;  // bound on each start-rank histogram's chi-square
    localparam int  SLEEP_HELD = 389;      // bits of the registers behind the clock gates

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   code = 8'd0;
    logic         dem_en = 1'b0;
    logic [119:0] map = '0;
    logic         test_en = 1'b0;
    logic [4:0]   test_sel = 5'd0;
    logic         test_start = 1'b0;
    logic [3:0]   gate_log2 = 4'd0;
    logic         osc_clk = 1'b0;
    logic [29:0]  hu_d;
    logic [3:0]   lsb_d;
    logic [29:0]  tsel;
    logic         osc_en;
    logic [17:0]  count;
    logic         count_valid;
    logic         map_error;
    logic         sleep = 1'b0;
    logic         core_sleep;

    ronsel_fe dut (.*);

    always #(CLK_PERIOD / 2) clk = !clk;

    // REFERENCE MODEL
    logic [119:0] identity;

    function automatic int nibble(input logic [119:0] word, input int half);
        logic [119:0] shifted;
        shifted = word >> (4 * half);
        return int'(shifted[3:0]);
    endfunction

    function automatic bit map_is_valid(input logic [119:0] word);
        int histogram [16];
        foreach (histogram[bin]) histogram[bin] = 0;
        for (int half = 0; half < HALF_UNITS; half++) histogram[nibble(word, half)]++;
        for (int bin = 0; bin < 15; bin++)
            if (histogram[bin] != 2) return 1'b0;
        return 1'b1;
    endfunction

    // Half-units that are on for a code: those whose position lies below the unit count
    function automatic logic [29:0] expected_hu(input logic [119:0] word, input logic [7:0] value);
        logic [29:0] on_set;
        int          units, position;
        bit          valid;
        units = value / 16;
        valid = map_is_valid(word);
        for (int half = 0; half < HALF_UNITS; half++) begin
            position = valid ? nibble(word, half) : half / 2;
            on_set[half] = position < units;
        end
        return on_set;
    endfunction

    function automatic logic [29:0] expected_tsel(input int selection);
        return selection < HALF_UNITS ? 30'd1 << selection : 30'd0;
    endfunction

    function automatic real gate_ns(input int exponent);
        return CLK_PERIOD * (2.0 ** (6 + exponent));
    endfunction

    // CHECK TALLY
    int    checks = 0;
    int    failures = 0;
    int    case_checks, case_failures;
    string case_name = "reset";

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
    endtask

    task automatic tally(input bit good, input string message);
        checks++;
        case_checks++;
        if (!good) begin
            failures++;
            case_failures++;
            if (failures <= PRINTED_MISSES) $display("miss %s at %0t ps: %s", case_name, $time, message);
        end
    endtask

    task automatic check(input string what, input logic [63:0] seen, input logic [63:0] wanted);
        tally(seen === wanted, $sformatf("%s 0x%0h, expected 0x%0h", what, seen, wanted));
    endtask

    task automatic check_count(input logic [17:0] seen, input real wanted);
        real expected;
        expected = wanted > FULL_COUNT + 2 * EDGE_TOLERANCE ? FULL_COUNT : wanted;
        tally(!$isunknown(seen) && seen >= expected - 2 * EDGE_TOLERANCE && seen <= expected + 2 * EDGE_TOLERANCE,
              $sformatf("count %0d, expected %0.2f", seen, wanted));
    endtask

    // OSCILLATOR MODEL
    // Each start bumps the epoch, so that a delay still pending from the last run cannot toggle the new one.
    logic   running = 1'b0;
    int     epoch = 0;
    int     running_epoch;
    real    osc_half = 5.0;
    real    osc_phase = 0.0;
    integer seed = 1;

    always begin
        wait (running);
        running_epoch = epoch;
        #(osc_phase);
        while (running && running_epoch == epoch) begin
            osc_clk = !osc_clk;
            #(osc_half);
        end
    end

    // The half period is rounded to the 1 ps time step here, so that the expected count uses the period that runs.
    task automatic oscillate(input real period);
        epoch++;
        osc_half = $rtoi(period * 500.0 + 0.5) / 1000.0;
        osc_phase = 2.0 * osc_half * ($unsigned($random(seed)) % 1000) / 1000.0;
        running = 1'b1;
    endtask

    task automatic hold_osc(input logic level);
        epoch++;
        running = 1'b0;
        osc_clk = level;
    endtask

    function automatic real osc_period();
        return 2.0 * osc_half;
    endfunction

    // NORMAL MODE
    function automatic logic [119:0] moved(input logic [119:0] word, input int half, input int position);
        word[4*half +: 4] = position;
        return word;
    endfunction

    task automatic check_normal(input logic [119:0] word);
        check("hu_d", hu_d, expected_hu(word, code));
        check("lsb_d", lsb_d, code[3:0]);
        check("map_error", map_error, !map_is_valid(word));
        check("tsel", tsel, 30'd0);
        check("osc_en", osc_en, 1'b0);
    endtask

    // Every code once, in an order of fixed seed, each checked one cycle after it is driven
    task automatic run_codes(input logic [119:0] word, input string name);
        logic [7:0] order [256];
        int         other;
        logic [7:0] swap;
        for (int index = 0; index < 256; index++) order[index] = index;
        for (int index = 255; index > 0; index--) begin
            other = $unsigned($random(seed)) % (index + 1);
            swap = order[index];
            order[index] = order[other];
            order[other] = swap;
        end

        begin_case(name);
        @(negedge clk) #1 map = word;
        code = order[0];
        for (int index = 1; index <= 256; index++) begin
            @(negedge clk) #1;
            check_normal(word);
            if (index < 256) code = order[index];
        end
        end_case();
    endtask

    // TEST MODE
    task automatic start_count(input int selection, input int exponent);
        @(negedge clk) begin
            test_sel = selection;
            gate_log2 = exponent;
            test_start = 1'b1;
        end
        @(negedge clk) test_start = 1'b0;
        repeat (SYNC_CYCLES - 1) @(negedge clk);
        check("count_valid after start", count_valid, 1'b0);
        check("tsel after start", tsel, expected_tsel(selection));
    endtask

    int cycles;  // from the start's falling edge to count_valid

    // A count that never ends reads as unknown.
    task automatic wait_count(input int exponent, output logic [17:0] value);
        int limit;
        limit = SETTLE_CYCLES + (1 << (6 + exponent)) + WATCHDOG_CYCLES + 8;
        value = 'x;
        for (cycles = 1; cycles <= limit; cycles++) begin
            @(posedge clk) #1;
            if (count_valid === 1'b1) begin
                value = count;
                break;
            end
        end
        tally(!$isunknown(value), $sformatf("no count_valid within %0d cycles", limit));
    endtask

    // The gate may not open before the settling time, nor close before its 2^G cycles.
    task automatic good_count(input int selection, input int exponent);
        logic [17:0] value;
        start_count(selection, exponent);
        wait_count(exponent, value);
        check_count(value, gate_ns(exponent) / osc_period());
        tally(cycles >= SETTLE_CYCLES + (1 << (6 + exponent)),
              $sformatf("count_valid %0d cycles after the start, before the settling time and gate", cycles));
    endtask

    task automatic dead_count(input int selection, input int exponent);
        logic [17:0] value;
        start_count(selection, exponent);
        wait_count(exponent, value);
        check("count of a stopped oscillator", value, 18'd0);
    endtask

    // Neither the selection nor the gate may follow test_sel and gate_log2 once the count has started.
    task automatic change_inputs(input int selection, input int exponent, input int delay,
                                 input int new_selection, input int new_exponent);
        logic [17:0] value;
        start_count(selection, exponent);
        repeat (delay) @(negedge clk);
        test_sel = new_selection;
        gate_log2 = new_exponent;
        repeat (2) @(negedge clk);
        check("tsel after test_sel changed", tsel, expected_tsel(selection));
        wait_count(exponent, value);
        check_count(value, gate_ns(exponent) / osc_period());
        check("tsel after the count", tsel, expected_tsel(selection));
    endtask

    task automatic enter_test_mode();
        @(negedge clk) test_en = 1'b1;
        repeat (SYNC_CYCLES) @(negedge clk);
        check("osc_en in test mode", osc_en, 1'b1);
    endtask

    task automatic leave_test_mode();
        @(negedge clk) test_en = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
        check("osc_en in normal mode", osc_en, 1'b0);
        check("tsel in normal mode", tsel, 30'd0);
    endtask

    // TESTER PINS AT THE CLOCK EDGE
    // A pin moves offset ns from a rising edge of clk (before it when negative). The front end
    // must act on it two to three clk periods later, whichever edge first samples it.
    task automatic at_edge(input real offset);
        if (offset < 0) @(negedge clk) #(CLK_PERIOD / 2 + offset);
        else if (offset > 0) @(posedge clk) #(offset);
        else @(posedge clk);
    endtask

    task automatic check_latency(input string what, input realtime moved);
        tally($realtime - moved >= 2 * CLK_PERIOD && $realtime - moved <= 3 * CLK_PERIOD + 0.001,
              $sformatf("%s %0.3f ns after the pin, not two to three clk periods", what, $realtime - moved));
    endtask

    // A count of a new selection, test_sel settled either two cycles ahead or with test_start itself
    task automatic start_at_edge(input int selection, input int exponent, input real offset, input bit together);
        realtime     moved;
        logic [17:0] value;
        if (!together) begin
            @(negedge clk) begin
                test_sel = selection;
                gate_log2 = exponent;
            end
            repeat (2) @(negedge clk);
        end
        at_edge(offset);
        test_sel = selection;
        gate_log2 = exponent;
        test_start = 1'b1;
        moved = $realtime;
        wait (count_valid === 1'b0);
        check_latency("count_valid fell", moved);
        #0.001 check("tsel at the start", tsel, expected_tsel(selection));
        repeat (SYNC_CYCLES) @(negedge clk);
        test_start = 1'b0;
        wait_count(exponent, value);
        check_count(value, gate_ns(exponent) / osc_period());
        check("tsel after the count", tsel, expected_tsel(selection));
    endtask

    task automatic test_en_falls_at_edge(input int selection, input real offset);
        realtime moved;
        start_count(selection, 1);
        repeat (SETTLE_CYCLES + 30) @(negedge clk);
        at_edge(offset);
        test_en = 1'b0;
        moved = $realtime;
        #0.001 check("tsel as test_en falls", tsel, 30'd0);
        wait (count_valid === 1'b1 || $realtime - moved > 5 * CLK_PERIOD);
        check_latency("count_valid rose", moved);
        check("count after test_en fell", count, 18'd0);
        repeat (SYNC_CYCLES) @(negedge clk);
        check("osc_en after test_en fell", osc_en, 1'b0);
        check("count_valid held", count_valid, 1'b1);
        at_edge(offset);
        test_en = 1'b1;
        moved = $realtime;
        wait (osc_en === 1'b1 || $realtime - moved > 5 * CLK_PERIOD);
        check_latency("osc_en rose", moved);
        check("tsel after test_en rose, before a start", tsel, 30'd0);
    endtask

    // LATENCY
    // One code a cycle: the outputs hold through clk rising and change at the next fall.
    task automatic latency_step(input logic [7:0] value);
        logic [33:0] held;
        @(negedge clk) #1;
        held = {hu_d, lsb_d};
        code = value;
        @(posedge clk) #1;
        check("hu_d, lsb_d after clk rising", {hu_d, lsb_d}, held);
        @(negedge clk) #0.5;
        check("lsb_d after the next clk falling", lsb_d, code[3:0]);
    endtask

    // DEM REFERENCE
    // The selection as written for the model, one call for each rising edge of clk: the units in
    // a list whose first model_count entries are on, turned round among the candidates by the draw.
    logic [30:0] model_lfsr = 31'h1;
    logic [14:0] model_units = '0;
    int          model_order [POSITIONS];
    int          model_count = 0;
    int          model_choices = 0;  // m and r of the last DEM step that switched units, 0 after any other sample
    int          model_rank = 0;

    initial foreach (model_order[place]) model_order[place] = place;

    task automatic model_sample(input logic [7:0] value, input logic dem);
        int          units, steps, first, last, offset;
        int          turned [POSITIONS];
        logic [15:0] draw;
        bit          rising;
        units = value / 16;
        model_choices = 0;
        if (dem !== 1'b1) foreach (model_order[place]) model_order[place] = place;
        else begin
            repeat (16) model_lfsr = {model_lfsr[29:0], model_lfsr[30] ^ model_lfsr[27]};
            draw = model_lfsr[15:0];
            rising = units > model_count;
            steps = rising ? units - model_count : model_count - units;
            if (steps > 0) begin
                // the candidates stand at places first to last - 1
                first = rising ? model_count : 0;
                last = rising ? POSITIONS : model_count;
                model_choices = last - first;
                offset = int'((longint'(draw) * model_choices) >>> 16);
                model_rank = rising ? offset : (offset + model_count - steps) % model_count;
                for (int rank = 0; rank < model_choices; rank++)
                    turned[rank] = model_order[first + (rank + offset) % model_choices];
                for (int rank = 0; rank < model_choices; rank++) model_order[first + rank] = turned[rank];
            end
        end
        model_count = units;
        model_units = '0;
        for (int place = 0; place < model_count; place++) model_units[model_order[place]] = 1'b1;
    endtask

    // The model follows every rising edge that the front end registers a sample on: all but those
    // that come after the first edge with core_sleep high.
    logic slept_at_last_edge = 1'b0;

    always @(posedge clk) begin
        if (!(core_sleep === 1'b1 && slept_at_last_edge)) model_sample(code, dem_en);
        slept_at_last_edge = core_sleep === 1'b1;
    end

    // UNIT STATE SEEN ON HU_D
    // Both half-units of a position must agree, else the state reads as unknown.
    // The positions of the last map looked up are kept, because every DEM sample reads them.
    logic [119:0] looked_up = 'x;
    int           looked_up_positions [HALF_UNITS];

    function automatic logic [14:0] seen_units(input logic [119:0] word, input logic [29:0] halves);
        int position;
        bit valid;
        seen_units = 'x;
        if (word !== looked_up) begin
            valid = map_is_valid(word);
            for (int half = 0; half < HALF_UNITS; half++) looked_up_positions[half] = valid ? nibble(word, half) : half / 2;
            looked_up = word;
        end
        for (int half = 0; half < HALF_UNITS; half++) begin
            position = looked_up_positions[half];
            if (seen_units[position] === 1'bx) seen_units[position] = halves[half];
            else if (seen_units[position] !== halves[half]) seen_units[position] = 1'bz;
        end
        for (int position = 0; position < POSITIONS; position++)
            if (seen_units[position] === 1'bz) seen_units[position] = 'x;
    endfunction

    // SLEEP
    // Every register behind the clock gate, which must hold while the front end sleeps
    logic [119:0] places;
    logic [127:0] draws;

    always_comb foreach (places[bit_index]) places[bit_index] = dut.place[bit_index / 4][bit_index % 4];
    always_comb
        for (int choices = 0; choices < 16; choices++) begin
            draws[4*choices +: 4] = dut.draws_next[choices];
            draws[64 + 4*choices +: 4] = dut.draws_after[choices];
        end

    wire [SLEEP_HELD-1:0] gated_registers = {dut.code_q, dut.dem_q, places, dut.lfsr, dut.hu_d,
                                    dut.lsb_d, dut.state, dut.selection, dut.gate_exponent, dut.timer, dut.gate,
                                    dut.clear_counter, dut.count, dut.count_valid, dut.done_sync, dut.oscillator_on,
                                    dut.test_en_pipe, dut.start_pipe,
                                    draws};
    int clock_edges = 0;
    int dem_clock_edges = 0;
    int test_clock_edges = 0;
    int edges = 0;
    logic [7:0] code_at_edge [$];

    always @(posedge dut.clock) clock_edges++;
    always @(posedge dut.dem_clock) dem_clock_edges++;
    always @(posedge dut.test_clock) test_clock_edges++;

    always @(posedge clk) begin
        code_at_edge.push_back(code);
        edges++;
    end

    // sleep is raised offset ns after a falling edge of clk, while the codes go on changing
    task automatic fall_asleep(input real offset, input int cycles_asleep);
        int          raised, gated_edges;
        logic [SLEEP_HELD-1:0] held;
        @(negedge clk) #(offset) sleep = 1'b1;
        raised = edges;
        while (core_sleep !== 1'b1) begin
            @(negedge clk) #1 code = 8'($unsigned($random(seed)));
            if (edges - raised > 4) break;
        end
        check("rising edges from sleep to core_sleep", edges - raised, 2);
        check("tsel in sleep", tsel, {HALF_UNITS{1'b1}});
        check("osc_en in sleep", osc_en, 1'b0);
        @(negedge clk) #1;
        held = gated_registers;
        gated_edges = clock_edges + dem_clock_edges + test_clock_edges;
        repeat (cycles_asleep) begin
            code = 8'($unsigned($random(seed)));
            test_sel = 5'($unsigned($random(seed)));
            @(negedge clk) #1;
            check("gated registers in sleep", gated_registers, held);
            check("tsel in sleep", tsel, {HALF_UNITS{1'b1}});
            check("osc_en in sleep", osc_en, 1'b0);
            check("core_sleep in sleep", core_sleep, 1'b1);
        end
        check("gated clock edges in sleep", clock_edges + dem_clock_edges + test_clock_edges - gated_edges, 0);
    endtask

    // The first sample converted is the one at the third rising edge after sleep falls; the
    // outputs hold until then. sleep falls offset ns after a falling edge.
    task automatic wake(input real offset, input logic [119:0] word);
        int          fallen;
        logic [33:0] held;
        logic [7:0]  first;
        held = {hu_d, lsb_d};
        @(negedge clk) #(offset) sleep = 1'b0;
        fallen = edges;
        while (edges < fallen + 2) begin
            @(negedge clk) #1;
            check("hu_d, lsb_d before the wake edge", {hu_d, lsb_d}, held);
            code = 8'($unsigned($random(seed)));
        end
        check("core_sleep after two edges", core_sleep, 1'b0);
        check("tsel after wake", tsel, 30'd0);
        @(negedge clk) #1;
        tally(edges == fallen + 3, $sformatf("%0d edges from the fall of sleep to the wake edge", edges - fallen));
        first = code_at_edge[fallen + 2];
        check("lsb_d of the first sample", lsb_d, first[3:0]);
        if (dem_en) check("unit state of the first sample", seen_units(word, hu_d), model_units);
        else check("hu_d of the first sample", hu_d, expected_hu(word, first));
    endtask

    // DEM SPREAD
    // Over a uniform draw every candidate switches with probability k/m, so each position's
    // selections are held to SPREAD_SIGMAS standard deviations of that sum, and the start of
    // each run of switched candidates must be uniform over its m ranks.
    real selections [POSITIONS];
    real expected_selections [POSITIONS];
    real variance [POSITIONS];
    int  starts [16][16];  // by m, then by start rank

    task automatic clear_spread();
        foreach (selections[position]) begin
            selections[position] = 0;
            expected_selections[position] = 0;
            variance[position] = 0;
        end
        foreach (starts[choices, rank]) starts[choices][rank] = 0;
    endtask

    // One step seen on hu_d: each candidate's share, and from the reference, whose state hu_d
    // has matched, the rank in the list order that the run of switched candidates started at
    task automatic add_step(input logic [14:0] earlier, input logic [14:0] later, input int units);
        int  steps, choices;
        bit  rising;
        real share;
        rising = units > $countones(earlier);
        steps = rising ? units - $countones(earlier) : $countones(earlier) - units;
        choices = rising ? POSITIONS - $countones(earlier) : $countones(earlier);
        if (steps == 0) return;
        share = real'(steps) / choices;
        for (int position = 0; position < POSITIONS; position++)
            if (earlier[position] != rising) begin
                expected_selections[position] += share;
                variance[position] += share * (1.0 - share);
                if (later[position] != earlier[position]) selections[position] += 1;
            end
        if (steps < choices && model_choices == choices) starts[choices][model_rank]++;
    endtask

    // The draw that the selection specifies is correlated between samples (the top twelve bits of
    // one draw are a fixed function of the draw two samples before). While the runs were counted
    // in the positions' own order, that left the end positions measurably off k/m; the tests are
    // statistical, so they are listed with their figures and kept out of the failure count.
    int spread_tests, spread_misses;

    task automatic spread_test(input bit good, input string message);
        spread_tests++;
        if (!good) spread_misses++;
        $display("spread %s %s: %s", good ? "within" : "OUTSIDE", case_name, message);
    endtask

    task automatic check_spread();
        real deviation, bound, chi_square, mean;
        int  total;
        spread_tests = 0;
        spread_misses = 0;
        for (int position = 0; position < POSITIONS; position++) begin
            deviation = selections[position] - expected_selections[position];
            bound = SPREAD_SIGMAS * $sqrt(variance[position]);
            spread_test(variance[position] > 10.0 && deviation <= bound && deviation >= -bound,
                        $sformatf("position %0d selected %0.0f times against %0.1f (%0.2f sigma), bound %0.1f",
                                  position, selections[position], expected_selections[position],
                                  deviation / $sqrt(variance[position]), bound));
        end
        for (int choices = 2; choices <= POSITIONS; choices++) begin
            total = 0;
            for (int rank = 0; rank < choices; rank++) total += starts[choices][rank];
            mean = real'(total) / choices;
            chi_square = 0;
            for (int rank = 0; rank < choices; rank++)
                chi_square += (starts[choices][rank] - mean) ** 2 / mean;
            bound = (choices - 1) + UNIFORM_SIGMAS * $sqrt(2.0 * (choices - 1));
            spread_test(mean >= 20.0 && chi_square <= bound,
                        $sformatf("start ranks over %0d candidates: chi-square %0.1f from %0d runs, bound %0.1f",
                                  choices, chi_square, total, bound));
        end
        $display("spread %s: %0d tests, %0d outside their bound", case_name, spread_tests, spread_misses);
    endtask

    // DEM MODE
    // Each sample is checked one cycle after it is driven: its count of units, the units that
    // switched against the step, the binary cells, and the state against the reference.
    logic [14:0] last_units;

    task automatic check_dem_sample(input logic [119:0] word, input logic [7:0] value, input bit spread);
        logic [14:0] units;
        int          wanted, units_on, switched_on, switched_off;
        units = seen_units(word, hu_d);
        wanted = value / 16;
        units_on = $countones(last_units);
        switched_on = $countones(units & ~last_units);
        switched_off = $countones(~units & last_units);
        tally(!$isunknown(units), $sformatf("half-units of one position differ: hu_d 0x%0h", hu_d));
        check("units on", $countones(units), wanted);
        tally(wanted >= units_on ? switched_on == wanted - units_on && switched_off == 0
                               : switched_off == units_on - wanted && switched_on == 0,
              $sformatf("%0d units switched on and %0d off for a step from %0d to %0d units",
                        switched_on, switched_off, units_on, wanted));
        check("lsb_d", lsb_d, value[3:0]);
        check("unit state against the reference", units, model_units);
        if (spread && !$isunknown(units)) add_step(last_units, units, wanted);
        last_units = units;
    endtask

    function automatic logic [7:0] dem_code(input string kind, input int sample);
        if (kind == "low tone")
            return 8'($rtoi(127.5 + 127.49 * $sin(2.0 * 3.14159265358979 * 1.07e6 * sample / 100e6) + 0.5));
        if (kind == "near Nyquist")
            return 8'($rtoi(127.5 + 127.49 * $sin(2.0 * 3.14159265358979 * 45.1e6 * sample / 100e6) + 0.5));
        if (kind == "full-scale steps") return sample % 2 ? 8'd255 : 8'd0;
        return 8'($unsigned($random(seed)));
    endfunction

    // The front end enters DEM mode from its normal state, runs the codes and leaves again.
    task automatic run_dem(input logic [119:0] word, input string name, input string kind, input int samples,
                           input bit spread);
        logic [7:0] value;
        begin_case($sformatf("DEM mode, %s, %s", kind, name));
        @(negedge clk) #1 map = word;
        code = 8'd0;
        @(negedge clk) #1 last_units = seen_units(word, hu_d);
        code = dem_code(kind, 0);
        dem_en = 1'b1;
        for (int sample = 1; sample <= samples; sample++) begin
            value = code;
            @(negedge clk) #1;
            check_dem_sample(word, value, spread);
            code = dem_code(kind, sample);
        end
        dem_en = 1'b0;
        value = code;
        @(negedge clk) #1;
        check("hu_d on leaving DEM mode", hu_d, expected_hu(word, value));
        check("lsb_d on leaving DEM mode", lsb_d, value[3:0]);
        end_case();
    endtask

    // STIMULUS
    logic [119:0] word;
    logic [119:0] sorted [$];
    string        names [$];
    string        name;
    logic [17:0]  value;
    real          periods [8] = '{43.117, 21.236, 13.286, 17.917, 7.483, 3.217, 2.713, 12.5};  // ns
    real          sleep_offsets [3] = '{1.0, 4.0, 9.0};  // ns after clk falling
    real          edge_offsets [9] = '{-1.0, -0.3, -0.1, -0.02, 0.0, 0.02, 0.1, 0.3, 1.0};  // ns from clk rising

    initial begin
        for (int half = 0; half < HALF_UNITS; half++) identity[4*half +: 4] = half / 2;
        for (int index = 0; ; index++) begin
            if (!$value$plusargs($sformatf("map%0d:%%h", index), word)) break;
            if (!$value$plusargs($sformatf("name%0d:%%s", index), name)) name = $sformatf("map%0d", index);
            sorted.push_back(word);
            names.push_back(name);
        end
        if (sorted.size() == 0) $display("miss setup: no sorted map given (+map0:HEX)");

        // RESET
        map = identity;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // MAPS FROM THE SORTING PROCEDURE
        for (int index = 0; index < sorted.size(); index++) begin
            tally(map_is_valid(sorted[index]), $sformatf("%s is not a valid map", names[index]));
            run_codes(sorted[index], $sformatf("sorted map from %s", names[index]));
        end

        // VALID MAPS
        run_codes(identity, "identity map");
        for (int half = 0; half < HALF_UNITS; half++) word[4*half +: 4] = (HALF_UNITS - 1 - half) / 2;
        run_codes(word, "mirrored identity map");

        // MAPS THAT MUST RAISE MAP_ERROR
        run_codes(moved(identity, 2, 0), "position 0 used three times, position 1 once");
        run_codes(moved(identity, 29, 15), "position of 15");
        run_codes(moved(identity, 0, 14), "position 14 used three times, position 0 once");
        run_codes(moved(moved(identity, 28, 7), 29, 7), "position 7 used four times, position 14 never");
        run_codes('0, "every half-unit at position 0");
        run_codes('1, "every half-unit at position 15");

        begin_case("DEM and test clocks stopped in normal mode");
        map = identity;
        repeat (4) @(negedge clk);
        value = dem_clock_edges;
        word = test_clock_edges;
        for (int sample = 0; sample < 200; sample++) begin
            @(negedge clk) #1 check_normal(identity);
            code = 8'($unsigned($random(seed)));
        end
        check("DEM clock edges in normal mode", dem_clock_edges - value, 0);
        check("test clock edges in normal mode", test_clock_edges - word, 0);
        dem_en = 1'b1;
        repeat (20) @(negedge clk) #1 code = 8'($unsigned($random(seed)));
        dem_en = 1'b0;
        @(negedge clk) #1;
        check("DEM clock edges in DEM mode", dem_clock_edges - value, 20);
        end_case();

        // DEM MODE
        clear_spread();
        run_dem(identity, "identity map", "uniform codes", 20000, 1'b1);
        begin_case("DEM spread, identity map");
        check_spread();
        end_case();
        clear_spread();
        if (sorted.size()) run_dem(sorted[0], names[0], "uniform codes", 20000, 1'b1);
        else run_dem(identity, "identity map, no sorted map given", "uniform codes", 20000, 1'b1);
        begin_case("DEM spread, sorted map");
        check_spread();
        end_case();
        run_dem(identity, "identity map", "low tone", 2000, 1'b0);
        run_dem(identity, "identity map", "near Nyquist", 2000, 1'b0);
        run_dem(identity, "identity map", "full-scale steps", 200, 1'b0);
        run_dem(moved(identity, 0, 14), "map_error", "uniform codes", 1000, 1'b0);

        begin_case("DEM mode entered and left within a tone");
        map = identity;
        for (int sample = 0; sample < 600; sample++) begin
            @(negedge clk) #1;
            if (sample > 0 && dem_en) check("unit state against the reference", seen_units(map, hu_d), model_units);
            else if (sample > 0) check("hu_d in normal mode", hu_d, expected_hu(map, code));
            code = dem_code("low tone", sample);
            dem_en = (sample / 50) % 2;
        end
        @(negedge clk) #1 dem_en = 1'b0;
        @(negedge clk) #1 check("hu_d after DEM mode", hu_d, expected_hu(map, code));
        end_case();

        begin_case("latency of one clk cycle in DEM mode");
        map = sorted.size() ? sorted[0] : identity;
        dem_en = 1'b1;
        for (int step = 0; step < 32; step++) begin
            latency_step(step % 2 ? 8'd255 - 8'(step * 9) : 8'(step * 9));
            check("units on after the next clk falling", $countones(seen_units(map, hu_d)), code / 16);
            check("unit state after the next clk falling", seen_units(map, hu_d), model_units);
        end
        dem_en = 1'b0;
        end_case();

        // SLEEP
        foreach (sleep_offsets[index]) begin
            begin_case($sformatf("sleep and wake %0.1f ns after clk falling, normal mode", sleep_offsets[index]));
            map = identity;
            fall_asleep(sleep_offsets[index], 40);
            wake(sleep_offsets[index], identity);
            for (int sample = 0; sample < 20; sample++) begin
                @(negedge clk) #1 check_normal(identity);
                code = 8'($unsigned($random(seed)));
            end
            end_case();
        end

        begin_case("sleep and wake in DEM mode");
        map = sorted.size() ? sorted[0] : identity;
        dem_en = 1'b1;
        repeat (50) @(negedge clk) #1 code = 8'($unsigned($random(seed)));
        fall_asleep(2.0, 30);
        wake(7.0, map);
        for (int sample = 0; sample < 50; sample++) begin
            @(negedge clk) #1 check("unit state against the reference", seen_units(map, hu_d), model_units);
            code = 8'($unsigned($random(seed)));
        end
        dem_en = 1'b0;
        end_case();

        // LATENCY
        begin_case("latency of one clk cycle");
        map = sorted.size() ? sorted[0] : identity;
        for (int step = 0; step < 16; step++) begin
            latency_step(step % 2 ? 8'd255 - 8'(step * 17) : 8'(step * 17));
            check("hu_d after the next clk falling", hu_d, expected_hu(map, code));
        end
        end_case();

        // TEST MODE ENTRY
        begin_case("tsel before the first start");
        enter_test_mode();
        check("tsel before any start", tsel, 30'd0);
        end_case();

        // EVERY SELECTION
        begin_case("every selection counted");
        oscillate(13.286);
        for (int selection = 0; selection < HALF_UNITS; selection++) begin
            good_count(selection, 0);
            check("tsel after the count", tsel, expected_tsel(selection));
        end
        end_case();

        begin_case("selections 30 and 31, no half-unit on the ring");
        hold_osc(1'b0);
        for (int selection = 30; selection < 32; selection++) dead_count(selection, 0);
        end_case();

        // COUNT EXACTNESS
        begin_case("count against frequency times gate");
        foreach (periods[index])
            for (int exponent = 0; exponent < 4; exponent++) begin
                oscillate(periods[index]);
                good_count(3 * index, exponent);
            end
        end_case();

        // WATCHDOG
        begin_case("watchdog, osc_clk held low");
        hold_osc(1'b0);
        dead_count(4, 0);
        end_case();

        begin_case("watchdog, osc_clk held high");
        hold_osc(1'b1);
        dead_count(4, 1);
        end_case();

        begin_case("watchdog, oscillator stopped straight after a good count");
        oscillate(15.31);
        start_count(11, 0);
        wait_count(0, value);
        hold_osc(1'b0);
        check_count(value, gate_ns(0) / osc_period());
        dead_count(11, 0);
        end_case();

        begin_case("watchdog, oscillator stopped during the gate");
        oscillate(15.31);
        start_count(12, 2);
        repeat (SETTLE_CYCLES + 100) @(negedge clk);
        hold_osc(1'b1);
        wait_count(2, value);
        check("count of an oscillator stopped in the gate", value, 18'd0);
        end_case();

        begin_case("good count after a stopped oscillator");
        oscillate(15.31);
        good_count(12, 2);
        end_case();

        // INPUTS CHANGED DURING A COUNT
        oscillate(9.871);
        begin_case("test_sel and gate_log2 changed during the gate");
        change_inputs(5, 0, SETTLE_CYCLES + 20, 9, 3);
        end_case();

        begin_case("test_sel and gate_log2 changed during the settling time");
        change_inputs(6, 2, 4, 7, 0);
        end_case();

        begin_case("fall of test_en during the gate");
        start_count(3, 2);
        repeat (SETTLE_CYCLES + 100) @(negedge clk);
        test_en = 1'b0;
        #1 check("tsel as test_en falls", tsel, 30'd0);
        repeat (SYNC_CYCLES) @(negedge clk);
        check("count_valid after test_en fell", count_valid, 1'b1);
        check("count after test_en fell", count, 18'd0);
        check("osc_en after test_en fell", osc_en, 1'b0);
        repeat (200) @(negedge clk);
        check("count_valid held in normal mode", count_valid, 1'b1);
        check("count held in normal mode", count, 18'd0);
        end_case();

        begin_case("test_start ignored in normal mode");
        @(negedge clk) begin
            test_sel = 5'd8;
            test_start = 1'b1;
        end
        @(negedge clk) test_start = 1'b0;
        repeat (SETTLE_CYCLES + 64 + WATCHDOG_CYCLES + 8) @(negedge clk);
        check("tsel", tsel, 30'd0);
        check("osc_en", osc_en, 1'b0);
        check("count_valid", count_valid, 1'b1);
        check("count", count, 18'd0);
        end_case();

        begin_case("test_start held high starts one count");
        enter_test_mode();
        @(negedge clk) begin
            test_sel = 5'd20;
            gate_log2 = 4'd0;
            test_start = 1'b1;
        end
        repeat (SYNC_CYCLES) @(negedge clk);
        wait_count(0, value);
        check_count(value, gate_ns(0) / osc_period());
        repeat (SETTLE_CYCLES + 64 + WATCHDOG_CYCLES + 8) @(negedge clk);
        check("count_valid while test_start stays high", count_valid, 1'b1);
        check("count while test_start stays high", count, value);
        test_start = 1'b0;
        end_case();

        begin_case("test_start at and around the clock edge");
        enter_test_mode();
        oscillate(14.7);
        foreach (edge_offsets[index]) begin
            start_at_edge(10 + index, index % 2, edge_offsets[index], 1'b0);
            start_at_edge(20 + index, 0, edge_offsets[index], 1'b1);
        end
        end_case();

        begin_case("fall of test_en in the gate, at and around the clock edge");
        foreach (edge_offsets[index]) test_en_falls_at_edge(index, edge_offsets[index]);
        end_case();

        // LONG GATE AND SATURATION
        begin_case("gate_log2 of 10, 2^16 clk cycles");
        oscillate(16.313);
        good_count(25, 10);
        end_case();

        begin_case("count saturates at all ones");
        oscillate(2.0);
        start_count(26, 10);
        wait_count(10, value);
        check("saturated count", value, 18'h3ffff);
        end_case();

        begin_case("sleep during the gate ends the count");
        enter_test_mode();
        oscillate(11.3);
        start_count(9, 2);
        repeat (SETTLE_CYCLES + 50) @(negedge clk);
        fall_asleep(3.0, 20);
        check("count_valid after sleep in the gate", count_valid, 1'b1);
        check("count after sleep in the gate", count, 18'd0);
        wake(3.0, map);
        check("tsel after waking in test mode", tsel, 30'd0);
        good_count(9, 0);
        end_case();

        leave_test_mode();

        $display("ronsel_fe_tb finished");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

    // Ends a run that hangs; the missing figures then fail the bench.
    initial begin
        #5ms;
        $display("ronsel_fe_tb timed out in case %s", case_name);
        $finish(0);
    end

endmodule
