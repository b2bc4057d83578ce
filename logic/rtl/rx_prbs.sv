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

    logic [6:0]     state;
    logic [31:0]    predicted;
    logic [RUN-1:0] run_check;
    logic           seeds;
    logic           compared;
    logic [5:0]     wrong;
    logic [16:0]    error_total;
    logic [16:0]    word_total;

    // Next 32 generator bits, oldest in bit 31, x^7 + x^6 + 1
    function automatic logic [31:0] prbs_word(input logic [6:0] seed);
        logic [38:0] sequence_bits;
        sequence_bits = {seed, 32'd0};
        for (int position = 31; position >= 0; position--)
            sequence_bits[position] = sequence_bits[position + 7] ^ sequence_bits[position + 6];
        return sequence_bits[31:0];
    endfunction

    assign predicted = prbs_word(state);

    // Seed in word[RUN+6:RUN], each later bit of the word predicted, and a non-zero state
    assign run_check = word[RUN-1:0] ^ word[RUN+6:7] ^ word[RUN+5:6];
    assign seeds     = (run_check == '0) && (word[6:0] != 7'd0);

    assign error_total = {1'b0, errors} + {11'd0, wrong};
    assign word_total  = {1'b0, checked} + 17'd1;

    // ------------------------------------------------------------------------
    // Compare, then count one cycle later
    // ------------------------------------------------------------------------
    // The bit count is registered so that it and the 16-bit adds each get a whole clk320 cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock     <= 1'b0;
            state    <= 7'd0;
            compared <= 1'b0;
            wrong    <= 6'd0;
        end else begin
            compared <= 1'b0;
            if (!enable)
                lock <= 1'b0;
            else if (compared && wrong >= BURST)
                lock <= 1'b0;
            else if (word_valid && lock) begin
                state    <= predicted[6:0];
                wrong    <= unsigned'(6'($countones(word ^ predicted)));
                compared <= 1'b1;
            end else if (word_valid && seeds) begin
                state <= word[6:0];
                lock  <= 1'b1;
            end
        end
    end

    // A clear wins over a word counted in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors  <= 16'd0;
            checked <= 16'd0;
        end else if (clear) begin
            errors  <= 16'd0;
            checked <= 16'd0;
        end else if (compared) begin
            errors  <= error_total[16] ? 16'hFFFF : error_total[15:0];
            checked <= word_total[16]  ? 16'hFFFF : word_total[15:0];
        end
    end

endmodule
