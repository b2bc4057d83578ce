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

`make crossed` runs `python3 -m indar.crossed --folder build/crossed --jobs 2` after `make channels` (`JOBS` sets the runs at once). It prints the results table and writes it to `build/crossed/table.md`, and it exits with an error when any row misses or fails. Each run gets a workspace of `indar.spice` whose header carries the crossing's model sections. A plain deck gets that header and every leaf after its title line, and its own includes of `header.spice` and `cells.spice` are dropped, as signoff does for a deck. The table lists the benches.

| Bench | Blocks | How it runs | Figures judged |
|---|---|---|---|
| `ctle` | `rxterm`, `bias`, `ctle` | `python3 -m indar.ctle_bench` with the variables that signoff sets | RLM, peaking at boost 0 and 7, output common mode |
| `slicer_timing` | `slicer`, `sdac` | `benches/slicer_timing.sp` | DAC LSB, range, smallest step and settling, slicer delay and hysteresis |
| `demux_timing` | `clkdiv`, `demux` | `benches/demux_timing.sp`, both divider start states | t_div, setup and hold to the slicer's decision window, word order |
| `offset` | `slicer`, `sdac` | `benches/offset.sp`, mismatch seeds 1, 2 and 3 | trimmed offset, untrimmed offset printed |
| `clock` | `clkrx` with `rxterm`, `bias`, six slicers and `clkdiv` as its load | `indar.clock_bench.settle`, loop closed at 12 ns, run to 360 ns | settled skew, settling time, loop-off skew and settled `vctl` printed |
| `clkpi` | `clkpi` from the pads' `rxterm`, `bias`, and `clkrx` with its loop held off | `indar.clkpi_bench.sweep`, every code in turn and back to code 0 | largest and smallest step, extra and missing crossings of `clk`, duty error at the `clkrx` input, step from 63 to 0 printed |

The interpolator's quadrature comes from a polyphase filter of `rppd` and `cap_cmim`, so its steps depend on the resistor and capacitor corners as well as on the transistors. Its crossed run is the sweep of the `clkpi` bench alone, which gives every step row and the duty error. The bench's supply runs and noise decks are left out to keep the run short, and their rows stay with the locked corners. The step rows and the crossings of `clk` are judged against the specification's rows `pi_step_max`, `pi_step_min` and `pi_extra_crossings`, and the missing crossings and the duty error against the project's rows of the `clkpi` bench. As in every other crossed bench, `clkrx` is its schematic here, whereas signoff runs the `clkpi` bench on the extracted clock receiver.

The clock run lasts 360 ns, so a loop that settles within the specification's 300 ns still leaves the 30-cycle window that the settled figures need. A run that ngspice aborts, a transient that fails or a `.meas` that fails makes every row of that bench a failed row, because a failed `.meas` leaves the deck's start value in place of a figure.

The whole `make crossed JOBS=1` of the run in section 3 took 35.2 CPU-minutes of user time (2114 s, `/usr/bin/time make crossed JOBS=1`) and 35.5 minutes on one core of an 8-core machine that other jobs shared. By the run time of each bench, the four `demux_timing` runs took 35 % of it, the four clock runs 20 %, `slicer_timing` 17 %, the four interpolator sweeps 16 % (65 to 105 s each), the twelve offset samples 9 % and `ctle` 3 %. Nothing of it runs in CI.

## 3. Results

The table gives every figure of `make crossed JOBS=1` at revision 3141cc7, started 2026-12-21 15:16 UTC, on the schematic leaves with estimated wire loads. The clock receiver is its schematic here, not the netlist extracted from its layout. The report reads 3141cc7-dirty because the worktree held uncommitted document edits while the run ended. The offset rows take the worst of seeds 1, 2 and 3. A row marked (miss) lies beyond its limit, and a row marked (fail) has no figure because its bench did not run to the end.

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
| DAC settling (ns) | <= 100 | architecture | 9.864 | 9.931 | 9.33 | 10.66 |
| Slicer delay, 5 mV (ps) | <= 400 | architecture | 494.2 (miss) | 232.8 | 355.4 | 173.1 |
| Slicer hysteresis (mV) | <= 3 | architecture | 5.332 (miss) | 0.01465 | 0.5078 | 0.1367 |
| t_div smallest, state 0 (ps) | >= 100 | architecture | 260.8 | 172.3 | 265.6 | failed (fail) |
| t_div largest, state 0 (ps) | <= 400 | architecture | 314.4 | 195 | 310 | failed (fail) |
| Demux setup to window, state 0 (ps) | >= 480 | architecture | 642.1 | 553.5 | 646.9 | failed (fail) |
| Demux hold to window, state 0 (ps) | >= 480 | architecture | 566.8 | 686.3 | 571.2 | failed (fail) |
| Demux order errors, state 0 | <= 0 | architecture | 0 | 0 | 0 | failed (fail) |
| t_div smallest, state 1 (ps) | >= 100 | architecture | 260.8 | 172.3 | 265.6 | failed (fail) |
| t_div largest, state 1 (ps) | <= 400 | architecture | 314.4 | 194.9 | 310 | failed (fail) |
| Demux setup to window, state 1 (ps) | >= 480 | architecture | 642.1 | 553.5 | 646.9 | failed (fail) |
| Demux hold to window, state 1 (ps) | >= 480 | architecture | 566.9 | 686.3 | 571.3 | failed (fail) |
| Demux order errors, state 1 | <= 0 | architecture | 0 | 0 | 0 | failed (fail) |
| Offset untrimmed, worst of 3 (mV) | printed | specification | 44.94 | 51.22 | 46.47 | 40.07 |
| Offset trimmed, worst of 3 (mV) | <= 12 | specification | 0.3906 | 1.016 | 1.328 | 1.797 |
| Clock settled skew (ps) | <= 20 | specification | 0.9442 | 6.214 | 5.343 | 3.989 |
| Clock settling (ns) | <= 300 | specification | 36.22 | 89.19 | 65.96 | 68.73 |
| Clock loop-off skew (ps) | printed | specification | 50.17 | 98.04 | -8.726 | 89.98 |
| Clock settled vctl (V) | printed | architecture | 0.4173 | 0.5842 | 0.3711 | 0.6562 |
| Interpolator largest step (ps) | <= 48.8 | specification | 34.38 | 36.65 | 39.01 | 36.94 |
| Interpolator smallest step (ps) | >= 1 | specification | 15.34 | 17.39 | 16.91 | 15.99 |
| Interpolator step 63 to 0 (ps) | printed | architecture | 31.97 | 36.65 | 34.09 | 36.94 |
| Interpolator extra crossings | <= 0 | specification | 0 | 0 | 0 | 0 |
| Interpolator missing crossings | <= 0 | architecture | 0 | 0 | 0 | 0 |
| Interpolator duty error (ps) | -20 to 20 | architecture | -9.295 | -9.756 | -8.569 | -17.79 |

The misses and failures of this run are the following:

- `ff_hot`, CTLE output common mode 0.743 V against 0.75 V to 0.90 V (section 4.2).
- `ss_cold`, slicer delay 494 ps against 400 ps, and hysteresis 5.3 mV against 3 mV (section 4.3).
- `ff_wcs`, every `demux_timing` row failed, because the deck's operating point for start state 0 does not converge there with the iteration limits that `ss_cold` needs (section 4.6).

The interpolator meets every row at every crossing. Its largest step is 39.0 ps at `ss_bcs`, within the 48.8 ps row but above the 36.6 ps design target, as at the locked ss corner (43.9 ps on the extracted clock receiver). Its worst duty error is −17.8 ps at `ff_wcs`, 2.2 ps inside the ±20 ps row, against −8.6 to −9.8 ps at the other three crossings. The cause of the larger error at `ff_wcs` was not studied, and that crossing has the least margin on the row.

The untrimmed offsets are larger than in the run of revision cc7db53 (history notes of the crossed corners, section 1), most likely because the DAC's 200 Ω gate resistors, added since, are sampled instances ahead of the slicer in the deck and so change its mismatch draw. The offset deck's trim searches have also changed since. Every trimmed offset stays within 1.8 mV. The clock rows hold at every crossing.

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

With more operating-point iterations every `demux_timing` row holds at `ss_cold`, so `clkdiv` and `demux` work there and were not changed. The deck now sets `itl1=1000 itl6=200`, and `python3 -m indar.crossed --corner ss_cold --bench demux_timing` on it (revision 109203e with that line, 2026-12-20 12:08 UTC, 3.7 CPU-minutes) gave every row of section 3: t_div 260.8 ps to 314.4 ps in both start states, setup 642.1 ps, hold 566.8 ps, no order error. The `ss_cold` cells of the earlier run (history notes of the crossed corners, section 1) come from that run. Section 4.6 gives what these limits do at `ff_wcs`.

### 4.5 Clock receiver

In the run of section 3 every clock row holds at every crossing, with a settled skew of 0.9 to 6.2 ps and settling within 36 to 89 ns. The earlier run's clock rows came from a rerun of the clock bench alone on the balanced charge pump with the resized splitters and drivers (`python3 -m indar.crossed --bench clock --jobs 2`, circuit of commit e775ec0, 2026-12-20, 10.8 CPU-minutes), with a settled skew of 2.9 to 7.9 ps and settling within 41 to 92 ns. A rerun on the balanced pump with the earlier drivers (revision 8b16168, 11.6 CPU-minutes) gave 3.1 to 6.4 ps and 44 to 92 ns. The first run, on `circuits/clkrx.sp` of revision c287021 (the earlier pump, whose up and down currents matched only near a `vctl` of 0.45 V), gave the figures below, which the balanced pump replaced.

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Settled skew (ps) | ≤ 20 | 12.5 | 4.8 | 12.4 | 12.5 |
| Settling to 5 ps (ns) | ≤ 300 | 63 | 164 | 166 | 131 |
| Loop-off skew (ps) | printed | 32.1 | 90.2 | −25.7 | 84.3 |
| Settled `vctl` (V) | | 0.413 | 0.567 | 0.371 | 0.638 |

The settled skew of about 12 ps at three crossings had the size and the signs of that pump's imbalance away from 0.45 V. With the balanced pump it falls to 3.1 to 6.4 ps (2.9 to 7.9 ps with the resized drivers), and the loop settles within 92 ns. The crossed run lasts 360 ns, so that a loop slower than the 200 ns mismatch run can resolve would still give its settled window.

### 4.6 demux_timing at ff_wcs

In the run of section 3 every `demux_timing` row failed at `ff_wcs`. The transient's operating point for start state 0 did not converge ("Transient solution failed", with the bench clock inverters `ck1`, `ckb1`, `ck2` and `ckb2` at nan), so every later measurement of the deck failed and ngspice ended with errors. The same crossing held every row in the run of revision cc7db53, before the deck gained `.options itl1=1000 itl6=200` for `ss_cold` (section 4.4).

A copy of the deck without that line was run at `ff_wcs` on the same leaves (`indar.crossed.run_deck` on a workspace of that crossing, revision 3141cc7, 2026-12-21, 4.0 CPU-minutes), and every row held with the earlier figures, as the table below shows. The deck therefore needs the larger limits at `ss_cold` and fails with them at `ff_wcs`, so no one set of options holds both. `clkdiv` and `demux` work at both crossings, and the deck was not changed here.

| Deck at `ff_wcs` | t_div, both states | Setup to window | Hold to window | Order errors |
|---|---|---|---|---|
| with `itl1=1000 itl6=200` (`make crossed`) | fails | fails | fails | fails |
| without the line | 137.2 ps to 160.2 ps | 518.5 ps | 721.1 ps | 0 |

The rows stand as failures at `ff_wcs` until the deck converges at every crossing with one set of options.
