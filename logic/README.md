# INDAR receiver logic

The logic runs in one `clk320` domain (3.125 ns). It captures the twelve demultiplexer outputs on the rising edge of `clk320`, decodes four PAM4 symbols a cycle into eight bits, builds a 32-bit word every fourth cycle, checks it against PRBS7, trains the sampling phase of the interpolator `clkpi` and trains the six slicer thresholds. `rst_n` asserts every flip-flop at once and releases through a two-flop synchroniser, and every flip-flop has a reset. The top level is `rx_logic` in `rtl/rx_logic.sv`, with one module a file.

## 1. Modules

The table lists the modules under the top level.

| Module | Function |
|---|---|
| `rx_decode` | thermometer decisions to Gray bits, oldest symbol first, MSB first |
| `rx_gearbox` | eight bits a cycle to a 32-bit word with `word_valid`, and `word_clk` as a registered divide-by-four |
| `rx_prbs` | PRBS7 (x^7 + x^6 + 1) generator seeded from the received bits, lock and loss of lock, and 16-bit saturating counts of wrong bits and of words compared in lock |
| `rx_cal` | six ones-counters, the offset calibration, the eye probe and the threshold search, all slicers in parallel |
| `rx_phase` | phase training, the code's walk one step at a time, the Gray-coded `phase` output and the phase step's time-out; rule offset `CENTRE_SHIFT` |
| `rx_seq` | bring-up sequence, `en`, `short`, `busy`, `ready` and the time-outs of calibration and search |
| `rx_regs` | register block, `BOOST` reset values `BOOST_SHORT_RESET` and `BOOST_LONG_RESET`, phase rule fraction `FRACTION_RESET` |

## 2. Pipeline

The bus sampled at rising edge k reaches the gearbox at edge k + 1. A word marked valid after edge k holds the rows captured at edges k - 4 to k - 1, with `word[31]` the oldest bit. The checker compares it at edge k + 1, where a seeding word also sets the lock, and the word enters `ERRORS` and `CHECKED` at edge k + 2, where a burst also drops the lock. `word_clk` rises two cycles after each new word. A write to `ERRORS` or `CHECKED` clears both counts at its own edge and wins over a word counted at that edge. `reg_rdata` is combinational from `reg_addr`.

## 3. PRBS checker

Out of lock, the checker looks for a seed in every word. A word seeds the generator when each of its 16 newest bits equals the XOR of the bits 7 and 6 before it, and its 7 newest bits are not all zero. The 23 bits of that run lie at the end of one word, so a word whose first three symbols still carry the idle line ahead of the preamble can lock. The seeding word sets `prbs_lock` and is neither compared nor counted. In lock, each word is compared with the next 32 bits of the free-running generator, its wrong bits are added to `ERRORS` and the word to `CHECKED`, both saturating at 65535. A word with 8 or more wrong bits is counted and then drops the lock, and the next words seed again. Reset and a clear `prbs_enable` also drop the lock. While no word arrives the lock is held and nothing is counted, so a stopped lane shows as a `CHECKED` short of the words expected.

A dead lane at level 0 or at level 2 gives words of all zeros or all ones, and neither seeds. After a lock, such a word differs from every 32-bit window of PRBS7 in at least 10 bits, and so does every whole word of a lane that slipped by one or more symbols, so either drops the lock at its first whole word.

## 4. Sequence

The sequence starts by itself after reset and moves on from a step at its time-out whether or not that step has finished. Every slicer is counted over a window of 32 settling cycles after a code change, 127 counting cycles (254 decisions) and one cycle of evaluation, which is 160 cycles. The table gives the steps in order.

| Step | Outputs | Length | Time-out |
|---|---|---|---|
| Loop wait | `en` high from the first cycle | 512 cycles | ends by its count |
| Offset calibration | `short` high | 10 windows (1600 cycles) when both DAC ends pass at the first try | four tries of the DAC ends for each slicer (`timeout[j]`, code 0); the step ends after 3072 cycles and flags `timeout` on every slicer still calibrating |
| Phase training | `short` low, `phase` | 12 eye probes, about 32,100 cycles; 8 probes when no coarse code reaches 4 codes of eye height or every coarse code passes | 49152 cycles, then `phase_fail` and the reset code |
| Threshold search | `short` low | 256 windows (40960 cycles) | the step ends after 45056 cycles with `ready` low and flags `search_fail` on every slicer still searching |
| Ready | `busy` low | | |

A whole bring-up on an open eye takes about 75,000 cycles, and 43,000 with the phase set in manual mode.

Calibration checks both DAC ends first (mostly ones at -128, mostly zeros at +127, where mostly means 128 or more of 254). A slicer that passes then runs an eight-step binary search and keeps the last code whose decisions are mostly ones. A slicer whose ends fail four times keeps code 0, sets its `timeout` flag and takes no part in phase training or the search.

Phase training measures the eye height at a code with an eye probe in `rx_cal`. Each slicer without a time-out finds both edges of its plateau by binary search, eight windows for the lowest code whose count lies at or below its target plus `TOL` and eight for the highest code whose count lies at or above its target less `TOL`. The six slicers search in parallel, so a probe takes 16 windows (2564 cycles). The plateau spans the codes between the two edges, and the eye height is the narrowest plateau among the slicers without a time-out. The count falls steadily with the code, so this is the width that the search finds on a clean eye.

The training sweeps the 32 codes from the code at which it starts, because both clock phases sample the same unit interval and the eye repeats every 32 codes. It probes every fourth code first. A code passes when its height reaches the fraction in `TOL[9:8]` of the largest of these eight heights (1/4, 1/2, 3/4 or 7/8), and the widest run of passing codes is taken cyclically over the eight, the first after the lowest failing code on a tie. Each end of the run is refined by two probes in the gap of three codes beyond it, first the middle code and then the next code toward the run if the middle one fails, or away from it if it passes. These codes are judged against the same pass level. The trained code is the centre of the refined run, rounded down, plus `CENTRE_SHIFT`, and `PHASE.width` holds the codes in the run. With every coarse code passing, the code of the largest height is taken and the run is 32 codes. With no coarse height of 4 codes or more, `phase_fail` is set and the code returns to its reset value of 0. `phase_fail` keeps `ready` low, and the search still runs at the reset code.

The code moves one step at a time, the short way round the 64 codes, at most once every 8 cycles, and the `phase` pins carry its reflected Gray code from a register, so one pin changes at a step. A probe starts 64 cycles after the last step and counts after its 32 settling cycles, and the search starts at least as late after the last step of the training, so no counting window starts within 96 cycles of a step.

The search sweeps every active slicer from -128 to +127 and counts its ones at each code against 192, 128 or 64. It keeps the longest run of adjacent codes within `TOL` of that target, the lowest run on a tie, and sets its midpoint rounded down, only if the run spans at least four codes and reaches neither -128 nor +127. Otherwise the slicer keeps its calibration code and sets `search_fail`. `ready` rises at the end of the search only if every flag is clear.

A write to `BOOST`, a write to `CTRL` that changes `route`, or a write to `TOL` that changes the fraction clears `ready` and starts phase training and then the search again when it lands during phase training or later. A write that lands earlier takes effect when phase training starts. A write of 1 to `CTRL.start` returns the sequence to the loop wait, and the codes and flags are kept until calibration starts.

While `CTRL.manual` is set, the phase code walks to the code written to `PHASE`, nothing trains it, and the phase step only waits until the code has settled. Out of manual mode `PHASE` follows the code, so setting `manual` holds the present code, and `manual` must be set before `PHASE` is written. A slicer's DAC takes its `CODE` register while `manual` is set only once that register has been written since reset, and the sequence trains every other slicer. A bring-up in manual mode with only `PHASE` written therefore still calibrates and searches all six slicers, and an eye scan writes `PHASE` and the `CODE` registers and reads `ERRORS`. Clearing `manual` returns the DACs to their trained codes and the phase to its last trained code.

## 5. Registers

The register map is given below. `reg_rdata` is combinational from `reg_addr`.

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | `CTRL` | `start` [0] (reads 0), `route` [1], `prbs_enable` [2], `manual` [3] | 0x0006 |
| 0x1 | `BOOST` | `short` [2:0], `long` [5:3] | 0x0032 |
| 0x2 | `STATUS` | `busy` [0], `ready` [1], `prbs_lock` [2], `phase_fail` [3], `timeout` [9:4], `search_fail` [15:10], read only | 0x0000 |
| 0x3 to 0x8 | `CODE0` to `CODE5` | DAC code [7:0] in two's complement; reads the code driven | 0x0000 |
| 0x9 | `TOL` | `tol` [4:0], 31 for any larger value written in bits 15:10 and 7:0; `fraction` [9:8] | 0x0101 |
| 0xA | `ERRORS` | wrong bits in lock, saturating; a write clears both counts | 0x0000 |
| 0xB | `CHECKED` | words compared in lock, saturating; a write clears both counts | 0x0000 |
| 0xC | `PHASE` | `code` [5:0], reads the code driven; `width` [13:8], codes in the trained run, read only | 0x0000 |

The phase rule has two settings. `FRACTION_RESET` in `rx_regs` is the reset value of `TOL.fraction`, and `CENTRE_SHIFT` in `rx_phase` is the signed offset in codes added to the run's centre. Both are chosen on the model at every corner and on both routes, and the benches read them from the RTL.

## 6. Lint and benches

`make lint` runs Verilator (`--lint-only -Wall`) and Yosys (`read_slang` with every warning as an error, `check -assert`, and a check that no flip-flop is left without its reset). Any warning fails. The only waiver is local to the `short` port, whose name Verilator warns of as a C++ keyword.

`make logic` runs the logic bench (`python3 -m indar.logic_bench`) on the typical corner's links in `tests/cases/link_tt.json`. The cocotb cases are in `tb/logic_cases.py`, the driver that closes both loops around the model and feeds rows to the checker is in `tb/driver.py`, and `indar/training.py` gives the model and lane benches their training and word check.

The driver takes each slicer's input at the code that the `phase` pins carry, from the link's waveform where the link has one, and otherwise from its levels, which do not depend on the phase. It fails a case if the code ever changed by more than one step or a counting window started within 96 cycles of a step. Cases that do not test the phase use the levels alone and start in manual mode at code 0. The phase cases use the waveform, the sampling instant of each code and the model's window at 1e-12 from the case file. Each trained code must be the one that the rule gives from the heights that the training measured (`phase_rule` in `indar/training.py`), and its instant must lie at least 20 ps inside each edge of the window. The four pad-phase cases stop when the search starts, because the other phase cases run the search after training.
