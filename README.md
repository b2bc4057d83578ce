# INDAR

INDAR is a half-rate PAM4 receiver slice at 1.28 GBd (2.56 Gb/s) for the host link of an accelerator chip, in the IHP SG13G2 1.2 V CMOS process. One design serves a short package route (3 dB loss at 640 MHz) and a long board route (8 dB). The slice terminates the line, equalises it with a CTLE, slices each symbol with three StrongARM slicers on each clock phase, and demultiplexes the six decisions to 320 MHz. The bench supplies a 640 MHz clock at one phase to its data, a phase interpolator moves it by a code that the logic trains on the data, and an on-chip clock receiver holds its duty cycle at 50% with a charge-pump loop around a replica of its output stage, which drives a dummy load of the same gate area as the main outputs' slicers and divider, so even and odd samples stay T/2 apart over supply and temperature.

The slice's own logic, in synthesisable SystemVerilog, closes the clock loop, calibrates each slicer's offset, trains the interpolator's phase code, searches each slicer's threshold on the PRBS7 data, and decodes, assembles and checks the received 32-bit words. It is verified in Icarus under cocotb around the link model, and the transistor lane runs on the codes that it finds.

## 1. Block diagram

```
 bench TX ──100 nF── channel ── rxterm ── ctle ──┬─ 3 slicers + sdac (clk)  ── 3 demux ─┐
 (0.8 Vppd, 50 Ω)    (RLGC)                      └─ 3 slicers + sdac (clkb) ── 3 demux ─┤ 12 b, 320 MHz
                                                                                         ▼
 bench clock 640 MHz ── rxterm ── clkpi ── clkrx ── clk, clkb ── clkdiv ── clk320 ──▶ rx_logic ── 32 b word, 80 MHz
                                    ▲      replica outputs ── charge pump ── vctl (pull-up bias of the receiver)
                                    └── phase[5:0], Gray code ── rx_logic
 rx_logic ── en, short, boost, six DAC codes ──▶ clkrx, ctle, sdac
```

Every leaf is a hand-written SPICE subcircuit in `circuits/`, on `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, with the reason for each size beside the device. `circuits/lane.sp` wires the leaves and carries the estimated wire loads between them.

| Leaf | Count | Function |
|---|---|---|
| `rxterm` | 2 | 200 fF pad and 2 x 50 Ω termination to a decoupled 0.80 V centre tap |
| `bias` | 1 | mirrors the 50 µA reference into 20 µA for each consumer |
| `ctle` | 1 | source-degenerated stage, 3-bit switched boost, calibration short, output common-mode replica `vcm` |
| `slicer` | 6 | StrongARM with a threshold pair and an SR latch |
| `sdac` | 6 | 8-bit two's-complement threshold and offset DAC around `vcm` |
| `demux` | 6 | TSPC 1:2 demultiplexer, launched on the falling edge of `clk320` |
| `clkdiv` | 1 | TSPC divide-by-two, capture phases and `clk320` |
| `clkpi` | 1 | phase interpolator between the clock pads' `rxterm` and `clkrx`, 64 phase codes of T/64 from the Gray-coded `phase[5:0]` of `rx_logic` |
| `clkrx` | 1 | clock receiver, replica output stage with dummy load, charge pump balanced by a replica branch, loop capacitor |

The logic lies in `logic/rtl/`, one module a file under the top level `rx_logic`: `rx_decode` (thermometer to Gray to bits), `rx_gearbox` (32-bit words), `rx_prbs` (PRBS7 generator seeded from the received bits, and a checker that counts in lock), `rx_cal` (offset calibration and threshold search), `rx_phase` (phase training of the `clkpi` code on the eye heights that the search measures), `rx_seq` (bring-up with time-outs) and `rx_regs` (register block).

## 2. Results

The clock receiver is drawn, and every analog figure of the benches that contain it (`clock`, `ramp`, `clock_mismatch`, `clkpi`, `model`, `lane` and `lane_short`) comes from the netlist extracted from its layout, with wiring capacitance only and its parallel fingers merged into one instance each outside the mismatch runs. The other leaves are transistor schematics with estimated wire loads between them, and the logic's figures come from its RTL in Icarus. The tables below give the CI run of commit c11a7f0 on a clean clone (`time bash .ci/run`, which calls `signoff run` on `signoff/clkrx.toml` and `signoff/indar.toml`), with each row's worst figure over the corners, or over the samples, and where it occurs. In that run the drawn clock receiver ended SIGNOFF PASS. The slice ended SIGNOFF OPEN, with 50 of its 54 specification items met and the other four listed in `signoff/pending`: the interpolator's random jitter and the three tracking rows, whose parts are not built yet. Every planted fault was caught. The lanes run with the bench clock at one fixed pad phase at every corner (its rising crossing at the pads on the start of an even symbol at the transmitter), and the logic trains the interpolator's code and then the thresholds on the link model. Each lane run carries 16 preamble, 64 compared and 16 trailing PRBS7 symbols, so a run compares 128 bits and shows no low error rate. Error rates and timing margins are estimates of the link model with its noise and jitter: 0.66 mV (tt) and 0.75 mV (ss) rms of noise, and 2.02 ps (tt) and 2.25 ps (ss) rms of jitter, which holds the interpolator's own 1.75 ps and 2.02 ps from its `.noise` run.

### 2.1 Lane

The lane's rows come from benches `lane` and `lane_short`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| PRBS7 bit errors, long route, fixed pad phase (`lane`) | = 0 | 0 of 128 | every corner |
| PRBS7 bit errors, short route, fixed pad phase (`lane_short`) | = 0 | 0 of 128 | tt |
| Errors in the logic's PRBS checker, read in lock with every word checked (`lane`, `lane_short`) | = 0 | 0 | every run (5, 5 and 4 words at tt, ss and ff long, 5 short) |
| Trained phase code (`lane`, `lane_short`) | printed | 26, 17, 20 | tt, ss, ff long (9 short at tt) |
| Measured sampling instant less the model's t(c) (`lane_instant_error`) | ≤ 10 ps | 4.29 ps | ff (3.08 ps at tt, 0.82 ps at ss, 0.52 ps short) |
| Lane even/odd sampling skew (`lane`) | ≤ 20 ps | 2.33 ps | tt |
| Smallest eye at the slicer inputs, long route (`lane`) | ≥ 45 mV at ss | 71.1 mV | ss (70.7 mV at tt, 70.0 mV at ff) |
| Smallest eye at the slicer inputs, short route (`lane_short`) | printed | 94.3 mV | tt |
| Model's eye against the transistors' (`lane`, `lane_short`) | ≤ 20 % (aim 5 %) | 5.59 % | ss, long route (4.63 % tt, 0.40 % ff, 0.40 % short) |
| Largest slicer distance from its transistor eye centre (`lane`, `lane_short`) | printed, 3 mV budget | 5.26 mV | ss, long route (4.08 mV at tt, 3.13 mV at ff, 2.37 mV short) |
| Energy per bit (`lane`, `lane_short`) | ≤ 8 pJ/bit at tt | 2.46 pJ/bit | tt, both routes (2.96 at ff) |

The long route is error-free on codes that the logic trains at the corner where the lane runs. Codes trained at −25 °C and held do not stay so: on the fast corner at 1.26 V the transistor lane made 5 bit errors in 128 at 125 °C on codes trained at −25 °C (schematic, design review case H2). Until tracking is built, the slice must be trained again after the die temperature moves, and a `BOOST` write retrains the phase and the thresholds (datasheet 6.3).

### 2.2 Clock receiver

The clock receiver's rows come from benches `clock`, `ramp` and `clock_mismatch` on the extracted block, and from the block's own configuration. Those benches drive `clkrx` straight from the clock pads' termination, without the interpolator. Behind the interpolator, as in the slice, the loop-off skew and the settling time differ from the figures below.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Settled even/odd skew (`clock`) | ≤ 20 ps (stretch ≤ 10 ps) | 4.77 ps | ss |
| Settled skew of the drawn block alone (`clkrx_skew_settled`) | ≤ 20 ps | 2.91 ps | ff |
| Loop-off skew (`clock`) | printed | 79.5 ps | ff (−27.5 ps at ss) |
| Loop settling to 5 ps (`clock`) | ≤ 300 ns | 69.0 ns | ss |
| Settled window after settling (`clock`) | ≥ 0 ns | 12.5 ns | ss |
| Pump mismatch at the settled `vctl` (`clock`) | ≤ 1 % | 0.115 % | ff |
| Loop time constant (`clock`) | ≤ 60 ns | 41.6 ns | ss |
| Control gain (`clock`) | ≥ 0.6 ps/mV | 0.88 ps/mV | ss |
| Skew during a 1.14 V to 1.26 V ramp in 1 µs (`ramp`) | ≤ 25 ps | 8.79 ps | ss |
| Skew over 10 mismatch samples (`clock_mismatch`) | ≤ 20 ps | 11.38 ps | tt, sample 10 |
| Settled mean skew at yield, \|mean\| + 3σ over the 10 samples (`clock_mismatch`) | ≤ 20 ps | 15.33 ps | tt (15.99 ps at ss on the same draw, `signoff sim` at commit 12a1ada, outside CI) |
| Sigma of that settled mean (`skew_mismatch_sigma`) | ≤ 1.5 ps (stretch) | 4.88 ps, missed | tt (5.14 ps at ss, commit 12a1ada) |
| Settled window after settling, mismatch samples (`clock_mismatch`) | ≥ 0 ns | 25.0 ns | tt, sample 3 |

### 2.3 CTLE and slicer

The CTLE's rows come from bench `ctle` and the slicer's from deck `offset`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| RLM, short route, minimum boost (`ctle`) | ≥ 0.90 | 0.960 | ss |
| CTLE peaking, lowest and highest boost (`ctle`) | ≤ 1 dB and ≥ 6 dB at ss | 0.74, 9.16 dB | ss |
| Slicer offset over 30 mismatch samples, after trim (`offset`) | ≤ 12 mV | 7.11 mV | tt, sample 14 |

### 2.4 Link model

The link model's rows come from bench `model`, which trains both routes with the logic eight times at every corner: six trainings from reset and two that write `BOOST` again after `ready`, so the phase retrains from the trained code.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Model's eye on the lane's symbols, long route (`model_eye_slow`) | ≥ 45 mV at ss | 97.2 mV | ss (80.3 mV at ff) |
| Model's jitter, bench clock, clock receiver and interpolator (`jitter_ps`) | printed | 2.253 ps | ss (2.020 ps at tt, 2.121 ps at ff) |
| Model's timing margin at an estimated 1e-12, both routes (`timing_margin_stretch`) | ≥ 0.2 UI (stretch) | 0.104 UI, missed | ss, long route (0.125 UI at tt) |
| Slicers flagged in training, both routes, ±50 mV offsets (`model_search_failures`) | = 0 | 0 | every corner |
| Phase flags and time-outs over eight trainings (`phase_training_flags`) | = 0 | 0 | every corner |
| Trained instant inside the model's 1e-12 window, worst side (`phase_margin`) | ≥ 20 ps | 35.6 ps | ss (54.3 ps at tt, 57.7 ps at ff) |
| Least margin of a training with the supply at 1.14 V or 1.26 V (`drift_margin_ps`) | printed | 10.9 ps | ss (32.6 ps at tt, 25.5 ps at ff) |
| Drift of the sampling instant against the data per 100 mV (`phase_drift_ps_per_100mv`) | printed | −36.1 ps | tt (−34.9 ps at ss, −26.8 ps at ff) |

### 2.5 Logic and flow

The logic's rows come from bench `logic`, and the routed logic's from bench `flow`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Failed logic bench cases (`logic`) | = 0 | 0 of 30 | one run, no corner |
| Unknown logic outputs after reset (`logic`) | = 0 | 0 | one run, no corner |
| Flagged time-out of a slicer beyond its DAC (`logic`) | ≥ 1 | 1 | one run, no corner |
| Setup slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.022 ns | slow Liberty corner (0.951 ns at fast) |
| Hold slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.058 ns | fast Liberty corner (0.219 ns at slow) |
| Setup and hold slack of the twelve `data_in` paths (`flow`) | printed | 0.951 ns, 0.753 ns | fast and slow corner |
| Routing violations (`flow`) | = 0 | 0 | 10464 cells |
| Derate read back from the timing run (`flow`) | ≥ 5 % | 5 % | both corners |

### 2.6 Phase interpolator

The interpolator's rows come from bench `clkpi`, with the clock receiver extracted (datasheet 5.6).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Largest phase step between adjacent codes, 63 to 0 included (`pi_step_max`) | ≤ 48.8 ps (aim 36.6 ps) | 43.9 ps | ss (34.3 ps at tt, 35.1 ps at ff) |
| Smallest phase step between adjacent codes, 63 to 0 included (`pi_step_min`) | ≥ 1 ps | 14.8 ps | ss (17.1 ps at tt, 15.6 ps at ff) |
| Crossings of `clk` beyond one rising and one falling in each period, every code (`pi_extra_crossings`) | = 0 | 0 | every corner |
| Random jitter added at the `clkrx` input, from `.noise` (`pi_jitter`) | ≤ 0.5 ps rms | 2.03 ps rms, missed | ss (1.80 ps at tt, 1.94 ps at ff) |
| Supply power (`pi_power`) | ≤ 1.0 mW at tt | 0.85 mW | tt |

The jitter misses the architecture's budget line at every corner after three recorded attempts, because meeting it needs about four times less noise power at the same slope than the interpolator's 1.0 mW budget leaves. It stands in `signoff/pending`, and the link model's jitter term carries it.

The lanes meet every row at one fixed pad phase and on the codes that the logic trains. The model's eye agrees with the transistors' within 5.6 %, above the 5 % aim on the long route at ss. The stretch row of the timing margin is not met, because the long route's eye closes fast on its early side. The largest slicer distance exceeds the 3 mV that the eye budget gives to threshold placement at every corner of the long route (5.26 mV at ss). Nothing tracks the supply or the temperature after training (section 2.1), and the tracking rows stand in `signoff/pending` until tracking is built. Two budget lines of the duty loop are missed: the loop-off skew moves by 88.4 ps across the supply range at ss (80 ps line), and the settled mean of the mismatch samples spreads with a sigma of 4.88 ps at tt and 5.14 ps at ss (1.5 ps line), while the yield line is met at both. At the crossed corners (`make crossed`, outside CI, schematic) the CTLE's output common mode at fast, hot and 1.14 V (0.743 V against 0.75 V) and the slicer's delay and hysteresis at slow, cold and 1.14 V (494 ps and 5.3 mV against 400 ps and 3 mV) are missed, and every row of the demultiplexer deck fails at fast, best-case passives, 1.26 V and −25 °C because of the iteration options that slow and cold needs (`crossed_demux_timing`). The interpolator meets every row at the four crossings, with a worst duty error of −17.8 ps at that last crossing.

Six planted faults run in CI and were caught in the run of commit c11a7f0: the search fault fails `logic_failures` (11 of 30 cases), the phase fault that keeps the first code of its run fails it too (7 cases), the interpolator unit wired to the wrong code bit fails `pi_step_max_tt` (60.2 ps), the boost-wiring fault `model_eye_slow` (22.6 mV at ss), the swapped pump `clkrx_skew_settled` on the drawn block's settle (188.1 to 281.9 ps), and the missing contact in the drawn charge pump fails LVS of the drawn block. `signoff/pending` lists every open item with its reason, best figure and attempts, among them the CI cost, 153.9 CPU-minutes in the CI run of commit c11a7f0 against the 150 allowed. `doc/datasheet.rst` gives every figure with its run, the lanes at the fixed pad phase (section 4.4), the interpolator (section 5.6), phase training (section 6.7) and the CPU cost of every bench (section 9).

## 3. Building and testing

On a fresh machine that has the tools listed below, two commands are enough. `make lane` runs the main job, the transistor lanes of both routes at typical. `bash .ci/run` runs CI's tests. It installs `make` with `apt-get`, so it needs root, checks that every tool is on the PATH and then calls `make test`, which can also be typed alone.

```
make lane
bash .ci/run
```

Each of them first installs the Python packages that it uses (numpy, scipy, scikit-rf, matplotlib, cocotb and pytest) from PyPI with pip, and only when one of them cannot be imported (`make python-packages`). `make lane` makes two lane runs one after the other, and one run took 11.6 CPU-minutes and 11.7 minutes of wall time (`make lane-long-tt` at commit 3141cc7 on an 8-core machine shared with other jobs). `signoff` holds a bench's output in its log until the bench ends, so `make lane` prints a line on its terminal as each stage of each lane run starts, with the time since that run started. The stages are the clock settle at code 0, the block benches, the training, the clock settle at the trained code, the transient and the analysis, and a last line marks the end. The lines also stand in the bench's `command.log`.

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout (which draws the clock receiver on the kit's PCells), Magic and Netgen (which signoff uses for LVS and extraction), Icarus Verilog 13, Verilator and Yosys (with its built-in `read_slang`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (which route the logic on the kit's standard cells), Python 3.11 with pip, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff` judges every row of the specification on the project's own benches, at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that `signoff/pending` lists with their reasons.

| Command | What it does |
|---|---|
| `make layout` | draws the clock receiver with `layout/clkrx.py` into `build/gds/clkrx.gds` |
| `make layout-plot` | draws the block and writes `doc/clkrx_layout.png` |
| `make channels` | regenerates both channel netlists and `doc/channel_loss.png` |
| `make python-packages` | installs the Python packages with pip when one of them is missing, and does nothing otherwise |
| `make lane` | runs the whole transistor lane on both routes at typical on the extracted clock receiver, prints each run's stages as they start and their figures, and writes `doc/lane_eye_tt.png` |
| `make -j 2 lane-short` | the short-route lane at tt, ss and ff, outside CI (bench `lane_short` runs at tt in CI) |
| `make model` | the model bench at typical (`python3 -m indar.model_bench --corner tt --folder build/model/tt`): eight trainings of both routes with the logic on the link model, and the model's figures |
| `python3 -m indar.model_bench --corner C --folder DIR` | the model bench at one corner outside signoff, with the clock receiver on its schematic. With `--case FILE`, `--boost-table`, `--phase-sweep` or `--bathtub FILE` it writes the logic bench's link data, prints the eye of every route and boost, trains from eight pad phases or plots the error-rate estimate |
| `make bathtub` | the model bench at typical with `--bathtub doc/bathtub_tt.png` |
| `make mismatch-ss` | the ten mismatch samples of the clock settle at ss, outside CI (`JOBS` sets the parallel runs) |
| `make crossed` | the shortest bench of every block, the interpolator's sweep among them, at the four crossed corners, outside CI |
| `make lint` | Verilator and Yosys on the RTL; any warning fails |
| `make logic` | the logic bench: cocotb cases in Icarus on the typical model |
| `make flow` | the logic through the stock OpenROAD flow on ihp-sg13g2, timed at the kit's slow and fast corners, with its slack, route violations, derate, area and cell count (`build/flow`) |
| `make logic-case` | regenerates the link data of both routes at tt, ss and ff that the logic bench and the phase-rule sweep read (`tests/cases/link_tt.json`, `link_ss.json` and `link_ff.json`) |
| `make training-plot` | trains the typical long route with the logic and writes `doc/training_tt.png` |
| `make phase-plot` | trains the phase of the typical long route with the logic on the case file and writes `doc/phase_training_tt.png` |
| `make phase-sweep` | trains both routes from eight pad phases T/512 apart at each corner on the link model, outside CI |
| `make -j 2 phase-rule-sweep` | the phase rule's Python functions on each corner's case file over 256 pad phases, 32 starting codes and slicer offsets of 0 and ±50 mV, outside CI (`CASES` names another folder of case files) |
| `make clkpi` | the interpolator bench at typical, every code into the drawn clock receiver |
| `make test` | CI's command: the Python packages, lint, channels, pytest, the layout, `signoff run` on every configuration in `signoff/`, and the pending list |
| `signoff sim signoff/indar.toml BENCH --corner tt` | one bench at one corner while designing |

CI runs `.ci/run` in the same way. On a clean clone with 8 cores and nothing else running, the CI run of commit c11a7f0 took 31 min 36 s of wall time and 153.9 CPU-minutes of user time, above the 150 allowed, so the cost stands as an open item in `signoff/pending`.

## 4. Documents

`doc/datasheet.rst` holds the figures at every corner, `doc/design_review.rst` the review of the plan with the test that covers each case, and `doc/notes/` the design failures met on the way with their causes and fixes. The notes whose names start with `history_` hold the earlier runs and the figures that later runs replaced, topic by topic, as the datasheet's sections name them.
