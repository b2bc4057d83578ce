# Link model history notes

These are the link model's block figures that the datasheet's section 4.2 gave before the DAC's gate resistors, and the earlier runs of its plots.

## 1. Block figures before the DAC's gate resistors

The table gives the block figures that the model took in the CI run of commit 1eb5f48 (bench `model`, clock receiver extracted, every other leaf on the schematic). The gate resistors changed the threshold steps, the threshold range and the noise of the slicer's input stage. The other rows are still the datasheet's.

| Figure | tt | ss | ff |
|---|---|---|---|
| Threshold step, in situ, at the clock edge | 3.18 mV | 3.27 mV | 3.08 mV |
| Threshold range, code −128 to +127, at the clock edge | −406 to 404 mV | −417 to 417 mV | −392 to 395 mV |
| Threshold at code 0, at the clock edge | 0.78 mV | 1.54 mV | 2.99 mV |
| Threshold step, in situ, one aperture delay after the edge | 2.89 mV | 3.02 mV | 2.78 mV |
| DAC's own output step | 2.57 mV | 2.74 mV | 2.46 mV |
| Clock rise at the slicers, 20 to 80 %, loop off | 56.4 ps | 76.1 ps | 45.1 ps |
| Slicer aperture delay after the clock's mid-rail crossing | 28.2 ps | 38.3 ps | 23.1 ps |
| Slicer integration time | 75 ps | 104 ps | 57 ps |
| Noise at the slicer inputs, CTLE path, long route | 0.40 mV rms | 0.43 mV rms | 0.38 mV rms |
| Noise of the slicer's input stage | 0.48 mV rms | 0.58 mV rms | 0.44 mV rms |
| Noise sigma in total, long route | 0.62 mV rms | 0.72 mV rms | 0.58 mV rms |
| Jitter sigma, 1 ps rms of bench jitter included | 1.0004 ps | 1.0031 ps | 1.0002 ps |
| Clock path delay, loop off | 848 ps | 1111 ps | 682 ps |
| Largest departure of the large-signal curve from a level mean | 0.60 % | 0.70 % | 0.53 % |

In that run the step at the edge was 23 % larger than the DAC's own output step at tt. With the gate resistors the step one aperture delay after the edge equals the DAC's own step within the ramp's resolution (datasheet, section 5.3). The model's total noise at tt was 0.62 mV rms from the resized clock drivers until the gate resistors, against the 0.60 mV rms that the logic bench's case file of revision eb3ef9a holds.

## 2. Plots

The bathtub plot `doc/bathtub_tt.png` was first drawn on the earlier clock drivers (commit 0438713), and the run on the circuit of commit e775ec0 drew the same plot.

The datasheet's bathtub plot was drawn again at commit 621b3f0 with the interpolator's jitter in the model (link model design notes, section 5). The earlier plot came from `python3 -m indar.lane --corner tt --model-only --bathtub doc/bathtub_tt.png` on the circuit of commit e775ec0.

## 3. Model figures before the interpolator's jitter

Before the model's jitter term held the interpolator's random jitter, the CI run of commit 5bc6605 read the same model eyes at the phase and at ±20 ps on the long route as the run of commit 1eb5f48, and a timing margin of 0.136 UI at tt and 0.119 UI at ss, with 1.00 ps rms of jitter.

## 4. Phase training on the model before design review H1

The model bench of the CI run of commit 451b6d7 (clock receiver extracted) trained six times at each corner on the rule of that commit (sixteen coarse codes, the first widest run at 7/8 of the largest coarse height, each end refined by one code, centre rounded down plus two codes). The trainings were the long route from four pad phases a different part of a step apart, with offsets of +50 mV and −50 mV, and the short route at both offsets. No training set a phase flag, and the trained instants lay 54.0 ps (tt), 18.4 ps (ss) and 57.5 ps (ff) inside the nearer edge of the model's window at 1e-12, so `phase_margin` was missed at ss (sampling phase notes, section 12). After training the sampling instant moved against the data by −35.5, −33.2 and −26.0 ps per 100 mV of supply at tt, ss and ff. `make phase-sweep` (model, schematic clock receiver, commit 2369cdd's notes) trained both routes from eight pad phases an eighth of a step apart at each corner with no flag and at least 53.6 ps of margin (sampling phase notes, section 11).

That rule took 18 probes, or 16 when every coarse code passed or none reached 4 codes, and the phase step took about 48,000 cycles of `clk320` (150 µs) on an open eye: 47,676 to 48,119 cycles in the logic bench on a case file with the model's waveforms (`python3 -m indar.logic_bench --links FILE` at commit 4d85cbf), and 47,660 to 48,120 cycles at tt and ss in development runs of the model bench. A whole bring-up on an open eye took about 91,000 cycles (284 µs). With eight coarse codes four apart, one training from pad phase 3T/4 + 3T/256 with every slicer offset at −50 mV had found the plateau at tt and set a code 486 ps after the optimum, 260 ps outside the window's late edge, and sixteen coarse codes two apart were taken for it. Clearing `manual` returned the phase to its last trained code and the DACs to their trained codes, with `ready` left high (design review, case H4).

The fraction and centre shift of that rule were chosen on development runs of the model bench's training with the logic copied and its centre shift set, on the model of the transistor schematics with the 16-code sweep, at commit da98467. The table gives the smaller margin to the window at 1e-12 over ten trainings at each corner: the model bench's six and the long route from pad phases T/512, 3T/512, 5T/512 and 7T/512.

| Fraction, centre shift | tt | ss | ff |
|---|---|---|---|
| 3/4, +1 | −249 ps (plateau) | 31.4 ps | 125 ps |
| 7/8, 0 | 25.1 ps | 28.3 ps | 113 ps |
| 7/8, +1 | 51.7 ps | 31.4 ps | 88.0 ps |
| 7/8, +2 (chosen then) | 55.5 ps | 35.9 ps | 63.2 ps |

At 7/8 the run's centre lay within 10 ps of the model's optimum on the long route, while the window's centre lay 33 to 39 ps after it at tt and ss, so a shift of two codes (about 49 ps) was taken. The model bench at each corner with that setting in a development copy of the logic (commit bcffa23 for tt and ss and 88fc1ce for ff, model on the transistor schematics) set no phase flag and read a smallest margin of 54.8, 35.9 and 52.5 ps at tt, ss and ff. The model's window at 1e-12 on the long route was then −34 to +112 ps at tt, −34 to +99 ps at ss and −505 to +104 ps at ff, without the interpolator's jitter.

## 5. Model figures before the CI run of commit c11a7f0

The block figures that the model takes came from several runs, named in the last column: `signoff sim signoff/indar.toml model --corner tt` at commit 4fb0a94 and the lane runs at ss and ff at commit a9559ff for the rows that the DAC's gate resistors changed, `signoff sim signoff/indar.toml model --corner C --out build/model_C` at commit f678876 for the interpolator's jitter, and bench `model` in the CI run of commit 1eb5f48 for the others.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Threshold step, in situ, at the clock edge | 2.81 mV | 3.04 mV | 2.71 mV | 4fb0a94, a9559ff |
| Threshold step, in situ, one aperture delay after the edge | 2.55 mV | 2.81 mV | 2.44 mV | 4fb0a94, a9559ff |
| Kickback pull k | 9.33 % | 7.58 % | 10.10 % | 4fb0a94, a9559ff |
| DAC's own output step | 2.57 mV | 2.74 mV | 2.46 mV | CI 1eb5f48 |
| Clock rise at the slicers, 20 to 80 %, loop off | 56.4 ps | 76.1 ps | 45.1 ps | CI 1eb5f48 |
| Slicer aperture delay after the clock's mid-rail crossing | 28.2 ps | 38.3 ps | 23.1 ps | CI 1eb5f48 |
| Slicer integration time | 75 ps | 104 ps | 57 ps | CI 1eb5f48 |
| Noise at the slicer inputs, CTLE path, long route | 0.40 mV rms | 0.43 mV rms | 0.38 mV rms | CI 1eb5f48 |
| Noise of the slicer's input stage | 0.52 mV rms | 0.62 mV rms | 0.49 mV rms | 4fb0a94, a9559ff |
| Noise sigma in total, long route | 0.66 mV rms | 0.75 mV rms | 0.62 mV rms | 4fb0a94, a9559ff |
| Jitter sigma of bench clock and clock receiver | 1.0004 ps | 1.0031 ps | 1.0002 ps | CI 1eb5f48 |
| Interpolator's random jitter (`clkpi_jitter_ps`) | 1.756 ps | 2.017 ps | 1.870 ps | f678876 |
| Jitter sigma in total (`jitter_ps`) | 2.021 ps | 2.253 ps | 2.121 ps | f678876 |
| Clock path delay, loop off | 848 ps | 1111 ps | 682 ps | CI 1eb5f48 |
| Largest departure of the large-signal curve from a level mean | 0.60 % | 0.70 % | 0.53 % | CI 1eb5f48 |

The model's figures of the present circuit came from `signoff sim signoff/indar.toml model --corner C --out build/model_C` at commit f678876 (phase rule of commit 0d08a45), with the long route's window at ss and ff from commit 985cc13.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Smallest eye at the model's optimum, long route (`eye_height_mv`) | ≥ 45 mV at ss | 96.2 mV | 97.2 mV | 80.3 mV |
| Long route's window at 1e-12, from the optimum |  | −28.5 to +109.2 ps | −26.6 to +94.5 ps | −497.7 to +99.3 ps |
| Timing margin at an estimated 1e-12 (`timing_margin_ui`) | ≥ 0.2 UI (stretch) | 0.125 UI | 0.104 UI | 0.620 UI |
| Phase flags and time-outs, eight trainings (`phase_flags`) | = 0 | 0 | 0 | 0 |
| Trained instant inside the window, worst side (`phase_margin_ps`) | ≥ 20 ps | 58.1 ps | 35.1 ps | 52.2 ps |

The figures of each route came from bench `model` in the CI run of commit 1eb5f48, with the jitter of the bench clock and the clock receiver alone (1.00 ps) and the noise sigma before the DAC's gate resistors.

| Figure | Limit | long, tt | long, ss | long, ff | short, tt | short, ss | short, ff |
|---|---|---|---|---|---|---|---|
| Sampling phase |  | 2905.3 ps | 2929.7 ps | 3369.1 ps | 903.3 ps | 1001.0 ps | 805.7 ps |
| Smallest eye at the phase | ≥ 45 mV at ss, long | 96.2 mV | 97.2 mV | 80.3 mV | 109.9 mV | 117.5 mV | 100.7 mV |
| Eye at −20 ps and +20 ps |  | 75.9, 85.8 mV | 81.9, 85.3 mV | 78.8, 79.8 mV | 110.2, 109.4 mV | 116.8, 117.2 mV | 101.5, 100.6 mV |
| Early and late margin to 45 mV |  | 36.1, 146.8 ps | 38.2, 170.2 ps | 505.0, 102.1 ps | 306.8, 203.5 ps | 341.5, 112.5 ps | 274.5, 297.2 ps |
| Early and late margin to zero |  | 56.7, 602.9 ps | 58.1, 578.2 ps | 528.7, 136.6 ps | 511.5, 217.9 ps | 602.6, 125.3 ps | 417.0, 310.9 ps |
| Noise and jitter sigma assumed |  | 0.62 mV, 1.00 ps | 0.72 mV, 1.00 ps | 0.58 mV, 1.00 ps | 0.62 mV, 1.00 ps | 0.72 mV, 1.00 ps | 0.58 mV, 1.00 ps |
| Error-rate estimate at the phase, log10 |  | −107.5 | −88.9 | −765.6 | −1538 | −1391 | −1438 |
| Timing margin at an estimated 1e-12 | ≥ 0.2 UI (stretch) | 0.137 UI | 0.120 UI | 0.631 UI | 0.541 UI | 0.452 UI | 0.631 UI |
| Slicers flagged in four trainings (both routes, ±50 mV offsets) | = 0 | 0 | 0 | 0 |  |  |  |
