# Crossed corners

## 1. Crossings

The three locked corners pair slow transistors with a low supply, high temperature and worst-case passives, and fast transistors with a high supply, low temperature and best-case passives. The specification's ranges (1.2 V ±5 %, −25 °C to 125 °C) also allow the crossings in the table below. At each of them the shortest bench of every block runs once, outside CI, and each figure is judged against the specification's row where a block bench prints that row's figure, or else against the architecture's budget.

| Crossing | MOS | Resistors, capacitors | Supply | Temperature | Reason for the choice |
|---|---|---|---|---|---|
| `ss_cold` | `mos_ss` | `res_typ`, `cap_typ` | 1.14 V | −25 °C | Passives typical, so the result shows cold slow transistors alone. The passive corners are crossed with each MOS corner below. |
| `ff_hot` | `mos_ff` | `res_typ`, `cap_typ` | 1.14 V | 125 °C | Passives typical, for the same reason. |
| `ss_bcs` | `mos_ss` | `res_bcs`, `cap_bcs` | 1.14 V | 125 °C | Supply and temperature of the locked ss corner, so only the passives differ from it. |
| `ff_wcs` | `mos_ff` | `res_wcs`, `cap_wcs` | 1.26 V | −25 °C | Supply and temperature of the locked ff corner, so only the passives differ from it. |

The HBT section is `hbt_typ` and the diode section follows the MOS corner, as `indar.spice.header_text` writes them for every corner.

## 2. Benches and command

`make crossed` runs `python3 -m indar.crossed --folder build/crossed --jobs 2` after `make channels`. It prints the results table and writes it to `build/crossed/table.md`, and it exits with an error when any row misses or fails. Each run gets a workspace of `indar.spice` whose header carries the crossing's model sections. A plain deck gets that header and every leaf after its title line, and its own includes of `header.spice` and `cells.spice` are dropped, as signoff does for a deck. The table lists the benches.

| Bench | Blocks | How it runs | Figures judged |
|---|---|---|---|
| `ctle` | `rxterm`, `bias`, `ctle` | `python3 -m indar.ctle_bench` with the variables that signoff sets | RLM, peaking at boost 0 and 7, output common mode |
| `slicer_timing` | `slicer`, `sdac` | `benches/slicer_timing.sp` | DAC LSB, range, smallest step and settling, slicer delay and hysteresis |
| `demux_timing` | `clkdiv`, `demux` | `benches/demux_timing.sp`, both divider start states | t_div, setup and hold to the slicer's decision window, word order |
| `offset` | `slicer`, `sdac` | `benches/offset.sp`, mismatch seeds 1, 2 and 3 | trimmed offset, untrimmed offset printed |
| `clock` | `clkrx` with `rxterm`, `bias`, six slicers and `clkdiv` as its load | `indar.clock_bench.settle`, loop closed at 12 ns, run to 360 ns | settled skew, settling time, loop-off skew and settled `vctl` printed |

The clock run lasts 360 ns, so a loop that settles within the specification's 300 ns still leaves the 30-cycle window that the settled figures need. A run that ngspice aborts, a transient that fails or a `.meas` that fails makes every row of that bench a failed row, because a failed `.meas` leaves the deck's start value in place of a figure.

The whole `make crossed` of the run in section 3 took 42.2 CPU-minutes of user time (2532 s, `/usr/bin/time make crossed`) and 22 minutes on two cores of an 8-core machine that other jobs shared. By the run time of each bench, the four `demux_timing` runs took 35 % of it, the four clock runs 31 %, `slicer_timing` 17 %, the twelve offset samples 14 % and `ctle` 3 %. Nothing of it runs in CI.

## 3. Results

The table gives every figure of `make crossed` at revision cc7db53, started 2026-12-20 11:35 UTC, on the schematic leaves with estimated wire loads (the clock receiver is not drawn). The offset rows take the worst of seeds 1, 2 and 3. A row marked (miss) lies beyond its limit, and a row marked (fail) has no figure because its bench did not run to the end.

| Figure | Limit | Source | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| CTLE RLM, short route, boost 0 | >= 0.9 | specification | 0.9081 | 0.9848 | 0.9652 | 0.9806 |
| CTLE peaking, boost 0 (dB) | <= 1 | specification | 0.6208 | 0.4549 | 0.4855 | 0.5149 |
| CTLE peaking, boost 7 (dB) | >= 6 | specification | 8.627 | 8.475 | 7.458 | 9.464 |
| CTLE output common mode (V) | 0.75 to 0.9 | architecture | 0.8903 | 0.7434 (miss) | 0.8377 | 0.8619 |
| DAC LSB (mV) | 1.97 to 3 | architecture | 2.344 | 2.54 | 2.225 | 2.73 |
| DAC range, low end (mV) | <= -250 | architecture | -298.8 | -323.9 | -283.7 | -348.1 |
| DAC range, high end (mV) | >= 250 | architecture | 298.8 | 323.9 | 283.7 | 348.1 |
| DAC smallest step (LSB) | >= 0 | architecture | 0.7185 | 0.7592 | 0.7576 | 0.7332 |
| DAC settling (ns) | <= 100 | architecture | 9.844 | 9.924 | 9.31 | 10.64 |
| Slicer delay, 5 mV (ps) | <= 400 | architecture | 494.2 (miss) | 232.8 | 355.4 | 173.1 |
| Slicer hysteresis (mV) | <= 3 | architecture | 5.332 (miss) | 0.01465 | 0.5078 | 0.1367 |
| t_div smallest, state 0 (ps) | >= 100 | architecture | 260.8 (rerun) | 172.3 | 265.6 | 137.2 |
| t_div largest, state 0 (ps) | <= 400 | architecture | 314.4 (rerun) | 195 | 310 | 160.2 |
| Demux setup to window, state 0 (ps) | >= 480 | architecture | 642.1 (rerun) | 553.5 | 646.9 | 518.5 |
| Demux hold to window, state 0 (ps) | >= 480 | architecture | 566.8 (rerun) | 686.3 | 571.2 | 721 |
| Demux order errors, state 0 | <= 0 | architecture | 0 (rerun) | 0 | 0 | 0 |
| t_div smallest, state 1 (ps) | >= 100 | architecture | 260.8 (rerun) | 172.3 | 265.6 | 137.2 |
| t_div largest, state 1 (ps) | <= 400 | architecture | 314.4 (rerun) | 194.9 | 310 | 160.2 |
| Demux setup to window, state 1 (ps) | >= 480 | architecture | 642.1 (rerun) | 553.5 | 646.9 | 518.5 |
| Demux hold to window, state 1 (ps) | >= 480 | architecture | 566.9 (rerun) | 686.3 | 571.3 | 721.1 |
| Demux order errors, state 1 | <= 0 | architecture | 0 (rerun) | 0 | 0 | 0 |
| Offset untrimmed, worst of 3 (mV) | printed | specification | 31.1 | 34.53 | 33.82 | 28.51 |
| Offset trimmed, worst of 3 (mV) | <= 12 | specification | 1.855 | 0.8008 | 1.348 | 1.035 |
| Clock settled skew (ps) | <= 20 | specification | 2.883 | 7.906 | 5.224 | 4.168 |
| Clock settling (ns) | <= 300 | specification | 40.91 | 92.32 | 72.21 | 73.42 |
| Clock loop-off skew (ps) | printed | specification | 45.02 | 95.96 | -12.96 | 88.03 |
| Clock settled vctl (V) | printed | architecture | 0.4146 | 0.5839 | 0.3662 | 0.6552 |

The misses and failures of this run are the following:

- `ff_hot`, CTLE output common mode 0.743 V against 0.75 V to 0.90 V (section 4.2).
- `ss_cold`, slicer delay 494 ps against 400 ps, and hysteresis 5.3 mV against 3 mV (section 4.3).
- `ss_cold`, every `demux_timing` row failed in the whole run, because the deck's operating point for start state 0 did not converge at −25 °C. The deck was mended and its `ss_cold` rows now hold (section 4.4).

RLM at `ss_cold` (0.895 before) was mended (section 4.1). At `ss_bcs` and `ff_wcs` every row holds.

## 4. Misses and failures

### 4.1 CTLE level mismatch at ss_cold (mended)

RLM read 0.895 at `ss_cold` before the CTLE was changed. The cause, the fix and the locked-corner figures before and after are given in the CTLE notes on level mismatch at slow and cold.

### 4.2 CTLE output common mode at ff_hot

The CTLE's tail current is 20 uA from `nbias` plus (vdd − Vgs)/R from an `rppd` to vdd, mirrored about 11 times. At 1.14 V the reference diode's Vgs is highest at `ss_cold` and lowest at `ff_hot`, so the output common mode runs from 0.890 V to 0.743 V at the same supply, a spread of 0.147 V against the 0.15 V window of 0.75 V to 0.90 V. The attempts are listed in the table below (operating points and `ctle` bench, schematic).

| Attempt | ss_cold | ff_hot | Other effect |
|---|---|---|---|
| Original (20 tail fingers, 9.5 kohm) | 0.882 V | 0.736 V | RLM 0.895 at ss_cold |
| Reference diode 1.5 and tails 1.75 times wider, 11.9 kohm | 0.884 V | 0.715 V | peaking at boost 0 rose to 1.28 dB at ss |
| 23 tail fingers, 12 kohm (kept, section 4.1) | 0.890 V | 0.743 V | none |
| Sweep of 17 to 34 tail fingers and 7.8 kohm to 26 kohm (operating points) | | | the spread from ss_cold to ff_hot stayed between 0.124 V and 0.164 V, and no point held the three locked corners and the four crossings inside the window |

A smaller share of (vdd − Vgs)/R trades the spread with temperature and process for a larger one with supply, because the load drop then no longer tracks vdd. Holding every corner inside the window needs a common-mode loop on the loads, which is a redesign of the stage. The best figure is 0.743 V at `ff_hot`.

### 4.3 Slicer delay and hysteresis at ss_cold

At `ss_cold` the slicer resolved 5 mV in 494 ps against the 400 ps that the demultiplexer timing assumes, and its hysteresis was 5.3 mV against the 3 mV budgeted for sensitivity and hysteresis together. At 125 °C (`ss_bcs`) the same slicer takes 355 ps with 0.5 mV of hysteresis. The cold slow NMOS has its highest threshold, and at 1.14 V the stacked latch, threshold pair and tail leave little overdrive, so both integration and regeneration slow down. The latch buffer output `set` rose 361 ps after the clock edge.

The table lists the resizings tried at `ss_cold` on a slicer-only deck with the delay slicer's load (q delay for ±5 mV, 507 ps before any change on that deck).

| Attempt | Delay | Hysteresis |
|---|---|---|
| Output drivers and second buffers twice as wide | 527 ps | not run |
| Cross-coupled NMOS 3 um to 5 um | 510 ps | not run |
| First buffers 1.5/0.5 um to 2.5/0.8 um | 492 ps | not run |
| Clocked tail 12 um to 16 um | 507 ps | not run |
| Latch pull-ups 1 um to 2 um | 490 ps | 3.9 mV |
| Latch pull-ups 1 um to 0.5 um | 520 ps | not run |

No resizing came near 400 ps, so the slicer was left as it is, and both rows stand as misses, with 490 ps and 3.9 mV on the slicer-only deck as the best figures. Every latch node and stack node was equal to within 12 uV just before the second decision, and a 10 ohm threshold source in place of the DAC's 3.9 kohm left the hysteresis at 5.5 mV, so the memory arises during the slow regeneration itself, most likely through the decision-dependent load of the output drivers on `set` and `clear`. A slicer change would also move the clock receiver's load and every clock, ramp, mismatch, offset, model and lane figure, which is why none was attempted beyond sizing. With the measured 494 ps and the smallest t_div at `ss_cold` (261 ps, section 4.4), the demultiplexer captures 548 ps after the decision is valid, still above the 480 ps that the architecture's timing budget gives.

### 4.4 demux_timing at ss_cold

At `ss_cold` the operating point of `benches/demux_timing.sp` does not converge for divider start state 0: gmin stepping and source stepping fail, every node reads nan, and the deck's later measurements fail. Both start states run in one ngspice run, so every row of the bench failed. The toggle flop's output `ze` is a dynamic node that only the deck's `.ic` holds at the operating point, and at −25 °C the leakage around it is most likely too small for the default iteration limits. Short runs (1 ns) of the same deck converged at −10 °C and above, and at −25 °C without either the demultiplexers or the divider. The table gives the diagnostic runs at `ss_cold`, each with one line added before the deck's control block (schematic, leaves of revision 12b168e, 2026-12-20).

| Option added | Start state 0 | Start state 1 |
|---|---|---|
| none (the `make crossed` run) | fails | fails with it |
| `.options method=gear` | fails | t_div 261 ps to 315 ps, setup 642 ps, hold 567 ps, no order error |
| `.options gmin=1e-11` | fails | t_div 261 ps, setup 642 ps |
| `.options itl1=1000 itl6=200` | t_div 261 ps to 314 ps, setup 642 ps, hold 567 ps, no order error | the same |

With more operating-point iterations every `demux_timing` row holds at `ss_cold`, so `clkdiv` and `demux` work there and were not changed. The deck now sets `itl1=1000 itl6=200`, and `python3 -m indar.crossed --corner ss_cold --bench demux_timing` on it (revision 109203e with that line, 2026-12-20 12:08 UTC, 3.7 CPU-minutes) gave every row of section 3: t_div 260.8 ps to 314.4 ps in both start states, setup 642.1 ps, hold 566.8 ps, no order error. The `ss_cold` cells of section 3 come from that run.

### 4.5 Clock receiver

The clock rows of section 3 come from a rerun of the clock bench alone on the balanced charge pump with the resized splitters and drivers (`python3 -m indar.crossed --bench clock --jobs 2`, circuit of commit e775ec0, 2026-12-20, 10.8 CPU-minutes), and every clock row holds at every crossing: settled skew 2.9 to 7.9 ps, settling 41 to 92 ns. A rerun on the balanced pump with the earlier drivers (revision 8b16168, 11.6 CPU-minutes) gave 3.1 to 6.4 ps and 44 to 92 ns. The first run, on `circuits/clkrx.sp` of revision c287021 (the earlier pump, whose up and down currents matched only near a `vctl` of 0.45 V), gave the figures below, which the balanced pump replaced.

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Settled skew (ps) | ≤ 20 | 12.5 | 4.8 | 12.4 | 12.5 |
| Settling to 5 ps (ns) | ≤ 300 | 63 | 164 | 166 | 131 |
| Loop-off skew (ps) | printed | 32.1 | 90.2 | −25.7 | 84.3 |
| Settled `vctl` (V) | | 0.413 | 0.567 | 0.371 | 0.638 |

The settled skew of about 12 ps at three crossings had the size and the signs of that pump's imbalance away from 0.45 V. With the balanced pump it falls to 3.1 to 6.4 ps (2.9 to 7.9 ps with the resized drivers), and the loop settles within 92 ns. The crossed run lasts 360 ns, so that a loop slower than the 200 ns mismatch run can resolve would still give its settled window.
