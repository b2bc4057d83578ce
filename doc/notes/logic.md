# Logic design notes

## Route write lost in the reset synchroniser

The first training runs wrote `CTRL.route` on the first cycle after `rst_n` rose. The two-flop synchroniser still held the register block in reset then, so the write was lost, and every short-route training ran at the long route's boost of 6. The searches still passed, so nothing flagged it. The bench now waits out the synchroniser before its first write, and every training checks that the route and the boost that the logic drives are the ones it set.

## Checker window reaching the idle symbols

The checker works on whole 32-bit words, so the first counted word could start up to 15 symbols ahead of the first compared symbol, and its PRBS history reaches 3.5 symbols further back. With the data 14 symbols late against the rows, a correct lane then counted 2 errors from the idle symbols before the data. The word check now adds up to three leading rows, so the first counted word starts on the row that holds the first compared symbol. The count then reached at most 6.5 symbols ahead of it, inside the 16 preamble symbols. The checker that replaced the self-synchronising one compares against its own generator, so the first counted word now reaches at most 3 symbols ahead, and the word before it carries the lock (next note). `tests/test_lane.py` shows a count of zero in lock for every delay from 0 to 15 symbols.

## Checker that read a dead lane as clean

The first `rx_prbs` only predicted each received bit from the received bits 7 and 6 before it. Fed 100 words of zeros, as from a lane whose decisions stay at the lowest level, it counted no error, because x^7 + x^6 + 1 predicts zero from zero. A lane whose words stopped also read zero, one wrong bit was counted three times (once as itself and once in each prediction it fed), and nothing told how many words had been checked.

The checker now runs its own PRBS7 generator. Out of lock, a word seeds it when its 16 newest bits each equal the XOR of the bits 7 and 6 before them and its 7 newest bits are not all zero. In lock, each word is compared with the free-running generator, each wrong bit is counted once in `ERRORS`, and the word is counted in `CHECKED` (0xB). A word with 8 or more wrong bits drops the lock, and the next words seed again. `prbs_lock` is bit 2 of `STATUS` and an output of `rx_logic`, so `timeout` and `search_fail` moved up by one bit.

The run length follows from the lane. The lane's word check frames the words so that the first counted word starts on the row that holds the first compared symbol. The word before it then holds 13 to 16 preamble symbols behind 0 to 3 idle ones, so at least 26 of its newest bits are preamble. A seed of 7 bits and a run of 16 fit in 23 of them. A run of random bits passes with a probability of 2^-16, and a dead lane (all zeros or all ones) never does. The burst threshold of 8 lies below the 10 wrong bits that any 32-bit window of PRBS7 gives against a word of zeros, of ones, or of the same stream slipped by any number of bits, and a word with up to 7 wrong bits keeps the lock, so scattered errors are counted rather than lost with the lock.

The lane reads the count only when `prbs_lock` is set after the last counted word and `CHECKED` equals the words that hold the compared symbols. Those are 4 words when the first compared symbol starts a row and 5 otherwise, the fifth holding the rest of the compared symbols with some trailing ones. Otherwise `rx_errors` counts every bit of those words as wrong, so a dead, stopped or unlocked lane fails its row.

The logic bench's saturation case counts `ERRORS` past 65535 with 9400 words of seven wrong bits each. It preloads `CHECKED` 6 words short of saturation, because counting 65536 real words took 262144 cycles and 20.6 CPU seconds in a single-case run of the bench, most of it the driver's work at each cycle.

## Search under slicer noise

The search first required every code within tolerance to lie in one contiguous span. Noise makes the count at a plateau edge step out of tolerance and back in, so an open eye could fail its search. The search now keeps the longest run of contiguous codes within tolerance, the lowest run on a tie, and sets its midpoint rounded down. The run must span at least 4 codes and must reach neither code -128 nor +127, otherwise the slicer keeps its calibration code and sets `search_fail`. Short runs at the plateau edges are ignored. `expected_search` in `indar/training.py` applies the same rule.

The figures below are a numpy estimate, not an RTL run. The model draws its own Gaussian noise for each of the 254 decisions at each of the 256 codes and applies both rules to the same counts. `python3 -m indar.training --estimate 200 --noise 1e-3 2e-3 3e-3` runs 200 searches of each of the six slicers (1200 for each row) on the typical corner's model links in `tests/cases/link_tt.json`, at the `BOOST` reset settings (short 2, long 6) and a tolerance of 1. Each row is seeded with [1, route, noise in µV], with route 0 for short and 1 for long. The table gives the slicer searches that set `search_fail` on these open eyes.

| Route | Noise (mV rms) | One contiguous span | Longest run |
|---|---|---|---|
| short | 1 | 6 (0.50 %) | 0 |
| short | 2 | 35 (2.92 %) | 0 |
| short | 3 | 83 (6.92 %) | 0 |
| long | 1 | 0 | 0 |
| long | 2 | 18 (1.50 %) | 0 |
| long | 3 | 93 (7.75 %) | 0 |

No passed search in the estimate lay more than 1.75 codes from the model's eye centre. The logic bench holds two cases for the rule. One trains the typical long route under noise with a seed at which the noise splits a slicer's codes within tolerance at a plateau edge, and fails if no split occurs. Which seed does so follows the committed link file. On the first file seed 24 at 2 mV rms split slicer 0. On the file regenerated with the threshold step read where the slicers decide (3.14 mV a code), seeds 24 to 40 at 2 mV split none, so the case now runs at 3 mV rms, where seed 22 splits slicer 4 and every code lands within 2 LSB of its eye centre (single-case runs of the logic bench). The other shifts the slicer inputs at codes -12, +10 and +11, so that the middle eye's codes within tolerance form runs of 6, 21 and 8 codes, and the search must set the midpoint of the run of 21.

Noise also weakens the rejection of a closed eye, under either rule. Its count then crosses the target less steeply, so a run of 4 codes within tolerance can appear. The same command with `--links` on the closed eye (-4 mV) and the narrow eye (6 mV) of the logic testbench's synthetic links, written as both routes, gave the following share of slicer searches that passed on the long route, out of 1200 each.

| Eye | Noise (mV rms) | One contiguous span | Longest run |
|---|---|---|---|
| closed | 1 | 0 | 0 |
| closed | 2 | 2.50 % | 2.50 % |
| closed | 3 | 7.33 % | 7.50 % |
| narrow | 1 | 9.42 % | 9.42 % |
| narrow | 2 | 28.75 % | 28.83 % |
| narrow | 3 | 34.08 % | 36.25 % |

The bench's closed-eye and narrow-eye cases run at 0.3 mV rms, where all 1200 estimated searches of each eye failed on both routes. The benches assume 1 mV rms of slicer noise until the model has its own figure from `.noise`.

## Setup at the slow corner

The first routed flow missed setup by about 3 ns at the kit's slow Liberty corner (1.08 V, 125 °C) on two groups of paths, which sizing could not close (flow design notes, "Setup at the slow corner"). Before this change the PRBS checker still predicted its 32 generator bits, formed the mismatch and counted its ones in the cycle after `word_valid`. The threshold search compared `ones` with its target, compared the run length with the longest so far, formed the midpoint and chose the next `code` in its single evaluation cycle.

The checker is now a three-stage pipeline. The generator keeps its whole next word in a register, so the compare starts from flip-flops, and the wrong bits of each byte are registered at the edge after `word_valid`. The four byte counts are added at the next edge, where a burst of 8 drops the lock, and the word enters `ERRORS` and `CHECKED` one edge later. The upper bits of both counts plus one are formed a cycle ahead, so the add at the count is only 6 bits (`ERRORS`) or 8 bits (`CHECKED`) wide. This holds because words come at most one cycle in four, and a clear loads the values that belong to zero. Out of lock the generator takes every word and is used only after one that seeds, which keeps the seed test out of its enables.

The search registers whether the count lies within `TOL` and whether the run would become the longest at the end of each window, and updates the run in the first settling cycle of the next window. The run length and the longest length are counted along with the sweep instead of being subtracted from codes. After the last code the search takes three more cycles, one for the last run update, one to register the midpoint and one to set the code, and `done` follows with the code. The windows keep their 160 cycles and the codes change on the same cycles as before. A first version that added a cycle to every window changed the noise that each code sees, and `long_route_noisy` failed because seed 22 no longer split a plateau, so that version was dropped. The register port now decodes each `CODE` write straight from `reg_addr`.

The slack was measured outside the flow bench, on the stock flow of `flow/config.mk` run with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=build/rtl/<run> NUM_CORES=2 place`, and then `cts` with `SETUP_SLACK_MARGIN=0.3` given on the command line. OpenSTA read each stage's database with its SDC and both Liberty corners, with parasitics estimated from placement and the clock propagated after the tree. Nothing was routed. The table gives the worst setup slack of each kind of path at the slow corner for commit 5be2f30 (before) and commit 287a30f (after).

| Paths | Stage | Before (ns) | After (ns) |
|---|---|---|---|
| threshold search, register to register | synthesis and floorplan | -2.221 | 0.474 |
| PRBS checker, register to register | synthesis and floorplan | -1.846 | 0.605 |
| every register to register | placement | -2.817 | 0.138 |
| every register to register | clock tree, repaired to 0.3 ns | not run | 0.297 |
| `reg_addr` to `reg_rdata` | synthesis and floorplan | -0.215 | -0.186 |
| `reg_addr` to `reg_rdata` | placement | -0.630 | -0.654 |
| register port to registers | placement | -0.131 | -0.113 |
| register port to registers | clock tree, repaired to 0.3 ns | not run | 0.137 |

At placement the remaining register paths are limited by drive strength (single-drive flip-flops such as `u_cal.evaluate` with a fanout of seven) and not by depth, and the repair after the clock tree brings them to within 3 ps of 0.3 ns. At the fast corner the worst register path at placement gained from 0.596 ns to 1.843 ns, and the worst setup path of all is `reg_addr` to `reg_rdata` (0.342 ns before and 0.335 ns after at placement, 0.359 ns after the tree). Placement holds 8497 cells before and 6159 after, tap cells included. The placement run took 1.4 CPU-minutes and the clock tree 0.6 CPU-minutes (user time).

The combinational read from `reg_addr` to `reg_rdata` still misses at the slow corner, by 0.65 ns at placement. The SDC gives it 1.0 ns of input delay and 1.0 ns of output delay, which leaves about 1 ns for the port buffers, the address decode and the 12-way select. After the tree, register paths to `reg_rdata` and `codes` miss too (-0.726 ns), because the launching registers' tree latency is charged against the same 1.0 ns output budget. Both are budgets of the register port and the outputs, which the RTL cannot meet by pipelining without moving the read out of the register map. The recovery paths from the reset synchroniser keep 0.86 ns after the tree.

## Phase training

The figures in this section come from the logic bench on the RTL, run as `python3 -m indar.logic_bench --links <file>` on a development link file. That file is the committed typical link file with a made-up waveform, instants and window added to each route, because the model's own waveform was not yet in the committed file. It was not committed, and the bench on the committed file fails its eight phase cases until the file carries the model's waveform.

The first version of the bench took 265 CPU-seconds (user time) against 104.6 before the phase step (commit 5339649). Every phase case ran a whole bring-up, so the four pad-phase cases and the four settings of the fraction each paid a threshold search of 41,000 cycles after a phase step of 32,000. The pad-phase cases now stop when the search starts, and the fraction case writes the next fraction as each search starts, so only its last search runs to the end. The other phase cases (a slicer beyond its DAC, a `BOOST` write after ready, manual mode) still run the search after training. The bench then took 203.3 CPU-seconds on commit 0b28c64 with all 29 cases passing. On a busier machine (load average 7 to 9 on 8 cores) the bench of commit 0aad5d1 took 265.1 CPU-seconds and that of commit 5339649 116.1, a ratio of 2.3. A phase step takes about 32,100 cycles and a whole bring-up about 75,200, against 43,100 in manual mode.

In the first runs the eye centres at the trained code lay about 45 codes from the thresholds found, at the pad phases T/4 + T/256 and 3T/4 + 3T/256 alone. The trained code moves the sampling instant by whole unit intervals against the instant of the model's levels, so stream position n then held the sample of symbol n + 1, and the centres came from levels paired with the wrong symbols. The training itself was right, because counts over a whole period do not depend on the order. `Link.at_phase` now turns the sampled levels to the position that matches the stream best.

The driver first followed the phase pins and three state machines in one task that waited for the first of four value changes. When the loop stopped, cocotb 2.1 failed the case with "Task was cancelled, but continued running". Each signal now has its own task, as the other followers have.

## Setup with the phase step

The first flow run on commit e7f9a33 (`make flow`, stopped in global routing) missed setup at the slow corner. OpenSTA on its clock-tree database, with parasitics estimated from placement, read -0.56 ns on about 350 endpoints, against the release's 0.129 ns after routing. Three structures were at fault. The phase step's 16-bit time-out count was compared with its limit, and synthesis shared that compare with the count's own carry chain, so every enable of the training state machine waited on 14 stages of carry. The sequencer's step count had the same shape and missed by 0.10 ns. The code walk took `manual` through the goal select, a subtraction and the step's increment or decrement into `code` and `gray` in one cycle (-0.27 ns), and the eye probe formed its trial code with a decrement of the probe bit.

Each compare of a count with its limit is now registered a cycle ahead, the goal of the walk is a register (MOVE and HOME wait three cycles after a new target before they trust the settled state), the probe keeps its fill mask and its last bit in flip-flops, and the plateau width is one subtraction whose sign selects zero. On the clock-tree database of commit 0aad5d1 (stock flow to `cts`, then OpenSTA as above) one endpoint was left at -0.01 ns, and the routed flow of that commit (`make flow`) met setup by 0.069 ns at the slow corner and hold by 0.064 ns at the fast corner, with no route violation.

The logic grew from 6491 to 10307 cells after routing (cell area 97,936 to 150,739 µm²). Of the 418 flip-flops added, 232 are in `rx_phase` and 167 in the eye probe of `rx_cal` (generic synthesis of each module alone). The flow bench took 53.6 CPU-minutes on commit 0aad5d1 with the machine at a load average of 8 to 9, 40.2 of them in detailed routing, whose first iteration left 1704 violations. It was not run on the earlier commit at the same load, so the share of the load in that figure is not known.

## Coarse codes that missed the long route's peak

The first rule probed eight coarse codes four apart and refined each end of the widest run with two more probes. On the model of the long route at tt, the eye height has a peak only two or three codes wide at 7/8 of its height, and a broad late plateau at about three quarters of it. The coarse codes straddled the peak, the largest coarse height came from the plateau, and one training from pad phase 3T/4 + 3T/256 settled on the plateau, 260 ps outside the window's late edge (model bench with the logic copied, lane design notes, section 4). The rule now probes sixteen coarse codes two apart, refines each end with one probe of the code beyond it, resets `TOL.fraction` to 7/8 and adds a centre shift of +2 codes. The phase step's time-out rose from 49,152 to 65,536 cycles because the step now takes about 48,000.

The refined run no longer drops an end code when a single coarse code fails. Both edge codes then lie on either side of that code, so neither is counted twice, and `phase_rule` in `indar/training.py` gives the centre of the widest run over all 32 codes on 200 smooth random eyes at each fraction (`tests/test_training.py`).

The logic bench on the model's case file of the lane (commit 4d85cbf, `python3 -m indar.logic_bench --links <file>`, RTL with the model's waveforms, the file not committed here) passed all 29 cases. The four pad-phase cases trained inside the window by 54.8 ps or more at each edge, and the phase steps of the bench took 47,676 to 48,119 cycles. The bench took 288 CPU-seconds (user time) at a load average of about 5 on 8 cores, with a flow run beside it.

## Area of the phase step

The phase step first added 418 flip-flops to the logic. The eye probe kept its own two 8-bit edges and an 8-bit width for each slicer, and the training kept eight 8-bit heights and formed the eight pass decisions at once. The probe now keeps its edges in the search's `low` and `high` registers, which are free until the search starts, and registers each plateau width in 6 bits, held at 63 codes. The heights are 6 bits wide, and the training compares them with the pass level one at a time through the register that holds the measured height, two cycles a code.

A first version formed the widths from `low` and `high` without a register, and the training took one slicer every two cycles through a 6-bit sample register. The stock flow on commit afc803f (`make flow`, stopped after global routing) missed setup at the slow corner by 0.205 ns on 30 endpoints after repair, the worst at that sample register, because the 9-bit subtraction, the saturation and the six-way slicer select made one path from the search's widely loaded registers. The width register of each slicer costs 36 flip-flops and removes the sample register.

Generic synthesis of each module alone (`yosys` `synth -flatten` and `stat`) gives the flip-flops below for commit 0e56047 (before, eight coarse heights) and commit 4d85cbf (after, sixteen). Before the phase step `rx_cal` held 606.

| Module | Before | After |
|---|---|---|
| `rx_phase` | 232 | 227 |
| `rx_cal` | 773 | 665 |

The flow bench on commit 4d85cbf (`make flow`, load average about 5 on 8 cores) met setup by 0.036 ns at the slow corner and hold by 0.060 ns at the fast corner, with no route violation. The logic after routing holds 9983 cells (143,374 µm² of cells) against 10,307 cells (150,739 µm²) on commit 0aad5d1, and 6491 cells (97,936 µm²) before the phase step. The bench took 40.3 CPU-minutes against 53.6 on commit 0aad5d1, 26.6 of them in detailed routing and 9.3 in global routing with its timing repair. After the repair at global routing, the slow corner's estimate still read -0.17 ns on 44 endpoints spread over the calibration, phase, checker and sequencer modules, and the routed timing met it.

## Tops between coarse codes, and leaving manual mode

Design review H1 showed that the sixteen coarse codes can still miss the long route's top, which is one code wide at tt: with the top between two coarse codes the largest coarse height is a shoulder, 7/8 of it lets the late plateau pass, and the plateau's run can be the widest. `rx_phase` now measures, after the coarse codes, the two codes beside the top of each of the two runs (at 7/8 of the largest coarse height) whose tops are largest, takes the largest height measured as the reference, and keeps the widest run against it (sampling phase notes, section 13, for the rule and the attempts). A first lap over the stored heights finds the runs and their tops, the codes beside the tops are measured, and a second lap against the new pass level finds the widest run, whose two end codes are then measured. A training on the long route usually measures 20 codes (about 53,100 cycles) and at most 22 (58,891 cycles in the logic bench at fraction 3/4), inside the step's time-out of 65,536 cycles. The trained code is the run's centre rounded up plus one code. The sweep starts from the code held at the start of the step, so a retraining after a `BOOST` write sweeps from the trained code.

Generic synthesis of each module alone (`yosys` `synth -flatten` and `stat`) gives `rx_phase` 268 flip-flops and 1,618 cells on commit 6ad32ff, against 227 and 1,363 on commit f5310a9 (the two tops and their heights, the current run's top and the lap's flag), and `rx_cal` 696 flip-flops and 4,683 cells against 665 and 4,602 (the width's first stage, below).

The flow on the first version of the rule (commit 0d08a45, 1,789 cells of `rx_phase`, which also kept the heights beside the tops to spare the end codes there) missed setup at the slow corner by 0.113 ns, from the search's `high` to a slicer's plateau width: that path had met by 0.036 ns before (commit 4d85cbf), and the larger logic moved it. Registering the 9-bit span alone and holding it at 63 after the register made the estimate after global routing worse (−0.343 ns) and the global route then failed on congestion (commit ce323bf). Measuring the end codes again in place of keeping the heights beside the tops took `rx_phase` to 1,618 cells, and the flow then missed by 0.141 ns on the same path (commit 82af2dd). The width is now formed over two cycles of the probe's finish, the low nibble of `high` less `low` with its borrow first and then the high nibble and the hold at 63, so each cycle's path from the widely loaded `high` and `low` has a 4-bit borrow chain; the width is ready in the cycle before the probe's `done`, as before.

The flow bench on commit 6ad32ff (`signoff sim signoff/indar.toml flow`, two threads, load average about 4 on 8 cores) met setup by 0.022 ns at the slow corner, its worst path from `manual` to `reg_rdata[1]` through the code select, and hold by 0.058 ns at the fast corner, with no route violation, on 10,464 cells (150,540 µm² of cells) against 9,983 before. It took 24.4 CPU-minutes by its own count (23.5 minutes of user time, 13.3 minutes of wall time). Before routing, the estimate after global routing still read −0.216 ns on 22 endpoints, the worst at the search's midpoint (`centre`), the same kind of path from `high` and `low` through a 9-bit carry, so that is the next path to split if the logic grows again.

Clearing `manual` in `CTRL` now raises the research request, so the sequence trains the phase and searches again with `ready` low (design review H4: the first logic walked to the trained code, 0 after a manual bring-up, with `ready` high and the thresholds of another phase). A write that clears `manual` during the loop wait or the calibration changes nothing there, because the sequence then trains the phase anyway.

The logic bench holds 30 cases: the phase from reset at pad phase 27T/64 is new, the `BOOST` write after ready now runs at pad phase T/4 with `BOOST` written with its own setting and asks the retraining, which must sweep from the trained code, for 20 ps to each edge of the window, and the manual case now brings the link up at code 6 at pad phase 463.9 ps, scans, clears `manual` and asks for the retraining inside the window, centred thresholds and no PRBS error in the 513 words that follow with `ready` high. The tolerance case writes `BOOST.long` first, so a written boost still reaches the pins and the search. The fraction case stops as its last search starts, since the `BOOST` and manual cases run a search after a retraining to its end.
