# Flow design notes

## Constraints

The logic has one clock, `clk320` at 3.125 ns, and every port is timed against it. The clock is propagated once the tree is built, so the tree's own latency shows in every path.

The twelve `data_in` bits come from the demultiplexers, which launch on the falling edge of `clk320` at the slice. The bus may move for 0.625 ns after that edge, so it is given an input delay of 1.6 ns (min) to 2.3 ns (max) from the rising edge at the logic's clock root. Because the delay counts from the root and not from the mean arrival at the registers, the logic's clock tree is charged to the capture side. This is the failing case R3 of the design review, in which the capture tree's latency ate into the bus's hold window. A longer tree now shows as less hold slack on these twelve paths.

The register port (`reg_addr`, `reg_wdata`, `reg_we`) is driven by a register master on the same `clk320` near the slice. It gets 0.2 ns to 1.0 ns, a third of the period for the master's clock-to-output and the route. `rst_n` gets 0 ns to 1.0 ns. It only reaches the two-flop synchroniser, whose first stage absorbs an asynchronous release, so its removal check is false-pathed and its recovery check is kept.

Every output gets 0 ns to 1.0 ns. The outputs go to registers on `clk320` next to the slice (the 80 MHz fabric and the register master) or are static while they are used (`codes`, `boost`, `short`, `en`). One nanosecond covers the route and the receiving setup, and a minimum of zero is enough because the receiving registers see a clock latency like this block's own.

Before the tree is built these delays count from the clock root. Once it is built, the SDC is read again with `::clock_tree_built` set, and the register port, `rst_n` and every output count from the clock at the bus capture register `data[0]` (`-reference_pin`), because the register master and the fabric sit on a tree balanced with this block's. Counted from the root, the outputs lost the whole tree latency (about 0.7 ns at the slow corner) against their 1.0 ns, and paths from the registers to `reg_rdata` and `codes` missed by 0.73 ns after the tree. ORFS's own repair after the tree is skipped (`SKIP_CTS_REPAIR_TIMING`), and `flow/post_cts.tcl` reads the SDC again, repairs and legalises. The bus keeps its delays from the root, as above.

The register read is combinational from `reg_addr` through a twelve-way select, which left about 1.1 ns between the 1.0 ns of input delay and the 1.0 ns of output delay and missed by 0.65 ns at the slow corner after placement. A read therefore holds `reg_addr` for two cycles and takes `reg_rdata` at the second edge, and the SDC gives the paths from `reg_addr` to `reg_rdata` two cycles for setup (hold stays at the launching edge). Paths from the registers to `reg_rdata` keep one cycle, so a count that changes during a read is still taken whole.

The clock carries 0.10 ns of setup and 0.05 ns of hold uncertainty. Its jitter is a few picoseconds, so this is margin for the tree and the wire model against the extracted layout. Inputs are driven by `sg13g2_buf_4` and outputs carry 10 fF.

The derate is part of the SDC (early 0.95 and late 1.05 on cells and nets), so the flow repairs against the same derated delays that the timing run reports. The timing run writes its constraints back with `write_sdc`, and the bench reads the derate from that file.

The kit's slow Liberty is characterised at 1.08 V and 125 °C and its fast one at 1.32 V and -40 °C. Both lie outside the slice's ss (1.14 V) and ff (1.26 V) corners, so the flow's slack is pessimistic on both sides.

## Setup at the slow corner

The first routed run missed setup by 3.18 ns at the slow corner and met it by 0.26 ns at the fast one. It was the stock flow with a core utilisation of 35 % and a setup margin of 0.05 ns, run by hand with `make -f $FLOW_HOME/Makefile` on the configuration that was then committed as dfd3e91 with 50 % and no setup margin. The clock's shortest period at the slow corner was 6.31 ns. The flow bench of commit dfd3e91 (`signoff sim signoff/indar.toml flow --corner tt`) missed by 2.99 ns. Two groups of paths fail, and sizing cannot close either.

The PRBS checker (`rx_prbs`) forms the 32-bit mismatch, counts its ones and adds the count to the 16-bit saturating `errors` register in the cycle after `word` is loaded. The worst path runs from `u_gearbox.word[12]` to `u_prbs.errors[*]` through about 80 cells and arrives 6.7 ns after the clock edge.

The threshold search (`rx_cal`) computes, in its single evaluation cycle, the distance of `ones` from its target against `tol`, compares the run length with the longest so far, forms the midpoint and selects the next `code`. Those paths end at `u_cal.slicer[*].code` and miss by about 3 ns as well.

Both need a pipeline stage in the RTL. `word_valid` comes one cycle in four and the evaluation once in each 160-cycle window, so registering the popcount, and splitting the evaluation into two cycles, adds latency without changing what is counted or found. Both were pipelined (logic design notes, setup at the slow corner), and with the port budgets above the flow bench of commit a9eaaaf (`signoff sim signoff/indar.toml flow --corner tt --out build/flow2`) met setup with 0.119 ns to spare at the slow corner and 0.952 ns at the fast one, and hold with 0.219 ns and 0.061 ns. The twelve bus paths keep at least 0.952 ns of setup and 0.769 ns of hold slack. The routed block holds 6341 cells (fill excluded, 101 920 um2 of cell area on a 215 450 um2 die), against 8163 before, because most of the timing repair is gone.

## Cost of the flow

The first run took 41.7 CPU-minutes against the 10 that the plan allows, and the bench of commit dfd3e91 took 43.0. The table gives the steps of the bench's run that cost most (CPU time, user and system, from the ORFS logs).

| Step | CPU-minutes |
|---|---|
| detailed routing | 29.8 |
| global routing with its timing repair | 6.7 |
| clock tree with its timing repair | 3.5 |
| placement | 1.0 |
| synthesis, floorplan, fill and final report | 1.3 |

The detailed router's first three iterations each cost about 8 CPU-minutes. They left 2956, 1373 and 1324 violations, nearly all Metal2 shorts and spacing errors between signal nets, which the fourth iteration cleared to 28 and the fifth to none. Raising the core utilisation from 35 % to 50 % shortened the wires but gave more violations in the first iteration, so the routing time did not fall. A further run with one site of padding on each side of every cell (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` of 1) still left 2755 violations after the first iteration, which took 6.9 CPU-minutes, and it was stopped there. Padding was therefore not kept. The timing repair after the clock tree and after global routing is spent nearly all on the setup paths above, and it is expected to shrink once the RTL meets setup.

## Cost of the detailed router

The detailed router runs its first three iterations over the whole design and stops early only once an iteration leaves no violation. Each of those iterations therefore costs about as much as the first, and the cost follows how much rerouting the first route needs.

The cause was the global router's use of Metal2. With an adjustment of 0.3 on every layer it put nearly all signal wiring on Metal2 and Metal3 (40 % and 33 % of their capacity, 3 % and 2 % on Metal4 and Metal5). Every one of the 25 370 cell pins is on Metal1 and is reached through a Via1 whose Metal2 pad the global router does not count, so the vertical runs on Metal2 crossed those pads and gave the shorts. The first iteration left 1177 Metal2 shorts and 915 Metal2 spacing errors out of 2956, and the routed wire was 104 mm on Metal2, 102 mm on Metal3, 11 mm on Metal4 and 6 mm on Metal5.

The rest of the setup was checked and found right. The rows start at x = 17.76 µm (37 sites) and y = 18.9 µm (five rows), so with the tracks every 0.48 µm in x and 0.42 µm in y from the die origin every Metal1 pin column of the cells lies on a Metal2 track and every row on a Metal1 and Metal3 track. The input and output pins lie on Metal3 tracks. Synthesis leaves two tie cells, and the global router found no antenna violation.

Metal2 is now held back with an adjustment of 0.8, Metal3 with 0.5 and Metal4 and Metal5 with 0.2 (`flow/fastroute.tcl`). Note that ORFS sources `FASTROUTE_TCL` at the floorplan and keeps the adjustment in the database, so a trial that starts from a placed design must set it again in `PRE_GLOBAL_ROUTE_TCL`.

The trials below were run by hand with `make -f $FLOW_HOME/Makefile` at two threads. The base trial ran the configuration of commit 346d541 from synthesis. The others start from its clock tree and skip the timing repair after global routing (`SKIP_INCREMENTAL_REPAIR=1`), which moved the first iteration's count by only 5 %. The CPU time of each iteration is read from the detailed router's log.

| Trial | Adjustment, Metal2 / Metal3 / Metal4 / Metal5 | Violations after each iteration | CPU-minutes of each iteration |
|---|---|---|---|
| base | 0.3 / 0.3 / 0.3 / 0.3 | 2956 (first iteration only) | 9.6 |
| T1 | set in `FASTROUTE_TCL` on a placed design, so still 0.3 | 2807, stopped | 8.9 |
| T2 | 0.7 / 0.5 / 0.2 / 0.2 | 1454, 350, stopped | 3.9, 3.7 |
| T3 | 0.9 / 0.6 / 0.3 / 0.2 | 1243, 182, 157, 5, 0 | 3.0, 3.0, 3.1, 1.3 |
| T4 | 0.95 / 0.7 / 0.4 / 0.3 | 1226, 168, 163, 0 | 2.8, 3.5, 3.3, 1.2 |

In T3 the first iteration left 59 Metal2 shorts, and the routed wire moved to 49 mm on Metal2, 79 mm on Metal3, 60 mm on Metal4 and 28 mm on Metal5. The total (215 mm) hardly changed. Its detailed routing step took 13.2 CPU-minutes, 2.5 of them in pin access. T4 took 13.1, so holding back more than in T3 gains nothing, and the bench keeps the milder setting of 0.8, whose step cost about the same (below).

The flow bench of commit 548030a (`signoff sim signoff/indar.toml flow --corner tt --out build/bench1`) took 28.7 CPU-minutes against 43.0 before, with 0 route violations and the same slack within 0.06 ns. Its detailed router left 1342, 279, 265 and 0 violations after 3.7, 3.7, 2.7 and 1.2 CPU-minutes. The table gives its steps from the ORFS logs.

| Step | CPU-minutes |
|---|---|
| detailed routing | 13.8 |
| global routing with its timing repair | 7.5 |
| clock tree with its timing repair | 4.1 |
| placement | 1.4 |
| synthesis, floorplan, fill and final report | 1.3 |
| timing run of the bench | 0.6 |

The bench still misses its budget of 10 CPU-minutes. Pin access is computed twice, for the global router (2.3 CPU-minutes) and again in the detailed router (2.3), and the three full iterations cost about 10 together. A fifth trial (T5) reran the detailed router of T4 from its global route with `-no_pin_access`, which reuses the access points that the global routing step stored. It left the same 1226, 168, 163 and 0 violations in 11.2 CPU-minutes against 13.1. It was not taken into the flow then, because the post-route antenna repair reruns the detailed router with the same arguments, and diodes that it inserts may then lack access points. That case was tested later (cost by step, below).

With the pipelined RTL and the port budgets the same bench (commit a9eaaaf, above) took 16.0 CPU-minutes (920.8 s user and 41.4 s system, 9 min 0 s of wall time with two threads). Its detailed router left 1140, 222, 160, 5 and 0 violations. The run of commit 491b27e, with the same RTL and constraints but the adjustment of 0.3 on every layer, took 25.4 CPU-minutes, 18.1 of them in the detailed router (1954, 870, 761, 1 and 0 violations).

## Cost by step

The bench of commit 9f0c2e3 was run again (`/usr/bin/time python3 -m indar.flow_bench --folder build/flow0`, two threads, with other jobs keeping six to seven of the eight cores busy). It took 19.2 CPU-minutes of user time and 0.8 of system time (the bench printed 20.0) in 11 min 21 s, and its figures were those of commit a9eaaaf. The table gives each step's user time from the ORFS logs. The parts of the two routing steps are the detailed router's own CPU times from the same logs.

| Step | CPU-minutes |
|---|---|
| synthesis | 0.22 |
| floorplan | 0.15 |
| placement | 0.95 |
| clock tree with its timing repair | 0.39 |
| global routing, with its timing repair and antenna check | 3.50 |
| of which pin access | 2.38 |
| detailed routing | 13.13 |
| of which pin access | 2.28 |
| of which its four iterations | 10.58 |
| antenna repair after routing | none needed |
| fill | 0.03 |
| final report (extraction, drop analysis, metrics) | 0.43 |
| timing run of the bench | 0.43 |
| total | 19.21 |

The block's cells come from the RTL. Synthesis gave 6068 cells, 880 of them flip-flops with 43 110 µm² (47 % of the synthesized area). Global placement removed the 826 buffers that ABC had inserted and added 139 port buffers and, in its timing-driven passes, about 680 buffers on nets above the Liberty fanout limit of 8. The clock tree added 189 buffers, the timing repair after the tree and after global routing 10 buffers and about 60 larger cells, and hold repair added none. A synthesis of the same RTL with its hierarchy kept (Yosys with its default ABC script, run by hand) puts 3471 of its 4760 cells and 606 of the flip-flops in the calibration and threshold search, whose six slicers hold about 100 registers each, 715 cells in the PRBS checker and 278 in the register file. The checker and its ones-counters are therefore a small share, and synthesis options reach only the combinational part.

The table gives the attempts, each a whole bench run like the one above. Flow1 changes the configuration of flow0, flow2 that of flow1, and flow3 and flow4 that of flow2. The detailed router's figures are the CPU time and the violations left after each of its iterations.

| Run | Change | CPU-minutes, user | Detailed router, CPU-minutes | Violations | Setup / hold slack | Cells | Die area |
|---|---|---|---|---|---|---|---|
| flow0 | none (commit 9f0c2e3) | 19.21 | 3.03, 3.55, 2.82, 1.18 | 1140, 222, 160, 5, 0 | 0.119 / 0.061 ns | 6341 | 215 454 µm² |
| flow1 | ABC area script, `-no_pin_access`, no stage metrics or drop analysis | 13.76 | 2.75, 2.37, 2.33, 1.13 | 1054, 151, 136, 12, 0 | 0.139 / 0.049 ns | 6576 | 205 549 µm² |
| flow2 | core utilisation 65 % and placement density 0.75, antenna loop of `flow/antenna.tcl` | 12.03 | 1.98, 2.40, 2.62, 0.92 | 1063, 199, 120, 0 | 0.129 / 0.061 ns | 6491 | 161 556 µm² |
| flow3 | core utilisation 75 % and placement density 0.85 | stopped | 3.87 | 1131, stopped | | | |
| flow4 | core utilisation 70 % and placement density 0.80 | 14.04 | 3.02, 2.83, 2.45, 1.20 | 1063, 229, 181, 0 | 0.130 / 0.061 ns | 6472 | 151 002 µm² |
| flow5 | none (flow2 again, commit 99afb08) | 11.28 | 2.43, 2.05, 2.08, 0.80 | 1063, 199, 120, 0 | 0.129 / 0.061 ns | 6491 | 161 556 µm² |
| flow6 | none (flow0 again, commit 9f0c2e3) | 16.04 | 2.68, 2.70, 2.23, 1.10 | 1140, 222, 160, 5, 0 | 0.119 / 0.061 ns | 6341 | 215 454 µm² |

Every completed run met setup and hold at both corners with the 5 % derate read back, and left no route violation. The twelve `data_in` paths kept at least 0.90 ns of setup and 0.76 ns of hold slack in each.

The area script (`ABC_AREA`) gave 5994 cells and 87 515 µm² out of synthesis, against 6068 and 92 086 with the speed script. Placement removes ABC's buffers either way, so the routed block of flow1 has more cells (6576) but less area (99 801 µm² against 101 922). A further synthesis, not routed, left out the platform's Kogge-Stone carry map (any `SYNTH_OPERATIONS_ARGS` replaces it), which gave 5945 cells, so it was not kept.

In flow1 the detailed router reused the pin access of the global routing step (`-no_pin_access`, which needs `DETAILED_ROUTE_ARGS` and so repeats the stock arguments). The post-route antenna repair was then tested on flow1's global route, with the stock repair made to insert diodes by an antenna ratio margin of 98 % in a test hook outside the flow. It inserted 23 diodes, and the detailed router that the stock script runs again with the same arguments stopped with DRT-0218 ("Guide is not connected to design") on 24 nets, because the diodes had no access points. The flow therefore skips the stock repair (`SKIP_ANTENNA_REPAIR_POST_DRT`) and runs the same loop in `flow/antenna.tcl`, where every route after a repair computes its own pin access. In the same test with that loop the 23 diodes were inserted, the second route left 67, 4, 3 and 0 violations, and the antenna check found none. A repair costs a second pin access and route only when the first route leaves an antenna violation (the test's routing step took 13.6 CPU-minutes against 9.2 for the same step with no diode inserted), and none of the bench runs needed one.

Leaving out the stage metrics (`SKIP_REPORT_METRICS`) and the drop analysis of the final report (empty `PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES`) cut floorplan, placement, clock tree and final report together from 1.92 to 1.11 CPU-minutes in flow1, whose synthesis also changed. The bench reads neither.

A denser core shortens the wire. At 65 % the detailed route held 177.5 mm against 185.8 mm in flow1, and global routing, pin access included, took 2.44 CPU-minutes against 3.17. At 70 % the routed wire hardly changed (176.8 mm) and every iteration of the detailed router cost more than at 65 %. At 75 % the global route was longer again (288.6 mm against 278.1 mm at 65 %), and the detailed router's first iteration took 3.87 CPU-minutes against 1.98, so that run was stopped there. The flow keeps 65 % and 0.75. The spread between the three is larger than the change of wire explains, so part of it is the machine's load, and a second run of the kept configuration is given below.

Most violations that the detailed router's iterations leave lie within one net. A probe on flow1's global route (`detailed_route` run by hand with `-droute_end_iter 1 -drc_report_iter_step 1`, which ran two iterations) left 151 violations, 126 of them Metal2 spacing errors whose markers name a single net and measure 0.04 to 0.2 µm, and 25 shorts. Because the first three iterations reroute the whole block whatever they leave, their cost follows the size of the block and its wire, which the runs above cut.

The kept configuration ran twice. Flow5 had fewer other jobs beside it than flow2 (four to five of the eight cores busy) and took 11.28 CPU-minutes of user time (11.80 printed by the bench, 6 min 39 s of wall time) for the same figures. The configuration of commit 9f0c2e3 ran right after it under the same load (flow6, with the flow files of that commit) and took 16.04, so the cut is a ratio of 0.70 on this machine (0.63 between flow2 and flow0). In flow5 the detailed router took 7.64 CPU-minutes, global routing 2.42 (1.83 of it pin access), and the other steps with the timing run 1.22.

The bench still misses the 10 CPU-minutes of the plan. Reaching them needs about one whole iteration of the detailed router fewer, or a block and wire about a fifth smaller, and neither was found here. The buffers on nets above the Liberty fanout limit of 8 (565 in flow2) were left in, because that limit is a rule of the kit's library. The cost stands as the project's row `flow` in `signoff/pending`.

## Timing run

The first timing script stopped at once with `invalid command name "env_var_exists_and_non_empty"`, because ORFS's `read_liberty.tcl` relies on the helpers of `util.tcl`, which the stage scripts source and a script of `make run` does not. `timing.tcl` now sources `util.tcl` first. Because the bench reads a report that the script ends with a line of its own, a script that stops early gives no figures.
