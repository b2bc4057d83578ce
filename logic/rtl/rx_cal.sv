// ----------------------------------------------------------------------------
// rx_cal.sv : offset calibration, eye probe and threshold search
// ----------------------------------------------------------------------------
module rx_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] data,
    input  logic        cal_start,
    input  logic        phase_start,
    input  logic        probe_start,
    input  logic        search_start,
    input  logic        expire,
    input  logic        halt,
    input  logic [4:0]  tol,
    output logic [47:0] codes,
    output logic [5:0]  timeout,
    output logic [5:0]  search_fail,
    output logic [35:0] widths,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Windows and steps
    // ------------------------------------------------------------------------
    localparam logic [7:0] SETTLE_LAST  = 8'd31;     // 32 cycles after a code change
    localparam logic [7:0] COUNT_LAST   = 8'd126;    // 127 cycles, 254 decisions
    localparam logic [1:0] ATTEMPT_LAST = 2'd3;      // four tries of the DAC ends
    localparam logic [7:0] FINISH_LAST  = 8'd2;      // last run, its midpoint, then the code

    localparam logic [3:0] STEP_LOW  = 4'd0;
    localparam logic [3:0] STEP_HIGH = 4'd1;
    localparam logic [3:0] STEP_SAR  = 4'd2;
    localparam logic [3:0] STEP_LSB  = 4'd9;
    localparam logic [3:0] STEP_DONE = 4'd10;

    // Codes are kept in offset binary and leave as two's complement
    localparam logic [7:0] CODE_LOWEST  = 8'h00;
    localparam logic [7:0] CODE_ZERO    = 8'h80;
    localparam logic [7:0] CODE_HIGHEST = 8'hFF;
    localparam logic [7:0] CODE_PROBE   = 8'h7F;     // first trial of each edge

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, EVAL, FINISH} state_t;

    state_t     state;
    logic [7:0] tick;
    logic       searching;
    logic       probing;
    logic [7:0] probe_bit;
    logic       probe_high;
    logic       probe_judge;
    logic [7:0] probe_fill;
    logic       probe_last;
    logic [7:0] sweep;
    logic [7:0] following;
    logic       sweep_end;
    logic       evaluate, judge, measure, finish;
    logic       measure_late;
    logic [5:0] finished_next;

    // ------------------------------------------------------------------------
    // Shared window control
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            tick      <= 8'd0;
            searching <= 1'b0;
            probing   <= 1'b0;
            sweep     <= CODE_LOWEST;
            following <= CODE_LOWEST + 8'd1;
            sweep_end <= 1'b0;
            evaluate  <= 1'b0;
            judge     <= 1'b0;
            measure   <= 1'b0;
            finish    <= 1'b0;
            done      <= 1'b0;
            measure_late <= 1'b0;
            probe_bit   <= 8'h80;
            probe_fill  <= 8'h3F;
            probe_last  <= 1'b0;
            probe_high  <= 1'b0;
            probe_judge <= 1'b0;
        end else begin
            // Taken from sweep a cycle late, which is safe because sweep holds for a window
            following <= sweep + 8'd1;
            sweep_end <= sweep == CODE_HIGHEST;
            evaluate  <= 1'b0;
            judge     <= 1'b0;
            measure   <= 1'b0;
            finish    <= 1'b0;
            done      <= 1'b0;
            probe_judge <= 1'b0;

            // The probe's width is formed over two cycles, the last a cycle before done
            measure_late <= measure && probing;

            // Edge search: the low edge first, then the high edge, one bit a window from the MSB.
            // probe_fill holds every bit below the next one, so a trial code needs no adder.
            if (probe_start || (probe_judge && probe_last)) begin
                probe_bit  <= 8'h80;
                probe_fill <= 8'h3F;
                probe_last <= 1'b0;
                probe_high <= !probe_start;
            end else if (probe_judge) begin
                probe_bit  <= probe_bit >> 1;
                probe_fill <= probe_fill >> 1;
                probe_last <= probe_bit == 8'd2;
            end

            if (halt) begin
                state <= IDLE;
            end else if (cal_start || search_start || probe_start) begin
                state     <= SETTLE;
                tick      <= 8'd0;
                searching <= search_start && !cal_start;
                probing   <= probe_start && !search_start && !cal_start;
                sweep     <= CODE_LOWEST;
            end else if (expire && state != IDLE) begin
                state <= IDLE;
            end else begin
                case (state)
                    SETTLE: begin
                        tick <= tick + 8'd1;
                        if (tick == SETTLE_LAST) begin
                            state <= COUNT;
                            tick  <= 8'd0;
                        end
                    end
                    COUNT: begin
                        tick <= tick + 8'd1;
                        if (tick == COUNT_LAST) begin
                            state    <= EVAL;
                            evaluate <= 1'b1;
                        end
                    end
                    EVAL: begin
                        tick        <= 8'd0;
                        judge       <= searching;
                        probe_judge <= probing;
                        if (probing) begin
                            if (probe_high && probe_last)
                                state <= FINISH;
                            else
                                state <= SETTLE;
                        end else if (searching) begin
                            if (sweep_end) begin
                                state <= FINISH;
                            end else begin
                                state <= SETTLE;
                                sweep <= following;
                            end
                        end else if (&finished_next) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state <= SETTLE;
                        end
                    end
                    FINISH: begin
                        tick    <= tick + 8'd1;
                        measure <= tick == 8'd0;
                        finish  <= tick == FINISH_LAST - 8'd1 && searching;
                        if (tick == FINISH_LAST) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Counter and search per slicer
    // ------------------------------------------------------------------------
    for (genvar j = 0; j < 6; j++) begin : slicer
        localparam int         PHASE  = j / 3;
        localparam int         INDEX  = j % 3;
        localparam logic [7:0] TARGET = (INDEX == 0) ? 8'd192 : (INDEX == 1) ? 8'd128 : 8'd64;

        logic       early, late;
        logic [7:0] ones;
        logic [3:0] step;
        logic [1:0] attempt;
        logic       low_ok;
        logic [7:0] sar;
        logic [7:0] cal_code;
        logic       found, in_run;
        logic [7:0] run_low, low, high;
        logic       flag_time, flag_fail;
        logic [7:0] code;

        logic       in_tolerance;
        logic [7:0] length, best;
        logic       hit, longer;
        logic [7:0] judged;
        logic [7:0] centre;
        logic       centred;

        logic       mostly_ones;
        logic       ends_ok;
        logic [2:0] position;
        logic [7:0] trial;
        logic [7:0] kept;
        logic [7:0] run_start;
        logic       found_after;
        logic [7:0] low_after, high_after;
        logic [7:0] middle;
        logic       passed;
        logic       cut_short;

        logic       advance;
        logic [7:0] low_next, high_next;
        logic [4:0] span_low, span_high;
        logic [5:0] width;

        // Two decisions a cycle
        assign early = data[3 * PHASE + INDEX];
        assign late  = data[3 * (PHASE + 2) + INDEX];

        // Calibration: ones at -128, zeros at +127, then one bit a window from the MSB
        assign mostly_ones = ones[7];
        assign ends_ok     = low_ok && !mostly_ones;
        assign position    = 3'(STEP_LSB - step);
        assign trial       = sar | (8'd1 << position);
        assign kept        = mostly_ones ? trial : sar;

        assign cut_short = expire && step != STEP_DONE;

        // Longest run of codes within tolerance, the lowest on a tie. A noisy count can step
        // out of tolerance and back at a plateau edge, so the short runs there are dropped.
        assign in_tolerance = (ones >= TARGET) ? (ones - TARGET <= {3'd0, tol})
                                               : (TARGET - ones <= {3'd0, tol});

        // Eye probe, in the search's low and high: low counts the codes above the plateau's count
        // band and high the codes at or above its lower end, so the plateau spans high - low codes.
        // The trial code of a bit is the result so far with every lower bit set.
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                advance <= 1'b0;
            else if (evaluate)
                advance <= probe_high ? ones >= TARGET - {3'd0, tol} : ones > TARGET + {3'd0, tol};
        end

        assign low_next  = low  | ((advance && !probe_high) ? probe_bit : 8'd0);
        assign high_next = high | ((advance &&  probe_high) ? probe_bit : 8'd0);

        // Plateau width, held at 63 because the eye heights that matter lie far below. It is
        // registered, because the subtraction and the training's slicer select miss setup in one
        // cycle, and the subtraction takes two cycles, the low nibble with its borrow first, because
        // the search's widely loaded high and low with nine bits of borrow and the hold missed setup
        // at the slow corner by 0.11 to 0.14 ns with the phase rule of design review H1 in place.
        assign span_high = {1'b0, high[7:4]} - {1'b0, low[7:4]} - {4'd0, span_low[4]};

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                span_low <= 5'd0;
                width    <= 6'd0;
            end else if (measure && probing) begin
                span_low <= {1'b0, high[3:0]} - {1'b0, low[3:0]};
            end else if (measure_late) begin
                width <= span_high[4] ? 6'd0 : (|span_high[3:2]) ? 6'd63 : {span_high[1:0], span_low[3:0]};
            end
        end

        // The evaluation of a code is registered at the end of its window and the run is
        // updated one cycle later, in the first settling cycle of the next code
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                hit    <= 1'b0;
                longer <= 1'b0;
                judged <= CODE_LOWEST;
            end else if (evaluate) begin
                hit    <= in_tolerance;
                longer <= in_tolerance && (!found || length > best);
                judged <= sweep;
            end
        end

        assign run_start   = in_run ? run_low : judged;
        assign found_after = found || hit;
        assign low_after   = longer ? run_start : low;
        assign high_after  = longer ? judged : high;

        // Longest run so far. The lengths are counted along with the sweep, so length is the
        // current code less the start of its run and best is high less low, without subtracting.
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                found   <= 1'b0;
                in_run  <= 1'b0;
                run_low <= CODE_LOWEST;
                low     <= CODE_LOWEST;
                high    <= CODE_LOWEST;
                length  <= 8'd0;
                best    <= 8'd0;
            end else if (search_start || probe_start) begin
                found   <= 1'b0;
                in_run  <= 1'b0;
                run_low <= CODE_LOWEST;
                low     <= CODE_LOWEST;
                high    <= CODE_LOWEST;
                length  <= 8'd0;
                best    <= 8'd0;
            end else if (probe_judge) begin
                low     <= low_next;
                high    <= high_next;
            end else if (judge && !flag_time) begin
                found   <= found_after;
                in_run  <= hit;
                run_low <= run_start;
                low     <= low_after;
                high    <= high_after;
                length  <= hit ? length + 8'd1 : 8'd0;
                if (longer)
                    best <= length;
            end
        end

        // Midpoint of the longest run, registered a cycle before it becomes the code
        assign middle = 8'(({1'b0, low} + {1'b0, high}) >> 1);
        assign passed = found && best >= 8'd3 && low != CODE_LOWEST && high != CODE_HIGHEST;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                centre  <= CODE_ZERO;
                centred <= 1'b0;
            end else if (measure && searching) begin
                centre  <= middle;
                centred <= passed;
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                ones      <= 8'd0;
                step      <= STEP_DONE;
                attempt   <= 2'd0;
                low_ok    <= 1'b0;
                sar       <= 8'd0;
                cal_code  <= CODE_ZERO;
                flag_time <= 1'b0;
                flag_fail <= 1'b0;
                code      <= CODE_ZERO;
            end else begin
                // Ones over the count window
                if (state == SETTLE)
                    ones <= 8'd0;
                else if (state == COUNT)
                    ones <= ones + {7'd0, early} + {7'd0, late};

                if (cal_start) begin
                    step      <= STEP_LOW;
                    attempt   <= 2'd0;
                    low_ok    <= 1'b0;
                    sar       <= 8'd0;
                    cal_code  <= CODE_ZERO;
                    flag_time <= 1'b0;
                    flag_fail <= 1'b0;
                    code      <= CODE_LOWEST;
                // A calibration time-out arrives with the phase step and flags an unfinished slicer
                end else if (phase_start) begin
                    if (cut_short) begin
                        step      <= STEP_DONE;
                        flag_time <= 1'b1;
                        cal_code  <= CODE_ZERO;
                        code      <= CODE_ZERO;
                    end
                end else if (search_start) begin
                    flag_fail <= 1'b0;
                    code      <= flag_time ? CODE_ZERO : CODE_LOWEST;
                end else if (probe_start) begin
                    if (!flag_time)
                        code <= CODE_PROBE;

                // Search time-out from the sequence
                end else if (expire && searching && state != IDLE) begin
                    if (!flag_time) begin
                        flag_fail <= 1'b1;
                        code      <= cal_code;
                    end

                // Offset calibration
                end else if (evaluate && !searching && !probing && step != STEP_DONE) begin
                    if (step == STEP_LOW) begin
                        low_ok <= mostly_ones;
                        step   <= STEP_HIGH;
                        code   <= CODE_HIGHEST;
                    end else if (step == STEP_HIGH) begin
                        if (ends_ok) begin
                            step <= STEP_SAR;
                            sar  <= 8'd0;
                            code <= 8'h80;
                        end else if (attempt == ATTEMPT_LAST) begin
                            step      <= STEP_DONE;
                            flag_time <= 1'b1;
                            code      <= CODE_ZERO;
                        end else begin
                            attempt <= attempt + 2'd1;
                            step    <= STEP_LOW;
                            code    <= CODE_LOWEST;
                        end
                    end else begin
                        sar <= kept;
                        if (step == STEP_LSB) begin
                            step     <= STEP_DONE;
                            cal_code <= kept;
                            code     <= kept;
                        end else begin
                            step <= step + 4'd1;
                            code <= kept | (8'd1 << (position - 3'd1));
                        end
                    end

                // Eye probe: both edges of the plateau
                end else if (probing && !flag_time) begin
                    if (probe_judge && !probe_high && probe_last)
                        code <= CODE_PROBE;
                    else if (probe_judge && !probe_last)
                        code <= (probe_high ? high_next : low_next) | probe_fill;

                // Threshold search: longest run, four codes or more
                end else if (searching && !flag_time) begin
                    if (evaluate && !sweep_end)
                        code <= following;
                    else if (finish) begin
                        if (centred)
                            code <= centre;
                        else begin
                            code      <= cal_code;
                            flag_fail <= 1'b1;
                        end
                    end
                end
            end
        end

        // Calibration of this slicer ends with this window
        assign finished_next[j] = (step == STEP_DONE) || (step == STEP_LSB)
                                  || (step == STEP_HIGH && !ends_ok && attempt == ATTEMPT_LAST);
        assign codes[8 * j +: 8] = code ^ 8'h80;
        assign timeout[j]        = flag_time;
        assign search_fail[j]    = flag_fail;
        assign widths[6 * j +: 6] = width;
    end

endmodule
