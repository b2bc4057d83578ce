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

The clock receiver is drawn, and every analog figure of the benches that contain it (`clock`, `ramp`, `clock_mismatch`, `clkpi`, `model`, `lane` and `lane_short`) comes from the netlist extracted from its layout, with wiring capacitance only and its parallel fingers merged into one instance each outside the mismatch runs. The other leaves are transistor schematics with estimated wire loads between them, and the logic's figures come from its RTL in Icarus. The tables below give the CI run of commit 451b6d7 on a clean clone (`signoff run` on `signoff/clkrx.toml` and `signoff/indar.toml`), with each row's worst figure over the corners, or over the samples, and where it occurs. In that run the drawn clock receiver ended SIGNOFF PASS. The slice's run failed on two items that were mended or listed afterwards: the interpolator bench's noise deck lost its operating point at ff on the merged netlist (it now runs on the netlist as extracted, and the ff bench then met every row it meets at tt and ss), and `phase_margin` read 18.4 ps at ss on the phase rule of that commit. On the rule after design review case H1 the model bench reads 35.1 ps there (section 2.4), while `signoff/pending` still lists the row. The lanes run with the bench clock at one fixed pad phase at every corner (its rising crossing at the pads on the start of an even symbol at the transmitter), and the logic trains the interpolator's code and then the thresholds on the link model. Each lane run carries 16 preamble, 64 compared and 16 trailing PRBS7 symbols, so a run compares 128 bits and shows no low error rate. Error rates and timing margins are estimates of the link model with its noise and jitter: 0.66 mV (tt) and 0.75 mV (ss) rms of noise, and 2.02 ps (tt) and 2.25 ps (ss) rms of jitter, which holds the interpolator's own 1.76 ps and 2.02 ps from its `.noise` run.

### 2.1 Lane

The lane's rows come from benches `lane` and `lane_short`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| PRBS7 bit errors, long route, fixed pad phase (`lane`) | = 0 | 0 of 128 | every corner |
| PRBS7 bit errors, short route, fixed pad phase (`lane_short`) | = 0 | 0 of 128 | tt |
| Errors in the logic's PRBS checker, read in lock with every word checked (`lane`, `lane_short`) | = 0 | 0 | every run (5, 5 and 4 words at tt, ss and ff long, 5 short) |
| Trained phase code (`lane`, `lane_short`) | printed | 26, 17, 20 | tt, ss, ff long (10 short at tt) |
| Measured sampling instant less the model's t(c) (`lane_instant_error`) | ≤ 10 ps | 4.62 ps | ff (3.18 ps at tt, 1.07 ps at ss, 1.77 ps short) |
| Lane even/odd sampling skew (`lane`) | ≤ 20 ps | 3.52 ps | ff |
| Smallest eye at the slicer inputs, long route (`lane`) | ≥ 45 mV at ss | 71.6 mV | ss (70.8 mV at tt, 68.6 mV at ff) |
| Smallest eye at the slicer inputs, short route (`lane_short`) | printed | 93.4 mV | tt |
| Model's eye against the transistors' (`lane`, `lane_short`) | ≤ 20 % (aim 5 %) | 5.66 % | tt, long route (5.54 % ss, 1.49 % ff) |
| Largest slicer distance from its transistor eye centre (`lane`, `lane_short`) | printed, 3 mV budget | 4.98 mV | ss, long route (3.38 mV at tt, 3.73 mV at ff, 1.96 mV short) |
| Energy per bit (`lane`, `lane_short`) | ≤ 8 pJ/bit at tt | 2.46 pJ/bit | tt, long route (2.46 short; 2.96 at ff) |

### 2.2 Clock receiver

The clock receiver's rows come from benches `clock`, `ramp` and `clock_mismatch` on the extracted block, and from the block's own configuration.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Settled even/odd skew (`clock`) | ≤ 20 ps (stretch ≤ 10 ps) | 5.10 ps | ss |
| Settled skew of the drawn block alone (`clkrx_skew_settled`) | ≤ 20 ps | 4.29 ps | ff |
| Loop-off skew (`clock`) | printed | 83.9 ps | ff (−18.9 ps at ss) |
| Loop settling to 5 ps (`clock`) | ≤ 300 ns | 67.1 ns | ff |
| Settled window after settling (`clock`) | ≥ 0 ns | 14.1 ns | ff |
| Pump mismatch at the settled `vctl` (`clock`) | ≤ 1 % | 0.085 % | ss |
| Loop time constant (`clock`) | ≤ 60 ns | 40.7 ns | ss |
| Control gain (`clock`) | ≥ 0.6 ps/mV | 0.91 ps/mV | ss |
| Skew during a 1.14 V to 1.26 V ramp in 1 µs (`ramp`) | ≤ 25 ps | 5.78 ps | ss |
| Skew over 10 mismatch samples (`clock_mismatch`) | ≤ 20 ps | 13.72 ps | tt, sample 4 |
| Settled mean skew at yield, \|mean\| + 3σ over the 10 samples (`clock_mismatch`) | ≤ 20 ps | 26.3 ps, open | tt, on the draw after the bias cell's ninth output (16.6 ps on the draw before; 23.9 ps at ss with `make mismatch-ss`, open) |
| Settled window after settling, mismatch samples (`clock_mismatch`) | ≥ 0 ns | 28.1 ns | tt, sample 4 |

### 2.3 CTLE and slicer

The CTLE's rows come from bench `ctle` and the slicer's from deck `offset`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| RLM, short route, minimum boost (`ctle`) | ≥ 0.90 | 0.960 | ss |
| CTLE peaking, lowest and highest boost (`ctle`) | ≤ 1 dB and ≥ 6 dB at ss | 0.74, 9.16 dB | ss |
| Slicer offset over 30 mismatch samples, after trim (`offset`) | ≤ 12 mV | 7.11 mV | tt, sample 14 |

### 2.4 Link model

The link model's rows come from bench `model`, which trains both routes with the logic eight times at every corner: six trainings from reset and two that write `BOOST` again after `ready`, so the phase retrains from the trained code. Rows marked f678876 come from `signoff sim signoff/indar.toml model --corner C --out build/model_C` at commit f678876 (phase rule of commit 0d08a45, clock receiver extracted), and the others from the CI run above.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Model's eye on the lane's symbols, long route (`model_eye_slow`, f678876) | ≥ 45 mV at ss | 97.2 mV | ss (80.3 mV at ff) |
| Model's jitter, bench clock, clock receiver and interpolator (`jitter_ps`, f678876) | printed | 2.253 ps | ss (2.021 ps at tt, 2.121 ps at ff) |
| Model's timing margin at an estimated 1e-12, both routes (`timing_margin_stretch`, f678876) | ≥ 0.2 UI (stretch) | 0.104 UI | ss, long route (0.125 UI at tt) |
| Slicers flagged in training, both routes, ±50 mV offsets (`model`) | = 0 | 0 | every corner |
| Phase flags and time-outs over eight trainings (`phase_training_flags`, f678876) | = 0 | 0 | every corner |
| Trained instant inside the model's 1e-12 window, worst side (`phase_margin`, f678876) | ≥ 20 ps | 35.1 ps | ss (58.1 ps at tt, 52.2 ps at ff) |
| Drift of the sampling instant against the data per 100 mV (`model`) | printed | −35.5 ps | tt (−33.2 ps at ss, −26.0 ps at ff) |

### 2.5 Logic and flow

The logic's rows come from bench `logic`, and the routed logic's from bench `flow`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Failed logic bench cases (`logic`) | = 0 | 0 of 29 | one run, no corner |
| Unknown logic outputs after reset (`logic`) | = 0 | 0 | one run, no corner |
| Flagged time-out of a slicer beyond its DAC (`logic`) | ≥ 1 | 1 | one run, no corner |
| Setup slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.036 ns | slow Liberty corner (0.951 ns at fast) |
| Hold slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.060 ns | fast Liberty corner (0.209 ns at slow) |
| Setup and hold slack of the twelve `data_in` paths (`flow`) | printed | 0.951 ns, 0.763 ns | both corners |
| Routing violations (`flow`) | = 0 | 0 | 9983 cells |
| Derate read back from the timing run (`flow`) | ≥ 5 % | 5 % | both corners |

### 2.6 Phase interpolator

The interpolator's rows at tt and ss come from the CI run above, and at ff from bench `clkpi` run alone after the noise deck was mended (`signoff sim signoff/indar.toml clkpi --corner ff` at commit 0a618c3), with the clock receiver extracted (datasheet 5.6).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Largest phase step between adjacent codes, 63 to 0 included (`pi_step_max`) | ≤ 48.8 ps (aim 36.6 ps) | 43.9 ps | ss (34.2 ps at tt, 35.6 ps at ff) |
| Smallest phase step between adjacent codes, 63 to 0 included (`pi_step_min`) | ≥ 1 ps | 14.8 ps | ss (17.0 ps at tt, 15.7 ps at ff) |
| Crossings of `clk` beyond one rising and one falling in each period, every code (`pi_extra_crossings`) | = 0 | 0 | every corner |
| Random jitter added at the `clkrx` input, from `.noise` (`pi_jitter`) | ≤ 0.5 ps rms | 2.03 ps rms, missed | ss (1.80 ps at tt, 1.94 ps at ff) |

The jitter misses the architecture's budget line at every corner after three recorded attempts, because meeting it needs about four times less noise power at the same slope than the interpolator's 1.0 mW budget leaves. It stands in `signoff/pending` with the bench's cost, 3.0 CPU-minutes at tt (`signoff sim` of commit de15525) against the 2 of the plan.

The lanes meet every row they met with a bench-placed clock, now at one fixed pad phase and on the codes that the logic trains. The model's eye agrees with the transistors' within 5.7 %. The stretch row of the timing margin is not met, because the long route's eye closes fast on its early side. The largest slicer distance exceeds the 3 mV that the eye budget gives to threshold placement at every corner of the long route (4.98 mV at ss). Open items of the phase addition: the interpolator's jitter is about 2 ps rms against the 0.5 ps line, which the link model's jitter term now carries, and nothing tracks the supply after training, so the tracking rows stand in `signoff/pending` until tracking is built. Three budget lines of the duty loop are missed: the loop-off skew moves by 87.4 ps across the supply range at ss (80 ps line), the settled mean of the mismatch samples spreads with a sigma of 8.60 ps at tt on the present draw (1.5 ps line), and the yield line reads 26.3 ps at tt on the present draw and 23.9 ps at ss. At the crossed corners (`make crossed`, outside CI, schematic) the CTLE's output common mode at fast, hot and 1.14 V (0.743 V against 0.75 V) and the slicer's delay and hysteresis at slow, cold and 1.14 V (494 ps and 5.3 mV against 400 ps and 3 mV) are missed, and every row of the demultiplexer deck fails at fast, best-case passives, 1.26 V and −25 °C because of the iteration options that slow and cold needs (`crossed_demux_timing`). The interpolator meets every row at the four crossings, with a worst duty error of −17.8 ps at that last crossing.

Six planted faults run in CI and were caught in the run of commit 451b6d7: the search fault fails `logic_failures` (12 of 29 cases), the phase fault that keeps the first code of its run fails it too (3 cases), the interpolator unit wired to the wrong code bit fails `pi_step_max_tt` (60.2 ps), the boost-wiring fault `model_eye_slow`, the swapped pump `clkrx_skew_settled` on the drawn block's settle, and the missing contact in the drawn charge pump fails LVS of the drawn block. `signoff/pending` lists every open item with its reason, best figure and attempts, among them the CI cost: the phase addition (the interpolator bench, two clock settles and the phase run in every model and lane run, the phase step in every training and a logic of 9983 cells in the flow) took 271.8 CPU-minutes in the CI run of commit 451b6d7 beside other jobs and 141.8 CPU-minutes with nothing else on the machine (design review, case H3), against the 150 allowed. The clock decks now run at 0.56 to 0.58 of their former cost, and the phase run over half the codes at 0.46 to 0.55. `doc/datasheet.rst` gives every figure with its run, the lanes at the fixed pad phase (section 4.4), the interpolator (section 5.6), phase training (section 6.7) and the CPU cost of every bench (section 9).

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

CI runs `.ci/run` in the same way. On a clean clone with 8 cores the CI run of commit 5bc6605 took 28 min 51 s of wall time and 144.6 CPU-minutes, within the 150 allowed, and a run of commit 8a3d324 (same circuits) took 30 min 38 s and 154.5 CPU-minutes, above it, so the cost stands as an open item in `signoff/pending`.

## 4. Documents

`doc/datasheet.rst` holds the figures at every corner, `doc/design_review.rst` the review of the plan with the test that covers each case, and `doc/notes/` the design failures met on the way with their causes and fixes. The notes whose names start with `history_` hold the earlier runs and the figures that later runs replaced, topic by topic, as the datasheet's sections name them.
