// Front end running the power deck's sine at 100 MS/s with osc_clk idle, dumped for the flow's power report.
`timescale 1ns/1ps

module ronsel_fe_power;

    localparam real PERIOD = 10.0;
    localparam int SAMPLES = 64;
    localparam int LEAD_CYCLES = 18;  // ronsel_drive's reset release to the sine's first sample at the code pins

    logic [1:0]  from_analog = 2'b00;  // osc_clk held low, clk
    logic [29:0] hu_d;
    logic [3:0]  lsb_d;
    logic [29:0] tsel;
    logic        osc_en;
    string       dump;

    ronsel_drive drive (.*);

    always #(PERIOD / 2) from_analog[0] = ~from_analog[0];

    // SINE WINDOW
    // The dump opens at the sine's first sample, after the deck's step pairs and its map changes,
    // and closes exactly SAMPLES periods later, because the power report divides each toggle count
    // by the span of the dump.
    initial begin
        if (!$value$plusargs("dump:%s", dump)) begin
            $display("ronsel_fe_power: no +dump: given");
            $finish;
        end
        wait (drive.rst_n === 1'b1);
        repeat (LEAD_CYCLES) @(negedge from_analog[0]);
        $dumpfile(dump);
        $dumpvars(0, drive.fe);
        #(SAMPLES * PERIOD);
        $dumpall;
        $finish;
    end

endmodule
