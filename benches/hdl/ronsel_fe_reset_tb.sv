// Reset test of the front end with the oscillator idle, held low in one copy and high in the other.
`timescale 1ns/1ps

module ronsel_fe_reset_tb;

    localparam int OUTPUT_BITS = 85;
    localparam int CHECKED_CYCLES = 8;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic [119:0] map;
    logic [OUTPUT_BITS-1:0] low_outputs, high_outputs;
    logic [OUTPUT_BITS-1:0] low_unknown = '0, high_unknown = '0;

    always #5 clk = !clk;

    initial
        for (int half = 0; half < 30; half++) map[4*half +: 4] = half / 2;

    // osc_clk held low and held high
    ronsel_fe held_low (
        .clk, .rst_n, .code(8'd0), .map, .test_en(1'b0), .test_sel(5'd0), .test_start(1'b0),
        .gate_log2(4'd0), .osc_clk(1'b0),
        .hu_d(low_outputs[29:0]), .lsb_d(low_outputs[33:30]), .tsel(low_outputs[63:34]), .osc_en(low_outputs[64]),
        .count(low_outputs[82:65]), .count_valid(low_outputs[83]), .map_error(low_outputs[84]));

    ronsel_fe held_high (
        .clk, .rst_n, .code(8'd0), .map, .test_en(1'b0), .test_sel(5'd0), .test_start(1'b0),
        .gate_log2(4'd0), .osc_clk(1'b1),
        .hu_d(high_outputs[29:0]), .lsb_d(high_outputs[33:30]), .tsel(high_outputs[63:34]), .osc_en(high_outputs[64]),
        .count(high_outputs[82:65]), .count_valid(high_outputs[83]), .map_error(high_outputs[84]));

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown_bits[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    endfunction

    // Each bit that is unknown at any checked edge counts once.
    initial begin
        int unknowns;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        repeat (2 * CHECKED_CYCLES) begin
            @(clk) #1;
            low_unknown |= unknown_bits(low_outputs);
            high_unknown |= unknown_bits(high_outputs);
        end

        unknowns = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (low_unknown[bit_index]) $display("unknown output bit %0d with osc_clk held low", bit_index);
            if (high_unknown[bit_index]) $display("unknown output bit %0d with osc_clk held high", bit_index);
            unknowns += low_unknown[bit_index] + high_unknown[bit_index];
        end
        $display("ronsel_fe_reset_tb finished");
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
