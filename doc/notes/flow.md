# Flow design notes

## Constraints

The logic has one clock, `clk320` at 3.125 ns, and every port is timed against it. The clock is propagated once the tree is built, so the tree's own latency shows in every path.

The twelve `data_in` bits come from the demultiplexers, which launch on the falling edge of `clk320` at the slice. The bus may move for 0.625 ns after that edge, so it is given an input delay of 1.6 ns (min) to 2.3 ns (max) from the rising edge at the logic's clock root. Because the delay counts from the root and not from the mean arrival at the registers, the logic's clock tree is charged to the capture side. This is the failing case R3 of the design review, in which the capture tree's latency ate into the bus's hold window. A longer tree now shows as less hold slack on these twelve paths.

The register port (`reg_addr`, `reg_wdata`, `reg_we`) is driven by a register master on the same `clk320` near the slice. It gets 0.2 ns to 1.0 ns, a third of the period for the master's clock-to-output and the route. `rst_n` gets 0 ns to 1.0 ns. It only reaches the two-flop synchroniser, whose first stage absorbs an asynchronous release, so its removal check is false-pathed and its recovery check is kept.

Every output gets 0 ns to 1.0 ns. The outputs go to registers on `clk320` next to the slice (the 80 MHz fabric and the register master) or are static while they are used (`codes`, `boost`, `short`, `en`). One nanosecond covers the route and the receiving setup, and a minimum of zero is enough because the receiving registers see a clock latency like this block's own.

The clock carries 0.10 ns of setup and 0.05 ns of hold uncertainty. Its jitter is a few picoseconds, so this is margin for the tree and the wire model against the extracted layout. Inputs are driven by `sg13g2_buf_4` and outputs carry 10 fF.

The derate is part of the SDC (early 0.95 and late 1.05 on cells and nets), so the flow repairs against the same derated delays that the timing run reports. The timing run writes its constraints back with `write_sdc`, and the bench reads the derate from that file.

The kit's slow Liberty is characterised at 1.08 V and 125 °C and its fast one at 1.32 V and -40 °C. Both lie outside the slice's ss (1.14 V) and ff (1.26 V) corners, so the flow's slack is pessimistic on both sides.

## Setup at the slow corner

The first routed run missed setup by 3.18 ns at the slow corner and met it by 0.26 ns at the fast one. It was the stock flow with a core utilisation of 35 % and a setup margin of 0.05 ns, run by hand with `make -f $FLOW_HOME/Makefile` on the configuration that was then committed as dfd3e91 with 50 % and no setup margin. The clock's shortest period at the slow corner was 6.31 ns. The flow bench of commit dfd3e91 (`signoff sim signoff/indar.toml flow --corner tt`) missed by 2.99 ns. Two groups of paths fail, and sizing cannot close either.

The PRBS checker (`rx_prbs`) forms the 32-bit mismatch, counts its ones and adds the count to the 16-bit saturating `errors` register in the cycle after `word` is loaded. The worst path runs from `u_gearbox.word[12]` to `u_prbs.errors[*]` through about 80 cells and arrives 6.7 ns after the clock edge.

The threshold search (`rx_cal`) computes, in its single evaluation cycle, the distance of `ones` from its target against `tol`, compares the run length with the longest so far, forms the midpoint and selects the next `code`. Those paths end at `u_cal.slicer[*].code` and miss by about 3 ns as well.

Both need a pipeline stage in the RTL. `word_valid` comes one cycle in four and the evaluation once in each 160-cycle window, so registering the popcount, and splitting the evaluation into two cycles, adds one cycle of latency without changing what is counted or found. The RTL was not changed here, and the row `flow_setup_slack` stays in `signoff/pending`.

## Cost of the flow

The first run took 41.7 CPU-minutes against the 10 that the plan allows, and the bench of commit dfd3e91 took 43.0. The table gives the steps of the bench's run that cost most (CPU time, user and system, from the ORFS logs).

| Step | CPU-minutes |
|---|---|
| detailed routing | 29.8 |
| global routing with its timing repair | 6.7 |
| clock tree with its timing repair | 3.5 |
| placement | 1.0 |
| synthesis, floorplan, fill and final report | 1.3 |

The detailed router's first three iterations each cost about 8 CPU-minutes. They left 2956, 1373 and 1324 violations, nearly all Metal2 shorts and spacing errors between signal nets, which the fourth iteration cleared to 28 and the fifth to none. Raising the core utilisation from 35 % to 50 % shortened the wires but gave more violations in the first iteration, so the routing time did not fall. A further run with one site of padding on each side of every cell (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` of 1) still left 2755 violations after the first iteration, which took 6.9 CPU-minutes, and it was stopped there. Padding was therefore not kept. The timing repair after the clock tree and after global routing is spent nearly all on the setup paths above, and it is expected to shrink once the RTL meets setup. The cost stands as the project's row `flow` in `signoff/pending`.

## Timing run

The first timing script stopped at once with `invalid command name "env_var_exists_and_non_empty"`, because ORFS's `read_liberty.tcl` relies on the helpers of `util.tcl`, which the stage scripts source and a script of `make run` does not. `timing.tcl` now sources `util.tcl` first. Because the bench reads a report that the script ends with a line of its own, a script that stops early gives no figures.
