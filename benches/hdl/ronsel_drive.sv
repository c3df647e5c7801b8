// Testbench driver that runs the front end inside ngspice and writes what it did to events.txt.
`timescale 1ns/1ps

// Each port stays within 32 bits, because d_cosim stalls on a wider one.
module ronsel_drive (
    input  logic [1:0]  from_analog,  // osc_clk, clk
    output logic [29:0] hu_d,
    output logic [3:0]  lsb_d,
    output logic [29:0] tsel,
    output logic        osc_en
);

    logic         clk;
    logic         osc_clk;
    logic         rst_n = 1'b0;
    logic [7:0]   code = 8'd0;
    logic         dem_en = 1'b0;
    logic         sleep = 1'b0;
    logic         core_sleep;
    logic [119:0] map;
    logic         test_en = 1'b0;
    logic [4:0]   test_sel = 5'd0;
    logic         test_start = 1'b0;
    logic [3:0]   gate_log2 = 4'd0;
    logic [17:0]  count;
    logic         count_valid;
    logic         map_error;

    assign clk = from_analog[0];
    assign osc_clk = from_analog[1];

    // TESTER PINS AHEAD
    // test_en and test_start reach the front end through two-flop synchronisers. The stimulus
    // therefore runs two cycles ahead, and code and map reach their pins two cycles after it sets
    // them, so that every deck sees the front end act on the same edges as without the
    // synchronisers. Only a start that waits for count_valid comes two cycles later.
    localparam int LEAD_CYCLES = 2;

    logic [7:0]   code_pin, code_ahead [LEAD_CYCLES];
    logic [119:0] map_pin, map_ahead [LEAD_CYCLES];

    always @(posedge clk) begin
        code_ahead[0] <= code;
        map_ahead[0]  <= map;
        for (int stage = 1; stage < LEAD_CYCLES; stage++) begin
            code_ahead[stage] <= code_ahead[stage - 1];
            map_ahead[stage]  <= map_ahead[stage - 1];
        end
    end

    always @(negedge clk) begin
        code_pin <= code_ahead[LEAD_CYCLES - 1];
        map_pin  <= map_ahead[LEAD_CYCLES - 1];
    end

    ronsel_fe fe (.*, .code(code_pin), .map(map_pin));

    // IDENTITY MAP AND OVERRIDE
    initial begin
        for (int half = 0; half < 30; half++) map[4*half +: 4] = half / 2;
        if ($value$plusargs("map:%h", map)) ;
        if ($test$plusargs("dem")) dem_en = 1'b1;
        code_pin = code;
        map_pin = map;
        foreach (code_ahead[stage]) begin
            code_ahead[stage] = code;
            map_ahead[stage] = map;
        end
    end

    // EVENT LOG
    integer events;
    logic [7:0] latched_code = 8'd0;

    initial events = $fopen("events.txt", "w");

    always @(negedge clk) latched_code <= fe.code_q;

    always @(posedge clk)
        if (rst_n && !$isunknown(latched_code))
            $fdisplay(events, "edge %0.4f %0d %0d", $realtime, latched_code, fe.test_mode);

    always @(fe.gate)
        if (rst_n) $fdisplay(events, "gate %0.4f %0d", $realtime, fe.gate);

    always @(posedge osc_clk)
        if (fe.test_mode) $fdisplay(events, "osc %0.4f", $realtime);

    always @(posedge count_valid)
        $fdisplay(events, "count %0.4f %0d %0d", $realtime, fe.selection, count);

    // STIMULUS
    task automatic cycles(input int number);
        repeat (number) @(negedge clk);
    endtask

    task automatic apply(input int value);
        @(negedge clk) code <= value[7:0];
    endtask

    task automatic measure(input int selection, input int exponent);
        @(negedge clk) begin
            test_sel   <= selection[4:0];
            gate_log2  <= exponent[3:0];
            test_start <= 1'b1;
        end
        @(negedge clk) test_start <= 1'b0;
        wait (count_valid === 1'b0);
        wait (count_valid === 1'b1);
    endtask

    task automatic transitions();
        apply(0);
        for (int unit = 1; unit < 16; unit++) begin
            apply(16 * unit - 1);
            apply(16 * unit);
        end
        apply(255);
        apply(255);
    endtask

    // Full-scale steps both ways, then 16 half-units stepping each way at both ends of the
    // range under the identity map and again under the mirrored map, so that each set of
    // half-units is seen at both levels. The map changes only while every half-unit is off.
    task automatic set_map(input logic mirrored);
        for (int half = 0; half < 30; half++) map[4*half +: 4] = mirrored ? 4'(14 - half / 2) : 4'(half / 2);
    endtask

    task automatic steps();
        set_map(1'b0);
        apply(255);
        apply(127);
        apply(255);
        apply(0);
        apply(128);
        apply(0);
        @(negedge clk) begin
            code <= 8'd128;
            set_map(1'b1);
        end
        apply(0);
        apply(127);
        apply(255);
        apply(127);
        apply(0);
    endtask

    task automatic park(input int selection, input int hold);
        @(negedge clk) begin
            test_sel   <= selection[4:0];
            test_start <= 1'b1;
        end
        @(negedge clk) test_start <= 1'b0;

        // Icarus inside d_cosim aborts on a fork in this task, so the hold is split around the log
        // line. Every bench parks with a hold of more than LEAD_CYCLES.
        cycles(LEAD_CYCLES);
        $fdisplay(events, "park %0.4f %0d", $realtime, selection);
        if (hold > LEAD_CYCLES) cycles(hold - LEAD_CYCLES);
    endtask

    logic [119:0] given;
    string bench;
    int    first, second, table_sel, exponent, hold;

    initial begin
        if (!$value$plusargs("bench:%s", bench)) begin
            $display("ronsel_drive: no +bench: given");
            $finish;
        end
        if (!$value$plusargs("first:%d", first)) first = 0;
        if (!$value$plusargs("second:%d", second)) second = 1;
        if (!$value$plusargs("table:%d", table_sel)) table_sel = -1;
        if (!$value$plusargs("gate:%d", exponent)) exponent = 2;
        if (!$value$plusargs("hold:%d", hold)) hold = 5;
        $fdisplay(events, "bench %s map %h", bench, map);

        repeat (3) @(negedge clk);
        rst_n <= 1'b1;
        cycles(4 - LEAD_CYCLES);
        $fdisplay(events, "map_error %0d", map_error);

        if (bench == "ramp") begin
            for (int value = 0; value < 256; value++) apply(value);
            apply(255);
        end
        else if (bench == "convert")
            for (int index = 0; index < 32; index++) apply(convert_code(index));
        else if (bench == "dnl")
            transitions();
        else if (bench == "agree") begin
            for (int value = 0; value <= 16; value++) apply(value);
            for (int unit = 2; unit < 16; unit++) begin
                apply(16 * unit - 1);
                apply(16 * unit);
            end
            apply(255);
            apply(255);
        end
        else if (bench == "step")
            steps();
        else if (bench == "settle")
            repeat (2) begin
                apply(0);
                apply(0);
                apply(255);
                apply(255);
            end
        else if (bench == "power") begin
            given = map;
            steps();
            // the sine's last sample comes first, so that sample 0 steps from it as in a repeated record
            @(negedge clk) begin
                code <= sine_code(-1);
                map = given;
            end
            for (int sample = 0; sample < 64; sample++) apply(sine_code(sample));
        end
        else if (bench == "testmode") begin
            apply(255);
            cycles(hold);
            @(negedge clk) test_en <= 1'b1;
            cycles(4);
            for (int half = 0; half < 30; half++) park(half, hold);
            cycles(2);
            @(negedge clk) test_en <= 1'b0;
        end
        else if (bench == "leave") begin
            apply(255);
            cycles(hold);
            @(negedge clk) test_en <= 1'b1;
            park(first, hold);
            // the first new code comes with the fall of test_en
            @(negedge clk) begin
                test_en <= 1'b0;
                code    <= 8'd0;
            end
            for (int index = 1; index < 8; index++) apply(index % 2 ? 255 : 0);
        end
        else if (bench == "osc") begin
            apply(255);
            @(negedge clk) test_en <= 1'b1;
            park(first, hold);
        end
        else if (bench == "count") begin
            apply(255);
            @(negedge clk) test_en <= 1'b1;
            if (table_sel >= 0) park(table_sel, hold);
            measure(first, exponent);
            if (second >= 0) measure(second, exponent);
        end
        else if (bench != "none") $display("ronsel_drive: unknown bench %s", bench);

        cycles(2 + LEAD_CYCLES);
        $fdisplay(events, "end %0.4f", $realtime);
        $fflush(events);
    end

    // full-scale sine of 29 periods in 64 samples
    function automatic int sine_code(input int sample);
        return $rtoi(127.5 + 127.49 * $sin(2.0 * 3.14159265358979 * 29.0 * sample / 64.0) + 0.5);
    endfunction

    // 32 codes: both ends, large steps both ways and the mid-scale transition
    function automatic int convert_code(input int index);
        logic [7:0] codes [32] = '{0, 255, 128, 127, 1, 254, 16, 15, 64, 63, 192, 191, 32, 224, 8, 247,
                                   100, 155, 48, 207, 80, 175, 112, 143, 3, 252, 240, 239, 17, 238, 129, 0};
        return codes[index];
    endfunction

endmodule
