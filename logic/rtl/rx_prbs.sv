// ----------------------------------------------------------------------------
// rx_prbs.sv : PRBS7 generator, lock and error count
// ----------------------------------------------------------------------------
module rx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        word_valid,
    input  logic        enable,
    input  logic        clear,
    output logic        lock,
    output logic [15:0] errors,
    output logic [15:0] checked
);

    // ------------------------------------------------------------------------
    // Lock and loss rules
    // ------------------------------------------------------------------------
    // The seed and its run lie in the newest 23 bits of one word, so a word whose first
    // three symbols still belong to the idle line ahead of a preamble can lock.
    localparam int         RUN   = 16;      // predicted bits after the 7-bit seed
    localparam logic [5:0] BURST = 6'd8;    // wrong bits in one word that drop the lock

    logic [31:0]    expected;
    logic [RUN-1:0] run_check;
    logic           seeds;
    logic [31:0]    mismatch;
    logic [15:0]    byte_count;
    logic [15:0]    byte_wrong;
    logic           compared;
    logic [5:0]     word_wrong;
    logic           counted;
    logic [5:0]     wrong;
    logic [6:0]     low_sum;
    logic [9:0]     errors_carried;
    logic           errors_top;
    logic [15:0]    error_next;
    logic [7:0]     checked_carried;
    logic           checked_top;
    logic [15:0]    checked_next;

    // Next 32 generator bits, oldest in bit 31, x^7 + x^6 + 1
    function automatic logic [31:0] prbs_word(input logic [6:0] seed);
        logic [38:0] sequence_bits;
        sequence_bits = {seed, 32'd0};
        for (int position = 31; position >= 0; position--)
            sequence_bits[position] = sequence_bits[position + 7] ^ sequence_bits[position + 6];
        return sequence_bits[31:0];
    endfunction

    // Seed in word[RUN+6:RUN], each later bit of the word predicted, and a non-zero state
    assign run_check = word[RUN-1:0] ^ word[RUN+6:7] ^ word[RUN+5:6];
    assign seeds     = (run_check == '0) && (word[6:0] != 7'd0);

    // Wrong bits in each byte, then in the word
    assign mismatch = word ^ expected;
    for (genvar b = 0; b < 4; b++) begin : bytes
        assign byte_count[4 * b +: 4] = unsigned'(4'($countones(mismatch[8 * b +: 8])));
    end

    assign word_wrong = {2'd0, byte_wrong[3:0]} + {2'd0, byte_wrong[7:4]}
                        + {2'd0, byte_wrong[11:8]} + {2'd0, byte_wrong[15:12]};

    // ------------------------------------------------------------------------
    // Compare, add the bytes, then count
    // ------------------------------------------------------------------------
    // A word is compared at one edge, its byte counts are added at the next, where a burst
    // drops the lock, and it is counted at the third. The generator keeps its whole next
    // word in a register so that the compare starts from flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock <= 1'b0;
        else if (!enable)
            lock <= 1'b0;
        else if (compared && word_wrong >= BURST)
            lock <= 1'b0;
        else if (word_valid && seeds)
            lock <= 1'b1;
    end

    // Words come one cycle in four and never with compared, which is the only time the lock
    // can drop, so the burst sum is kept out of these enables. Out of lock the generator
    // takes every word and is used only after one that seeds, so the seed test stays out too.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected   <= 32'd0;
            compared   <= 1'b0;
            byte_wrong <= 16'd0;
        end else begin
            compared <= 1'b0;
            if (enable && word_valid && !compared) begin
                if (lock) begin
                    expected   <= prbs_word(expected[6:0]);
                    byte_wrong <= byte_count;
                    compared   <= 1'b1;
                end else begin
                    expected <= prbs_word(word[6:0]);
                end
            end
        end
    end

    // The byte counts change only at a compare, so the sum is taken every cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted <= 1'b0;
            wrong   <= 6'd0;
        end else begin
            counted <= compared;
            wrong   <= word_wrong;
        end
    end

    // ------------------------------------------------------------------------
    // Saturating counts
    // ------------------------------------------------------------------------
    // The upper bits of each count plus one are formed a cycle ahead, so the add at the count
    // is only as wide as the lower bits. This holds because counts come at most one cycle in
    // four and a clear loads the values that belong to zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_carried  <= 10'd1;
            errors_top      <= 1'b0;
            checked_carried <= 8'd1;
            checked_top     <= 1'b0;
        end else if (clear) begin
            errors_carried  <= 10'd1;
            errors_top      <= 1'b0;
            checked_carried <= 8'd1;
            checked_top     <= 1'b0;
        end else begin
            errors_carried  <= {&errors[10:6] ? errors[15:11] + 5'd1 : errors[15:11], errors[10:6] + 5'd1};
            errors_top      <= &errors[15:6];
            checked_carried <= {&checked[11:8] ? checked[15:12] + 4'd1 : checked[15:12], checked[11:8] + 4'd1};
            checked_top     <= &checked[15:8];
        end
    end

    assign low_sum = {1'b0, errors[5:0]} + {1'b0, wrong};

    assign error_next = !low_sum[6] ? {errors[15:6], low_sum[5:0]}
                      : errors_top  ? 16'hFFFF
                      :               {errors_carried, low_sum[5:0]};

    assign checked_next = !(&checked[7:0]) ? {checked[15:8], checked[7:0] + 8'd1}
                        : checked_top      ? 16'hFFFF
                        :                    {checked_carried, 8'd0};

    // A clear wins over a word counted in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors  <= 16'd0;
            checked <= 16'd0;
        end else if (clear) begin
            errors  <= 16'd0;
            checked <= 16'd0;
        end else if (counted) begin
            errors  <= error_next;
            checked <= checked_next;
        end
    end

endmodule
