# INDAR

INDAR is a half-rate PAM4 receiver slice at 1.28 GBd (2.56 Gb/s) for the host link of an accelerator chip, in the IHP SG13G2 1.2 V CMOS process. One design serves a short package route (3 dB loss at 640 MHz) and a long board route (8 dB). The slice terminates the line, equalises it with a CTLE, slices each symbol with three StrongARM slicers on each clock phase, and demultiplexes the six decisions to 320 MHz. The bench supplies a 640 MHz clock, and an on-chip clock receiver holds its duty cycle at 50% with a charge-pump loop around a replica of its output stage, which carries the same load as the main outputs, so even and odd samples stay T/2 apart over supply and temperature.

## 1. Block diagram

```
 bench TX ──100 nF── channel ── rxterm ── ctle ──┬─ 3 slicers + sdac (clk)  ── 3 demux ─┐
 (0.8 Vppd, 50 Ω)    (RLGC)                      └─ 3 slicers + sdac (clkb) ── 3 demux ─┤ 12 b, 320 MHz
                                                                                         ▼
 bench clock 640 MHz ── rxterm ── clkrx ── clk, clkb ── clkdiv ── clk320 ──────────▶ logic
                                  replica outputs ── charge pump ── vctl (pull-up bias of the receiver)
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

## 2. Results

Every figure below comes from the transistor schematics with estimated wire loads (no block is extracted yet), in one whole sign-off run (`signoff run signoff/indar.toml`) of this revision. The lane figures are from the whole transistor lane carrying 16 preamble, 64 compared and 16 trailing PRBS7 symbols through the long channel, so a run compares 128 bits and shows no low error rate.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors, long route (`lane`) | 0 | 0 of 128 | 0 of 128 | 0 of 128 |
| Smallest eye at the slicer inputs (`lane`) | ≥ 45 mV at ss | 94.0 mV | 86.4 mV | 87.3 mV |
| Model's eye against the transistors' (`lane`) | ≤ 20 % | 4.2 % | 2.5 % | 4.0 % |
| Energy per bit (`lane`) | ≤ 8 pJ/bit at tt | 2.07 pJ/bit | 1.76 pJ/bit | 2.52 pJ/bit |
| Settled even/odd skew (`clock`) | ≤ 20 ps (stretch 10 ps) | 2.4 ps | 16.9 ps | 13.0 ps |
| Loop-off skew (`clock`) | printed | 56.8 ps | −20.0 ps | 85.1 ps |
| Skew during a 1.14 V to 1.26 V ramp in 1 µs (`ramp`) | ≤ 25 ps | 5.1 ps | 15.5 ps | 12.0 ps |
| Loop settling to 5 ps (`clock`) | ≤ 300 ns | 102 ns | 135 ns | 112 ns |
| Skew over 10 mismatch samples (`clock_mismatch`) | ≤ 20 ps | 11.7 ps worst | | |
| RLM, short route, minimum boost (`ctle`) | ≥ 0.90 | 0.986 | 0.953 | 0.980 |
| CTLE peaking, lowest and highest boost (`ctle`) | ≤ 1 dB and ≥ 6 dB at ss | 0.38, 8.55 dB | 0.57, 9.13 dB | 0.23, 7.57 dB |
| Slicer offset over 30 mismatch samples (`offset`) | ≤ 12 mV after trim | 3.2 mV trimmed, 49.5 mV untrimmed | | |
| Model's eye on the lane's symbols (`model`) | ≥ 45 mV at ss | 93.3 mV | 97.2 mV | 86.0 mV |

The logic, its flow, the layout of the clock receiver and the planted faults are not built yet. `signoff/pending` lists them with every other open item, and the sign-off run therefore ends SIGNOFF OPEN, not SIGNOFF PASS.

## 3. Building and testing

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb and pytest, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff` judges every row of the specification on the project's own benches, at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that `signoff/pending` lists with their reasons.

| Command | What it does |
|---|---|
| `make channels` | regenerates both channel netlists and `doc/channel_loss.png` |
| `make lane` | runs the whole transistor lane at typical, prints its figures and writes `doc/lane_eye_tt.png` |
| `make model` | trains on the link model at typical and prints its figures |
| `make test` | CI's command: channels, pytest, `signoff run` on every configuration in `signoff/`, and the pending list |
| `signoff sim signoff/indar.toml BENCH --corner tt` | one bench at one corner while designing |

CI runs `.ci/run`, which installs what the build uses and then runs `make test`.

## 4. Documents

`doc/datasheet.rst` holds the figures at every corner, `doc/design_review.rst` the review of the plan with the test that covers each case, and `doc/notes/` the design failures met on the way with their causes and fixes.
