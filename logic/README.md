# INDAR receiver logic

The logic runs in one `clk320` domain (3.125 ns). It captures the twelve demultiplexer outputs on the rising edge of `clk320`, decodes four PAM4 symbols a cycle into eight bits, builds a 32-bit word every fourth cycle, checks it against PRBS7 and trains the six slicer thresholds. `rst_n` asserts every flip-flop at once and releases through a two-flop synchroniser, and every flip-flop has a reset. The top level is `rx_logic` in `rtl/rx_logic.sv`, with one module a file.

## 1. Modules

The table lists the modules under the top level.

| Module | Function |
|---|---|
| `rx_decode` | thermometer decisions to Gray bits, oldest symbol first, MSB first |
| `rx_gearbox` | eight bits a cycle to a 32-bit word with `word_valid`, and `word_clk` as a registered divide-by-four |
| `rx_prbs` | PRBS7 (x^7 + x^6 + 1) generator seeded from the received bits, lock and loss of lock, and 16-bit saturating counts of wrong bits and of words compared in lock |
| `rx_cal` | six ones-counters, the offset calibration and the threshold search, all slicers in parallel |
| `rx_seq` | bring-up sequence, `en`, `short`, `busy`, `ready` and the step time-outs |
| `rx_regs` | register block, `BOOST` reset values `BOOST_SHORT_RESET` and `BOOST_LONG_RESET` |

## 2. Pipeline

The bus sampled at rising edge k reaches the gearbox at edge k + 1. A word marked valid after edge k holds the rows captured at edges k - 4 to k - 1, with `word[31]` the oldest bit. The checker compares it at edge k + 1, where a seeding word also sets the lock, and the word enters `ERRORS` and `CHECKED` at edge k + 2, where a burst also drops the lock. `word_clk` rises two cycles after each new word. A write to `ERRORS` or `CHECKED` clears both counts at its own edge and wins over a word counted at that edge. `reg_rdata` is combinational from `reg_addr`.

## 3. PRBS checker

Out of lock, the checker looks for a seed in every word. A word seeds the generator when each of its 16 newest bits equals the XOR of the bits 7 and 6 before it, and its 7 newest bits are not all zero. The 23 bits of that run lie at the end of one word, so a word whose first three symbols still carry the idle line ahead of the preamble can lock. The seeding word sets `prbs_lock` and is neither compared nor counted. In lock, each word is compared with the next 32 bits of the free-running generator, its wrong bits are added to `ERRORS` and the word to `CHECKED`, both saturating at 65535. A word with 8 or more wrong bits is counted and then drops the lock, and the next words seed again. Reset and a clear `prbs_enable` also drop the lock. While no word arrives the lock is held and nothing is counted, so a stopped lane shows as a `CHECKED` short of the words expected.

A dead lane at level 0 or at level 2 gives words of all zeros or all ones, and neither seeds. After a lock, such a word differs from every 32-bit window of PRBS7 in at least 10 bits, and so does every whole word of a lane that slipped by one or more symbols, so either drops the lock at its first whole word.

## 4. Sequence

The sequence starts by itself after reset and moves on from a step at its time-out whether or not `rx_cal` has finished. Every slicer is counted over a window of 32 settling cycles after a code change, 127 counting cycles (254 decisions) and one cycle of evaluation, which is 160 cycles.

| Step | Outputs | Length | Time-out |
|---|---|---|---|
| Loop wait | `en` high from the first cycle | 512 cycles | ends by its count |
| Offset calibration | `short` high | 10 windows (1600 cycles) when both DAC ends pass at the first try | four tries of the DAC ends for each slicer (`timeout[j]`, code 0); the step ends after 3072 cycles and flags `timeout` on every slicer still calibrating |
| Threshold search | `short` low | 256 windows (40960 cycles) | the step ends after 45056 cycles with `ready` low and flags `search_fail` on every slicer still searching |
| Ready | `busy` low | | |

Calibration checks both DAC ends first (mostly ones at -128, mostly zeros at +127, where mostly means 128 or more of 254). A slicer that passes then runs an eight-step binary search and keeps the last code whose decisions are mostly ones. A slicer whose ends fail four times keeps code 0, sets its `timeout` flag and takes no part in the search.

The search sweeps every active slicer from -128 to +127 and counts its ones at each code against 192, 128 or 64. It keeps the longest run of adjacent codes within `TOL` of that target, the lowest run on a tie, and sets its midpoint rounded down, only if the run spans at least four codes and reaches neither -128 nor +127. Otherwise the slicer keeps its calibration code and sets `search_fail`. `ready` rises at the end of the search only if every flag is clear.

A write to `BOOST`, or a write to `CTRL` that changes `route`, clears `ready` and starts the search again when it lands during the search or after it. A write that lands earlier takes effect when the search starts. A write of 1 to `CTRL.start` returns the sequence to the loop wait, and the codes and flags are kept until calibration starts. While `CTRL.manual` is set, the codes come from `CODE0` to `CODE5`, and the sequence runs on unaffected.

## 5. Lint and benches

`make lint` runs Verilator (`--lint-only -Wall`) and Yosys (`read_slang` with every warning as an error, `check -assert`, and a check that no flip-flop is left without its reset). Any warning fails. The only waiver is local to the `short` port, whose name Verilator warns of as a C++ keyword.

`make logic` runs the logic bench (`python3 -m indar.logic_bench`) on the typical corner's links in `tests/cases/link_tt.json`. The cocotb cases are in `tb/logic_cases.py`, the driver that closes both loops around the model and feeds rows to the checker is in `tb/driver.py`, and `indar/training.py` gives the model and lane benches their training and word check.
