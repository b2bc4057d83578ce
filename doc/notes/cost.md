# Simulation cost notes

## Cost of each run kind

Every ngspice run is single-threaded. The clock decks cost about 15 ms of CPU for each time point, and 88% of their points sit at the maximum step, so their cost follows the simulated time over the maximum step. The table gives the CPU time of one run at tt, measured on an 8-core machine that other jobs shared (load 4 to 15), before and after the changes below.

| Run | Before | After | Runs in CI |
|---|---|---|---|
| clock settle, 230 ns, with time constant | 367 s | 367 s | 3 (`clock`) |
| clock settle, 230 ns, settled figures only | 367 s | 270 s | 16 (`clock_mismatch`, `model`, `lane`) |
| loop gain, 50 ns | 82 s | 82 s | 13 before, 3 after |
| supply ramp, loop closed | 1788 s | 1029 s | 3 |
| supply ramp, loop off | 69 s | 47 s | 3 |
| offset sample, trim search | 45 s | 39 s | 30 |
| lane `.ac`, eight boosts | 86 s | 75 s | 6 |
| DAC operating point | 2 s | 2 s | 6 |
| lane transient | 1141 s | 869 s | 3 |
| `ctle` bench | 28 s | 28 s | 3 |
| `make channels` | 4 s | 14 s | 1 |
| pytest suite | 13 s | 22 s | 1 |

The lane's figures after the change come from a quieter machine (load 4 against 10), so part of their drop is load. The lane transient takes the same 23,300 time points with either channel.

## Maximum step of the clock decks

The clock decks ran at a 10 ps maximum step. At 15 ps and 20 ps the settled figures moved as follows (settle run with time constant, and the gain run).

| Figure | tt, 10 ps | tt, 15 ps | tt, 20 ps | ss, 10 ps | ss, 15 ps |
|---|---|---|---|---|---|
| settled skew (ps) | 2.45 | 1.96 | 2.09 | 16.90 | 17.31 |
| final skew (ps) | 1.90 | 1.43 | 1.37 | −15.27 | −15.62 |
| loop-off skew (ps) | 56.78 | 56.46 | 56.16 | −19.96 | −19.76 |
| settling time (ns) | 101.7 | 101.7 | 107.9 | 134.7 | 134.7 |
| settled vctl (V) | 0.5192 | 0.5193 | 0.5193 | 0.3813 | 0.3816 |
| path delay (ps) | 965.8 | 966.8 | 968.2 | 1185.1 | 1186.2 |
| time constant (ns) | 32.6 | 32.3 | 34.6 | 13.3 | fails |
| gain (ps/mV) | 1.271 | 1.281 | 1.254 | 1.066 | not run |
| time points, settle | 24,750 | 17,096 | 13,285 | 24,750 | 17,096 |

At 20 ps the settling time moved by 6 ns and the time constant by 6%, so 20 ps was dropped. At 15 ps every settled figure held within 0.5 ps, 0.3 mV and 1 ns, but the time-constant fit at ss found only three cycles above its 1 ps floor and failed. At ss the loop-off skew lies within 5 ps of the settled skew, so that fit is poorly conditioned at any step. The settle run that prints the time constant (bench `clock`) and the gain run therefore keep 10 ps, and the settle runs that need only the settled skew, `vctl` and path delay (`clock_mismatch`, `model`, `lane`) run at 15 ps and print no time constant.

## Supply ramp

The ramp still runs from 1.14 V to 1.26 V over 1 µs, with the loop closed at 2 ns and the ramp starting at 200 ns. A start at 170 ns was tried. At ss the skew just before the ramp was then −18.2 ps against −15.3 ps settled, and the largest skew in the ramp rose from 15.5 ps to 17.9 ps, so the loop had not settled and the start stays at 200 ns. The run now stops 5 ns after the ramp (20 ns before), which is enough for the last skew, and both ramp runs use a 15 ps maximum step. The table compares the figures.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| largest skew in the ramp (ps) | 5.10 | 4.71 | 15.5 | 15.84 |
| skew before the ramp (ps) | −3.10 | −2.87 | not printed | −15.96 |
| loop-off skew at 1.14 V (ps) | 22.92 | 22.91 | −22.4 | −22.02 |
| loop-off skew at 1.26 V (ps) | 72.85 | 72.62 | 66.9 | 67.23 |

The ss figures before come from the datasheet's sign-off run, whose tt figures match the run above.

Holding each loop-off supply end for 10 periods in place of 16 was tried in the same runs as the 170 ns start and dropped with it, because the loop-off skew at 1.14 V moved by up to 0.8 ps at ss.

## Offset trim search

The code search at zero input now starts from the code that the untrimmed threshold and the DAC step predict, and moves in strides that double until the decision turns, then bisects. While the threshold rises with the code, it ends on the same pair of codes as the binary search over the whole range. The threshold searches at those two codes take their first step (zero input) from the code search, which ran the same step. A sample now takes 33 to 39 decisions against 41. On 20 fixed seeds at tt the old and new decks printed the same untrimmed and trimmed offsets and the same codes and thresholds, digit for digit.

## Lane channel

The lane runs on the rational fit of the long route (see the channel notes) in place of the ladder. The table compares the lane at tt on the ladder, on the fit with the settle at 10 ps, and on the fit with the settle at 15 ps (the final setting, run by `signoff sim`).

| Figure | Ladder | Fit | Fit, 15 ps settle |
|---|---|---|---|
| bit errors in 128 | 0 | 0 | 0 |
| eye height (mV) | 94.00 | 94.62 | 94.64 |
| model eye on the same symbols (mV) | 90.02 | 90.75 | 91.33 |
| model agreement (%) | 4.23 | 4.10 | 3.49 |
| boost, phase (ps) | 6, 2905 | 6, 2905 | 6, 2905 |
| settled vctl (V), clock path (ps) | 0.5192, 965.8 | 0.5192, 965.8 | 0.5193, 966.8 |
| energy (pJ/bit) | 2.073 | 2.073 | 2.073 |

## Projection for CI

The runs above add up to 317 CPU-minutes on this machine before the changes and 221 after. One clock settle takes 5.0 minutes in CI with every core busy against 6.1 minutes alone here, so CI costs about 0.83 of these figures. Before the changes that is 263 CPU-minutes with the ramp runs allowed to finish (225 were measured while the ramp runs were cut at 12 minutes), and after them about 183 CPU-minutes, which is still above the 150 allowed. The clock settle runs take 41% of what is left, the ramp runs 24%, the lane transients 20% and the offset samples 9%.

## Lane transient step

The lane deck asked for `tran 4p` with no maximum step, and ngspice then caps the step at the print step, so the transient took 23,300 points of 4 ps. It now runs at a 10 ps print and maximum step, like the clock decks. The table compares the two at tt on the fitted channel, with the codes from the logic (standalone runs of `python3 -m indar.lane --corner tt`, same revision otherwise).

| Figure | 4 ps | 10 ps |
|---|---|---|
| CPU time of the whole command (s) | 1178 | 764 |
| bit errors in 128, checker count | 0, 0 | 0, 0 |
| eye height (mV) | 94.64 | 94.60 |
| even and odd eye (mV) | 95.51, 94.64 | 94.69, 94.60 |
| model eye at the same instants (mV) | 91.33 | 90.81 |
| model agreement (%) | 3.49 | 4.01 |
| even/odd sampling skew (ps) | −6.37 | −6.70 |
| energy (pJ/bit) | 2.073 | 2.073 |
| demultiplexer setup, hold (ps) | 754, 711 | 756, 710 |

## Ramp step

The run with the loop closed now steps at 20 ps, and the loop-off supply ends stay at 15 ps, where the 20 ps trial moved the loop-off skew at 1.26 V by 1.4 ps. The ramp figures at 20 ps against 15 ps (same script as above):

| Figure | tt, 15 ps | tt, 20 ps | ss, 15 ps | ss, 20 ps |
|---|---|---|---|---|
| largest skew in the ramp (ps) | 4.71 | 4.66 | 15.84 | 15.78 |
| skew before the ramp (ps) | −2.87 | −3.43 | −15.96 | −15.94 |

The run took 924 s against 1029 s, because a longer step needs more Newton iterations.

## Settle-only step

The settle runs that print no time constant (`clock_mismatch` and the lane's settle) now step at 20 ps. Against the 10 ps reference (with the 15 ps step that they used before in brackets) the settled skew reads 2.09 ps against 2.45 ps (1.96 ps) at tt and 17.37 ps against 16.90 ps (17.31 ps) at ss, the settled `vctl` 0.5193 V and 0.3821 V against 0.5192 V and 0.3813 V, and the path delay 968.2 ps and 1187.2 ps against 965.8 ps and 1185.1 ps. A run takes 235 s against 270 s.

## Other trials that were dropped

- A 25 ps ramp step moved the largest ramp skew at ss from 15.78 ps to 16.90 ps and the skew before the ramp from −15.94 ps to −17.04 ps, for a run of 798 s against 924 s, so the ramp stays at 20 ps.
- A 20 ps step in the offset deck changed the untrimmed and trimmed offsets of one of two seeds by 0.5 mV, so the deck keeps its 5 ps step.
- A looser Newton tolerance (`reltol=2e-3`), the Gear method and a tighter truncation-error tolerance (`trtol` of 1 to 3) with a longer maximum step were tried on 25 ns of the clock deck. None ran faster than a 15 ps step with the default settings, and every one with a step above 15 ps moved the skew by 1.8 to 3.8 ps. The clock deck spends 92 % of its time loading the devices, at 3.3 Newton iterations a time point, so its cost follows the number of time points.

## Settle timing

Closing the loop at 2 ns and stopping at 200 ns, without the loop-off window, was tried for the settle-only runs. At ss the settled skew read 19.2 ps against 17.3 ps and the final skew −17.2 ps against −15.6 ps, because the 30-cycle window then starts before the loop has finished its approach, so the 12 ns enable and the 230 ns stop stay.

## Boosts simulated

The lane's `.ac` runs only the long route's `BOOST` reset setting, which the command reads from the logic after its reset, and the model runs every setting of the long route (for its best setting) and the reset setting of the short route. The logic's training fails if the logic drives a boost that was not simulated once its register writes have landed. The case file and the boost table still run every setting of both routes.

## Mismatch run length

The settled figures now fail when the loop settles after their 30-cycle window begins, so a run that stops too early fails in place of reading an unsettled skew. The 10 mismatch samples of the sign-off run settled 81 to 127 ns after the loop closed at 12 ns (sample 7 the latest), and their window starts 47 ns before the stop, so `clock_mismatch` stops at 200 ns in place of 230 ns and leaves 14 ns of margin. The lane's settle keeps 230 ns, because at ss the loop settles 138 ns after it closes.

## CPU budget of CI

CI must stay within 150 CPU-minutes (the user time of `time bash .ci/run` on a clean clone). The steps, each measured or projected on the 8-core machine that runs CI:

1. Wall-clock time-outs removed, `clock_mismatch` without the gain run, 15 ps settle-only and ramp steps, the shorter offset search and the fitted channels: about 184 CPU-minutes projected from the run kinds above.
2. The lane transient at 10 ps in place of 4 ps, the ramp and the settle-only runs at 20 ps, `.ac` runs only at the boosts that a bench uses and the model bench without the clock settle: 179.5 CPU-minutes and 27 min 53 s of wall time measured, with the logic bench and its planted fault in the run.
3. `clock_mismatch` stopped at 200 ns with the settled-window check: 147.6 CPU-minutes and 23 min 38 s measured. The `clock` and `offset` benches, which did not change between runs 2 and 3, ran 14 % and 23 % faster in run 3, so part of the drop is the machine, and the 2.4 CPU-minutes left lie well inside the spread between runs.

In run 3 the worst mismatch sample (sample 8) read 12.8 ps against 11.7 ps at 230 ns, because its window now sits on the tail of its approach from the loop-off skew; the shorter run reads high, not low, for this row.

What is left is about one third the supply ramp (three runs of about 16 minutes, 1.2 µs each at 20 ps), one fifth the lane (three runs of about 11 minutes, whose transient is bound by its own truncation error at 10 ps), one fifth the ten mismatch settles, and the offset samples and the clock bench. A clock deck costs about 1 CPU-second for each simulated nanosecond, five times the figure that the simulation budget assumed, so every bench is over its planned budget.

## Faster loop and shorter clock runs

The balanced pump carries 10 uA in place of 5 uA into the same 340 fF, and the fitted time constant fell from 32.6 ns to 23.6 ns at tt (13.3 ns untrusted to 24.2 ns at ss, 32.9 ns to 19.7 ns at ff). The loop now settles 35 ns to 58 ns after enable against 102 ns to 135 ns, so every run that waits for the loop stops earlier. The trials below were run on this branch's circuit, on the schematic, one at a time per corner with up to three runs side by side on the 8-core machine (load 5 to 7).

The first table compares the settle run of bench `clock` at a 15 ps step (150 ns, gain segments of 10 periods) against a 10 ps reference (150 ns, gain segments of 16 periods), at tt, ss and ff.

| Figure | 10 ps | 15 ps |
|---|---|---|
| settled skew (ps) | 1.97, 2.37, 3.86 | 1.85, 2.14, 4.60 |
| settled mean (ps) | −1.33, 1.50, −3.40 | −1.23, 1.29, −4.06 |
| loop-off skew (ps) | 69.30, −2.78, 94.18 | 69.21, −2.61, 93.28 |
| time constant (ns) | 23.5, 26.0, 19.8 | 22.5, 26.1, 20.0 |
| gain (ps/mV) | 1.31, 1.05, 1.32 | 1.29, 0.97, 1.28 |

At ff the 15 ps step moved the settled skew by 0.74 ps and the loop-off skew by 0.9 ps, so the clock decks keep 10 ps.

Gain segments of 8 periods at 10 ps read 1.23, 0.89 and 1.29 ps/mV against 1.31, 1.05 and 1.32 ps/mV, because the receiver is still settling from its operating point during the first segment (its skew rose by 1.5 ps a cycle at ss). The step to the second segment settles within two cycles, so the gain run keeps 16 periods before the step and takes 8 after it (37.5 ns against 50 ns).

The settle of bench `clock` now stops at 140 ns. Against the 150 ns reference the settled skew reads 1.90, 2.20 and 3.81 ps (0.07 ps to 0.17 ps lower) and the settled mean −1.05, 1.20 and −3.20 ps (0.2 ps to 0.3 ps closer to zero), and the window still starts 23 ns to 46 ns after the loop has settled (row `settle_margin`). The mismatch settle stops at 160 ns, which leaves 20 ns more for a sample that settles late, and the lane's settle uses the 140 ns of bench `clock` at its 20 ps step.

The supply ramp still closes its loop at 2 ns and now starts the ramp at 100 ns in place of 200 ns. In a run that started the ramp at 200 ns at ss, the mean skew over the 10 periods before 100 ns read 1.61 ps and before 200 ns 1.97 ps, so the faster loop has settled to within 0.4 ps by 100 ns. A longer step was tried as well. The table compares the ramp runs at ss.

| Figure at ss | 200 ns, 20 ps | 100 ns, 20 ps | 100 ns, 22 ps | 100 ns, 25 ps |
|---|---|---|---|---|
| largest skew in the ramp (ps) | 7.38 | 7.37 | 6.46 | 5.97 |
| skew before the ramp (ps) | 1.97 | 1.61 | 1.38 | 1.34 |
| time points with the loop closed | 69,436 | 63,676 | 59,433 | 52,360 |

The 22 ps and 25 ps steps moved the largest ramp skew by 0.9 ps and 1.4 ps, so the ramp keeps 20 ps. The loop-off runs at the supply ends did not change (3,881 points at 15 ps). The ramp therefore costs about 8 % less and stays above its 13-minute aim. Its figures at tt, ss and ff with the 100 ns start are 3.84, 7.37 and 4.75 ps in the ramp, 0.71, 1.61 and 0.43 ps before it, and a loop-off skew of 37.3, −4.6 and 67.4 ps at 1.14 V and 84.8, 81.7 and 92.8 ps at 1.26 V.

The mismatch settle was also tried at 140 ns, which would have met the 1.8-minute aim for a sample. Against 160 ns, six of the ten samples at tt read 0.6 ps to 1.6 ps higher (sample 7 10.45 ps against 8.88 ps, sample 8 11.26 ps against 10.36 ps), because their window then sits on the tail of the approach, so the 160 ns stop stays.

The table gives the CPU time (user) of one run before and after, with its time points.

| Run | Before | After | Runs in CI |
|---|---|---|---|
| `clock`, one corner | 241 s at tt, 30,143 points; about 6 min in CI | 150 s, 141 s and 157 s at tt, ss and ff, 19,118 points; about 3.8 min in CI | 3, and 3 more under the new fault |
| `clock_mismatch`, one sample | 200 ns, about 11,500 points; about 2.5 min in CI | 160 ns, 9,235 points, 86 s at tt; about 2.0 min in CI | 10 |
| `ramp`, one corner | 73,317 points; about 16 min in CI | 67,557 points, 543 s to 727 s at tt with the load; about 14.7 min in CI | 3 |
| lane's settle | 230 ns, about 13,300 points; about 4 min in CI | 140 ns, 8,084 points; about 2.4 min in CI | 3 |
| pump DC sweeps (new, in `clock`) | | 3 s | 3 |

The CI figures after the change scale the CI figures before it by the time points, because the clock decks spend 88 % or more of their points at the maximum step and a point costs the same. With the fault's three extra `clock` runs, CI changes by about −6.6 (`clock`), +11.4 (fault), −3.9 (`ramp`), −5 (`clock_mismatch`) and −4.8 (lane's settle) CPU-minutes, about 9 CPU-minutes less in all. `clock` (3.8 min against 3.5), the mismatch sample (2.0 min against 1.8) and `ramp` (14.7 min against 13) remain above their aims, and every clock deck is still above the simulation cost budget (2, 2 and 4 minutes).

## Offset trim search, fewer bisections

The untrimmed threshold now takes 10 bisections over ±150 mV (0.29 mV resolution) in place of 13, and each trim-code threshold 8 over ±20 mV (0.16 mV) in place of 10, well inside the 12 mV row. On mismatch seeds 3 and 7 at tt (standalone ngspice runs of the deck) the untrimmed offset read 14.00 and 17.36 mV against 14.12 and 17.30 mV, the trimmed offset 1.33 and 0.70 mV against 1.31 and 0.64 mV, with the same trim codes, and a sample took 24.4 s against 30.1 s (28 decisions against 35).

## Drawn clock receiver

With the clock receiver extracted in every bench that contains it, the clock deck costs about 15 % more than on the schematic (2.98 against about 2.6 CPU-minutes for one `clock` run at tt, run alone). The CI run of commit 1eb5f48 took 139.0 CPU-minutes (29 min 31 s), of which ramp 41.9, lane 24.4, clock_mismatch 19.2, clock 11.1, offset 10.0 and the pump-swap fault 12.2, now with the layout drawn and extracted again in its copy, and `signoff/clkrx.toml` about 6. Two later runs of the same circuits took 157.2 CPU-minutes (31 min 34 s) and 156.5 CPU-minutes, every bench 15 to 30 % slower than in the first.

The second of these limited sign-off to four benches at once (`signoff run -j 4`), on the view that contention on a full machine inflates each run's CPU time. It did not: a `lane` run took 10.2 to 11.0 minutes against 9.6 to 10.8 minutes with eight at once in the run before, and the wall time rose to 49 min 52 s. The change was reverted. The cost stands in `signoff/pending` as `ci_cost`.

## One slicer instance for each phase

Every clock deck (the settle runs of `clock`, `clock_mismatch`, the lane and `signoff/clkrx.toml`, the gain run and both ramp runs) held three slicers on each phase at one fixed decision with the same inputs. Each phase now has one slicer instance with `m=3`, whose output carries 9 fF in place of three outputs of 3 fF. ngspice multiplies every device of the instance by three, so the clock sees the same load without mismatch, and a deck holds 355 transistors in place of 471 (250 fingers of the extracted receiver, 36 in the divider, 11 in the bias cell and 29 in a slicer). In a mismatch sample the three slicers of a phase now share one draw, which changes only the load's own mismatch. The lane transient keeps its six slicers.

The runs below used `signoff sim` on the extracted receiver, one bench at one corner, before (commit b5f4e1a) and after (commit b547936) on the 8-core machine, with up to four of these runs at once and other jobs beside them (load 4 to 6). At the 10 ps step of bench `clock` no figure moved by more than 0.003 ps or 0.0001 ps/mV. The table gives them before and after.

| Figure (bench `clock`, 10 ps) | tt | ss | ff |
|---|---|---|---|
| settled skew (ps) | 1.874, 1.875 | 3.990, 3.990 | 2.137, 2.138 |
| settled mean (ps) | −0.032, −0.032 | −1.951, −1.951 | −1.080, −1.082 |
| loop-off skew (ps) | 56.10, 56.10 | −18.89, −18.89 | 83.86, 83.86 |
| time constant (ns) | 28.91, 28.91 | 41.39, 41.39 | 23.70, 23.70 |
| gain (ps/mV) | 1.142, 1.142 | 0.903, 0.903 | 1.126, 1.126 |

The runs at 20 ps and 15 ps moved by up to 0.64 ps, because their step follows the truncation error, which the merged instance changes a little around each clock edge (the lane's settle at tt took 8,215 points against 8,080). The next table gives the ramp and the settle of `signoff/clkrx.toml` before and after, and the ramp at ff with both ramp runs at 10 ps as the reference.

| Figure | tt | ss | ff | ff at 10 ps |
|---|---|---|---|---|
| largest skew in the ramp (ps) | 2.10, 2.22 | 7.45, 7.46 | 3.81, 3.17 | 2.38, 2.39 |
| skew before the ramp (ps) | 1.25, 1.29 | −1.44, −1.44 | 2.75, 2.31 | 2.26, 2.24 |
| loop-off skew at 1.14 V (ps) | 23.17, 23.18 | −20.37, −20.37 | 55.19, 54.95 | 55.52, 55.52 |
| loop-off skew at 1.26 V (ps) | 73.23, 73.11 | 67.08, 67.08 | 83.50, 83.01 | 83.58, 83.58 |
| settled skew, `signoff/clkrx.toml` (ps) | 1.57, 1.69 | 2.40, 2.39 | 2.73, 3.13 | |
| loop-off skew, `signoff/clkrx.toml` (ps) | 55.15, 55.50 | −18.98, −18.98 | 81.97, 82.52 | |

At 10 ps the ramp at ff reads the same before and after, to 0.013 ps. The 20 ps ramp reads its largest skew 1.42 ps above that reference before and 0.79 ps above it after, and the 15 ps supply ends 0.09 to 0.32 ps below it before and 0.56 to 0.58 ps below it after. The loop-off skew of the 20 ps settle lies 0.96 ps (tt) and 1.89 ps (ff) below the 10 ps figure of bench `clock` before, and 0.60 ps and 1.34 ps after. Every move therefore stays inside the error of the step itself and below the 0.7 ps that refused the earlier step changes. A bench clock 1 ps later moved no figure of either deck at ff by more than 0.02 ps, so the runs repeat and the moves come from the step sequence.

The ten mismatch samples at tt read a worst settled skew of 10.14 ps (sample 5) against 9.77 ps (sample 5) in the CI run of commit 1eb5f48, and a sigma of the settled mean of 3.98 ps against 3.93 ps. The smallest settle margin is 21.9 ns (sample 4). Samples 1 and 2 read 0.90 and 1.10 ps against 1.23 and 1.03 ps before.

The table gives the CPU time (user) of each `signoff sim` command, before and after. Runs marked as pairs ran side by side, so they shared the load.

| Run | Before | After | Ratio |
|---|---|---|---|
| `clock` at tt, pair | 181.8 s | 145.6 s | 0.80 |
| `clock` at tt, apart | 257.9 s | 144.7 s | 0.56 |
| `clock` at ss, pair | 236.9 s | 146.0 s | 0.62 |
| `clock` at ff, pair | 199.7 s | 135.1 s | 0.68 |
| `ramp` at tt, apart | 888.4 s | 609.1 s | 0.69 |
| `ramp` at ss, pair | 916.5 s | 636.3 s | 0.69 |
| `ramp` at ff, pair | 943.4 s | 741.6 s | 0.79 |
| `ramp` at ff, bench clock 1 ps later, pair | 747.5 s | 559.3 s | 0.75 |
| `ramp` at ff, 10 ps, pair | 1206.1 s | 925.8 s | 0.77 |
| `clock_mismatch`, samples 1 and 2, pair | 243.9 s | 164.4 s | 0.67 |
| `clock_mismatch`, samples 1 and 2, apart | 285.4 s | 172.4 s | 0.60 |
| `clock_mismatch`, ten samples, two at once | | 732.4 s | |
| `signoff/clkrx.toml` `clock` at tt, apart | 131.7 s | 85.1 s | 0.65 |
| `signoff/clkrx.toml` `clock` at ss, pair | 100.6 s | 65.6 s | 0.65 |
| `signoff/clkrx.toml` `clock` at ff, pair | 97.0 s | 80.0 s | 0.82 |
| `signoff/clkrx.toml` `clock` at ff, bench clock 1 ps later, pair | 131.2 s | 96.1 s | 0.73 |
| lane's settle at tt, pair | 122.7 s | 105.7 s | 0.86 |

The lane's settle was run as `clock_bench.settle` on the netlist and header of a `clock` run, outside signoff. Standalone with `rusage`, its load time per Newton iteration fell from 2.86 ms to 2.19 ms (0.77, close to the ratio of transistors), while 3 % more iterations offset part of it. Over the pairs the cost is about 0.69 of what it was for `clock`, 0.74 for `ramp`, 0.67 for `clock_mismatch`, 0.74 for the settle of `signoff/clkrx.toml` and 0.86 for the lane's settle.

## Pump-swap fault on the drawn block

The pump-swap fault (`tests/faults/pump_swapped.patch`, still built with `make layout`) moved from `signoff/indar.toml`, where it reran the whole bench `clock` (settle, gain run and pump sweeps) at three corners, to `signoff/clkrx.toml`, where it reruns the 160 ns settle at 20 ps and fails `clkrx_skew_settled`. With the merged slicers that settle costs 0.54 of a `clock` run over the three corners (230.7 s against 426.7 s in the runs above). On a copy of commit b547936 with the patch applied and the layout drawn again, `signoff sim signoff/clkrx.toml clock --corner tt` read a settled skew of 257.35 ps against the 20 ps limit, with `vctl` at 0.106 V, in 93.3 s of CPU time. The same command read 30.94 ps at ss, where the swapped loop is still moving at the end of the run, and 285.97 ps at ff (76.1 s and 81.8 s), so the fault now fails at all three corners. Bench `clock` had read 18.9 ps at ss, under the limit, in the CI run of commit 1eb5f48.

## Projection for CI after the merge

Scaled by the ratios above, the CI run of commit 1eb5f48 (139.0 CPU-minutes) loses about 10.8 CPU-minutes in `ramp` (41.9 to 31.1), 6.3 in `clock_mismatch` (19.2 to 12.9), 3.4 in `clock` (11.1 to 7.7), 1.6 in `signoff/clkrx.toml` (6.1 to 4.5), 7.6 with the fault (12.2 to about 4.6, its layout and extraction included) and about 1.0 in the lane's settles, about 31 in all, which leaves about 108 CPU-minutes. The later runs of 157 CPU-minutes would lose about 35 and end near 122. No CI run has been made on these changes. What is left is about 31 CPU-minutes of ramp, 23 of lane, 13 of mismatch samples, 12 of the model bench with its fault and 10 of offset samples.

The offset deck (76 transistors, 28 decisions of 2.35 ns at 5 ps a sample) took 22.7 s for one sample standalone, 13,860 time points and 35,670 iterations, of which 20.3 s loading the devices, so its cost follows the decisions and their points. It was not changed.

## CI run with the merged slicers, the moved fault and the flow

The clean-clone CI run of commit 8358fdd (`time bash .ci/run`, empty home directory, 8 cores) was green in 27 min 2 s and 134.9 CPU-minutes of user time (1.4 of system), with the logic's OpenROAD flow in it. The spans of the bench folders, in minutes:

| Bench | 1eb5f48 | 8358fdd | Ratio |
|---|---|---|---|
| `ramp` | 41.9 | 35.3 | 0.84 |
| `lane` | 24.4 | 25.6 | 1.05 |
| `clock_mismatch` | 19.2 | 16.9 | 0.88 |
| `clock` | 11.1 | 8.1 | 0.73 |
| `offset` | 10.0 | 10.7 | 1.07 |
| `model` | 8.9 | 10.1 | 1.13 |
| pump-swap fault | 12.2 (bench `clock`) | 3.1 (settle of `signoff/clkrx.toml`) | 0.25 |
| `signoff/clkrx.toml` settle | about 6 | 4.0 | 0.67 |
| `flow` | | 16.4 CPU-minutes (9.3 of wall time on two threads) | |

The benches that did not change (`offset`, `model`, `lane`) ran 5 to 13 % slower than in the run of commit 1eb5f48, so the ratios of the changed ones understate the cut that the paired single runs above show (0.69 to 0.74). Without the flow the run would have taken about 118.5 CPU-minutes, which leaves about 15 CPU-minutes for a short-route lane at tt (about 10) under the 150 allowed on a machine of this speed. A second clean-clone run of commit 68425b9, whose circuits, benches and figures are those of 8358fdd (documents, pending text and one logic-bench routine changed), was green in 32 min 24 s and took 155.0 CPU-minutes (1.6 of system), above the 150 allowed. Every bench ran longer: ramp 38.5, lane 30.3, clock_mismatch 17.1, offset 10.3, model 10.9, clock 11.9 minutes of span, and the flow 19.1 CPU-minutes against 16.4. No other job ran on the machine during either run. The row `ci_cost` therefore stays in `signoff/pending` with both runs.

## Parallel fingers merged in the clock decks

The extracted clock receiver holds 217 transistor fingers, each its own instance of the kit's PSP model, and a clock deck spends about 92 % of its CPU time loading the devices. Every clock deck outside a mismatch sample (the settle and gain runs of `clock`, both ramp runs, the settle of `signoff/clkrx.toml`, the lane's settle and the model's clock-path run) now includes the netlist that `indar.spice.merge_parallel` writes beside the run as `cells_merged.spice`. Transistors of one subcircuit on the same four nets and of the same size become one instance whose `m` is their number, with their junction areas and perimeters averaged, so that the instance carries their sum. Source and drain are swapped to match where the junctions are given, because the model is symmetric. The 18 dummies with all four terminals on one net carry no current and are left out. The receiver then holds 83 instances in place of 217, and a clock deck 160 in place of 294 (its schematic leaves hold no parallel transistors).

Mismatch samples keep the netlist as given, because the kit draws the mismatch of every instance apart and in netlist order. A merged instance would draw once for all its fingers, and every later instance would get another draw, so `clock_mismatch` runs the same decks as before.

The kit computes the junctions of an instance without `as` from its finger count, and with an even count it gives the source the outer diffusions. Such instances keep their orientation. A first version swapped them too, which turned the CTLE's output short switches (2 and 16 fingers) around and moved every slicer distance of the lane by 0.77 mV at tt.

The runs below are `signoff sim` on the extracted receiver, before (commit 5339649) and after (commit 726ccc1), on the 8-core machine with other jobs beside them (load 5 to 10). The table gives the CPU time (user) of each command. Runs marked as a pair started together, and the others ran one after the other.

| Run | Before | After | Ratio |
|---|---|---|---|
| `ramp` at tt, pair | 843.0 s | 484.1 s | 0.57 |
| `ramp` at ss, pair | 948.5 s | 551.2 s | 0.58 |
| `ramp` at ff, pair | 1001.3 s | 519.8 s | 0.52 |
| `clock` at tt, pair | 252.9 s | 140.8 s | 0.56 |
| `clock` at ss, pair | 232.3 s | 143.9 s | 0.62 |
| `clock` at ff, pair | 214.2 s | 107.0 s | 0.50 |
| `signoff/clkrx.toml` `clock` at tt | 140.8 s | 73.5 s | 0.52 |
| `signoff/clkrx.toml` `clock` at ss | 130.8 s | 85.3 s | 0.65 |
| `signoff/clkrx.toml` `clock` at ff | 168.2 s | 95.4 s | 0.57 |

Over the three corners `ramp` takes 0.56 of its time (1555 s against 2793 s), `clock` 0.56 (392 s against 699 s) and the settle of `signoff/clkrx.toml` 0.58 (254 s against 440 s).

The loop-off runs of `ramp`, the settle of `signoff/clkrx.toml` at ss and every figure of `clock` at tt, ss and ff read the same before and after to the printed digits (0.0001 ps at most). The table gives the skews of the ramp and the figures that moved.

| Figure | Before | After |
|---|---|---|
| `ramp` at tt, largest skew in the ramp | 3.58 ps | 4.13 ps |
| `ramp` at tt, skew before the ramp | 0.7653 ps | 0.7653 ps |
| `ramp` at ss, largest skew in the ramp | 5.78 ps | 5.78 ps |
| `ramp` at ff, largest skew in the ramp | 4.43 ps | 4.43 ps |
| `ramp` at ff, skew before the ramp | 1.246 ps | 1.225 ps |
| `signoff/clkrx.toml` at tt, settled skew | 2.534 ps | 2.523 ps |
| `signoff/clkrx.toml` at tt, settled mean | −2.038 ps | −2.020 ps |
| `signoff/clkrx.toml` at tt, loop-off skew | 55.70 ps | 55.55 ps |
| `signoff/clkrx.toml` at ff, settled skew | 4.278 ps | 4.307 ps |
| `signoff/clkrx.toml` at ff, settled mean | −3.512 ps | −3.476 ps |
| `signoff/clkrx.toml` at ff, loop-off skew | 82.60 ps | 82.62 ps |

At tt the closed-loop ramp ran point for point the same for its first 500 ns. After that rounding changed the step sequence, and single cycles moved by up to 0.8 ps (rms 0.1 to 0.2 ps) while the mean over each 100 ns stayed within 0.03 ps. The largest skew is a maximum over 640 cycles, so it took one such cycle and read 0.55 ps higher. That lies within the 0.79 ps by which the 20 ps step reads the same figure above a 10 ps reference (section "One slicer instance for each phase"). The settles at 20 ps moved by 0.15 ps at most, within the 0.4 ps by which that step reads the loop-off skew below the 10 ps reference.

## Step and tolerance trials on the settle

Each run below is the 140 ns settle of bench `clock` at tt, run from Python on the netlist and header of a `clock` run (commit 5339649), with the loop-off, settled and window figures of `clock_bench.settled`. The 10 ps row is the reference, and the other rows change one setting of the 20 ps settle. The CPU times come from runs at different times and loads, so the time points and Newton iterations compare them better. The 20 ps run took 127 s when it ran beside the first merged run (80 s), and the two merged runs of the last rows ran side by side. The first merged version kept source and drain as drawn and so left 118 instances.

| Setting | Time points | Iterations | CPU time | Settled skew | Settled mean | Loop-off skew |
|---|---|---|---|---|---|---|
| 10 ps step (reference) | 15,068 | | | 2.349 ps | −1.165 ps | 56.09 ps |
| 20 ps step | 8,444 | 31,566 | 108 s, 127 s | 2.306 ps | −1.185 ps | 55.70 ps |
| 30 ps step | 6,558 | 26,115 | 109 s | 5.347 ps | −2.664 ps | 57.67 ps |
| 20 ps, `reltol=3e-3` | 8,080 | 29,515 | 101 s | 2.120 ps | −1.017 ps | 55.21 ps |
| 20 ps, `abstol=1e-9`, `vntol=1e-5` | 8,416 | 30,730 | 116 s | 2.301 ps | −1.164 ps | 55.60 ps |
| 20 ps, fingers merged to 118 instances | 8,398 | 31,434 | 80 s | 2.281 ps | −1.175 ps | 55.55 ps |
| the same, print step 20 ps | 8,395 | 31,428 | 81 s | 2.281 ps | −1.175 ps | 55.55 ps |
| 20 ps, fingers merged to 83 instances | 8,398 | 31,433 | 62 s | 2.281 ps | −1.175 ps | 55.55 ps |

The 30 ps step saved a fifth of the points but needed more iterations for each and read the settled skew 3 ps high. The looser tolerances saved 3 to 7 % of the iterations and moved the loop-off skew by 0.5 ps at `reltol=3e-3`. The print step does not change the step sequence, because every deck gives its maximum step. None of these was kept. The operating point takes 843 iterations, 2.6 % of the run. The probes and the written table cost nothing that shows beside the device loading.

## Offset trim search, narrow starts

The threshold searches now start inside the range that the bisection over the whole range reaches after its first steps: the untrimmed threshold inside ±75 mV (one step fewer) and each trim-code threshold inside 5 mV of zero (two steps fewer each). A threshold inside takes the same steps to the same result. A result in the last step at the edge of the narrow range repeats the search over the whole range, so a threshold outside costs more decisions but reads the same. The 30 samples of `signoff sim signoff/indar.toml offset --corner tt --samples 30 -j 1` (schematic, commit 5339649 against commit d5b10eb, the two commands side by side) printed the same LSB, untrimmed and trimmed offset, trim codes and thresholds in every sample, digit for digit. They took 728 decisions against 850 and 776.7 s against 905.1 s of CPU time (0.86). Two samples repeat their trim-code searches (39 decisions against 30), because codes −1 and 0 lie 15.8 mV apart in one of them (the DAC's carry into its top bit) and the trimmed offset reads 7.11 mV, worst of the 30. The untrimmed offsets reach 52 mV, so a start inside ±37.5 mV repeated too many searches and was dropped.

## Lane with the merged settle

The lane's clock settle goes through `clock_bench.settle`, so it now runs on the merged netlist at its 20 ps step. `signoff sim signoff/indar.toml lane --corner tt` before (commit 5339649) and after (commit 726ccc1) printed the same 128 compared bits without errors and 2.126 pJ/bit. The settled `vctl` read 0.52782 V against 0.52785 V and the clock path 900.00 ps against 900.03 ps, and through them the smallest eye read 86.56 mV against 86.54 mV, the worst slicer distance 2.556 mV against 2.561 mV and the sampling skew −2.405 ps against −2.418 ps. These moves lie well inside those of the lane's own step change (0.04 mV of eye and 0.33 ps of skew, section "Lane transient step"). The model bench's clock-path run uses the same deck. `signoff sim signoff/indar.toml model --corner tt`, before and after side by side, took 211.1 s and 209.4 s, and its figures moved by 0.015 ps at most (loop-off clock path 847.92 ps, aperture 28.278 ps against 28.281 ps, timing margin 0.135911 UI against 0.135912 UI).

## Lane transient settings

The lane transient was rerun by hand from the folder of `signoff sim signoff/indar.toml lane --corner tt` (commit 5339649, extracted receiver), with every other deck and the logic's training read from that run, so each trial changes the transient alone. The unchanged deck printed all 105 figures of the signoff run, digit for digit. It takes 10,186 time points and 36,220 Newton iterations over 88.25 ns.

| Setting | Time points | Iterations | CPU time | Ratio |
|---|---|---|---|---|
| as run, 10 ps step | 10,186 | 36,220 | 496.3 s | |
| netlist merged, pair with the row above | 10,186 | 36,212 | 437.4 s | 0.88 |
| netlist merged, `reltol=2e-3`, pair with the unchanged deck (452.7 s) | 10,091 | 35,066 | 395.9 s | 0.87 |
| netlist merged, 12.5 ps step | | | more than 915 s, stopped | |

The merged netlist removes 134 of the lane's 1021 transistor instances (the receiver's fingers and dummies), since the lane's schematic leaves hold no parallel transistors. With the CTLE's short switches kept as drawn, every printed figure of the lane read the same to the sixth digit. `reltol=2e-3` moved the smallest eye by 0.06 mV, the worst slicer distance by 0.04 mV (0.08 mV on one slicer), the sampling skew by 0.03 ps and the energy by 0.00003 pJ/bit, with 0 errors in 128 bits. The 12.5 ps step was stopped after it had used 15 CPU-minutes, twice the run at 10 ps, so the lane keeps 10 ps. `reltol=2e-3` adds little to the merged netlist, and neither setting reaches a fifth, so the lane transient is bound by its time points at the 10 ps step. The lane deck takes the merged netlist with `merged=True` in its call of `Workspace.preamble`.

## Mismatch samples

`clock_mismatch` keeps the netlist as given, and `signoff sim signoff/indar.toml clock_mismatch --corner tt --samples 10` printed the same figures before (samples 1 and 2, commit 5339649) and after (all ten, commit 726ccc1). No cut of these runs was found that keeps every draw. The step and tolerance trials above move the settled figures by more than they save, and the 160 ns stop is set by the approach (section "Faster loop and shorter clock runs"). A held `vctl` start was not run. It would shorten the approach, and the window would then lose the tail of the approach that it still holds at 160 ns, which moved six of ten samples by 0.6 ps to 1.6 ps when the stop was cut to 140 ns (same section). On the circuit of commit 5339649, whose bias cell gained a ninth mirror output and so gives every later instance another draw, the ten samples at tt read a worst settled skew of 14.62 ps (sample 3), a sigma of the settled mean of 8.60 ps and |mean| + 3 sigma of 26.3 ps, so row `skew_mismatch_yield` fails at tt on this draw (16.6 ps in the CI run of commit 5bc6605).

## Projection for CI with the merged decks

Scaled by the paired ratios above, the CI run of commit 5bc6605 (144.6 CPU-minutes) loses about 15.3 CPU-minutes in `ramp` (34.5 to 19.2), 3.8 in `clock` (8.7 to 4.9), 2.3 in the settle of `signoff/clkrx.toml` (5.4 to 3.1), 2.2 with the pump-swap fault, which reruns that settle (5.3 to 3.1), and 1.4 in `offset` (10.0 to 8.6). The lane's settle (four runs with `lane_short`) and the model's clock-path runs lose about 3 more, about 28 CPU-minutes in all, which leaves about 117 CPU-minutes (about 126 from the run of 154.5). The merged netlist in the lane transient would take about 3 more. Every clock settle that the phase addition adds to the model and lane runs costs about 0.57 of what it would have. No CI run has been made on these changes.

## Model bench profile and the phase run over half the codes

The model bench at tt before this change (`signoff sim signoff/indar.toml model --corner tt --out build/base/model_tt`, commit f5310a9, clock receiver extracted by Magic) took 397.9 CPU-seconds of user time. It ran alone at 100 % of one core, so the times at which each deck was written and its log closed give the cost of each run. The table lists them.

| Run | Time | Share |
|---|---|---|
| clock settle at code 0, 180 ns | 87.0 s | 22 % |
| staircase for the large-signal curve | 14.1 s | 4 % |
| DAC operating points and slicer aperture | 5.2 s | 1 % |
| in-situ threshold ramp | 45.9 s | 12 % |
| slicer, CTLE and clock receiver `.noise` | 9.6 s | 2 % |
| `.ac` of both routes | 23.7 s | 6 % |
| interpolator phase run, 64 codes | 131.5 s | 33 % |
| drift `.ac` and `clkb` at two supplies | 21.3 s | 5 % |
| six trainings and the figures | 58.0 s | 15 % |
| start and merged netlist | 1.8 s | 0.5 % |

The phase run is the largest part. It now runs codes 0 to 31 only, and each code c + 32 takes φ(c) + T/2, because it inverts both quadrature signs and so gives the same edge half a period later. Codes 0 to 31 are read from the same segments of the same deck as before, so their phases are equal to the last digit (checked at tt against the 64-code run above). The two runs were timed side by side at each corner on the extracted receiver, with the lane's clock load, from a development script that calls the bench functions (folders `build/dev/pair64/C` and `build/dev/pair32/C`). The table gives their CPU time. The 32-code run costs more than half, because the operating point and the settling periods before the first step do not shrink.

| Corner | 64 codes | 32 codes | Ratio |
|---|---|---|---|
| tt | 146.0 s | 80.5 s | 0.55 |
| ss | 119.3 s | 61.3 s | 0.51 |
| ff | 152.7 s | 69.5 s | 0.46 |

The half-period estimate was checked at every corner against the 64-code run and against a development run of all 64 codes held 10 periods each, lead included (folders `build/dev/phases64/C` and `build/dev/reference10/C`). The table gives the results, where e(c) is φ(c + 32) − φ(c) − T/2 and the errors are taken against the 10-period run.

| Figure | tt | ss | ff |
|---|---|---|---|
| largest \|e(c)\| in the 64-code run | 3.76 ps (c = 0) | 3.77 ps (c = 21) | 3.45 ps (c = 16) |
| mean e(c) in the 64-code run | +1.01 ps | +0.92 ps | +0.97 ps |
| e(c) in the 10-period run | −0.17 to +3.62 ps | +0.45 to +2.97 ps | +0.19 to +3.43 ps |
| 64-code run, codes 32 to 63, mean and largest error | −5.1, 9.6 ps | −3.6, 9.1 ps | −4.4, 9.0 ps |
| half-period estimate, codes 32 to 63, mean and largest error | −5.6, 9.5 ps | −4.1, 8.3 ps | −4.9, 9.6 ps |

The estimate therefore lies about 0.5 ps further from the settled phase than the 64-code reading on average, while both read the phase 4 to 5 ps early against a code held 10 periods, which is the receiver's memory of the step (phase interpolator design notes, section 3). The lanes train from reset at the lane's pad phase, and their codes lay below 32 at every corner in the CI run of commit 451b6d7 (26, 17 and 20 on the long route, 10 on the short one), where the instants are unchanged, so `lane_instant_error` (4.62 ps worst) keeps its margin. The lane at tt on this change trained code 26 and read 3.18 ps, as before (link model design notes, section 12). A trained code of 32 or more would move the lane's t(c) by at most the 3.8 ps of the table. The model bench's trainings at ss end on codes 32 and 33 (section 12 of the link model design notes), whose instants lie 1.6 ps earlier than in the 64-code run at code 33.

The interpolator's jitter term adds one `.noise` run at code 0 to every model and lane run, 7.1 s at tt. The model bench at tt with both changes (`signoff sim signoff/indar.toml model --corner tt`, commit 985cc13) was run side by side with the bench of commit f5310a9 from an exported copy of that commit, so both saw the same load (folders `build/pair/new_tt` and `build/pair/old_tt`). It took 303.9 CPU-seconds against 375.4, a ratio of 0.81, and both printed the same figures as their single runs (329.8 and 397.9 CPU-seconds). In CI eight runs take the phase run: `model` at three corners and its boost fault at ss, `lane` at three corners and `lane_short` at tt. At the 71.5 CPU-seconds that the paired model runs differ by, CI loses about 9.5 CPU-minutes, or about 8.0 from the paired phase runs of the table (three runs at tt, three at ss and two at ff) less 7 CPU-seconds a run for the `.noise` run. No clean-clone CI run has been made on this change.
