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
    input  logic [47:0] widths,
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
    localparam logic signed [5:0]  CENTRE_SHIFT = 6'sd0;      // added to the run's centre, in codes
    localparam logic        [6:0]  STEP_GAP     = 7'd8;       // cycles from one code step to the next
    localparam logic        [6:0]  QUIET        = 7'd64;      // cycles from the last step to a probe's start
    localparam logic        [7:0]  HEIGHT_MIN   = 8'd4;       // DAC codes of eye height, below which training fails
    localparam logic        [15:0] LIMIT        = 16'd49151;  // time-out, 49152 cycles

    typedef enum logic [3:0] {IDLE, MOVE, PROBE, SCAN, DECIDE, BOUND, FIRST, RUN, PLACE, CENTRE, AIM, HOME} state_t;
    typedef enum logic [2:0] {COARSE, LEFT_NEAR, LEFT_FAR, RIGHT_NEAR, RIGHT_FAR} stage_t;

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
    logic [2:0]  index;
    logic [2:0]  slicer;
    logic [7:0]  height, slicer_width;
    logic        measured;
    logic [7:0]  heights [8];
    logic [7:0]  largest;
    logic [2:0]  largest_index;
    logic [10:0] bound;
    logic [7:0]  passes;
    logic        passing;
    logic [2:0]  scan_index, run_start, best_start;
    logic [3:0]  run_length, best_length;
    logic [3:0]  scan_count;
    logic        near_pass;
    logic [1:0]  left_extra, right_extra;
    logic [4:0]  left_end, run_end, centre;
    logic [5:0]  span, reach;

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
    // Eye height: the narrowest plateau among the slicers that calibrated
    // ------------------------------------------------------------------------
    assign slicer_width = widths[{slicer, 3'd0} +: 8];
    assign passing      = {height, 3'd0} >= bound;

    // Codes from the run's first to its last
    assign reach = {1'b0, best_length[2:0], 2'd0} - 6'd4 + {4'd0, left_extra} + {4'd0, right_extra};

    // ------------------------------------------------------------------------
    // Sweep of 32 codes, four apart and then two edge codes on each side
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
            index         <= 3'd0;
            slicer        <= 3'd0;
            height        <= 8'd0;
            measured      <= 1'b0;
            for (int visit = 0; visit < 8; visit++)
                heights[visit] <= 8'd0;
            largest       <= 8'd0;
            largest_index <= 3'd0;
            bound         <= 11'd0;
            passes        <= 8'd0;
            scan_index    <= 3'd0;
            run_start     <= 3'd0;
            best_start    <= 3'd0;
            run_length    <= 4'd0;
            best_length   <= 4'd0;
            scan_count    <= 4'd0;
            near_pass     <= 1'b0;
            left_extra    <= 2'd0;
            right_extra   <= 2'd0;
            left_end      <= 5'd0;
            run_end       <= 5'd0;
            centre        <= 5'd0;
            span          <= 6'd0;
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
                base       <= target;
                position   <= 5'd0;
                index      <= 3'd0;
                stage      <= COARSE;
                largest    <= 8'd0;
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
                            height   <= 8'd0;
                        end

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
                                index    <= index + 3'd1;
                                position <= position + 5'd4;
                                if (index == 3'd7)
                                    state <= BOUND;
                            end
                            LEFT_NEAR: begin
                                near_pass <= passing;
                                stage     <= LEFT_FAR;
                                position  <= passing ? position - 5'd1 : position + 5'd1;
                            end
                            LEFT_FAR: begin
                                left_extra <= near_pass ? (passing ? 2'd3 : 2'd2) : (passing ? 2'd1 : 2'd0);
                                stage      <= RIGHT_NEAR;
                                position   <= run_end + 5'd2;
                            end
                            RIGHT_NEAR: begin
                                near_pass <= passing;
                                stage     <= RIGHT_FAR;
                                position  <= passing ? position + 5'd1 : position - 5'd1;
                            end
                            default: begin
                                right_extra <= near_pass ? (passing ? 2'd3 : 2'd2) : (passing ? 2'd1 : 2'd0);
                                state       <= PLACE;
                            end
                        endcase
                    end

                    // Pass level as a multiple of the largest height over eight
                    BOUND: begin
                        case (fraction)
                            2'd0:    bound <= {2'd0, largest, 1'b0};
                            2'd1:    bound <= {1'd0, largest, 2'd0};
                            2'd2:    bound <= {1'd0, largest, 2'd0} + {2'd0, largest, 1'b0};
                            default: bound <= {largest, 3'd0} - {3'd0, largest};
                        endcase
                        state <= FIRST;
                    end

                    FIRST: begin
                        for (int visit = 7; visit >= 0; visit--)
                            passes[visit] <= {heights[visit], 3'd0} >= bound;
                        state <= RUN;
                        scan_count  <= 4'd0;
                        run_length  <= 4'd0;
                        best_length <= 4'd0;
                    end

                    // Widest run of passing coarse codes, taken cyclically from the first failing one
                    RUN: begin
                        if (largest < HEIGHT_MIN) begin
                            state      <= HOME;
                            phase_fail <= 1'b1;
                            target     <= CODE_RESET;
                            width      <= 6'd0;
                        end else if (&passes) begin
                            state       <= AIM;
                            centre      <= {largest_index, 2'd0};
                            span        <= 6'd32;
                        end else if (scan_count == 4'd0) begin
                            scan_count <= 4'd1;
                            for (int visit = 7; visit >= 0; visit--)
                                if (!passes[visit])
                                    scan_index <= 3'(unsigned'(visit + 1));
                        end else begin
                            scan_index <= scan_index + 3'd1;
                            scan_count <= scan_count + 4'd1;
                            if (passes[scan_index]) begin
                                run_length <= run_length + 4'd1;
                                if (run_length == 4'd0)
                                    run_start <= scan_index;
                                if (run_length + 4'd1 > best_length) begin
                                    best_length <= run_length + 4'd1;
                                    best_start  <= (run_length == 4'd0) ? scan_index : run_start;
                                end
                            end else begin
                                run_length <= 4'd0;
                            end
                            if (scan_count == 4'd8) begin
                                state    <= MOVE;
                                stage    <= LEFT_NEAR;
                                position <= {best_start, 2'd0} - 5'd2;
                                run_end  <= {best_start, 2'd0} + {best_length[2:0], 2'd0} - 5'd4;
                            end
                        end
                    end

                    // Run ends to the code; with one failing coarse code both sides share its gap
                    PLACE: begin
                        if (best_length == 4'd7 && {1'b0, left_extra} + {1'b0, right_extra} > 3'd3)
                            right_extra <= 2'd3 - left_extra;
                        left_end <= {best_start, 2'd0} - {3'd0, left_extra};
                        state    <= CENTRE;
                    end

                    CENTRE: begin
                        span   <= reach + 6'd1;
                        centre <= left_end + reach[5:1];
                        state  <= AIM;
                    end

                    AIM: begin
                        target <= base + {1'b0, centre} + unsigned'(CENTRE_SHIFT);
                        width  <= span;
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
