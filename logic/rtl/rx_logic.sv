// ----------------------------------------------------------------------------
// rx_logic.sv : INDAR receiver logic top level
// ----------------------------------------------------------------------------
module rx_logic (
    input  logic        clk320,
    input  logic        rst_n,
    input  logic [11:0] data_in,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        en,
    // The port name is fixed by the lane netlist; Verilator only warns of its C++ model
    /* verilator lint_off SYMRSVDWORD */
    output logic        short,
    /* verilator lint_on SYMRSVDWORD */
    output logic [2:0]  boost,
    output logic [47:0] codes,
    output logic [5:0]  phase,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        word_clk,
    output logic        ready,
    output logic        prbs_lock
);

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [11:0] data;
    logic [7:0]  bits;
    logic [15:0] errors, checked;
    logic        prbs_enable, manual;
    logic [4:0]  tol;
    logic [1:0]  fraction;
    logic [47:0] manual_codes, trained_codes, widths;
    logic [5:0]  written;
    logic        start, research, counts_clear;
    logic        busy, cal_start, phase_start, search_start, expire, halt, cal_done;
    logic        probe_start, probe_abort, phase_done, phase_fail;
    logic [5:0]  timeout, search_fail;
    logic [5:0]  manual_phase, phase_code, phase_width;

    // ------------------------------------------------------------------------
    // Reset: asserted at once, released through two flops
    // ------------------------------------------------------------------------
    always_ff @(posedge clk320 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Bus capture on the rising edge; the demultiplexers launch on the falling one
    // ------------------------------------------------------------------------
    always_ff @(posedge clk320 or negedge reset_n) begin
        if (!reset_n)
            data <= 12'd0;
        else
            data <= data_in;
    end

    // ------------------------------------------------------------------------
    // Data path
    // ------------------------------------------------------------------------
    rx_decode u_decode (
        .thermometer (data),
        .bits        (bits)
    );

    rx_gearbox u_gearbox (
        .clk        (clk320),
        .rst_n      (reset_n),
        .bits       (bits),
        .word       (word),
        .word_valid (word_valid),
        .word_clk   (word_clk)
    );

    rx_prbs u_prbs (
        .clk        (clk320),
        .rst_n      (reset_n),
        .word       (word),
        .word_valid (word_valid),
        .enable     (prbs_enable),
        .clear      (counts_clear),
        .lock       (prbs_lock),
        .errors     (errors),
        .checked    (checked)
    );

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------
    rx_cal u_cal (
        .clk          (clk320),
        .rst_n        (reset_n),
        .data         (data),
        .cal_start    (cal_start),
        .phase_start  (phase_start),
        .probe_start  (probe_start),
        .search_start (search_start),
        .expire       (expire),
        .halt         (halt || phase_start || probe_abort),
        .tol          (tol),
        .codes        (trained_codes),
        .timeout      (timeout),
        .search_fail  (search_fail),
        .widths       (widths),
        .done         (cal_done)
    );

    rx_phase u_phase (
        .clk          (clk320),
        .rst_n        (reset_n),
        .start        (phase_start),
        .halt         (halt),
        .manual       (manual),
        .manual_code  (manual_phase),
        .fraction     (fraction),
        .probed       (cal_done),
        .widths       (widths),
        .active       (~timeout),
        .probe_start  (probe_start),
        .probe_abort  (probe_abort),
        .code         (phase_code),
        .gray         (phase),
        .width        (phase_width),
        .phase_fail   (phase_fail),
        .done         (phase_done)
    );

    rx_seq u_seq (
        .clk          (clk320),
        .rst_n        (reset_n),
        .start        (start),
        .research     (research),
        .cal_done     (cal_done),
        .phase_done   (phase_done),
        .phase_fail   (phase_fail),
        .timeout      (timeout),
        .search_fail  (search_fail),
        .en           (en),
        .ctle_short   (short),
        .busy         (busy),
        .ready        (ready),
        .cal_start    (cal_start),
        .phase_start  (phase_start),
        .search_start (search_start),
        .expire       (expire),
        .halt         (halt)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    rx_regs u_regs (
        .clk          (clk320),
        .rst_n        (reset_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .busy         (busy),
        .ready        (ready),
        .phase_fail   (phase_fail),
        .timeout      (timeout),
        .search_fail  (search_fail),
        .codes        (codes),
        .prbs_lock    (prbs_lock),
        .errors       (errors),
        .checked      (checked),
        .phase_code   (phase_code),
        .phase_width  (phase_width),
        .prbs_enable  (prbs_enable),
        .manual       (manual),
        .boost        (boost),
        .tol          (tol),
        .fraction     (fraction),
        .manual_codes (manual_codes),
        .written      (written),
        .manual_phase (manual_phase),
        .start        (start),
        .research     (research),
        .counts_clear (counts_clear)
    );

    // In manual a slicer takes its CODE register once written, and the sequence trains the others
    for (genvar slicer = 0; slicer < 6; slicer++) begin : code_select
        assign codes[8 * slicer +: 8] = (manual && written[slicer]) ? manual_codes[8 * slicer +: 8]
                                                                     : trained_codes[8 * slicer +: 8];
    end

endmodule
