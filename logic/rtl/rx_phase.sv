// ----------------------------------------------------------------------------
// rx_phase.sv : phase training of the interpolator code
// ----------------------------------------------------------------------------
module rx_phase (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        halt,
    input  logic        manual,
    input  logic [5:0]  manual_code,
    input  logic [1:0]  fraction,
    input  logic        probed,
    input  logic [35:0] widths,
    input  logic [5:0]  active,
    output logic        probe_start,
    output logic        probe_abort,
    output logic [5:0]  code,
    output logic [5:0]  gray,
    output logic [5:0]  width,
    output logic        phase_fail,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Code steps, settling and the rule
    // ------------------------------------------------------------------------
    localparam logic        [5:0]  CODE_RESET   = 6'd0;
    localparam logic signed [5:0]  CENTRE_SHIFT = 6'sd1;      // added to the run's centre, in codes
    localparam logic        [0:0]  ROUND_UP     = 1'd1;       // a centre between two codes takes the later
    localparam logic        [6:0]  STEP_GAP     = 7'd8;       // cycles from one code step to the next
    localparam logic        [6:0]  QUIET        = 7'd64;      // cycles from the last step to a probe's start
    localparam logic        [5:0]  HEIGHT_MIN   = 6'd4;       // DAC codes of eye height, below which training fails
    localparam logic        [15:0] LIMIT        = 16'd65535;  // time-out, 65536 cycles

    typedef enum logic [3:0] {IDLE, MOVE, PROBE, SCAN, DECIDE, BOUND, FIRST, RUN, NEXT, EDGES, PLACE, CENTRE, AIM,
                              HOME} state_t;
    typedef enum logic [1:0] {COARSE, BESIDE, LEFT, RIGHT} stage_t;

    state_t      state;
    stage_t      stage;
    logic [15:0] elapsed;
    logic        expired;
    logic [5:0]  target, goal, next_code;
    logic        down;
    logic [6:0]  pace;
    logic [1:0]  lag;
    logic        settled;

    logic [5:0]  base;
    logic [4:0]  position;
    logic [3:0]  index;
    logic [2:0]  slicer;
    logic [5:0]  height;
    logic        loaded, measured, wrapped;
    logic [5:0]  slicer_width;
    logic [5:0]  heights [16];
    logic [5:0]  largest;               // largest coarse height, then the reference
    logic [3:0]  largest_index;
    logic [4:0]  peak;                  // the reference's position
    logic        final_lap;             // the lap over the coarse heights against the reference
    logic [8:0]  bound;
    logic        passing;
    logic [3:0]  run_start, best_start, best_end;
    logic [4:0]  run_length, best_length;
    logic [3:0]  run_top;
    logic [5:0]  run_height;
    logic [1:0]  tops;                  // runs whose tops are kept, 0 to 2
    logic [3:0]  top_index [2];
    logic [5:0]  top_height [2];
    logic [1:0]  side;                  // next code beside a top: below and above the first, then the second's
    logic        left_extra, right_extra;
    logic [5:0]  reach;

    // ------------------------------------------------------------------------
    // Code walk: one step at a time, the short way round
    // ------------------------------------------------------------------------
    // The goal is registered, so a new target reaches settled two cycles later, and MOVE and HOME
    // wait out lag before they trust it
    assign down      = (goal - code) > 6'd31;
    assign next_code = down ? code - 6'd1 : code + 6'd1;
    assign settled   = lag == 2'd0 && code == goal && pace >= QUIET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            goal <= CODE_RESET;
            code <= CODE_RESET;
            gray <= CODE_RESET ^ (CODE_RESET >> 1);
            pace <= 7'h7F;
        end else begin
            goal <= manual ? manual_code : target;
            if (code != goal && pace >= STEP_GAP - 7'd1) begin
                code <= next_code;
                gray <= next_code ^ (next_code >> 1);
                pace <= 7'd0;
            end else if (pace != 7'h7F) begin
                pace <= pace + 7'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Eye height and the pass level
    // ------------------------------------------------------------------------
    // One comparator serves every pass decision: height holds the measured height at DECIDE and the
    // stored coarse height under test in FIRST and RUN
    assign passing = {height, 3'd0} >= bound;

    always_comb
        case (slicer)
            3'd0:    slicer_width = widths[5:0];
            3'd1:    slicer_width = widths[11:6];
            3'd2:    slicer_width = widths[17:12];
            3'd3:    slicer_width = widths[23:18];
            3'd4:    slicer_width = widths[29:24];
            default: slicer_width = widths[35:30];
        endcase

    // Codes from the run's first to its last
    assign best_end = best_start + best_length[3:0] - 4'd1;
    assign reach    = {best_length[3:0], 1'b0} - 6'd2 + {5'd0, left_extra} + {5'd0, right_extra};


    // ------------------------------------------------------------------------
    // Sweep of 32 codes two apart, the codes beside the tops of the two highest runs,
    // and one edge code on each side of the widest run
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            stage         <= COARSE;
            elapsed       <= 16'd0;
            expired       <= 1'b0;
            lag           <= 2'd0;
            target        <= CODE_RESET;
            base          <= CODE_RESET;
            position      <= 5'd0;
            index         <= 4'd0;
            slicer        <= 3'd0;
            height        <= 6'd0;
            loaded        <= 1'b0;
            measured      <= 1'b0;
            wrapped       <= 1'b0;
            for (int visit = 0; visit < 16; visit++)
                heights[visit] <= 6'd0;
            largest       <= 6'd0;
            largest_index <= 4'd0;
            peak          <= 5'd0;
            final_lap     <= 1'b0;
            bound         <= 9'd0;
            run_start     <= 4'd0;
            best_start    <= 4'd0;
            run_length    <= 5'd0;
            best_length   <= 5'd0;
            run_top       <= 4'd0;
            run_height    <= 6'd0;
            tops          <= 2'd0;
            for (int top = 0; top < 2; top++) begin
                top_index[top]  <= 4'd0;
                top_height[top] <= 6'd0;
            end
            side          <= 2'd0;
            left_extra    <= 1'b0;
            right_extra   <= 1'b0;
            width         <= 6'd0;
            phase_fail    <= 1'b0;
            probe_start   <= 1'b0;
            probe_abort   <= 1'b0;
            done          <= 1'b0;
        end else begin
            probe_start <= 1'b0;
            probe_abort <= 1'b0;
            done        <= 1'b0;
            elapsed     <= (state == IDLE || start) ? 16'd0 : elapsed + 16'd1;
            lag         <= (start || expired || (state != MOVE && state != HOME)) ? 2'd3 : lag - {1'b0, lag != 2'd0};

            // The time-out is decided a cycle ahead, because the count's compare is as deep as its adder
            expired     <= state != IDLE && !start && !halt && elapsed == LIMIT - 16'd1;

            if (halt) begin
                state <= IDLE;
            end else if (start) begin
                phase_fail <= 1'b0;
                base       <= code;
                position   <= 5'd0;
                index      <= 4'd0;
                stage      <= COARSE;
                largest    <= 6'd0;
                final_lap  <= 1'b0;
                if (manual)
                    state <= HOME;
                else
                    state <= MOVE;

            // A step past its time-out returns the code to reset, and HOME is given a time-out of its own
            end else if (expired && state != IDLE) begin
                elapsed <= 16'd0;
                if (state == HOME) begin
                    state <= IDLE;
                    done  <= 1'b1;
                end else begin
                    state       <= HOME;
                    probe_abort <= 1'b1;
                    phase_fail  <= 1'b1;
                    target      <= CODE_RESET;
                    width       <= 6'd0;
                end
            end else begin
                case (state)
                    MOVE: begin
                        target <= base + {1'b0, position};
                        if (manual) begin
                            state <= HOME;
                        end else if (settled) begin
                            state       <= PROBE;
                            probe_start <= 1'b1;
                        end
                    end

                    PROBE:
                        if (probed) begin
                            state    <= SCAN;
                            slicer   <= 3'd0;
                            measured <= 1'b0;
                            height   <= 6'd0;
                        end

                    // Narrowest plateau among the slicers that calibrated
                    SCAN: begin
                        if (active[slicer] && (!measured || slicer_width < height)) begin
                            height   <= slicer_width;
                            measured <= 1'b1;
                        end
                        slicer <= slicer + 3'd1;
                        if (slicer == 3'd5)
                            state <= DECIDE;
                    end

                    DECIDE: begin
                        state <= MOVE;
                        case (stage)
                            COARSE: begin
                                heights[index] <= height;
                                if (height > largest) begin
                                    largest       <= height;
                                    largest_index <= index;
                                end
                                index    <= index + 4'd1;
                                position <= position + 5'd2;
                                if (index == 4'd15)
                                    state <= BOUND;
                            end

                            // The largest of the coarse heights and the codes beside the tops is the reference
                            BESIDE: begin
                                if (height > largest) begin
                                    largest <= height;
                                    peak    <= position;
                                end
                                side <= side + 2'd1;
                                if (side == 2'd3 || (side == 2'd1 && tops != 2'd2)) begin
                                    state     <= BOUND;
                                    final_lap <= 1'b1;
                                end else begin
                                    state <= NEXT;
                                end
                            end

                            LEFT: begin
                                left_extra <= passing;
                                stage      <= RIGHT;
                                position   <= {best_end, 1'b0} + 5'd1;
                            end

                            default: begin
                                right_extra <= passing;
                                state       <= PLACE;
                            end
                        endcase
                    end

                    // Pass level as a multiple of the largest height over eight; with no coarse code of
                    // 4 DAC codes, training fails
                    BOUND: begin
                        case (fraction)
                            2'd0:    bound <= {2'd0, largest, 1'b0};
                            2'd1:    bound <= {1'd0, largest, 2'd0};
                            2'd2:    bound <= {1'd0, largest, 2'd0} + {2'd0, largest, 1'b0};
                            default: bound <= {largest, 3'd0} - {3'd0, largest};
                        endcase
                        index  <= 4'd0;
                        loaded <= 1'b0;
                        if (!final_lap)
                            peak <= {largest_index, 1'b0};
                        if (largest < HEIGHT_MIN) begin
                            state      <= HOME;
                            phase_fail <= 1'b1;
                            target     <= CODE_RESET;
                            width      <= 6'd0;
                        end else begin
                            state <= FIRST;
                        end
                    end

                    // Lowest failing coarse code, one code every two cycles. With none, the first lap has
                    // one run, topped by the largest coarse height, and the final lap's run is the whole
                    // sweep at the reference's code.
                    FIRST: begin
                        loaded <= !loaded;
                        if (!loaded) begin
                            height <= heights[index];
                        end else begin
                            index <= index + 4'd1;
                            if (!passing) begin
                                state       <= RUN;
                                wrapped     <= index == 4'd15;
                                run_length  <= 5'd0;
                                best_length <= 5'd0;
                                if (!final_lap)
                                    tops <= 2'd0;
                            end else if (index == 4'd15) begin
                                if (final_lap) begin
                                    state    <= AIM;
                                    position <= peak;
                                    width    <= 6'd32;
                                end else begin
                                    state        <= NEXT;
                                    tops         <= 2'd1;
                                    top_index[0] <= largest_index;
                                    side         <= 2'd0;
                                end
                            end
                        end
                    end

                    // Runs of passing coarse codes, taken cyclically from the one after the lowest failing
                    // code. The first lap keeps the tops of the two runs with the largest tops (each run's
                    // first largest height, the earlier run on a tie), the final lap the widest run, the
                    // first on a tie.
                    RUN: begin
                        loaded <= !loaded;
                        if (!loaded) begin
                            height <= heights[index];
                        end else begin
                            index <= index + 4'd1;
                            if (passing) begin
                                run_length <= run_length + 5'd1;
                                if (run_length == 5'd0)
                                    run_start <= index;
                                if (run_length >= best_length) begin
                                    best_length <= run_length + 5'd1;
                                    best_start  <= (run_length == 5'd0) ? index : run_start;
                                end
                                if (run_length == 5'd0 || height > run_height) begin
                                    run_top    <= index;
                                    run_height <= height;
                                end
                            end else begin
                                run_length <= 5'd0;
                                if (!final_lap && run_length != 5'd0) begin
                                    if (tops == 2'd0) begin
                                        top_index[0]  <= run_top;
                                        top_height[0] <= run_height;
                                        tops          <= 2'd1;
                                    end else if (run_height > top_height[0]) begin
                                        top_index[0]  <= run_top;
                                        top_height[0] <= run_height;
                                        top_index[1]  <= top_index[0];
                                        top_height[1] <= top_height[0];
                                        tops          <= 2'd2;
                                    end else if (tops == 2'd1 || run_height > top_height[1]) begin
                                        top_index[1]  <= run_top;
                                        top_height[1] <= run_height;
                                        tops          <= 2'd2;
                                    end
                                end
                            end

                            // The lap ends on the lowest failing code, the first failing one after index 15
                            if (index == 4'd15)
                                wrapped <= 1'b1;
                            if (!passing && wrapped) begin
                                side <= 2'd0;
                                if (final_lap)
                                    state <= EDGES;
                                else
                                    state <= NEXT;
                            end
                        end
                    end

                    // The next code beside a top: below the first top, above it, then the second's
                    NEXT: begin
                        state    <= MOVE;
                        stage    <= BESIDE;
                        position <= {top_index[side[1]], 1'b0} + (side[0] ? 5'd1 : 5'd31);
                    end

                    // With no passing coarse code the run is the reference's code alone. Else the code
                    // beyond each end of the run is measured, the left one first.
                    EDGES:
                        if (best_length == 5'd0) begin
                            state    <= AIM;
                            position <= peak;
                            width    <= 6'd1;
                        end else begin
                            state    <= MOVE;
                            stage    <= LEFT;
                            position <= {best_start, 1'b0} - 5'd1;
                        end

                    PLACE: begin
                        position <= {best_start, 1'b0} - {4'd0, left_extra};
                        state    <= CENTRE;
                    end

                    CENTRE: begin
                        position <= position + reach[5:1] + {4'd0, reach[0] & ROUND_UP};
                        width    <= reach + 6'd1;
                        state    <= AIM;
                    end

                    AIM: begin
                        target <= base + {1'b0, position} + unsigned'(CENTRE_SHIFT);
                        state  <= HOME;
                    end

                    HOME:
                        if (settled) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
