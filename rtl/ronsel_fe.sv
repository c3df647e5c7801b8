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
    // core_sleep falls. The DEM and test clock gates take clk with this enable as well, rather
    // than the gated clock, so that their registers' clocks arrive with the others.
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
    // The next DEM state is worked out from the code pins before the rising edge, so that DEM
    // mode leaves only the map routing in the half cycle before hu_d. The DEM state and the LFSR
    // are clocked only in samples taken in DEM mode.
    logic [7:0]  code_q;
    logic        dem_q;        // the registered sample was taken in DEM mode
    logic [14:0] dem_state;    // units on in DEM mode
    logic [14:0] thermometer;  // the same, a second copy for the map routing
    logic [14:0] dem_next;
    logic [30:0] lfsr;
    logic [30:0] lfsr_next;
    logic        dem_clock;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code_q <= 8'd0;
            dem_q  <= 1'b0;
        end else begin
            code_q <= code;
            dem_q  <= dem_en;
        end

    // The DEM enable is one strong kit gate, because it drives two clock gates whose enables the
    // resizer left on a weak gate with a long wire.
    logic dem_enable;
    logic route_clock;

    sky130_fd_sc_hd__and2_4 dem_enable_gate (.A(dem_en), .B(clock_enable), .X(dem_enable));
    sky130_fd_sc_hd__dlclkp_1 dem_clock_gate (.CLK(clk), .GATE(dem_enable), .GCLK(dem_clock));

    always_ff @(posedge dem_clock or negedge reset_n)
        if (!reset_n) begin
            dem_state <= '0;
            lfsr      <= 31'h1;
        end else begin
            dem_state <= dem_next;
            lfsr      <= lfsr_next;
        end

    // The routing's load is kept off the DEM loop's own register by a copy on a clock gate of its
    // own, whose small tree brings its clock early for the half cycle of the routing. It needs no
    // reset, because hu_d takes it only after a DEM sample has written it, and without one
    // synthesis keeps the two apart.
    sky130_fd_sc_hd__dlclkp_1 route_clock_gate (.CLK(clk), .GATE(dem_enable), .GCLK(route_clock));

    always_ff @(posedge route_clock)
        thermometer <= dem_next;

    // value > position, bit by bit from the top, so that a constant position folds into a few gates
    function automatic logic above(input logic [3:0] value, input logic [3:0] position);
        logic greater, equal;
        greater = 1'b0;
        equal = 1'b1;
        for (int index = 3; index >= 0; index--) begin
            greater = greater | equal & value[index] & !position[index];
            equal = equal & value[index] == position[index];
        end
        return greater;
    endfunction

    // DEM DRAWS
    // After a DEM sample the draws for the next one are registered with it, from the code pins and
    // the LFSR, so that the multiply stays out of the cycle that selects the units. The next sample
    // has the units of this one on, so its candidates number 15 - n on a rise and n on a fall. The
    // first DEM sample after normal mode looks its draws up in a table of its draw against every
    // number of candidates, registered with the last DEM sample, because the LFSR holds in between.
    logic [3:0]  offset_rising, offset_falling;  // drawn ranks r of the next DEM sample
    logic [3:0]  first_draws [16];               // (x * m) >> 16 for every m, x of a first DEM sample
    logic [15:0] next_draw;
    logic [3:0]  units, units_off;

    // sixteen steps of x^31 + x^28 + 1
    function automatic logic [30:0] lfsr_steps(input logic [30:0] state);
        for (int step = 0; step < 16; step++) state = {state[29:0], state[30] ^ state[27]};
        return state;
    endfunction

    assign lfsr_next = lfsr_steps(lfsr);
    assign next_draw = 16'(lfsr_steps(lfsr_next));
    assign units = code[7:4] & {4{dem_en}};
    assign units_off = 4'd15 - units;

    always_ff @(posedge dem_clock or negedge reset_n)
        if (!reset_n) begin
            offset_rising  <= 4'd0;
            offset_falling <= 4'd0;
            for (int choices = 0; choices < 16; choices++) first_draws[choices] <= 4'd0;
        end else begin
            offset_rising  <= 4'((20'(next_draw) * units_off) >> 16);
            offset_falling <= 4'((20'(next_draw) * units) >> 16);
            for (int choices = 0; choices < 16; choices++)
                first_draws[choices] <= 4'((20'(next_draw) * 20'(choices)) >> 16);
        end

    // DEM SELECTION
    // The units that switch are a run of k consecutive candidates from the drawn rank r: the ranks
    // q with r <= q < r + k, and those below r + k - m where the run wraps. Both directions are
    // worked out at once and the step's direction picks one. The ranks come from the DEM state
    // register alone, so that the code pins enter late. Outside DEM mode the logic sees constants,
    // so that it does not toggle with the code.
    logic [3:0]  units_before;
    logic [14:0] units_on;
    logic [3:0]  ranks_on [POSITIONS];   // units on below each position, the ranks on a fall
    logic [3:0]  ranks_off [POSITIONS];  // units off below each position, the ranks on a rise
    logic [3:0]  plain_on [POSITIONS];   // the same for the thermometer that normal mode left
    logic [3:0]  plain_off [POSITIONS];
    logic [3:0]  draw_rising, draw_falling;
    logic [4:0]  end_rising, end_falling;
    logic [5:0]  wrap_rising, wrap_falling;
    logic [14:0] toggle_rising, toggle_falling;
    logic        rising;

    assign units_before = code_q[7:4] & {4{dem_en}};
    assign draw_rising = dem_q ? offset_rising & {4{dem_en}} : first_draws[4'd15 - units_before];
    assign draw_falling = dem_q ? offset_falling & {4{dem_en}} : first_draws[units_before];

    // units on below a position: three-input counters in a tree, written as gates, because the
    // kit's full adder cells in a chain are too slow for the DEM state's loop
    function automatic logic [1:0] count3(input logic a, input logic b, input logic c);
        return {a & b | c & (a ^ b), a ^ b ^ c};
    endfunction

    function automatic logic [3:0] ones_below(input logic [14:0] bits, input int position);
        logic [14:0] below;
        logic [1:0]  first [5];
        logic [1:0]  ones, twos;
        logic [1:0]  twos_low, twos_high;
        logic [1:0]  fours;
        below = bits & ((15'd1 << position) - 15'd1);
        for (int index = 0; index < 5; index++)
            first[index] = count3(below[3 * index], below[3 * index + 1], below[3 * index + 2]);
        // weight one: five bits; weight two: five carries
        ones = count3(first[0][0], first[1][0], first[2][0]);
        twos = count3(first[3][0], first[4][0], ones[0]);
        twos_low = count3(first[0][1], first[1][1], first[2][1]);
        twos_high = count3(first[3][1], first[4][1], ones[1]);
        // bit 0 is twos[0]; weight two: twos[1], twos_low[0], twos_high[0]; weight four: twos_low[1], twos_high[1]
        fours = count3(twos[1], twos_low[0], twos_high[0]);
        return {twos_low[1] & twos_high[1] | (twos_low[1] ^ twos_high[1]) & fours[1],
                twos_low[1] ^ twos_high[1] ^ fours[1], fours[0], twos[0]};
    endfunction

    // The first DEM sample starts from the thermometer that normal mode left, whose ranks are plain.
    for (genvar position = 0; position < POSITIONS; position++) begin : ranks
        assign units_on[position] = dem_q ? dem_state[position] : above(units_before, 4'(position));
        assign ranks_on[position] = ones_below(dem_state, position);
        assign ranks_off[position] = ones_below(~dem_state, position);
        assign plain_on[position] = above(units_before, 4'(position)) ? 4'(position) : units_before;
        assign plain_off[position] = 4'(position) - plain_on[position];
    end

    // r + k ends the run, and r + k - m, where positive, ends its wrapped part
    assign end_rising = 5'(draw_rising) + 5'(units - units_before);
    assign end_falling = 5'(draw_falling) + 5'(units_before - units);
    assign wrap_rising = 6'(draw_rising) + 6'(units) - 6'd15;
    assign wrap_falling = 6'(draw_falling) - 6'(units);
    assign rising = units > units_before;

    function automatic logic in_run(input logic [3:0] rank, offset, input logic [4:0] finish, input logic [5:0] wrapped);
        return rank >= offset && 5'(rank) < finish || !wrapped[5] && 6'(rank) < wrapped;
    endfunction

    for (genvar position = 0; position < POSITIONS; position++) begin : toggles
        assign toggle_rising[position] = !units_on[position]
            && (dem_q ? in_run(ranks_off[position], draw_rising, end_rising, wrap_rising)
                      : in_run(plain_off[position], draw_rising, end_rising, wrap_rising));
        assign toggle_falling[position] = units_on[position]
            && (dem_q ? in_run(ranks_on[position], draw_falling, end_falling, wrap_falling)
                      : in_run(plain_on[position], draw_falling, end_falling, wrap_falling));
    end

    assign dem_next = units_on ^ (rising ? toggle_rising : toggle_falling);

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
    // Outside DEM mode a half-unit is on when the code's unit count passes its position, a compare
    // against the static map pins. The DEM state's routing muxes then hold still.
    logic [29:0] hu_next;
    logic [29:0] hu_plain;

    // DEM routing is an AND-OR against each half-unit's one-hot position from the static map, not
    // a 15-to-1 mux, because the mux chain overran the half cycle before hu_d at the slow corner.
    always_comb
        for (int half = 0; half < HALF_UNITS; half++)
            hu_next[half] = map_valid ? |(thermometer & holds[half]) : thermometer[half / 2];

    for (genvar half = 0; half < HALF_UNITS; half++) begin : plain
        assign hu_plain[half] = above(code_q[7:4], map_valid ? map[4*half +: 4] : 4'(half / 2));
    end

    // Latch data changes on the falling edge, half a period from the latches' rising edge.
    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            hu_d  <= '0;
            lsb_d <= '0;
        end else begin
            hu_d  <= dem_q ? hu_next : hu_plain;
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

    // The test logic is clocked in test mode, and after it until every register has come to rest.
    logic oscillator_on;
    logic test_resting;
    logic test_clock;

    assign test_resting = state == IDLE && selection == 5'd31 && !gate && clear_counter && done_sync == 2'b00
                          && !oscillator_on;

    sky130_fd_sc_hd__dlclkp_1 test_clock_gate (.CLK(clk), .GATE((test_mode || !test_resting) && clock_enable),
                                               .GCLK(test_clock));

    always_ff @(posedge test_clock or negedge reset_n)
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

    always_ff @(posedge test_clock or negedge reset_n)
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

    always_ff @(posedge test_clock or negedge reset_n)
        if (!reset_n)           done_sync <= 2'b00;
        else if (clear_counter) done_sync <= 2'b00;
        else                    done_sync <= {done_sync[0], done};

endmodule
