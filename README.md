# INDAR

INDAR is a half-rate PAM4 receiver slice at 1.28 GBd (2.56 Gb/s) for the host link of an accelerator chip, in the IHP SG13G2 1.2 V CMOS process. One design serves a short package route (3 dB loss at 640 MHz) and a long board route (8 dB). The slice terminates the line, equalises it with a CTLE, slices each symbol with three StrongARM slicers on each clock phase, and demultiplexes the six decisions to 320 MHz. The bench supplies a 640 MHz clock, and an on-chip clock receiver holds its duty cycle at 50% with a charge-pump loop around a replica of its output stage, which carries the same load as the main outputs, so even and odd samples stay T/2 apart over supply and temperature.

The slice's own logic, in synthesisable SystemVerilog, closes the clock loop, calibrates each slicer's offset, searches each slicer's threshold on the PRBS7 data, and decodes, assembles and checks the received 32-bit words. It is verified in Icarus under cocotb around the link model, and the transistor lane runs on the codes that it finds.

## 1. Block diagram

```
 bench TX ──100 nF── channel ── rxterm ── ctle ──┬─ 3 slicers + sdac (clk)  ── 3 demux ─┐
 (0.8 Vppd, 50 Ω)    (RLGC)                      └─ 3 slicers + sdac (clkb) ── 3 demux ─┤ 12 b, 320 MHz
                                                                                         ▼
 bench clock 640 MHz ── rxterm ── clkrx ── clk, clkb ── clkdiv ── clk320 ──────────▶ rx_logic ── 32 b word, 80 MHz
                                  replica outputs ── charge pump ── vctl (pull-up bias of the receiver)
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
| `clkrx` | 1 | clock receiver, replica output stage with dummy load, charge pump balanced by a replica branch, loop capacitor |

The logic lies in `logic/rtl/`, one module a file under the top level `rx_logic`: `rx_decode` (thermometer to Gray to bits), `rx_gearbox` (32-bit words), `rx_prbs` (PRBS7 generator seeded from the received bits, and a checker that counts in lock), `rx_cal` (offset calibration and threshold search), `rx_seq` (bring-up with time-outs) and `rx_regs` (register block).

## 2. Results

The clock receiver is drawn, and every analog figure of the benches that contain it (`clock`, `ramp`, `clock_mismatch`, `model` and `lane`) comes from the netlist extracted from its layout, with wiring capacitance only. The other leaves are transistor schematics with estimated wire loads between them, and the logic's figures come from its RTL in Icarus. The table gives the CI run of commit 8358fdd (`signoff run` on `signoff/clkrx.toml` and `signoff/indar.toml` on a clean clone), with each row's worst figure over the corners, or over the samples, and where it occurs. In that run the drawn clock receiver ended SIGNOFF PASS (DRC, LVS, extraction and its settled skew), and the slice ended SIGNOFF PASS with all 31 specification items met and both of its planted faults caught. The logic's flow figures come from the routed layout of the stock OpenROAD flow, timed with its extracted parasitics at the kit's slow and fast Liberty corners. The lane carries 16 preamble, 64 compared and 16 trailing PRBS7 symbols through the long channel on the DAC codes that the logic trained on the link model, so a run compares 128 bits and shows no low error rate. Error rates and timing margins are estimates of the link model, with 0.62 mV (tt) and 0.72 mV (ss) rms of noise and 1.0 ps rms of jitter.

| Row | Limit | Worst | Where |
|---|---|---|---|
| PRBS7 bit errors, long route (`lane`) | = 0 | 0 of 128 | every corner |
| Errors in the logic's PRBS checker, read in lock with every word checked (`lane`) | = 0 | 0 | every corner (5, 5 and 4 words at tt, ss and ff) |
| Lane even/odd sampling skew (`lane`) | ≤ 20 ps | 2.17 ps | ff |
| Smallest eye at the slicer inputs (`lane`) | ≥ 45 mV at ss | 89.6 mV | ss (71.6 mV at ff, 86.8 mV at tt) |
| Model's eye against the transistors' (`lane`) | ≤ 20 % | 12.1 % | ff |
| Largest slicer distance from its transistor eye centre (`lane`) | printed, 3 mV budget | 6.21 mV | ss |
| Energy per bit (`lane`) | ≤ 8 pJ/bit at tt | 2.13 pJ/bit | tt |
| Settled even/odd skew (`clock`) | ≤ 20 ps (stretch ≤ 10 ps) | 3.99 ps | ss |
| Settled skew of the drawn block alone (`clkrx_skew_settled`) | ≤ 20 ps | 3.13 ps | ff |
| Loop-off skew (`clock`) | printed | 83.9 ps | ff (−18.9 ps at ss) |
| Loop settling to 5 ps (`clock`) | ≤ 300 ns | 65.5 ns | ff |
| Settled window after settling (`clock`) | ≥ 0 ns | 15.6 ns | ff |
| Pump mismatch at the settled `vctl` (`clock`) | ≤ 1 % | 0.099 % | ss |
| Loop time constant (`clock`) | ≤ 60 ns | 41.4 ns | ss |
| Control gain (`clock`) | ≥ 0.6 ps/mV | 0.90 ps/mV | ss |
| Skew during a 1.14 V to 1.26 V ramp in 1 µs (`ramp`) | ≤ 25 ps | 7.45 ps | ss |
| Skew over 10 mismatch samples (`clock_mismatch`) | ≤ 20 ps | 10.14 ps | tt, sample 5 |
| Settled window after settling, mismatch samples (`clock_mismatch`) | ≥ 0 ns | 21.9 ns | tt, sample 4 |
| RLM, short route, minimum boost (`ctle`) | ≥ 0.90 | 0.960 | ss |
| CTLE peaking, lowest and highest boost (`ctle`) | ≤ 1 dB and ≥ 6 dB at ss | 0.74, 9.16 dB | ss |
| Slicer offset over 30 mismatch samples, after trim (`offset`) | ≤ 12 mV | 3.20 mV | tt, sample 12 |
| Model's eye on the lane's symbols, long route (`model`) | ≥ 45 mV at ss | 97.2 mV | ss (80.3 mV at ff) |
| Model's timing margin at an estimated 1e-12, both routes (`model`) | ≥ 0.2 UI (stretch) | 0.120 UI | ss, long route |
| Slicers flagged in training, both routes, ±50 mV offsets (`model`) | = 0 | 0 | every corner |
| Failed logic bench cases (`logic`) | = 0 | 0 of 22 | one run, no corner |
| Unknown logic outputs after reset (`logic`) | = 0 | 0 | one run, no corner |
| Flagged time-out of a slicer beyond its DAC (`logic`) | ≥ 1 | 1 | one run, no corner |
| Setup slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.119 ns | slow Liberty corner (0.952 ns at fast) |
| Hold slack of the routed logic, 5 % derate (`flow`) | ≥ 0 ns | 0.061 ns | fast Liberty corner (0.219 ns at slow) |
| Setup and hold slack of the twelve `data_in` paths (`flow`) | printed | 0.952 ns, 0.769 ns | fast, slow |
| Routing violations (`flow`) | = 0 | 0 | 6341 cells, 101 922 µm² of cells |
| Derate read back from the timing run (`flow`) | ≥ 5 % | 5 % | both corners |

The stretch row of the timing margin is not met, because the long route's eye closes fast on its early side. The largest slicer distance exceeds the 3 mV that the eye budget gives to threshold placement at tt and ss (4.34 mV and 6.21 mV, 1.62 mV at ff) after three recorded attempts. The clock at the slicer pins rises in 56.1 ps at tt, 75.6 ps at ss and 42.9 ps at ff (20 to 80 %), within the 80 ps of the architecture's level table. Two budget lines of the duty loop are missed: the loop-off skew moves by 87.4 ps across the supply range at ss (80 ps line), and the settled mean of the mismatch samples spreads with a sigma of 3.93 ps at tt on the extracted block (4.81 ps on the schematic, 1.5 ps line) after three recorded resizings, where the pump's up-to-down mismatch reaches 1.09 % on two of the ten samples on the schematic (1 % line). The ss mismatch run (`make mismatch-ss`, outside CI) was made on the schematic with the earlier drivers and read a sigma of 6.5 ps and a worst sample of 14.5 ps. At the crossed corners (`make crossed`, outside CI, schematic) the CTLE's output common mode at fast, hot and 1.14 V (0.743 V against 0.75 V) and the slicer's delay and hysteresis at slow, cold and 1.14 V (494 ps and 5.3 mV against 400 ps and 3 mV) are missed.

All four planted faults run in CI and were caught: the search fault fails `logic_failures` (10 of 22 cases), the boost-wiring fault `model_eye_slow` (22.6 mV at ss), the swapped pump (in the schematic and the layout script alike) `clkrx_skew_settled` on the drawn block's settle (257.3, 30.9 and 286.0 ps at tt, ss and ff), and the missing contact in the drawn charge pump fails LVS of the drawn block. `signoff/pending` lists the project's own open items with their reasons: the flow bench's cost (16.4 CPU-minutes against 10), the CI cost, the budget lines above, the crossed corners and the stretch row. That CI run took 27 min 2 s and 134.9 CPU-minutes on 8 cores, against the 150 allowed, but a second clean-clone run of the same circuits (commit 68425b9, every row the same) took 32 min 24 s and 155.0 CPU-minutes, so the CI cost stays open in `signoff/pending` (`ci_cost`). `doc/datasheet.rst` gives every figure with its run, and the schematic figures of the clock receiver beside the extracted ones.

## 3. Building and testing

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout (which draws the clock receiver on the kit's PCells), Magic and Netgen (which signoff uses for LVS and extraction), Icarus Verilog 13, Verilator and Yosys (with its built-in `read_slang`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (which route the logic on the kit's standard cells), Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb and pytest, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff` judges every row of the specification on the project's own benches, at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that `signoff/pending` lists with their reasons.

| Command | What it does |
|---|---|
| `make layout` | draws the clock receiver with `layout/clkrx.py` into `build/gds/clkrx.gds` |
| `make layout-plot` | draws the block and writes `doc/clkrx_layout.png` |
| `make channels` | regenerates both channel netlists and `doc/channel_loss.png` |
| `make lane` | runs the whole transistor lane on both routes at typical on the extracted clock receiver, prints their figures and writes `doc/lane_eye_tt.png` |
| `make -j 2 lane-short` | the short-route lane at tt, ss and ff, outside CI (bench `lane_short` runs at tt in CI) |
| `make model` | trains both routes with the logic on the link model at typical and prints the model's figures |
| `make bathtub` | trains the typical corner on the link model and writes `doc/bathtub_tt.png` |
| `make mismatch-ss` | the ten mismatch samples of the clock settle at ss, outside CI (`JOBS` sets the parallel runs) |
| `make crossed` | the shortest bench of every block at the four crossed corners, outside CI |
| `make lint` | Verilator and Yosys on the RTL; any warning fails |
| `make logic` | the logic bench: cocotb cases in Icarus on the typical model |
| `make flow` | the logic through the stock OpenROAD flow on ihp-sg13g2, timed at the kit's slow and fast corners, with its slack, route violations, derate, area and cell count (`build/flow`) |
| `make logic-case` | regenerates the typical link data that the logic bench reads (`tests/cases/link_tt.json`) |
| `make training-plot` | trains the typical long route with the logic and writes `doc/training_tt.png` |
| `make test` | CI's command: lint, channels, pytest, the layout, `signoff run` on every configuration in `signoff/`, and the pending list |
| `signoff sim signoff/indar.toml BENCH --corner tt` | one bench at one corner while designing |

CI runs `.ci/run`, which installs what the build uses and then runs `make test`. On a clean clone with 8 cores the CI run of commit 1eb5f48 took 29 min 31 s of wall time and 139.0 CPU-minutes, within the 150 allowed, but a later run of the same circuits took 31 min 34 s and 157.2 CPU-minutes, above it. The cost stands as an open item in `signoff/pending`.

## 4. Documents

`doc/datasheet.rst` holds the figures at every corner, `doc/design_review.rst` the review of the plan with the test that covers each case, and `doc/notes/` the design failures met on the way with their causes and fixes.
