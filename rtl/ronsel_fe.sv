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

    // CODE REGISTER
    logic [7:0] code_q;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) code_q <= 8'd0;
        else          code_q <= code;

    // dem_q, high when the registered sample was taken in DEM mode, picks each half-unit's place
    // or map position, 120 loads in all. It is registered in five copies of six half-units each,
    // kit flip-flops, because synthesis merges copies written as RTL, and one register's buffer
    // tree took 1.4 ns of the DEM cycle at the slow corner.
    localparam int DEM_COPIES = 5;
    localparam int HALVES_A_COPY = HALF_UNITS / DEM_COPIES;

    logic [DEM_COPIES-1:0] dem_q;

    for (genvar copy = 0; copy < DEM_COPIES; copy++) begin : dem_registers
        sky130_fd_sc_hd__dfrtp_1 dem_register (.CLK(clock), .D(dem_en), .RESET_B(reset_n), .Q(dem_q[copy]));
    end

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

    logic       map_valid;
    logic [3:0] mapped [HALF_UNITS];    // each half-unit's unit, from the static map pins
    logic [3:0] position [HALF_UNITS];  // the same after a kit buffer

    assign map_valid = &twice;
    assign map_error = !map_valid;

    always_comb
        for (int half = 0; half < HALF_UNITS; half++)
            mapped[half] = map_valid ? map[4*half +: 4] : 4'(half / 2);

    // The map check is a chain through all 30 half-units. Synthesis sees no false path, so it
    // would shorten that chain at the cost of the code's own path behind it, which has only the
    // half cycle before hu_d. A kit buffer on each position bit parts the two, so that each is
    // mapped for its own depth.
    for (genvar half = 0; half < HALF_UNITS; half++) begin : cut
        for (genvar index = 0; index < 4; index++) begin : bits
            sky130_fd_sc_hd__buf_1 position_buffer (.A(mapped[half][index]), .X(position[half][index]));
        end
    end

    // DEM SELECTION
    // The units stand in a list whose first n entries are on, n the unit count of the registered
    // sample; normal mode leaves them in the order of their positions. A rise of k takes the m
    // units off, a fall the n units on, as candidates in their list order. The drawn rank r turns
    // the candidates round to start from the one at rank r; a rise then switches on the first k
    // of them and a fall switches off the last k. Each candidate switches with probability k/m.
    //
    // Every half-unit keeps its own copy of its unit's place in the list, and the turn moves
    // each place by an amount that depends only on that place, n and r, so no half-unit needs
    // another's state: the loop is a compare and a 4-bit add a half-unit, with no count of ranks.
    // The copies of a unit's two half-units agree, because they start from the same position
    // and take the same steps. The map is therefore changed only in normal mode.
    //
    // The registers below are clocked only in samples taken in DEM mode, behind a kit clock gate.
    // The DEM enable is one strong kit gate, because it drives the gate's enable across the block.
    logic dem_enable;
    logic dem_clock;

    sky130_fd_sc_hd__and2_4 dem_enable_gate (.A(dem_en), .B(clock_enable), .X(dem_enable));
    sky130_fd_sc_hd__dlclkp_1 dem_clock_gate (.CLK(clk), .GATE(dem_enable), .GCLK(dem_clock));

    // DEM DRAWS
    // A DEM sample's draw is r = (x m) >> 16, with x the 16 new bits of the LFSR after 16 steps
    // and m its count of candidates. Tables of r against every m are registered two DEM samples
    // ahead: draws_next for the next DEM sample and draws_after for the one after it, so that no
    // multiply enters a cycle with the code pins. The LFSR is a word ahead of draws_after, so
    // that its low 16 bits are the next table's x without a step in between, and it holds in
    // normal mode. After reset the tables hold the draws of the first two words, 0 and 18, which
    // are 0 for every m, and the LFSR holds the third word.
    localparam logic [30:0] LFSR_THIRD_WORD = 31'h120000;  // 1 after 48 steps

    logic [30:0] lfsr;
    logic [30:0] lfsr_next;
    logic [3:0]  draws_next [16];   // by m; m = 0 is never a count of candidates
    logic [3:0]  draws_after [16];

    // sixteen steps of x^31 + x^28 + 1
    function automatic logic [30:0] lfsr_steps(input logic [30:0] state);
        for (int step = 0; step < 16; step++) state = {state[29:0], state[30] ^ state[27]};
        return state;
    endfunction

    assign lfsr_next = lfsr_steps(lfsr);

    always_ff @(posedge dem_clock or negedge reset_n)
        if (!reset_n) begin
            lfsr <= LFSR_THIRD_WORD;
            for (int choices = 0; choices < 16; choices++) begin
                draws_next[choices]  <= 4'd0;
                draws_after[choices] <= 4'd0;
            end
        end else begin
            lfsr <= lfsr_next;
            for (int choices = 0; choices < 16; choices++) begin
                draws_next[choices]  <= draws_after[choices];
                draws_after[choices] <= 4'((20'(lfsr[15:0]) * 20'(choices)) >> 16);
            end
        end

    // THE STEP
    // The step takes n from code_q and the new count from the code pins, and looks its draws up
    // in draws_next, which after a DEM sample already holds the table of the next one.
    // Outside DEM mode both counts are held at zero by kit gates, so that the lookups and every
    // half-unit's step logic stay still. Gates written in RTL were folded by synthesis into each
    // half-unit's logic, which then toggled with the code.
    logic [3:0] units;         // units on after the step, from the code pins
    logic [3:0] units_before;  // n, units on before it
    logic [3:0] rise_draw;     // r of a rise
    logic [3:0] rise_wrap;     // n + r of a rise: the places n to n + r - 1 wrap round
    logic [3:0] fall_draw;     // r of a fall
    logic [3:0] fall_lift;     // n - r of a fall, what the wrapped places 0 to r - 1 gain
    logic       rising, falling;

    for (genvar index = 0; index < 4; index++) begin : count_gates
        sky130_fd_sc_hd__and2_1 units_gate (.A(code[4 + index]), .B(dem_en), .X(units[index]));
        sky130_fd_sc_hd__and2_1 units_before_gate (.A(code_q[4 + index]), .B(dem_en), .X(units_before[index]));
    end

    assign rise_draw = draws_next[4'd15 - units_before];
    assign fall_draw = draws_next[units_before];
    assign rise_wrap = units_before + rise_draw;
    assign fall_lift = units_before - fall_draw;
    assign rising = units > units_before;
    assign falling = units < units_before;

    // A unit's place after the step. On a rise the units off, at places n to 14, turn round by r
    // among themselves: those below n + r move up by m - r = 15 - (n + r) and the others down by
    // r. On a fall the units on, at places 0 to n - 1, turn the same way: those below r move up by
    // n - r and the others down by r. Sums are 4-bit.
    function automatic logic [3:0] place_after(input logic [3:0] now, input logic [3:0] count,
                                               input logic [3:0] up_draw, input logic [3:0] up_wrap,
                                               input logic [3:0] down_draw, input logic [3:0] down_lift,
                                               input logic up, input logic down);
        if (up && now >= count) return (now < up_wrap) ? now + ~up_wrap : now - up_draw;
        if (down && now < count) return (now < down_draw) ? now + down_lift : now - down_draw;
        return now;
    endfunction

    logic [3:0] place [HALF_UNITS];        // each half-unit's unit's place in the list
    logic [3:0] place_start [HALF_UNITS];
    logic [3:0] place_next [HALF_UNITS];

    // The places need no reset: dem_q selects them only after a DEM sample has written them.
    for (genvar half = 0; half < HALF_UNITS; half++) begin : places
        assign place_start[half] = dem_q[half / HALVES_A_COPY] ? place[half] : position[half];
        assign place_next[half] = place_after(place_start[half], units_before, rise_draw, rise_wrap,
                                              fall_draw, fall_lift, rising, falling);

        always_ff @(posedge dem_clock)
            place[half] <= place_next[half];
    end

    // ROUTING
    // A half-unit is on when the code's unit count passes its place, which outside DEM mode is its
    // position in the static map. After a DEM sample the place is the one that sample wrote.
    // Latch data changes on the falling edge, half a period from the latches' rising edge.
    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            hu_d  <= '0;
            lsb_d <= '0;
        end else begin
            for (int half = 0; half < HALF_UNITS; half++)
                hu_d[half] <= code_q[7:4] > place_start[half];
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
