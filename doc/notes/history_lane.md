# Lane history notes

These are the lane runs that the datasheet's lane sections (4.1, 4.3 and 7) gave before the circuit of commit 5bc6605, and the figures that later runs replaced. Unless a section says otherwise, the clock receiver is the netlist extracted from its drawn block and every other leaf is a schematic.

## 1. Release phase taken cycle by cycle

The lane holds `vctl` at its clock settle's mean and releases it at the settle's ripple phase. The CI run of commit ba3ec31 took that phase from the crossing of the mean cycle by cycle. On the extracted clock receiver at ff the clock edges bring `vctl` near its mean twice in a cycle, so that crossing wandered between two phases, and the lane failed at ff. The phase is now taken from the ripple averaged over the settled cycles, at the rising crossing of the mean that is followed by the longest time above it.

## 2. CI runs of commits 1eb5f48 and 8358fdd

The table gives the lane bench (`python3 -m indar.lane`, long route) in the CI run of commit 1eb5f48. Its checker was the self-synchronising one that the logic held before the PRBS7 generator was built. The first four rows of section 4.1 of the datasheet still come from this run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bit errors in 128 compared bits | = 0 | 0 | 0 | 0 |
| Errors counted by the logic's PRBS checker | = 0 | 0 | 0 | 0 |
| Even/odd sampling skew in the lane | ≤ 20 ps, magnitude | −1.22 ps | −1.13 ps | −2.17 ps |
| Lane skew less the clock bench's settled mean | | −1.19 ps | 0.82 ps | −1.09 ps |
| Drift of `vctl` over the compared symbols | | +0.55 mV | −0.01 mV | +1.26 mV |
| Clock rise at the slicers, 20 to 80 % | | 56.1 ps | 75.6 ps | 42.9 ps |
| Smallest of the three eyes at the slicer inputs, both phases | ≥ 45 mV at ss | 86.8 mV | 89.6 mV | 71.6 mV |
| Model's eye at the same instants | | 95.9 mV | 99.0 mV | 80.2 mV |
| Model against transistors | ≤ 20 % | 10.5 % | 10.5 % | 12.1 % |
| Largest slicer distance from its transistor eye centre | 3 mV budget | 4.28 mV | 6.20 mV | 1.02 mV |
| Worst settled skew of the lane's clock settle | | 1.53 ps | 4.06 ps | 2.28 ps |
| Model timing margin with that skew | | 0.185 UI | 0.160 UI | 0.773 UI |
| Boost (the register's reset setting for the long route) | | 6 | 6 | 6 |
| DAC codes, even phase, low, middle and high slicer | | −38, 1, 36 | −40, 0, 39 | −37, −1, 34 |
| DAC codes, odd phase | | −38, 0, 36 | −40, 0, 39 | −37, −1, 34 |
| Demultiplexer setup to its capture edge, smallest | | 753 ps | 732 ps | 770 ps |
| Demultiplexer hold after its capture edge, smallest | | 723 ps | 702 ps | 738 ps |
| Energy per bit | ≤ 8 pJ/bit at tt | 2.13 pJ/bit | 1.82 pJ/bit | 2.57 pJ/bit |

In the CI run of commit 8358fdd, the first with the seeded checker, the checker locked on the preamble at every corner and read 0 errors in 5, 5 and 4 words compared in lock at tt, ss and ff. The clock decks of that run held each phase's three slicers as one instance, and the lane's other figures moved little: 0 bit errors in 128 at every corner, sampling skew −1.31, −1.13 and −2.17 ps, smallest eye 86.8, 89.6 and 71.6 mV, model agreement 10.4, 10.5 and 12.1 %, largest slicer distance 4.34, 6.21 and 1.62 mV, energy 2.13, 1.82 and 2.57 pJ/bit, and the same codes as above except −36, 0, 34 on both phases at ff.

## 3. Lane skew against the clock bench

The lane's skew less the clock bench's settled mean compared the two benches of the CI run of commit 1eb5f48. Its largest magnitude, 1.19 ps, replaced the 2 ps line of the duty-loop budget until the lane printed the gap against its own clock settle. The lanes of commit b0bb57d read that gap up to 2.03 ps (short route at ss, lane design notes, section "Lane skew against its own clock settle").

On the schematic of the circuit of commit 1eb5f48 (`signoff sim signoff/indar.toml lane ramp --schematic` at commit 5e99f3e, with the release phase taken cycle by cycle) the lane read −1.02, +1.75 and −3.08 ps of sampling skew and 86.7, 92.7 and 71.5 mV of smallest eye at tt, ss and ff.

Before the held start the lane read −6.6, −20.8 and +17.4 ps of skew at tt, ss and ff, with `vctl` drifting by about 7 mV over the compared symbols. The operating point is solved with the bench clock static, so with only `.ic` on `vctl` the pump steered one way until the first clock edge had passed the receiver, and the loop was still removing that step during the compared symbols (lane sampling skew notes).

## 4. Kickback term and the DAC's gate resistors

In the CI run of commit 1eb5f48 the model's eye exceeded the transistor eye at every corner. The model's levels agree with the transistors' up to the clock edge, but within the aperture delay the slicers' kickback pulls the inputs towards zero, and the model then held no kickback. The model now holds that pull as a term measured at each corner, and each threshold DAC drives its threshold gates through 200 Ω a side. The table gives the lane with both changes (`signoff sim signoff/indar.toml lane --corner CORNER` at commit a9559ff for ss and ff and 4fb0a94 for tt, the same circuit and model, 7.5, 8.8 and 9.3 CPU-minutes at tt, ss and ff). The runs at commit 6e92b9b, before the slicer's noise deck held the gate resistors, printed the same figures.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bit errors in 128 compared bits, and `rx_errors` | = 0 | 0, 0 | 0, 0 | 0, 0 |
| Smallest of the three eyes at the slicer inputs | ≥ 45 mV at ss | 86.7 mV | 89.5 mV | 71.3 mV |
| Model's eye at the same instants, without the kickback term | | 95.9 mV | 98.9 mV | 80.2 mV |
| Model's eye with the kickback term | | 86.9 mV | 91.4 mV | 72.1 mV |
| Model against transistors | ≤ 20 %, 5 % aim | 0.28 % | 2.14 % | 1.11 % |
| Largest slicer distance from its transistor eye centre | 3 mV budget | 2.66 mV | 6.02 mV | 1.99 mV |
| DAC codes, even phase, low, middle and high slicer | | −43, 0, 41 | −44, −1, 42 | −42, 0, 39 |
| DAC codes, odd phase | | −43, 0, 41 | −43, −1, 42 | −42, 0, 39 |
| Even/odd sampling skew in the lane | ≤ 20 ps, magnitude | −1.31 ps | −1.15 ps | −2.18 ps |
| Energy per bit | ≤ 8 pJ/bit at tt | 2.13 pJ/bit | 1.82 pJ/bit | 2.57 pJ/bit |

The largest slicer distances were −2.66 mV at tt (even low), 6.02 mV at ss (odd high) and −1.99 mV at ff (even low). At tt the model's even low eye centre after the kickback still lay 2.3 mV outside the transistors', and most of the change from 4.34 mV came from the codes that the smaller threshold step gives. At ss the distance did not come from the kickback (link model design notes, section 11).

The lanes of commit b0bb57d, before the DAC's gate resistors and the resized pump switches, read a model agreement of 8.0 to 12.1 % on both routes (lane design notes, section "Short route on transistors").

## 5. Slicer distances of the CI run of commit 1eb5f48

The table gives every slicer's distance and pattern share in the CI run of commit 1eb5f48.

| Slicer | Distance, tt | Distance, ss | Distance, ff | Pattern share, tt | Pattern share, ss | Pattern share, ff |
|---|---|---|---|---|---|---|
| even low | −4.28 mV | −3.84 mV | −0.87 mV | 0.77 mV | 2.14 mV | 3.14 mV |
| even middle | 0.60 mV | −1.91 mV | −0.87 mV | −0.24 mV | −0.46 mV | 0.43 mV |
| even high | −1.31 mV | 3.32 mV | −0.69 mV | −1.46 mV | −1.33 mV | −2.20 mV |
| odd low | −2.54 mV | −6.20 mV | −0.75 mV | −2.79 mV | −0.23 mV | −4.08 mV |
| odd middle | −1.25 mV | −0.15 mV | −1.02 mV | −0.07 mV | −0.78 mV | −5.18 mV |
| odd high | −1.01 mV | 4.41 mV | 0.22 mV | 0.71 mV | 2.43 mV | −3.81 mV |

The largest distance exceeded the 3 mV that the architecture's eye budget gives to threshold placement at tt and ss, with 4.28 mV at tt (even low) and 6.20 mV at ss (odd low), while ff read 1.02 mV (odd middle). Three attempts are recorded in the link model design notes (section 9.2). The first ran six slicers in the threshold ramp, three on each phase clocked like the lane, and read every threshold at the clock edge and one aperture delay later. The second clocked the aperture and ramp benches with the lane's clock rise, which moved the aperture delay from 23.5 to 32.9 ps at tt. The third compares the distance on the same symbols and instants as the model. The notes' last run read 3.2 mV at tt, but its lane had no held start and sampled its odd phase 6.5 ps early, so its pattern shares differ from those above. In the CI run of commit 0438713, on the earlier clock drivers, the worst slicer was a low one at every corner, and at tt the remainder came from a single level-0 symbol whose transistor value departs from the model's after the clock edge with the kickback. The ramp's resolution of ±2.5 mV on each threshold lies close to the budget. The distances of the CI runs of commits e775ec0 and 1eb5f48 were not analysed. In the CI run of commit 1eb5f48 the logic's codes lay within one code of those that the model intends at every corner, where one code was 2.78 to 3.02 mV in the aperture frame.

The margin scan `doc/margin_scan_tt.png` was made by the `make lane` of that time, on the circuit of commit e775ec0.

## 6. Power of the earlier lanes

The lanes of commit b0bb57d, before the DAC's gate resistors and the resized pump switches, read the same block powers as the CI run of commit 5bc6605 within 1 µW a group. The supply taps change no device: with them the long route at tt read 2.12682 pJ/bit, as without them at commit 9f0c2e3 (`signoff sim signoff/indar.toml lane --corner tt`), its transistor eye moved by 0.3 µV and the model's eye at −20 ps by 0.05 mV (lane design notes, section "Block power from supply taps").

## 7. Bench clock placed at the model's phase

Before the phase interpolator, the model set the sampling phase, and the bench clock was placed so that the clock at the slicers crossed mid-rail one slicer aperture delay (28.2 ps at tt) before that phase, using the clock path delay of the lane's own clock settle, so the slicers decided at the model's phase. The lanes of the datasheet's section 4.3 ran that way. A host that forwards its clock at one phase cannot do that, and with the bench clock held at the typical corner's phase the long-route lane read an eye of 44.1 mV at ss and 21 errors in 128 bits at ff (design review, case S1), which is why the interpolator and phase training were added.

## 8. Lanes of the CI runs of commits 1eb5f48, 5bc6605 and 451b6d7

The lane's timing figures came from the CI run of commit 1eb5f48 (long route, clock receiver extracted, every other leaf on the schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Clock rise at the slicers, 20 to 80 % | 56.1 ps | 75.6 ps | 42.9 ps |
| Demultiplexer setup to its capture edge, smallest | 753 ps | 732 ps | 770 ps |
| Demultiplexer hold after its capture edge, smallest | 723 ps | 702 ps | 738 ps |
| Drift of `vctl` over the compared symbols | +0.55 mV | −0.01 mV | +1.26 mV |

Both routes on the circuit and code of commit 5bc6605, before the phase interpolator, with the bench clock placed at each corner's model phase, read as in the table. The long route at every corner and the short route at tt came from the CI run of that commit and the short route at ss and ff from `make -j 3 lane-short` in the same clone. The short route's columns at ss and ff are still given in the datasheet's section 4.3.

| Figure | long, tt | long, ss | long, ff | short, tt | short, ss | short, ff |
|---|---|---|---|---|---|---|
| Boost (the register's reset setting) | 6 | 6 | 6 | 2 | 2 | 2 |
| DAC codes, even phase, low, middle and high | −43, 0, 41 | −44, −1, 42 | −42, 0, 39 | −47, −1, 45 | −47, −1, 44 | −46, −1, 44 |
| DAC codes, odd phase | −43, 0, 41 | −43, −1, 42 | −42, 0, 39 | −47, −1, 45 | −47, −1, 44 | −46, −1, 44 |
| Bit errors in bits compared | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 | 0 in 128 |
| Checker errors, lock, words in lock of words | 0, 1, 5 of 5 | 0, 1, 5 of 5 | 0, 1, 4 of 4 | 0, 1, 4 of 4 | 0, 1, 5 of 5 | 0, 1, 4 of 4 |
| Smallest eye, transistors | 86.5 mV | 88.7 mV | 71.2 mV | 99.5 mV | 108.7 mV | 92.0 mV |
| Model's eye, same symbols and instants | 86.5 mV | 91.2 mV | 72.0 mV | 99.6 mV | 108.4 mV | 90.5 mV |
| Model against transistors | 0.0 % | 2.8 % | 1.1 % | 0.1 % | 0.2 % | 1.6 % |
| Largest slicer distance | 2.56 mV | 5.80 mV | 1.99 mV | 2.75 mV | 5.11 mV | 2.28 mV |
| Sampling skew in the lane | −2.43 ps | −2.49 ps | −3.45 ps | −2.05 ps | −1.58 ps | −3.58 ps |
| Settled mean skew of the lane's clock settle | −1.16 ps | −3.33 ps | −2.47 ps | −1.16 ps | −3.33 ps | −2.47 ps |
| Lane skew less that mean | −1.27 ps | 0.84 ps | −0.98 ps | −0.89 ps | 1.75 ps | −1.11 ps |
| Model's eye at the phase, at −20 ps and +20 ps | 96.2, 75.9, 85.8 mV | 97.2, 81.9, 85.3 mV | 80.3, 78.8, 79.8 mV | 109.9, 110.2, 109.4 mV | 117.5, 116.8, 117.2 mV | 100.7, 101.5, 100.6 mV |
| Model timing margin at an estimated 1e-12 | 0.181 UI | 0.157 UI | 0.768 UI | 0.585 UI | 0.490 UI | 0.671 UI |
| Error-rate estimate at the phase, log10 | −299.0 | −228.4 | −759.1 | −1464.2 | −1316.3 | −1365.2 |
| Noise and jitter sigma, skew window assumed | 0.66 mV, 1.00 ps, ±2.31 ps | 0.75 mV, 1.00 ps, ±5.05 ps | 0.62 mV, 1.00 ps, ±4.07 ps | 0.66 mV, 1.00 ps, ±2.31 ps | 0.75 mV, 1.00 ps, ±5.05 ps | 0.62 mV, 1.00 ps, ±4.07 ps |
| Energy per bit | 2.13 pJ/bit | 1.82 pJ/bit | 2.57 pJ/bit | 2.12 pJ/bit | 1.82 pJ/bit | 2.57 pJ/bit |

The lanes at the fixed pad phase of the CI run of commit 451b6d7, whose phase rule took the first widest run at 7/8 of the largest coarse height with a centre shift of +2 codes, read as follows.

| Figure | Long, tt | Long, ss | Long, ff | Short, tt |
|---|---|---|---|---|
| Trained phase code | 26 | 17 | 20 | 10 |
| Bit errors, 128 compared | 0 | 0 | 0 | 0 |
| Checker errors in lock (words in lock) | 0 (5 of 5) | 0 (5 of 5) | 0 (4 of 4) | 0 (5 of 5) |
| Eye at the slicer inputs, transistors | 70.8 mV | 71.6 mV | 68.6 mV | 93.4 mV |
| Model eye at the trained phase | 75.5 mV | 73.7 mV | 78.0 mV |  |
| Model against transistors, same instants | 5.66 % | 5.54 % | 1.49 % | 0.04 % |
| Measured sampling instant less t(c) | 3.18 ps | 1.07 ps | 4.62 ps | 1.77 ps |
| Even/odd sampling skew | -1.60 ps | 0.05 ps | -3.52 ps | -2.65 ps |
| Skew gap to the lane's own settle at the trained code | 0.83 ps | 1.78 ps | 0.45 ps | -0.28 ps |
| Largest slicer distance | 3.38 mV | 4.98 mV | 3.73 mV | 1.96 mV |
| Energy per bit | 2.46 pJ/bit | 2.11 pJ/bit | 2.96 pJ/bit | 2.46 pJ/bit |
| `clkpi` power | 0.831 mW | 0.724 mW | 0.961 mW |  |
| Settled `vctl` at the trained code | 0.524 V | 0.344 V | 0.650 V |  |

The block powers at typical of the CI run of commit 5bc6605, before the interpolator, are given in the next table. The block bench column held `ctle` and `clkrx` from the CI run of commit 1eb5f48 and the others from development decks.

| Block | Budget | Lane, long route | Lane, short route | Block bench |
|---|---|---|---|---|
| `ctle` | 3.0 mW | 2.44 mW | 2.44 mW | 2.43 mW |
| six `slicer` | 0.6 mW | 0.454 mW | 0.453 mW | 0.58 mW |
| six `sdac` | 0.7 mW | 0.656 mW | 0.656 mW | 0.63 mW |
| six `demux` and `clkdiv` | 0.4 mW | 0.225 mW | 0.225 mW | 0.28 mW |
| `clkrx` with replica, pump and loop | 1.6 mW | 1.316 mW | 1.316 mW | 1.32 mW |
| `bias` and both `rxterm` | 0.4 mW | 0.288 mW | 0.288 mW |  |
| Reference current from the bench supply |  | 0.061 mW | 0.061 mW |  |
| Whole lane | 6.7 mW | 5.44 mW | 5.44 mW |  |
| Energy per bit | 2.6 pJ/bit | 2.13 pJ/bit | 2.12 pJ/bit |  |
