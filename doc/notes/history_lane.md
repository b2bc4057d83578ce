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
