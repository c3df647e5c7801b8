// Ronsel front end: unit selection with optional DEM, map routing, test-mode control and oscillator counter.
`timescale 1ns/1ps

module ronsel_fe (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         sleep,
    input  logic [7:0]   code,
    input  logic         dem_en,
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
    output logic         map_error,
    output logic         core_sleep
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

    // SLEEP SYNCHRONISER AND CLOCK GATE
    // The gated clock gives one more edge after core_sleep rises, so that the registers behind it
    // see the sleep and end a count, and stops from the next edge. It restarts on the edge after
    // core_sleep falls.
    logic [2:0] sleep_pipe;
    logic       asleep;
    logic       clock_enable;
    logic       clock;  // every register below runs on it

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) sleep_pipe <= 3'b000;
        else          sleep_pipe <= {sleep_pipe[1:0], sleep};

    assign asleep = sleep_pipe[1];
    assign core_sleep = asleep;
    assign clock_enable = !(sleep_pipe[1] && sleep_pipe[2]);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(clock));

    // CODE REGISTER AND UNIT STATE
    // The next unit state is worked out from the code pins before the rising edge, so that
    // DEM mode leaves only the map routing in the half cycle before hu_d.
    logic [7:0]  code_q;
    logic [14:0] thermometer;  // unit state, the thermometer of code_q[7:4] outside DEM mode
    logic [14:0] thermometer_next;
    logic [30:0] lfsr;
    logic [30:0] lfsr_next;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code_q      <= 8'd0;
            thermometer <= '0;
        end else begin
            code_q      <= code;
            thermometer <= thermometer_next;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)    lfsr <= 31'h1;
        else if (dem_en) lfsr <= lfsr_next;

    // DEM SELECTION
    // The units that switch are a run of k consecutive candidates that starts at a drawn rank.
    // Every term but the step's size and direction comes from registers.
    logic [3:0]  units, units_before;
    logic [15:0] draw;
    logic [3:0]  choices_rising, choices_falling;  // candidates: units off, units on
    logic [3:0]  offset_rising, offset_falling;
    logic [3:0]  rank_on [POSITIONS];               // units on below each position
    logic [4:0]  distance_rising [POSITIONS];
    logic [4:0]  distance_falling [POSITIONS];
    logic        rising;
    logic [3:0]  steps;
    logic [14:0] toggle;

    assign units = code[7:4];
    assign units_before = code_q[7:4];

    // sixteen steps of x^31 + x^28 + 1
    function automatic logic [30:0] lfsr_steps(input logic [30:0] state);
        for (int step = 0; step < 16; step++) state = {state[29:0], state[30] ^ state[27]};
        return state;
    endfunction

    assign lfsr_next = lfsr_steps(lfsr);

    assign draw = lfsr_next[15:0];
    assign choices_rising = 4'd15 - units_before;
    assign choices_falling = units_before;
    assign offset_rising = 4'((20'(draw) * choices_rising) >> 16);
    assign offset_falling = 4'((20'(draw) * choices_falling) >> 16);

    always_comb begin
        rank_on[0] = '0;
        for (int position = 1; position < POSITIONS; position++)
            rank_on[position] = rank_on[position - 1] + thermometer[position - 1];
    end

    // rank less offset, modulo the number of candidates
    function automatic logic [4:0] distance(input logic [3:0] rank, input logic [3:0] offset, input logic [3:0] choices);
        return rank < offset ? 5'(rank) + 5'(choices) - 5'(offset) : 5'(rank) - 5'(offset);
    endfunction

    always_comb
        for (int position = 0; position < POSITIONS; position++) begin
            distance_rising[position] = distance(4'(position) - rank_on[position], offset_rising, choices_rising);
            distance_falling[position] = distance(rank_on[position], offset_falling, choices_falling);
        end

    assign rising = units > units_before;
    assign steps = rising ? units - units_before : units_before - units;

    always_comb
        for (int position = 0; position < POSITIONS; position++)
            toggle[position] = rising ? !thermometer[position] && distance_rising[position] < 5'(steps)
                                      : thermometer[position] && distance_falling[position] < 5'(steps);

    always_comb
        for (int position = 0; position < POSITIONS; position++)
            thermometer_next[position] = dem_en ? thermometer[position] ^ toggle[position] : units > position;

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
    always_ff @(negedge clock or negedge reset_n)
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
    logic [4:0]  selection;
    logic [4:0]  gate_exponent;
    logic [21:0] timer;
    logic        gate;
    logic        clear_counter;
    logic [1:0]  done_sync;
    logic [17:0] counter;

    // The tester drives test_en and test_start with no timing of its own. test_sel and gate_log2
    // are captured only on the synchronised rise of test_start, by which time they have settled.
    logic [1:0] test_en_pipe;
    logic [2:0] start_pipe;  // two synchroniser flops, then the edge detector's
    logic       test_mode;
    logic       start_edge;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            test_en_pipe <= 2'b00;
            start_pipe   <= 3'b000;
        end else begin
            test_en_pipe <= {test_en_pipe[0], test_en};
            start_pipe   <= {start_pipe[1:0], test_start};
        end

    assign test_mode = test_en_pipe[1];
    assign start_edge = start_pipe[1] && !start_pipe[2];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            selection     <= 5'd31;
            gate_exponent <= 5'd6;
            timer         <= '0;
            gate          <= 1'b0;
            clear_counter <= 1'b1;
            count         <= '0;
            count_valid   <= 1'b0;
        end else if (!test_mode || asleep) begin
            if (state != IDLE) begin
                count       <= '0;
                count_valid <= 1'b1;
            end
            state         <= IDLE;
            selection     <= 5'd31;
            gate          <= 1'b0;
            clear_counter <= 1'b1;
        end else if (start_edge) begin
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

    logic oscillator_on;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) oscillator_on <= 1'b0;
        else          oscillator_on <= test_mode && !asleep;

    // Sleep parks every cell at once: a high tsel turns off both switches of a half-unit. tsel
    // falls with the test_en pin itself, so that the cells are released without waiting for the
    // synchroniser.
    assign osc_en = oscillator_on && !asleep;

    always_comb
        for (int half = 0; half < HALF_UNITS; half++)
            tsel[half] = asleep || test_en && oscillator_on && selection == half;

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

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)           done_sync <= 2'b00;
        else if (clear_counter) done_sync <= 2'b00;
        else                    done_sync <= {done_sync[0], done};

endmodule
