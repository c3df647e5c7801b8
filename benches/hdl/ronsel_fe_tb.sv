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

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   code = 8'd0;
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

    ronsel_fe dut (.*);

    always #(CLK_PERIOD / 2) clk = !clk;

    // REFERENCE MODEL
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
        repeat (2) @(negedge clk);
        check("osc_en in test mode", osc_en, 1'b1);
    endtask

    task automatic leave_test_mode();
        @(negedge clk) test_en = 1'b0;
        repeat (2) @(negedge clk);
        check("osc_en in normal mode", osc_en, 1'b0);
        check("tsel in normal mode", tsel, 30'd0);
    endtask

    // STIMULUS
    logic [119:0] identity;
    logic [119:0] word;
    logic [119:0] sorted [$];
    string        names [$];
    string        name;
    logic [17:0]  value;
    real          periods [8] = '{43.117, 21.236, 13.286, 17.917, 7.483, 3.217, 2.713, 12.5};  // ns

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

        // LATENCY
        begin_case("latency of one clk cycle");
        map = sorted.size() ? sorted[0] : identity;
        for (int step = 0; step < 16; step++) begin
            @(negedge clk) #1;
            word = {hu_d, lsb_d};
            code = step % 2 ? 8'd255 - 8'(step * 17) : 8'(step * 17);
            @(posedge clk) #1;
            check("hu_d, lsb_d after clk rising", {hu_d, lsb_d}, word[33:0]);
            @(negedge clk) #0.5;
            check("hu_d after the next clk falling", hu_d, expected_hu(map, code));
            check("lsb_d after the next clk falling", lsb_d, code[3:0]);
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
        @(negedge clk);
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
        wait_count(0, value);
        check_count(value, gate_ns(0) / osc_period());
        repeat (SETTLE_CYCLES + 64 + WATCHDOG_CYCLES + 8) @(negedge clk);
        check("count_valid while test_start stays high", count_valid, 1'b1);
        check("count while test_start stays high", count, value);
        test_start = 1'b0;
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
