# ----------------------------------------------------------------------------
# rx_logic.sdc : constraints of rx_logic on clk320
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk320 -period 3.125 [get_ports clk320]

# Jitter of clk320 is a few ps, and the rest is margin for the tree model
# against the extracted layout.
set_clock_uncertainty -setup 0.10 [get_clocks clk320]
set_clock_uncertainty -hold  0.05 [get_clocks clk320]

# Once the tree is built, the register port and the outputs count from the
# clock at this block's registers, because the register master and the fabric
# sit on a tree balanced with it. The bus keeps the root (see below).
set at_registers {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk320]
    set at_registers [list -reference_pin [get_pins {data[0]$_DFF_PN0_/CLK}]]
}

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Demultiplexer bus
# ----------------------------------------------------------------------------
# The demultiplexers launch on the falling edge of clk320 at the slice and the
# bus may move for 0.625 ns after it. Both delays count from the rising edge
# at the clock root, so the logic's own tree latency is charged to capture.
set bus [get_ports {data_in[*]}]
set_input_delay -clock clk320 -min 1.6 $bus
set_input_delay -clock clk320 -max 2.3 $bus

# ----------------------------------------------------------------------------
# Register port and reset
# ----------------------------------------------------------------------------
# The register master runs on clk320 next to the slice, and a third of the
# period covers its clock-to-output and the route.
set registers [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk320 {*}$at_registers -min 0.2 $registers
set_input_delay -clock clk320 {*}$at_registers -max 1.0 $registers

set_input_delay -clock clk320 {*}$at_registers -min 0.0 [get_ports rst_n]
set_input_delay -clock clk320 {*}$at_registers -max 1.0 [get_ports rst_n]

# Release of rst_n is asynchronous and only reaches the two-flop synchroniser,
# which absorbs it, so its removal check is dropped and recovery is kept.
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Every output is taken by registers on the same clk320 near the slice (the
# fabric at 80 MHz, the register master) or is static while used (codes,
# boost, short, en). One ns covers their route and setup, and a minimum of
# zero holds because they see a clock latency like this block's.
set_output_delay -clock clk320 {*}$at_registers -min 0.0 [all_outputs]
set_output_delay -clock clk320 {*}$at_registers -max 1.0 [all_outputs]

# A register read holds reg_addr for two clk320 cycles and takes reg_rdata at
# the second edge, so the address-to-data path through the read select gets
# two cycles. Paths from the registers to reg_rdata keep one.
set_multicycle_path -setup 2 -from [get_ports {reg_addr[*]}] -to [get_ports {reg_rdata[*]}]
set_multicycle_path -hold  1 -from [get_ports {reg_addr[*]}] -to [get_ports {reg_rdata[*]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
