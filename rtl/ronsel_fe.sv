// Ronsel front end: thermometer decode, map routing, test-mode control and oscillator counter.
`timescale 1ns/1ps

module ronsel_fe (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   code,
    input  logic [119:0] map,
    input  logic         test_en,
    input  logic [4:0]   test_sel,
    input  logic         test_start,
    input  logic [3:0]   gate_log2,
    input  logic         osc_clk,
    output logic [29:0]  hu_d,
    output logic [3:0]   lsb_d,
    output logic [29:0]  tsel,
    output logic         osc_en,
    output logic [17:0]  count,
    output logic         count_valid,
    output logic         map_error
);

    localparam int HALF_UNITS = 30;
    localparam int POSITIONS = 15;
    localparam int SETTLE_CYCLES = 16;
    localparam int WATCHDOG_CYCLES = 64;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // CODE REGISTER AND DECODE
    logic [7:0]  code_q;
    logic [14:0] thermometer;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) code_q <= 8'd0;
        else          code_q <= code;

    logic [3:0] units;

    assign units = code_q[7:4];

    always_comb
        for (int position = 0; position < POSITIONS; position++)
            thermometer[position] = units > position;

    // MAP CHECK
    // Every position must hold exactly two half-units, else the identity map is used. Thirty
    // half-units fill fifteen positions, so a position held twice everywhere is exactly two
    // everywhere, and a field of 15 leaves some position short.
    logic [POSITIONS-1:0] holds [HALF_UNITS];
    logic [POSITIONS-1:0] once, twice;

    always_comb begin
        for (int half = 0; half < HALF_UNITS; half++)
            for (int position = 0; position < POSITIONS; position++)
                holds[half][position] = map[4*half +: 4] == position;
        once  = '0;
        twice = '0;
        for (int half = 0; half < HALF_UNITS; half++) begin
            twice = twice | (once & holds[half]);
            once  = once | holds[half];
        end
    end

    logic map_valid;

    assign map_valid = &twice;
    assign map_error = !map_valid;

    // ROUTING
    logic [29:0] hu_next;

    always_comb
        for (int half = 0; half < HALF_UNITS; half++)
            hu_next[half] = map_valid ? thermometer[map[4*half +: 4]] : thermometer[half / 2];

    // Latch data changes on the falling edge, half a period from the latches' rising edge.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            hu_d  <= '0;
            lsb_d <= '0;
        end else begin
            hu_d  <= hu_next;
            lsb_d <= code_q[3:0];
        end

    // TEST CONTROL
    typedef enum logic [1:0] {IDLE, SETTLE, GATE, WAIT} state_t;

    state_t      state;
    logic        start_q;
    logic [4:0]  selection;
    logic [4:0]  gate_exponent;
    logic [21:0] timer;
    logic        gate;
    logic        clear_counter;
    logic [1:0]  done_sync;
    logic [17:0] counter;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) start_q <= 1'b0;
        else          start_q <= test_start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            selection     <= 5'd31;
            gate_exponent <= 5'd6;
            timer         <= '0;
            gate          <= 1'b0;
            clear_counter <= 1'b1;
            count         <= '0;
            count_valid   <= 1'b0;
        end else if (!test_en) begin
            if (state != IDLE) begin
                count       <= '0;
                count_valid <= 1'b1;
            end
            state         <= IDLE;
            selection     <= 5'd31;
            gate          <= 1'b0;
            clear_counter <= 1'b1;
        end else if (test_start && !start_q) begin
            state         <= SETTLE;
            selection     <= test_sel;
            gate_exponent <= 5'd6 + gate_log2;
            timer         <= '0;
            gate          <= 1'b0;
            clear_counter <= 1'b1;
            count_valid   <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            case (state)
                SETTLE: begin
                    if (timer == SETTLE_CYCLES / 2 - 1) clear_counter <= 1'b0;
                    if (timer == SETTLE_CYCLES - 1) begin
                        state <= GATE;
                        gate  <= 1'b1;
                        timer <= '0;
                    end
                end
                GATE:
                    if (timer == (22'd1 << gate_exponent) - 1) begin
                        state <= WAIT;
                        gate  <= 1'b0;
                        timer <= '0;
                    end
                WAIT:
                    if (done_sync[1]) begin
                        state       <= IDLE;
                        count       <= counter;
                        count_valid <= 1'b1;
                    end else if (timer == WATCHDOG_CYCLES - 1) begin
                        state       <= IDLE;
                        count       <= '0;
                        count_valid <= 1'b1;
                    end
                default: ;
            endcase
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) osc_en <= 1'b0;
        else          osc_en <= test_en;

    always_comb
        for (int half = 0; half < HALF_UNITS; half++)
            tsel[half] = test_en && osc_en && selection == half;

    // OSCILLATOR DOMAIN
    // The clear is asserted from the clk domain at every start, so that a stopped
    // oscillator cannot leave the last count or done flag standing.
    logic [1:0] gate_sync;
    logic       gate_seen;
    logic       done;

    always_ff @(posedge osc_clk or posedge clear_counter)
        if (clear_counter) begin
            gate_sync <= 2'b00;
            gate_seen <= 1'b0;
            counter   <= '0;
            done      <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1]) begin
                gate_seen <= 1'b1;
                if (counter != '1) counter <= counter + 1'b1;
            end
            if (gate_seen && !gate_sync[1]) done <= 1'b1;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)           done_sync <= 2'b00;
        else if (clear_counter) done_sync <= 2'b00;
        else                    done_sync <= {done_sync[0], done};

endmodule
