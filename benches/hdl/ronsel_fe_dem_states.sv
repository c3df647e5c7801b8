// Front end in DEM mode from reset on a code sequence read from a file, writing the routed half-units of every sample.
`timescale 1ns/1ps

module ronsel_fe_dem_states;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         sleep = 1'b0;
    logic         dem_en = 1'b0;
    logic         test_en = 1'b0;
    logic         test_start = 1'b0;
    logic         osc_clk = 1'b0;
    logic [7:0]   code = 8'd0;
    logic [119:0] map;
    logic [4:0]   test_sel = 5'd0;
    logic [3:0]   gate_log2 = 4'd0;
    logic [29:0]  hu_d;
    logic [29:0]  tsel;
    logic [3:0]   lsb_d;
    logic         osc_en;
    logic [17:0]  count;
    logic         count_valid;
    logic         map_error;
    logic         core_sleep;

    ronsel_fe fe (.*);

    always #5 clk = ~clk;

    // SEQUENCE
    // A code set at a falling edge is registered at the next rise and routed at the fall after it.
    integer codes_file, states_file, value;
    string  codes_name, states_name;

    initial begin
        for (int half = 0; half < 30; half++) map[4*half +: 4] = half / 2;
        if (!$value$plusargs("codes:%s", codes_name) || !$value$plusargs("states:%s", states_name)) begin
            $display("ronsel_fe_dem_states: +codes: and +states: are needed");
            $finish;
        end
        codes_file = $fopen(codes_name, "r");
        states_file = $fopen(states_name, "w");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        dem_en = 1'b1;
        while ($fscanf(codes_file, "%d", value) == 1) begin
            code = value[7:0];
            @(negedge clk);
            #1 $fdisplay(states_file, "%b", hu_d);
        end
        $fclose(states_file);
        $display("done");
        $finish;
    end

endmodule
