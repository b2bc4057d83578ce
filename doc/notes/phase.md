# Sampling phase design notes

## 1. Sampling instant of each code

The link model places the even slicers' sample for phase code c at

  t(c) = t_pad + d_path + φ(c) + t_ap,

measured from the start of an even symbol at the transmitter's source. Each term is measured inside the command that uses it, as the table lists.

| Term | Meaning | Run |
|---|---|---|
| t_pad | bench clock's rising differential crossing at the clock pads, 0 for the lane's own pad phase | set by the bench |
| d_path | pads' crossing to the rise of `clk` at the slicers through half the supply, loop settled, interpolator at code 0 | `clock_settle_code0`, the clock bench's deck with `clkpi` between the termination and `clkrx`, the lane's clock load and wires |
| φ(c) | rise of `clkb` at code c less that at code 0 | `clkpi_phases`, the interpolator bench's deck, two periods a code |
| t_ap | slicer aperture delay after the clock's mid-rail crossing | `slicer_aperture`, clocked with the rise of the settled clock at the slicers |

The loop moves only the rising edge of `clk`, so `clkb` gives φ(c) and the settled `clk` follows it at half a period. Both clock phases sample the same unit interval, so an instant is compared with the model's optimum and window modulo one UI.

The training link carries the compressed slicer input of the periodic PRBS7 stream on a grid of UI/64 (`waveform`), the 64 instants for the lane's pad phase (`instants`) and the pad phase of a training (`pad`). The logic's driver interpolates the waveform at s(c) + pad + n·UI for each stream position n, at the code that the RTL drives.

## 2. Bench clock of the lanes

The `lane` and `lane_short` benches place the bench clock so that its rising differential crossing at the pads falls on the start of every even symbol at the transmitter's source, at every corner and on both routes. The source's crossing leads by the delay from source to pads (`clock_pad_lag_ps`, 5.6 to 7.0 ps), which the lane's own settle at the trained code measures. No figure of the model sets the bench clock.

After training, the lane runs its clock settle with `clkpi` at the trained code. That settle's mean `vctl` and the phase of its ripple against the bench clock set the lane's held start and its release, as before.

## 3. Window and margins

The model's window at 1e-12 is the run of sampling instants around the model's optimum over which the error-rate estimate stays below 1e-12, with the thresholds held at the eye centres of the optimum (model design notes, section 5). A trained instant's early and late margins are its distances from the window's two edges, and `phase_margin_ps` is the smaller of the two, worst over the model bench's six trainings. The locked row asks for 20 ps on each side, the skew limit.

## 4. Phase rule: fraction and centre shift

Section 13 gives the rule and shift that replaced those of this section after design review H1.

The long route's eye height against the sampling instant has a narrow main peak at the model's optimum and a broad late plateau. At tt, in DAC codes of eye height as the logic measures it (the narrowest plateau of the three slicers), the peak reads 34 codes, falls to 25 codes 49 ps later and to 14 codes at +195 ps, then rises again to a plateau of 24 to 26 codes from +400 ps to +560 ps before it closes. The plateau reaches 74 % of the peak at tt, 66 % at ss, and at ff a second, narrow hump 317 ps after the optimum reaches the peak's height (28 codes). The model's window at 1e-12 is −34 to +112 ps at tt, −34 to +99 ps at ss and −505 to +104 ps at ff, so only the main peak lies inside it. The short route's eye is wide and flat-topped at every corner.

A rule that keeps the widest run above a fraction of the largest height therefore needs two things on the long route. The fraction must lie above the plateau's share of the peak, which leaves 7/8 of the four settings. The largest height must also be found on the peak itself, because the peak's run at 7/8 is only 2 or 3 codes wide. With the first rule of the logic (eight coarse codes 4 apart, then two edge codes on each side of the chosen run) the coarse codes missed the peak's top at tt. The training from pad phase 3T/4 + 3T/256 with every slicer offset at −50 mV then found the plateau at 7/8 of the largest coarse height, took it as the widest run and set code 27, 486 ps after the optimum and 260 ps outside the window's late edge. A copy of the logic whose coarse sweep takes 16 codes 2 apart, with one edge code on each side of the run, kept every training on the peak.

The table gives the smaller margin to the window over ten trainings at each corner (the model bench's six and the long route from four more pad phases, T/512, 3T/512, 5T/512 and 7T/512), on the model of the present circuits with the 16-code sweep (development runs of `python3 -m indar.lane` pieces with the logic copied and its `CENTRE_SHIFT` set, commit da98467, folders `build/dev/evalfine*`).

| Fraction, shift | tt | ss | ff |
|---|---|---|---|
| 3/4, +1 | −249 ps (plateau) | 31.4 ps | 125 ps |
| 7/8, 0 | 25.1 ps | 28.3 ps | 113 ps |
| 7/8, +1 | 51.7 ps | 31.4 ps | 88.0 ps |
| 7/8, +2 | 55.5 ps | 35.9 ps | 63.2 ps |

The run's centre at 7/8 lies within 10 ps of the optimum on the long route, while the window's centre lies 33 to 39 ps after the optimum at tt and ss, so a shift of two codes (about 49 ps) centres the trained instant best. The chosen setting is a fraction of 7/8 (`TOL[9:8]` = 3) and a centre shift of +2 codes, with the 16-code coarse sweep. The phase step then took 47,600 to 48,100 cycles of `clk320`, against the 49,152 cycles of the step's time-out in the logic, so the time-out must rise with it (65,536 cycles were used here, half of the 2^17 that the architecture allows).

The model bench ran at each corner with that setting in a development copy of the logic (`build/dev/with_rtl.py build/dev/rtl_choice --model-only --corner C`, commit bcffa23 for tt and ss and 88fc1ce for ff, model on the transistor schematics). The table gives its figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| `phase_flags` | 0 | 0 | 0 |
| `phase_margin_ps` | 54.8 | 35.9 | 52.5 |
| Trained instant less the optimum, long route, four pad phases | +39 to +57 ps | +28 to +63 ps | +16 to +51 ps |
| Trained instant less the optimum, short route | +81 ps | −33 ps | +139 ps |
| Phase step, cycles of `clk320` | 47,660 to 47,980 | 47,680 to 48,120 | |

## 5. Supply drift

After training nothing tracks the supply, so the model bench prints how far the sampling instant moves against the data per 100 mV. The clock part is the path from the pads to the rise of `clkb` with the interpolator at code 0, from two short runs at supplies of their own with `vctl` held at the settled value. The data part is the move of the long route's pulse peak, from the data path's `.ac` at the same two supplies. The supplies are the corner's ±60 mV held inside the specified 1.14 V to 1.26 V, so tt runs from 1.14 V to 1.26 V, ss from 1.14 V to 1.20 V and ff from 1.20 V to 1.26 V.

## 6. Design failures met

### 6.1 Interpolator started without edges

The first clock settle with the first interpolator in place (AC-coupled outputs) left `clk` without edges from 1.3 ns to 14 ns at tt, so the settle found too few cycles before the loop's enable at 12 ns and stopped. The bench clock started at the level that the operating point holds, 0.4 V differential, and the output coupling charged to it and then took about 12 ns to relax. The bench clock was first started from zero differential to avoid it. The present interpolator has DC-coupled outputs with a common-mode loop, and from the bench clock's static start the first edge of `clk` at the slicers follows at 3.7 ns at tt and 1.9 ns at ss, within half a nanosecond of a start from zero differential, so the benches start the clock as before.

### 6.2 Settle at ss

With the first interpolator at code 0 the loop-off skew at ss read −97.7 ps and the loop reached its 5 ps band 132 ns after enable, past the clock bench's 140 ns run, with a settled `vctl` of 0.276 V, below the 0.30 V to 0.75 V over which the duty loop budget asks the pump to balance. With the present interpolator the loop-off skew at ss reads −31.2 ps, the loop reaches its band 79 ns after enable and `vctl` settles at 0.354 V (development run at commit 566cf76, folder `build/dev/settle_ss200`). Codes whose duty moves the loop-off skew further settle later, so the settles of the model and lane benches run 180 ns.

### 6.3 Supply steps inside one run

The first drift run stepped the supply of the settled clock run to the corner's supply less 60 mV and then plus 60 mV, ten periods each. At ss the path to `clkb` read 985 ps at 1.08 V and 993 ps at 1.20 V against 1020 ps at 1.14 V, and was still moving by 0.5 ps a cycle at the end of each step, because slow nodes of the interpolator had not settled. Each supply now has a short run of its own from its own operating point. With `vctl` at its reset level those runs gave no edge of `clk` or `clkb` at ss and 1.08 V, and the clock receiver drew no current from that operating point, so `vctl` is held at the settled value, and the drift's supplies are held inside the specified 1.14 V to 1.26 V.

## 7. Lanes at the fixed pad phase

The long-route lane ran at each corner with the bench clock at the fixed pad phase, on the logic as it stands (fraction 1/2 at reset, no centre shift, eight coarse codes), `signoff sim signoff/indar.toml lane --corner C --out build/lane_C`, clock receiver extracted by Magic and every other leaf on the schematic, 128 bits compared at each corner. The tt run is at commit 6a9e675 and the ss and ff runs at commit 541d9e1, which differs only in how a trained instant beyond half a UI from the optimum is read, which neither of them was. The table gives its figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trained code, width of its run | 10, 11 | 24, 22 | 11, 23 |
| Trained instant less the model's optimum | +450 ps | +213 ps | −185 ps |
| Bit errors, checker errors in lock (words in lock) | 0, 0 (5 of 5) | 0, 0 (5 of 5) | 0, 0 (5 of 5) |
| Transistor eye at the trained phase | 63.4 mV | 43.3 mV | 56.0 mV |
| Model eye at the same instants, with the kickback | 63.3 mV | 41.7 mV | 54.5 mV |
| Model eye at t(c) | 69.9 mV | 45.1 mV | 60.6 mV |
| Measured sampling instant less t(c) | +1.78 ps | +0.50 ps | +2.74 ps |
| Sampling skew, its own settle's mean, gap | −2.57, −2.39, −0.18 ps | +0.65, −1.71, +2.35 ps | −3.58, −2.97, −0.61 ps |
| Largest slicer distance | 1.83 mV | 5.91 mV | 2.78 mV |
| Energy per bit | 2.46 pJ/bit | 2.12 pJ/bit | 2.96 pJ/bit |
| `clkpi` power | 0.835 mW | 0.731 mW | 0.963 mW |
| Settled `vctl` at the trained code | 0.525 V | 0.352 V | 0.650 V |
| CPU time (user) | 24.8 min | 22.1 min | 24.2 min |

The short-route lane at tt (`signoff sim signoff/indar.toml lane_short --corner tt --out build/lane_short_tt`, commit 6a9e675, 24.9 CPU-minutes) trained code 5, 13.7 ps before the optimum, and read 0 bit errors and 0 checker errors in lock (5 of 5 words) in 128 bits, an eye of 100.1 mV against 99.8 mV in the model, a sampling instant 3.67 ps after t(c), a skew of −2.03 ps (gap −0.22 ps), 2.46 pJ/bit and 0.831 mW in `clkpi`.

The measured instant agrees with the model's t(c) within 3.7 ps at every corner and on both routes. With the logic's present rule the long route trains on its late plateau at tt and ss, 450 ps and 213 ps after the optimum, and at ss the transistor eye there, 43.3 mV, misses the 45 mV row. That is the failure that section 4 describes, and the lanes were not run with the rule of section 4.

## 8. Model bench

The model bench ran at each corner on the logic as it stands, `signoff sim signoff/indar.toml model --corner C --out build/model_C` at commit 6a9e675, model on the transistor schematics with the clock receiver extracted by Magic. The table gives the new figures beside the eye that `model_eye_slow` judges.

| Figure | tt | ss | ff |
|---|---|---|---|
| Eye at the model's optimum | 96.2 mV | 97.2 mV | 80.3 mV |
| Long route's window at 1e-12 | −34.3 to +111.9 ps | −33.5 to +99.1 ps | −504.5 to +103.5 ps |
| `phase_flags` | 0 | 0 | 0 |
| `phase_margin_ps` | −316.7 ps | −188.9 ps | 260.5 ps |
| Long route, codes from the four pad phases | 9, 18, 9, 18 | 24, 9, 24, 9 | 11, 26, 10, 25 |
| Long route, trained instant less the optimum | +430, +248, +443, +260 ps | +213, +276, +225, +288 ps | −185, −215, −195, −224 ps |
| Long route, model eye at the trained instant | 67.9, 46.0, 69.3, 47.2 mV | 45.1, 47.3, 45.6, 48.1 mV | 60.6, 57.4, 59.7, 56.4 mV |
| Short route, code, instant less the optimum, eye | 5, −13.7 ps, 110.2 mV | 27, −130.5 ps, 101.0 mV | 11, +34.5 ps, 100.4 mV |
| Settled clock path at code 0, pads to `clk` | 1501.4 ps | 198.0 ps (1760.5 ps) | 1306.8 ps |
| Largest and smallest phase step | 34.7, 18.1 ps | 43.0, 14.5 ps | 34.1, 14.8 ps |
| Drift of the sampling instant against the data | −35.1 ps per 100 mV | −34.0 ps per 100 mV | −26.6 ps per 100 mV |
| of which the clock path, the data path | −46.4, −11.3 ps | −52.9, −19.0 ps | −40.4, −13.8 ps |
| `model_search_failures` | 0 | 0 | 0 |
| CPU time (user) | 14.3 min | 13.8 min | 14.4 min |

With the logic's present rule (fraction 1/2, eight coarse codes) the long route trains on its late plateau at tt and ss and misses `phase_margin`, as section 4 predicted. At ff the plateau is lower than the peak's region and every training lies inside the window. The short route lies inside its window at every corner. A negative drift means that the sample moves early against the data as the supply rises, because the clock path shortens faster than the CTLE's delay.

## 9. Phase sweep

`make phase-sweep` trains both routes from eight pad phases T/512 apart, from the lane's own, at each corner on the model, every slicer offset at zero. It ran once at commit 6a9e675 on the logic as it stands, model on the transistor schematics (outside signoff, so the clock receiver is its schematic), its three corners side by side with the commands of the target (`python3 -m indar.lane --corner C --folder build/phase_sweep/C --phase-sweep`). The table gives, for each pad phase in turn, the trained code and the smaller margin to the window, and no training set a flag or failed its search.

| Route, corner | Code and smaller margin, pad phases 0 to 7T/512 | Worst margin |
|---|---|---|
| long, tt | 1, 1, 0, 0, 0, 0, 0, 0; −151, −154, −134, −138, −141, −144, −147, −150 ps | −154 ps |
| long, ss | 22, 22, 14, 14, 28, 28, 14, 27; −115, −118, 58, 61, −277, −280, 62, −260 ps | −280 ps |
| long, ff | 8 at each; 292, 295, 298, 301, 304, 301, 298, 295 ps | 292 ps |
| short, tt | 2, 2, 2, 2, 1, 1, 1, 1; 213, 216, 219, 222, 195, 198, 201, 204 ps | 195 ps |
| short, ss | 27 at each; 184 down to 162 ps | 162 ps |
| short, ff | 9, 9, 9, 9, 9, 8, 8, 8; 259, 256, 253, 250, 247, 260, 263, 266 ps | 247 ps |

On the long route at tt every training lands 246 to 266 ps after the optimum, on the late plateau, and at ss five of eight land 214 to 379 ps after it while three land 25 to 37 ps after it, which shows how the present rule depends on where its coarse codes fall. These failures stand until the rule of section 4 is in the logic.

## 10. Cost

The three new runs of each model and lane bench are the clock settle at code 0 (180 ns with the lane's clock load and the interpolator), the interpolator's phase sweep of 64 codes (`clkpi_phases`, three periods a code with the lane's clock load) and, in the lane, the settle at the trained code. With up to eight simulations on the machine, they took 3.5, 4.8 and 3.8 minutes of wall time in the lane at ff, against 10.2 minutes for the lane's transient and 1.5 minutes for the block benches. The model bench took 13.8 to 14.4 CPU-minutes and the lane 22.1 to 24.8 CPU-minutes in these runs, against budgets of 5 and 12, with every core busy. The development model runs of section 4, with four more short runs (`clkb` at two supplies) on the first interpolator, took 7.8 to 9.0 CPU-minutes on the same machine. No budget of the simulation cost table is met, and the cut that the architecture asks of the heaviest decks is left to the cost work.

## 11. Eight-phase sweep on the final rule

`make phase-sweep` (each corner run as `python3 -m indar.lane --corner C --folder build/phase_sweep/C --phase-sweep`, commit 5e19298, the logic with 16 coarse codes, fraction 7/8 and a centre shift of +2) trained both routes from eight pad phases an eighth of a step apart at each corner on the link model. The command runs outside signoff, so its clock receiver is the schematic. No training set `phase_fail` or timed out, and the smallest margin to the window at 1e-12 was 58.2 ps at tt, 54.4 ps at ss and 53.6 ps at ff, against the 20 ps of `phase_margin`. Each cell gives the trained code, the trained instant less the model optimum, the early and late margins to the window and the model eye at the trained instant in mV. The window at ff reaches 505 ps before its optimum, hence the large early margins there.

| Long route | tt | ss | ff |
|---|---|---|---|
| pad 0.00 ps | 24, +50.6, 84.9 / 61.3, 69.5 | 15, +36.8, 70.3 / 62.3, 76.8 | 18, +37.6, 542.2 / 65.9, 77.6 |
| pad 3.05 ps | 24, +53.7, 87.9 / 58.2, 68.2 | 15, +39.8, 73.3 / 59.2, 75.3 | 18, +40.7, 545.2 / 62.8, 77.1 |
| pad 6.10 ps | 23, +33.8, 68.1 / 78.0, 78.0 | 14, +24.4, 57.9 / 74.7, 82.7 | 18, +43.7, 548.3 / 59.8, 76.6 |
| pad 9.16 ps | 23, +36.9, 71.2 / 75.0, 76.4 | 14, +27.5, 61.0 / 71.6, 81.2 | 18, +46.8, 551.3 / 56.7, 76.1 |
| pad 12.21 ps | 23, +39.9, 74.2 / 71.9, 74.8 | 14, +30.5, 64.0 / 68.6, 79.8 | 18, +49.9, 554.4 / 53.6, 75.4 |
| pad 15.26 ps | 23, +43.0, 77.3 / 68.9, 73.2 | 14, +33.6, 67.1 / 65.5, 78.3 | 17, +27.5, 532.0 / 76.0, 79.2 |
| pad 18.31 ps | 23, +46.0, 80.3 / 65.8, 71.6 | 14, +36.6, 70.1 / 62.4, 76.8 | 17, +30.5, 535.1 / 73.0, 78.7 |
| pad 21.36 ps | 23, +49.1, 83.4 / 62.8, 70.1 | 13, +20.8, 54.4 / 78.2, 84.8 | 17, +33.6, 538.1 / 69.9, 78.2 |

| Short route | tt | ss | ff |
|---|---|---|---|
| pad 0.00 ps | 7, +98.3, 359.8 / 101.9, 103.9 | 31, +26.7, 312.9 / 79.8, 117.0 | 13, +136.0, 373.2 / 159.0, 94.6 |
| pad 3.05 ps | 7, +101.4, 362.9 / 98.8, 103.6 | 31, +29.7, 315.9 / 76.8, 116.9 | 13, +139.0, 376.2 / 156.0, 94.3 |
| pad 6.10 ps | 7, +104.4, 365.9 / 95.8, 103.4 | 30, +5.7, 291.9 / 100.8, 117.6 | 13, +142.1, 379.3 / 152.9, 94.0 |
| pad 9.16 ps | 6, +79.4, 340.9 / 120.8, 104.8 | 31, +35.8, 322.0 / 70.7, 116.8 | 13, +145.1, 382.3 / 149.9, 93.7 |
| pad 12.21 ps | 6, +82.5, 344.0 / 117.7, 104.7 | 31, +38.9, 325.1 / 67.6, 116.8 | 13, +148.2, 385.4 / 146.8, 93.5 |
| pad 15.26 ps | 6, +85.5, 347.1 / 114.7, 104.5 | 31, +41.9, 328.1 / 64.6, 116.7 | 13, +151.2, 388.4 / 143.8, 93.3 |
| pad 18.31 ps | 6, +88.6, 350.1 / 111.6, 104.4 | 30, +17.9, 304.1 / 88.6, 117.2 | 12, +132.4, 369.6 / 162.6, 95.0 |
| pad 21.36 ps | 6, +91.6, 353.2 / 108.5, 104.2 | 30, +20.9, 307.1 / 85.6, 117.1 | 13, +157.3, 394.5 / 137.7, 93.1 |


## 12. Phase margin on the final logic

The model bench of the CI run of commit 451b6d7 (clock receiver extracted by Magic) trained six times at each corner on the final logic (sixteen coarse codes, fraction 7/8, centre shift +2). No training set a flag. The worst margin to the model's window at 1e-12 was 54.0 ps at tt and 57.5 ps at ff, but 18.4 ps at ss, below the 20 ps of `phase_margin`. At ss the long route from pad phase T/4 + T/256 with every offset at −50 mV found a run of three codes (30 to 32), whose centre (31) plus two codes, code 33, lies 80.8 ps after the optimum against a late edge at +99.2 ps. The other five trainings at ss lie 43.3 to 56.7 ps after the optimum on the long route. The development copy of section 4 measured 35.9 ps at ss on the schematic clock receiver with its edge rule, which the final logic does not keep (logic design notes). The three attempts on this row are the first rule (−188.9 ps at ss, section 8), fraction 7/8 with shifts of 0, +1 and +2 on the development copy (28.3, 31.4 and 35.9 ps at ss, section 4) and this final logic (18.4 ps). A shift of +1, or a centre rounded towards the run's early end, would move that training about 24 ps earlier, where the table of section 4 leaves at least 31 ps at every corner, and is the next step.

The lanes of the same CI run, at the fixed pad phase on the trained codes, read no bit error in 128 bits and no checker error in lock at any corner, with transistor eyes of 70.8, 71.6 and 68.6 mV at tt, ss and ff (codes 26, 17 and 20) and the measured sampling instant 3.2, 1.1 and 4.6 ps from the model's t(c).

## 13. Phase rule after design review H1

### 13.1 The rule

The rule of section 4 read sixteen coarse codes two apart and took the first widest run of codes at 7/8 of the largest coarse height. The long route's top is one code wide at tt, so when it falls between two coarse codes the largest coarse height is a shoulder (27 to 28 against a top of 34), 7/8 of it lets the late plateau (24 to 25) pass, and the plateau's run can be the widest (design review H1). The rule is now, in `rx_phase` and in `indar.training._phase_steps`, which the logic bench holds equal to it:

1. Sixteen coarse codes two apart from the code the step starts from (the code held at the start, so a retraining sweeps from the trained code).
2. The runs of coarse codes at the pass fraction (`TOL[9:8]`, 7/8 at reset) of the largest coarse height, taken cyclically, and the top of each run (its first largest height). The two codes beside the top of each of the two runs with the largest tops are measured, below and then above, the first top's and then the second's. The largest of all the heights measured so far is the reference.
3. The widest run of coarse codes at the pass fraction of the reference, taken cyclically from the one after the lowest failing code, the first on a tie, and one code beyond each of its ends, left and then right, measured even where step 2 measured it already.
4. The run's ends move out by the end codes that pass. The trained code is the run's centre, rounded up where it falls between two codes, plus one code (`CENTRE_SHIFT` = +1, `ROUND_UP` = 1 in `rx_phase.sv`). With no coarse code passing against the reference the run is the reference's code alone; with every coarse code passing it is the whole sweep at the reference's code.

A training measures 18 to 22 codes: 16 coarse, two or four beside the tops, and two end codes unless the run is a lone code or the whole sweep. On the long route at 7/8 it usually measures 20, about 53,100 cycles of `clk320`; the largest step in the logic bench took 58,891 cycles (22 codes, fraction 3/4), inside the step's time-out of 65,536 cycles and the 2^17 of the architecture. Each code costs about 2,650 cycles, so the 22 codes of the longest rule take about 59,000 cycles whatever the noise. A first version (commit 0d08a45) took an end code's height from step 2 where the run started or ended on a top, which saved two codes (5,300 cycles) on most trainings but cost 154 cells of `rx_phase`, and with it the flow missed setup at the slow corner (logic design notes); the two versions give the same codes on noise-free heights.

### 13.2 Rules tried

Each figure comes from the rule's Python functions on the noise-free eye heights of case files of the present circuits, written into `build/case` by `python3 -m indar.model_bench --corner C --folder build/case/C --case build/case/link_C.json` at commit f5310a9 (model on the schematics, no interpolator jitter in the window), over 256 pad phases UI/256 apart, 32 starting codes and slicer offsets of 0 and ±50 mV (24,576 trainings a corner and route), with a centre shift of +1 and the centre rounded up unless stated. A miss is a training less than 20 ps inside either edge of the window.

| Rule | Misses and worst margin |
|---|---|
| First rule (sections 4 and 12: the first widest run at 7/8 of the largest coarse height, shift +2, rounded down) | 557 at tt (−233.1 ps, on the late plateau) and 1,007 at ss (−262.4 ps) on the long route, none at ff (21.2 ps); with no offset over 64 pad phases and 16 starting codes, 15 of 1,024 at tt (−225.6 ps) and 32 at ss (8.5 ps) |
| Codes beside the largest coarse height, the run that holds the largest height (the review's rule) | 73 at ss on the short route with ±50 mV offsets (−133 ps, late): a one-code spike where the eye closes, as tall as the flat top (38 codes), is the first largest and is kept as the run |
| The same, the widest of the runs that hold the largest height | none, but the spike and the flat top tie, so a code of measurement error decides |
| Codes beside the largest coarse height, the widest run against the reference (commit 082ab0b) | none |
| Final rule of 13.1 (commits 0d08a45 and 82af2dd, which differ only in whether an end code beside a top is measured again) | none |

The measured heights differ from the noise-free ones by a code here and there (the logic bench's traces against `eye_heights`), so the rules were also run with every code's height moved by −1, 0 or +1 codes, drawn uniformly and kept for a code measured twice (seed 5, eight draws a training, 64 pad phases and 16 starting codes, no offset, long route; a development script in `build/`). The widest run beside the largest coarse height then ended 15 of 6,144 trainings at tt on the late plateau, 249 ps before the window's early edge. At pad phase 402.8 ps the top (34) falls between coarse codes whose heights are 25 and 27, and the plateau's top is 26 on a coarse code, so one code of error makes the plateau's top the largest coarse height, the codes beside it find no top, and the plateau's run is kept. Measuring beside the top of each of the two highest runs finds the top from either, and no training of 8,192 at any corner then missed. Adjacent pairs of coarse codes with the largest sum, with the code between them measured, did worse (44 of 8,192 at tt, 26 at ss), and a sweep of all 32 codes did as well as the final rule for 32 codes a training (about 85,000 cycles). With two codes of error every rule missed at tt and ss (the full sweep too, 8 to 22 of 4,096), because the plateau then reaches 7/8 of the top.

### 13.3 Centre shift

The shift was chosen again with the final rule over the sweep of 13.2. The table gives, for each setting, the trainings below 20 ps and the worst early and late margin over the three offsets (`python3 -m indar.training --rule-sweep --links build/case/link_C.json --shift S --round-up R`, commit 0d08a45).

| Shift, rounding | Long tt | Long ss | Long ff | Short tt | Short ss | Short ff |
|---|---|---|---|---|---|---|
| 0, down | 1,917 below; 15.5 / 97.2 ps | 3,183 below; 12.3 / 80.8 ps | 0; 23.7 / 85.6 ps | 0; 257.2 / 125.6 ps | 0; 226.6 / 85.8 ps | 0; 272.5 / 177.5 ps |
| 0, up | 0; 28.5 / 74.7 ps | 0; 21.5 / 70.3 ps | 0; 30.1 / 72.8 ps | 0; 266.4 / 113.9 ps | 0; 237.4 / 69.7 ps | 0; 282.6 / 168.2 ps |
| +1, down | 0; 35.9 / 68.8 ps | 0; 35.8 / 45.1 ps | 0; 46.4 / 49.5 ps | 0; 275.4 / 104.7 ps | 0; 249.1 / 59.6 ps | 0; 296.5 / 153.0 ps |
| +1, up (chosen) | 0; 54.3 / 44.3 ps | 0; 48.2 / 33.1 ps | 0; 52.1 / 46.4 ps | 0; 290.6 / 92.0 ps | 0; 264.7 / 45.3 ps | 0; 308.9 / 143.8 ps |
| +2, down | 0; 57.0 / 39.5 ps | 737 below; 51.6 / 8.5 ps | 0; 69.5 / 21.2 ps | 0; 302.8 / 82.0 ps | 0; 267.8 / 30.0 ps | 0; 318.8 / 128.6 ps |
| +2, up | 31 below; 72.2 / 14.3 ps | 2,417 below; 64.8 / −3.7 ps | 185 below; 73.8 / 15.9 ps | 0; 318.1 / 70.6 ps | 0; 283.2 / 20.8 ps | 0; 335.6 / 119.5 ps |

Rounding up moves the trained code by one only where the run has an even number of codes, so the settings step by about half a code between rows. The interpolator's jitter, which these case files leave out, will take about 6 to 7 ps off the early edge and 3 ps off the late edge. With that taken off, +1 rounded down leaves 28.8 ps at ss (early) and 28.9 ps at tt (early), and +1 rounded up leaves 30.1 ps at ss (late), 41.3 ps at tt and 42.6 ps at ff, so +1 rounded up is kept. With a code of height error (13.2), +1 rounded up left 44.0 ps at tt, 31.9 ps at ss and 22.0 ps at ff (late, 19 ps less 3 ps of jitter, 4 of 8,192 trainings), and +1 rounded down 38.4, 33.6 and 24.0 ps, so the rounding trades about 2 ps at ff under error for 12 ps at tt and 1 ps at ss without it. A step at ss spans 14.8 to 43.9 ps, so a code moved by noise can still take a training at ss or ff below 20 ps; the model bench's noisy trainings are the check.

### 13.4 Sweep of the final rule

`make phase-rule-sweep CASES=build/case` (commit bcaa5bf, 28 CPU-seconds for the three corners, the same figures as at commit 0d08a45) ran the final rule over 256 pad phases, 32 starting codes and slicer offsets of 0, +50 mV and −50 mV on the case files of 13.2. No training failed or ended below 20 ps. The table gives the worst margin, with its early and late parts, over each route's 8,192 trainings at each offset.

| Corner, route | 0 mV | +50 mV | −50 mV |
|---|---|---|---|
| tt long | 51.7 ps (54.3 / 51.7) | 44.3 ps (54.3 / 44.3) | 54.5 ps (54.5 / 56.2) |
| ss long | 33.1 ps (48.2 / 33.1) | 35.0 ps (48.3 / 35.0) | 35.0 ps (48.3 / 35.0) |
| ff long | 52.0 ps (52.1 / 52.0) | 47.4 ps (52.1 / 47.4) | 46.4 ps (52.1 / 46.4) |
| tt short | 95.0 ps (293.7 / 95.0) | 92.0 ps (293.7 / 92.0) | 98.1 ps (290.6 / 98.1) |
| ss short | 45.3 ps (267.8 / 45.3) | 51.4 ps (264.7 / 51.4) | 48.3 ps (264.9 / 48.3) |
| ff short | 143.8 ps (310.0 / 143.8) | 146.9 ps (312.0 / 146.9) | 149.9 ps (308.9 / 149.9) |

On the committed typical case file, written for an older interpolator, the same sweep (`make phase-rule-sweep-tt`) found no miss either, worst 48.0 ps on the long route and 95.2 ps on the short. `tests/test_phase_rule.py` runs the rule on each corner's committed case file over 64 pad phases and 16 starting codes with no offset, about 3.5 CPU-seconds a corner, prints every miss and fails on any miss not listed in its `KNOWN_MISSES` (none are listed) or on a missing or unreadable case file. Until the case files of the present circuits are merged, its ss and ff cases fail on their missing files; on the copies of 13.2 (`INDAR_CASE_DIR=build/case`) all three pass, worst 54.7, 33.1 and 55.1 ps on the long route.

On the committed case files of the present circuits (`make logic-case`, committed in 0478434, with the interpolator's jitter in the windows and the resized clock receiver, schematic), `make phase-rule-sweep` at commit bff743d found no training that failed or ended below 20 ps either. The table gives the worst margin over each route's 8,192 trainings at each offset, with its early and late parts.

| Corner, route | 0 mV | +50 mV | −50 mV |
|---|---|---|---|
| tt long | 49.7 ps (49.7 / 50.6) | 42.9 ps (49.7 / 42.9) | 48.7 ps (48.7 / 54.8) |
| ss long | 33.8 ps (43.9 / 33.8) | 30.8 ps (43.9 / 30.8) | 30.8 ps (43.9 / 30.8) |
| ff long | 45.7 ps (45.7 / 48.2) | 44.0 ps (45.7 / 44.0) | 42.4 ps (45.7 / 42.4) |
| tt short | 92.5 ps (292.4 / 92.5) | 86.4 ps (292.4 / 86.4) | 95.5 ps (289.4 / 95.5) |
| ss short | 44.1 ps (266.1 / 44.1) | 50.2 ps (260.1 / 50.2) | 44.1 ps (260.1 / 44.1) |
| ff short | 139.3 ps (289.7 / 139.3) | 145.3 ps (308.2 / 145.3) | 148.3 ps (305.1 / 148.3) |

On the same files `tests/test_phase_rule.py` found no miss, worst 50.5, 40.0 and 50.5 ps on the long route at tt, ss and ff. The model bench on the final rule (`signoff sim signoff/indar.toml model`, clock receiver extracted, commit bff743d at tt and ss and bd842aa at ff) read `phase_margin` 54.3, 35.6 and 57.7 ps, with no flag over its eight trainings.

### 13.5 Retraining from the trained code

A `BOOST` write, a route change or a fraction change trains the phase again from the code the logic holds, so its coarse codes start at the trained code. `indar.training.train(..., rewrite=VALUE)` writes `BOOST` with VALUE once the bring-up has ended, waits until the second sequence ends and returns the second training's figures, with the first's under `first`. The logic bench's `boost_write_after_ready` does that at pad phase T/4 with `BOOST` written with its own setting, so both trainings see the same eye and window. On the committed typical case file (`signoff sim signoff/indar.toml logic` at commit bcaa5bf) the first training set code 8 (66.0 ps early, 80.2 ps late) and the retraining from code 8 set code 40, half a period later on the other clock phase (65.5 ps early, 80.6 ps late); the first rule had set code 30 there, 235 ps from the optimum (design review H1). The case from reset at pad phase 27T/64 set code 30 (67.6 ps early, 78.5 ps late), where the first rule had set code 18 (design review H1). Every training of the bench that is judged against the window lay at least 61.8 ps inside it.

### 13.6 Leaving manual mode

Clearing `manual` now trains the phase and searches again, with `ready` low until both end (design review H4). Keeping the written code was the other choice, but out of manual the slicers return to their trained thresholds, which were searched at whatever phase code the host left, for example an eye scan's, so only a new training leaves the thresholds and the phase consistent. A bring-up in manual mode followed by clearing `manual` therefore costs a phase step and a search. The logic bench's `phase_manual` brings the typical link up at pad phase 463.9 ps at code 6, scans to code 11 and clears `manual`: `ready` drops at once, the retraining from code 11 set code 38 on the committed typical case file (81.7 ps early, 64.5 ps late), the search centred every threshold, and with `ready` high the PRBS checker then counted no error in 513 words in lock. The first logic walked to code 0 there, 81 ps before the window, with `ready` high.
