// ----------------------------------------------------------------------------
// rx_gearbox.sv : eight bits a cycle to 32-bit words
// ----------------------------------------------------------------------------
module rx_gearbox (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  bits,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        word_clk
);

    logic [1:0]  phase;
    logic [23:0] shift;

    // Word assembly, oldest byte in word[31:24]
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= 2'd0;
            shift      <= 24'd0;
            word       <= 32'd0;
            word_valid <= 1'b0;
        end else begin
            phase      <= phase + 2'd1;
            shift      <= {shift[15:0], bits};
            word_valid <= (phase == 2'd3);
            if (phase == 2'd3)
                word <= {shift, bits};
        end
    end

    // Word clock rises two cycles after each new word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word_clk <= 1'b0;
        else
            word_clk <= (phase == 2'd1) || (phase == 2'd2);
    end

endmodule
