// Reset test of the front end with the oscillator idle, held low and high, in normal and DEM mode, awake and asleep.
`timescale 1ns/1ps

module ronsel_fe_reset_tb;

    localparam int OUTPUT_BITS = 86;
    localparam int CHECKED_CYCLES = 8;
    localparam int COPIES = 8;  // osc_clk level, dem_en, sleep

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic [119:0] map;
    logic [OUTPUT_BITS-1:0] outputs [COPIES];
    logic [OUTPUT_BITS-1:0] unknown [COPIES];

    always #5 clk = !clk;

    initial
        for (int half = 0; half < 30; half++) map[4*half +: 4] = half / 2;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        ronsel_fe fe (
            .clk, .rst_n, .sleep(1'(copy >> 2)), .code(8'd0), .dem_en(1'(copy >> 1)), .map, .test_en(1'b0), .test_sel(5'd0),
            .test_start(1'b0), .gate_log2(4'd0), .osc_clk(1'(copy)),
            .hu_d(outputs[copy][29:0]), .lsb_d(outputs[copy][33:30]), .tsel(outputs[copy][63:34]),
            .osc_en(outputs[copy][64]), .count(outputs[copy][82:65]), .count_valid(outputs[copy][83]),
            .map_error(outputs[copy][84]), .core_sleep(outputs[copy][85]));
    end

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] word);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknown_bits[bit_index] = word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1;
    endfunction

    // Each bit that is unknown at any checked edge counts once.
    initial begin
        int unknowns;
        foreach (unknown[copy]) unknown[copy] = '0;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        repeat (2 * CHECKED_CYCLES) begin
            @(clk) #1;
            foreach (unknown[copy]) unknown[copy] |= unknown_bits(outputs[copy]);
        end

        unknowns = 0;
        foreach (unknown[copy])
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (unknown[copy][bit_index]) begin
                    $display("unknown output bit %0d with osc_clk held %s, dem_en %0d, sleep %0d", bit_index,
                             copy % 2 ? "high" : "low", (copy >> 1) % 2, copy >> 2);
                    unknowns++;
                end
        $display("ronsel_fe_reset_tb finished");
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
