// ----------------------------------------------------------------------------
// rx_prbs.sv : self-synchronising PRBS7 checker and error count
// ----------------------------------------------------------------------------
module rx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        word_valid,
    input  logic        enable,
    input  logic        clear,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic [31:0] older7;
    logic [31:0] older6;
    logic [31:0] expected;
    logic [31:0] mismatch;
    logic [5:0]  found;
    logic [16:0] total;

    // Expected bits from the received history, x^7 + x^6 + 1
    assign older7   = {history, word[31:7]};
    assign older6   = {history[5:0], word[31:6]};
    assign expected = older7 ^ older6;
    assign mismatch = word ^ expected;

    assign found = unsigned'(6'($countones(mismatch)));

    assign total = {1'b0, errors} + {11'd0, found};

    // A clear wins over a word checked in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            errors  <= 16'd0;
        end else begin
            if (word_valid)
                history <= word[6:0];
            if (clear)
                errors <= 16'd0;
            else if (word_valid && enable)
                errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule
