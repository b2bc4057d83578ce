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

The first version of the bench took 265 CPU-seconds (user time) against 104.6 before the phase step (commit 5339649). Every phase case ran a whole bring-up, so the four pad-phase cases and the four settings of the fraction each paid a threshold search of 41,000 cycles after a phase step of 32,000. The pad-phase cases now stop when the search starts, and the fraction case writes the next fraction as each search starts, so only its last search runs to the end. The other phase cases (a slicer beyond its DAC, a `BOOST` write after ready, manual mode) still run the search after training. The bench then took 203.3 CPU-seconds on commit 0b28c64 with all 29 cases passing.

In the first runs the eye centres at the trained code lay about 45 codes from the thresholds found, at the pad phases T/4 + T/256 and 3T/4 + 3T/256 alone. The trained code moves the sampling instant by whole unit intervals against the instant of the model's levels, so stream position n then held the sample of symbol n + 1, and the centres came from levels paired with the wrong symbols. The training itself was right, because counts over a whole period do not depend on the order. `Link.at_phase` now turns the sampled levels to the position that matches the stream best.

The driver first followed the phase pins and three state machines in one task that waited for the first of four value changes. When the loop stopped, cocotb 2.1 failed the case with "Task was cancelled, but continued running". Each signal now has its own task, as the other followers have.
