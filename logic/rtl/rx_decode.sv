// ----------------------------------------------------------------------------
// rx_decode.sv : thermometer decisions to Gray bits, four symbols
// ----------------------------------------------------------------------------
module rx_decode (
    input  logic [11:0] thermometer,
    output logic [7:0]  bits
);

    // Slot 0 is the oldest symbol and lands in bits[7:6], MSB first
    for (genvar slot = 0; slot < 4; slot++) begin : symbol
        assign bits[7 - 2 * slot] = thermometer[3 * slot + 1];
        assign bits[6 - 2 * slot] = thermometer[3 * slot] ^ thermometer[3 * slot + 2];
    end

endmodule
