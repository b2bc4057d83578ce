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
| `clkrx` | 1 | clock receiver, replica output stage with dummy load, charge pump and loop capacitor |

The logic lies in `logic/rtl/`, one module a file under the top level `rx_logic`: `rx_decode` (thermometer to Gray to bits), `rx_gearbox` (32-bit words), `rx_prbs` (self-synchronising PRBS7 checker), `rx_cal` (offset calibration and threshold search), `rx_seq` (bring-up with time-outs) and `rx_regs` (register block).

## 2. Results

Every analog figure below comes from the transistor schematics with estimated wire loads (no block is extracted yet), and the logic's from its RTL in Icarus, in one whole sign-off run (`signoff run signoff/indar.toml`) of this revision inside CI, which took 23 min 38 s and 147.6 CPU-minutes on 8 cores. The lane figures are from the whole transistor lane carrying 16 preamble, 64 compared and 16 trailing PRBS7 symbols through the long channel on the DAC codes that the logic trained on the link model, so a run compares 128 bits and shows no low error rate.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors, long route (`lane`) | = 0 | 0 of 128 | 0 of 128 | 0 of 128 |
| Errors in the logic's PRBS checker over the compared symbols (`lane`) | = 0 | 0 | 0 | 0 |
| Smallest eye at the slicer inputs (`lane`) | ≥ 45 mV at ss | 94.6 mV | 85.0 mV | 78.6 mV |
| Model's eye against the transistors' (`lane`) | ≤ 20 % | 3.0 % | 2.8 % | 1.7 % |
| Energy per bit (`lane`) | ≤ 8 pJ/bit at tt | 2.07 pJ/bit | 1.76 pJ/bit | 2.52 pJ/bit |
| Settled even/odd skew (`clock`) | ≤ 20 ps (stretch ≤ 10 ps) | 2.4 ps | 16.9 ps | 13.0 ps |
| Loop-off skew (`clock`) | printed | 56.8 ps | −20.0 ps | 85.1 ps |
| Skew during a 1.14 V to 1.26 V ramp in 1 µs (`ramp`) | ≤ 25 ps | 4.7 ps | 15.8 ps | 12.5 ps |
| Loop settling to 5 ps (`clock`) | ≤ 300 ns | 102 ns | 135 ns | 112 ns |
| Skew over 10 mismatch samples (`clock_mismatch`) | ≤ 20 ps | 12.8 ps worst | | |
| RLM, short route, minimum boost (`ctle`) | ≥ 0.90 | 0.986 | 0.953 | 0.980 |
| CTLE peaking, lowest and highest boost (`ctle`) | ≤ 1 dB and ≥ 6 dB at ss | 0.38, 8.55 dB | 0.57, 9.13 dB | 0.23, 7.57 dB |
| Slicer offset over 30 mismatch samples (`offset`) | ≤ 12 mV after trim | 3.2 mV trimmed, 49.5 mV untrimmed | | |
| Model's eye on the lane's symbols, long route (`model`) | ≥ 45 mV at ss | 93.9 mV | 97.0 mV | 80.3 mV |
| Slicers flagged in training, both routes, ±50 mV offsets (`model`) | = 0 | 0 | 0 | 0 |
| Failed logic bench cases (`logic`) | = 0 | 0 of 15 | | |
| Unknown logic outputs after reset (`logic`) | = 0 | 0 | | |
| Flagged time-out of a slicer beyond its DAC (`logic`) | ≥ 1 | 1 | | |

The logic's flow, the layout of the clock receiver, three of the four planted faults, and the model's compression, noise and timing terms are not built yet. `signoff/pending` lists them with every other open item, and the sign-off run therefore ends SIGNOFF OPEN, not SIGNOFF PASS. The planted search fault of the logic is caught in the same run.

## 3. Building and testing

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, Verilator and Yosys (with its built-in `read_slang`), Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb and pytest, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff` judges every row of the specification on the project's own benches, at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that `signoff/pending` lists with their reasons.

| Command | What it does |
|---|---|
| `make channels` | regenerates both channel netlists and `doc/channel_loss.png` |
| `make lane` | runs the whole transistor lane at typical, prints its figures and writes `doc/lane_eye_tt.png` |
| `make model` | trains both routes with the logic on the link model at typical and prints the model's figures |
| `make lint` | Verilator and Yosys on the RTL; any warning fails |
| `make logic` | the logic bench: cocotb cases in Icarus on the typical model |
| `make logic-case` | regenerates the typical link data that the logic bench reads (`tests/cases/link_tt.json`) |
| `make training-plot` | trains the typical long route with the logic and writes `doc/training_tt.png` |
| `make test` | CI's command: lint, channels, pytest, `signoff run` on every configuration in `signoff/`, and the pending list |
| `signoff sim signoff/indar.toml BENCH --corner tt` | one bench at one corner while designing |

CI runs `.ci/run`, which installs what the build uses and then runs `make test`.

## 4. Documents

`doc/datasheet.rst` holds the figures at every corner, `doc/design_review.rst` the review of the plan with the test that covers each case, and `doc/notes/` the design failures met on the way with their causes and fixes.
