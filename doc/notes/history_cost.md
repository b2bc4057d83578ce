# Simulation cost history notes

These are the cost figures that the datasheet's section 9 gave beside the CI run of commit 5bc6605: the earlier CI runs and the paired single runs that measured each change. The simulation cost notes describe every change and trial.

## 1. CI runs

The table gives the user time of `time bash .ci/run` on a clean clone with 8 cores, against the 150 CPU-minutes allowed.

| Run | CPU-minutes, user | Note |
|---|---|---|
| commit 1eb5f48 | 139.0 | |
| commit 68425b9 | 155.0 | the same state as commit 8358fdd |
| commit 8358fdd | 134.9 | no short-route lane, flow 16.4 CPU-minutes |
| commit 5bc6605 | 144.6 | short-route lane 9.3 and flow 14.3 CPU-minutes, 3.6 % to spare |
| commit 8a3d324 | 154.5 | same circuits as 5bc6605, every bench 5 to 11 % longer |

From the run of commit 8358fdd to that of commit 5bc6605 the model bench fell from 10.1 to 6.2 minutes, because its small-signal runs now simulate the lane's data path alone (the whole lane's operating point took about 12 s of every `.ac` run, and the transfer is the same to 3e-7), and the flow fell from 16.4 to 14.3 CPU-minutes. The replica's dummy load in wide fingers cut the extracted block from 250 to 216 fingers, and paired `clock` runs at tt took 0.88 and 0.90 of their earlier time. The lane took 28.8 minutes against 25.6, and the unchanged `offset` 10.0 against 10.7, so the spread between runs on this machine is about 10 %.

## 2. One slicer instance for each phase

Between the CI runs of commits 1eb5f48 and 8358fdd the three slicers of each phase in every clock deck became one instance with `m=3`, which the clock sees as the same load, and the pump-swap fault reruns the settle of `signoff/clkrx.toml` in place of bench `clock`. The table gives the CPU time (user) of single `signoff sim` runs on this machine at one corner, before (commit b5f4e1a) and after (commit b547936) these changes, with up to four runs at once and other jobs beside them. They are not a CI run. The figures at the 10 ps step of bench `clock` did not change, and those at 20 ps and 15 ps moved by 0.64 ps at most, within the error of those steps (simulation cost notes, section "One slicer instance for each phase").

| Bench | Corner | Before | After |
|---|---|---|---|
| `clock` | tt | 3.03 min | 2.43 min |
| `clock` | ss | 3.95 min | 2.43 min |
| `clock` | ff | 3.33 min | 2.25 min |
| `ramp` | tt | 14.81 min | 10.15 min |
| `ramp` | ss | 15.28 min | 10.61 min |
| `ramp` | ff | 15.72 min | 12.36 min |
| `clock_mismatch`, samples 1 and 2 | tt | 4.07 min | 2.74 min |
| `clock` of `signoff/clkrx.toml` | tt | 2.20 min | 1.42 min |
| `clock` of `signoff/clkrx.toml` | ss | 1.68 min | 1.09 min |
| `clock` of `signoff/clkrx.toml` | ff | 1.62 min | 1.33 min |
| fault `pump_swapped` | tt | 3.03 min (`clock`) | 1.56 min (`clock` of `signoff/clkrx.toml`) |

Scaled by the ratios of these runs, the CI run of commit 1eb5f48 would have taken about 108 CPU-minutes in place of 139.0, and the later runs of about 157 CPU-minutes about 122. The CI run of commit 8358fdd took 134.9 CPU-minutes with the flow's 16.4, so about 118.5 without it, on a day when the unchanged benches ran 5 to 13 % slower than in the run of commit 1eb5f48.

## 3. Single runs of the clock bench

Two runs of `signoff sim signoff/indar.toml clock --corner tt` on commit 9f0c2e3, with and without the main spines' resistance and under a heavier load, took 229.4 s and 213.0 s of CPU, against the 158.5 s and 158.6 s of the paired runs in the clock receiver layout notes (section 4). Single runs on this machine therefore spread by about 10 %, and only paired ratios are given for a change.

## 4. Bench costs before the CI run of commit c11a7f0

The model bench at commit f678876, with the two retrainings, took the CPU times in the table. These runs were not paired with runs of the earlier bench.

| Run, CPU time (user) | tt | ss | ff |
|---|---|---|---|
| `signoff sim signoff/indar.toml model --corner C --out build/model_C`, commit f678876 | 412.6 s | 324.5 s | 357.8 s |

Each bench in the CI run of commit 5bc6605, before the phase addition, took the times in the next table, read from the span of its files.

| Bench | Runs | Budget for each run | Each run in CI | Total in CI |
|---|---|---|---|---|
| `clock` of `signoff/clkrx.toml` (settle only) | 3 corners | 2 min | 1.65 to 1.95 min | 5.4 min |
| `clock` of `signoff/clkrx.toml`, fault `pump_swapped` | 3 corners | 2 min | 1.71 to 1.87 min | 5.3 min |
| `ctle` | 3 corners | 1 min | 0.22 to 0.27 min | 0.8 min |
| `clock` | 3 corners | 2 min | 2.61 to 3.12 min | 8.7 min |
| `ramp` | 3 corners | 4 min | 11.00 to 11.85 min | 34.5 min |
| `clock_mismatch` | 10 samples | 2 min | 1.48 to 1.95 min | 17.2 min |
| `offset` | 30 samples | 40 s | 16 to 28 s | 10.0 min |
| `model` | 3 corners | 5 min | 1.99 to 2.25 min | 6.2 min |
| `model`, fault `ctle_boost_bit` | ss | 5 min | 2.10 min | 2.1 min |
| `lane` | 3 corners | 12 min | 9.27 to 9.98 min | 28.8 min |
| `lane_short` | tt | 12 min | 9.26 min | 9.3 min |
| `logic` | once | 3 min | 0.98 min | 1.0 min |
| `logic`, fault `search_lowest` | once | 3 min | 1.06 min | 1.1 min |
| `flow` | once | 10 min | 8.09 min on two threads, 14.3 CPU-minutes | 14.3 min |

The whole of CI took the times below. The run of commit 8a3d324, whose only change to code after 5bc6605 read the kickback pull through one helper, printed the same figures with every bench 5 to 11 % longer. The phase addition's run of commit 451b6d7 took 59 min 6 s and 271.8 CPU-minutes while three model phase sweeps and one interpolator bench shared the machine. `signoff run --release` on both configurations, run once in the CI clone of commit 5bc6605 after CI, ended SIGNOFF PASS.

| Run | Wall time | CPU-minutes, user | CPU-minutes, system |
|---|---|---|---|
| commit 5bc6605 | 28 min 51 s | 144.6 | 1.4 |
| commit 8a3d324 | 30 min 38 s | 154.5 |  |
