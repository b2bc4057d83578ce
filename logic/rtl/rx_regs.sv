// ----------------------------------------------------------------------------
// rx_regs.sv : control and status registers
// ----------------------------------------------------------------------------
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        busy,
    input  logic        ready,
    input  logic        phase_fail,
    input  logic [5:0]  timeout,
    input  logic [5:0]  search_fail,
    input  logic [47:0] codes,
    input  logic        prbs_lock,
    input  logic [15:0] errors,
    input  logic [15:0] checked,
    input  logic [5:0]  phase_code,
    input  logic [5:0]  phase_width,
    output logic        prbs_enable,
    output logic        manual,
    output logic [2:0]  boost,
    output logic [4:0]  tol,
    output logic [1:0]  fraction,
    output logic [47:0] manual_codes,
    output logic [5:0]  written,
    output logic [5:0]  manual_phase,
    output logic        start,
    output logic        research,
    output logic        counts_clear
);

    // ------------------------------------------------------------------------
    // Map and reset values
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_BOOST   = 4'h1;
    localparam logic [3:0] ADDR_STATUS  = 4'h2;
    localparam logic [3:0] ADDR_CODE0   = 4'h3;
    localparam logic [3:0] ADDR_CODE5   = 4'h8;
    localparam logic [3:0] ADDR_TOL     = 4'h9;
    localparam logic [3:0] ADDR_ERRORS  = 4'hA;
    localparam logic [3:0] ADDR_CHECKED = 4'hB;
    localparam logic [3:0] ADDR_PHASE   = 4'hC;

    localparam logic [2:0] BOOST_SHORT_RESET = 3'd2;
    localparam logic [2:0] BOOST_LONG_RESET  = 3'd6;
    localparam logic [4:0] TOL_RESET         = 5'd1;
    localparam logic [4:0] TOL_MAX           = 5'd31;
    localparam logic [1:0] FRACTION_RESET    = 2'd3;    // 1/4, 1/2, 3/4 and 7/8 of the largest eye

    logic       route;
    logic [2:0] boost_short;
    logic [2:0] boost_long;
    logic       write_ctrl, write_boost, write_tol, write_phase;
    logic [5:0] write_code;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_boost  = reg_we && reg_addr == ADDR_BOOST;
    assign write_tol    = reg_we && reg_addr == ADDR_TOL;
    assign write_phase  = reg_we && reg_addr == ADDR_PHASE;
    assign counts_clear = reg_we && (reg_addr == ADDR_ERRORS || reg_addr == ADDR_CHECKED);

    for (genvar slicer = 0; slicer < 6; slicer++) begin : code_writes
        assign write_code[slicer] = reg_we && reg_addr == ADDR_CODE0 + 4'(unsigned'(slicer));
    end

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            route        <= 1'b1;
            prbs_enable  <= 1'b1;
            manual       <= 1'b0;
            boost_short  <= BOOST_SHORT_RESET;
            boost_long   <= BOOST_LONG_RESET;
            tol          <= TOL_RESET;
            fraction     <= FRACTION_RESET;
            manual_codes <= 48'd0;
            written      <= 6'd0;
            manual_phase <= 6'd0;
            start        <= 1'b0;
            research     <= 1'b0;
        end else begin
            // Clearing manual trains the phase and searches again, because the written codes were not trained
            start    <= write_ctrl && reg_wdata[0];
            research <= write_boost || (write_ctrl && (reg_wdata[1] != route || (manual && !reg_wdata[3])))
                        || (write_tol && reg_wdata[9:8] != fraction);
            if (write_ctrl) begin
                route       <= reg_wdata[1];
                prbs_enable <= reg_wdata[2];
                manual      <= reg_wdata[3];
            end
            if (write_boost) begin
                boost_short <= reg_wdata[2:0];
                boost_long  <= reg_wdata[5:3];
            end
            if (write_tol) begin
                tol      <= ({reg_wdata[15:10], reg_wdata[7:0]} > {9'd0, TOL_MAX}) ? TOL_MAX : reg_wdata[4:0];
                fraction <= reg_wdata[9:8];
            end
            for (int slicer = 0; slicer < 6; slicer++)
                if (write_code[slicer]) begin
                    manual_codes[8 * slicer +: 8] <= reg_wdata[7:0];
                    written[slicer]               <= 1'b1;
                end

            // Out of manual the held code follows the driven one, so setting manual keeps the phase
            if (!manual)
                manual_phase <= phase_code;
            else if (write_phase)
                manual_phase <= reg_wdata[5:0];
        end
    end

    assign boost = route ? boost_long : boost_short;

    // ------------------------------------------------------------------------
    // Reads, combinational from reg_addr
    // ------------------------------------------------------------------------
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {12'd0, manual, prbs_enable, route, 1'b0};
            ADDR_BOOST:   reg_rdata = {10'd0, boost_long, boost_short};
            ADDR_STATUS:  reg_rdata = {search_fail, timeout, phase_fail, prbs_lock, ready, busy};
            ADDR_CODE0:   reg_rdata = {8'd0, codes[7:0]};
            4'h4:         reg_rdata = {8'd0, codes[15:8]};
            4'h5:         reg_rdata = {8'd0, codes[23:16]};
            4'h6:         reg_rdata = {8'd0, codes[31:24]};
            4'h7:         reg_rdata = {8'd0, codes[39:32]};
            ADDR_CODE5:   reg_rdata = {8'd0, codes[47:40]};
            ADDR_TOL:     reg_rdata = {6'd0, fraction, 3'd0, tol};
            ADDR_ERRORS:  reg_rdata = errors;
            ADDR_CHECKED: reg_rdata = checked;
            ADDR_PHASE:   reg_rdata = {2'd0, phase_width, 2'd0, phase_code};
            default:      reg_rdata = 16'd0;
        endcase
    end

endmodule
