// ----------------------------------------------------------------------------
// rx_seq.sv : bring-up sequence with a time-out for each step
// ----------------------------------------------------------------------------
module rx_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       research,
    input  logic       cal_done,
    input  logic       phase_done,
    input  logic       phase_fail,
    input  logic [5:0] timeout,
    input  logic [5:0] search_fail,
    output logic       en,
    output logic       ctle_short,
    output logic       busy,
    output logic       ready,
    output logic       cal_start,
    output logic       phase_start,
    output logic       search_start,
    output logic       expire,
    output logic       halt
);

    // ------------------------------------------------------------------------
    // Step lengths and time-outs in clk320 cycles; rx_phase times its own step
    // ------------------------------------------------------------------------
    localparam logic [15:0] LOOP_LAST   = 16'd511;      // loop wait, 512 cycles
    localparam logic [15:0] CAL_LAST    = 16'd3071;     // calibration, 16 windows of 160 need 2560
    localparam logic [15:0] SEARCH_LAST = 16'd45055;    // search, 256 windows of 160 need 40960

    typedef enum logic [2:0] {LOOP, CAL, PHASE, SEARCH, DONE} state_t;

    state_t      state;
    logic [15:0] count;
    logic        loop_last, cal_last, search_last;

    // Each step's last cycle is registered a cycle ahead, because the count's compares are as deep as its adder
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_last   <= 1'b0;
            cal_last    <= 1'b0;
            search_last <= 1'b0;
        end else begin
            loop_last   <= state == LOOP && !start && count == LOOP_LAST - 16'd1;
            cal_last    <= state == CAL && count == CAL_LAST - 16'd1;
            search_last <= state == SEARCH && !research && count == SEARCH_LAST - 16'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= LOOP;
            count        <= 16'd0;
            en           <= 1'b0;
            ctle_short   <= 1'b0;
            busy         <= 1'b0;
            ready        <= 1'b0;
            cal_start    <= 1'b0;
            phase_start  <= 1'b0;
            search_start <= 1'b0;
            expire       <= 1'b0;
            halt         <= 1'b0;
        end else begin
            en           <= 1'b1;
            cal_start    <= 1'b0;
            phase_start  <= 1'b0;
            search_start <= 1'b0;
            expire       <= 1'b0;
            halt         <= 1'b0;
            count        <= count + 16'd1;

            if (start) begin
                state      <= LOOP;
                count      <= 16'd0;
                ctle_short <= 1'b0;
                busy       <= 1'b1;
                ready      <= 1'b0;
                halt       <= 1'b1;
            end else if (research && (state == PHASE || state == SEARCH || state == DONE)) begin
                state       <= PHASE;
                count       <= 16'd0;
                busy        <= 1'b1;
                ready       <= 1'b0;
                phase_start <= 1'b1;
            end else begin
                case (state)
                    LOOP: begin
                        busy <= 1'b1;
                        if (loop_last) begin
                            state      <= CAL;
                            count      <= 16'd0;
                            ctle_short <= 1'b1;
                            cal_start  <= 1'b1;
                        end
                    end
                    CAL:
                        if (cal_done || cal_last) begin
                            state       <= PHASE;
                            count       <= 16'd0;
                            ctle_short  <= 1'b0;
                            phase_start <= 1'b1;
                            expire      <= !cal_done;
                        end
                    PHASE:
                        if (phase_done) begin
                            state        <= SEARCH;
                            count        <= 16'd0;
                            search_start <= 1'b1;
                        end
                    SEARCH:
                        if (cal_done || search_last) begin
                            state  <= DONE;
                            busy   <= 1'b0;
                            ready  <= cal_done && !(|{phase_fail, timeout, search_fail});
                            expire <= !cal_done;
                        end
                    default:
                        count <= count;
                endcase
            end
        end
    end

endmodule
