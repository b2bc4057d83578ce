# Clock receiver design notes

## Starved stage fed by its own switched source capacitance

The first controlled stage placed the current sources at the rail and the switch at the output. The source drains charged to vdd while the switch was off and dumped that charge onto the output node when it turned on, so the starved edge was barely slowed and vctl had almost no effect. The switch was moved to the rail side of the sources, and the reset reference `vrst` got a 210 fF capacitor to vdd, because the gate capacitance of the starved sources kicked it by up to 180 mV every edge.

## Charge pump parasitic charge larger than the pumped charge

With 5 uA pumped for half a period (3.9 fC), both the drain-switched and the source-switched charge pump moved 2 fC to 7 fC a cycle through their switched nodes (the internal nodes charging to a rail, or the large gate-source capacitance of long sources). The loop then settled 100 ps or more away from zero skew and in one case ran to the rail. The pump was changed to current steering: both sources run all the time and are switched either to vctl or to `vdump`, which a PMOS-input follower holds at vctl, so the switched nodes move by only tens of millivolts.

## Up and down currents unequal at DC

The first pump took its up current through a second mirror and its down current straight from `nbias`, and the series switches degenerated each source differently, which left 4% of mismatch (about 15 ps). Both sources now mirror from their own long-channel diodes, which are sized in the section on charge pump mismatch below.

## Splitter skew seen by the loop

The pump integrates the duty cycle of the replica `clkb`, so the residual skew equals the difference between the clkb falling and clk rising delays through the splitter. With equal inverter and transmission-gate paths this was 12 ps at tt. The NMOS of the splitter inverter was narrowed, and its final width is set by the pump offset described below.

## First stage collapsed at ss

At ss (1.14 V, 125 C) the centre tap sits at 0.76 V. The 8 um/1 um input pair and the 4 um/0.5 um mirror needed so much gate voltage that the tail (at 0.14 V) and the input device fell into triode, and node `a` swung only 0.14 V to 0.79 V, so the receiver stopped toggling. The pair was changed to 16 um/0.5 um (same area), the mirror to 8 um/0.3 um and the tail to 200 uA, which restores a full swing at ss.

## Random skew between main and replica

The first version copied the whole receiver into the replica. Ten fixed-seed mismatch samples at tt settled between 5 ps and 42 ps of skew. Open-loop runs at a forced `vctl`, with the kit's mismatch switched off (`mm_ok=0`) on every device except one group, gave these shares of the main to replica skew (1 sigma, from four seeds): the fixed starved stage's output inverter about 10 ps, the charge pump about 9 ps, the first inverter and the input stage about 6 ps each, the splitter about 5 ps, the controlled and fixed stages about 3 ps each. The delay of every stage that detects a slow edge moves with its threshold, and at 0.13 um the spread of channel length alone shifts the threshold by far more than the area term suggests. Sizing these detectors up only trades threshold spread against a slower edge. The receiver is therefore shared up to node `d`, and only the splitter, the drivers and the dummy load are copied. Every slow edge now lies ahead of the split, so its random delay reaches both outputs and the loop removes it. The splitters moved to 0.2 um channels, and two inverters after the fixed stage drive both splitters. The worst of the ten samples fell to 11.7 ps.

## Charge pump mismatch

The pump sources were 2 um by 2 um and 1 um by 2 um at 5 uA, and their random up to down mismatch was about 2.3%, which is 9 ps of settled skew. They are now 25 um2 (PMOS) and 18 um2 (NMOS) at the same overdrive. The enable switches in series with the up and down sources were not copied into the reference diodes, so down exceeded up by 4% at every `vctl` and the settled skew sat 12 ps to 16 ps off zero. Each reference branch now carries a copy of its enable switch, and up equals down near `vctl` = 0.45 V at tt. The down current still rises by about 1.3% for each 0.1 V of `vctl`, which sets most of the settled skew at ss and ff.

## Pump offset from the splitter edges

The pump steers at the crossings of `clk_r` and `clkb_r`, so a clk rise that is not aligned with the clkb fall moves the settled duty. Wider steering switches (2 um by 0.3 um) added 2 fC of channel charge to each switching event and moved the settled skew by 20 ps, so the switches stay short. The splitter NMOS width sets the alignment, at about 12 ps of pump offset for each micrometre at tt, and 1.5 um leaves about 1 ps.

## Dummy load lighter than the lane

The dummy copied an older slicer clock pin (tail 4 um, two fingers). It now copies the current slicer (tail 12 um, four fingers, and four 0.8 um precharge PMOS) three times on each phase, and the divider's clock pin (NMOS 1 um and 0.6 um, PMOS 0.6 um and 0.3 um).

## Settled vctl spread over the corners

With the controlled pull-up at 4 um the settled `vctl` was 0.58 V at tt and the loop-off skew 144 ps. The pull-up is now 1.6 um, which brings the settled `vctl` to 0.52 V at tt, close to `vrst`, and the loop-off skew to 57 ps. The settled `vctl` still follows `vrst` from 0.38 V at ss to 0.64 V at ff, while the pump balances best near 0.45 V, so the settled skew is 17 ps at ss and 13 ps at ff. A 235 fF loop capacitor shortened the loop but raised the ripple at ss and the settled skew there to 21 ps, so the capacitor stays at 340 fF.

## Charge pump balanced over the vctl range

The pump's up current is now set by a balance loop. A replica branch copies one up path and one down path device for device, with every switch in it closed, and feeds node `vrep`. An amplifier compares `vrep` with `vctl` and drives `vbp`, the gate of both the replica and the main up source, so that up equals down at whatever `vctl` the loop settles to. The down sources still mirror the 10 uA reference diode. The amplifier is a PMOS pair with its body at the tail, which keeps it working with `vctl` at 0.75 V and vdd at 1.14 V. Its systematic offset of 2 mV to 6 mV moves the balance by less than 0.1 %.

The clock bench measures the currents by two DC sweeps of `vctl` from 0.3 V to 0.75 V, one in each steering state with the bench clock held static. The table gives them at the settled `vctl` and the worst mismatch over the range, from `signoff sim signoff/indar.toml clock --corner C` on the schematic.

| Corner | Settled vctl (V) | Up (uA) | Down (uA) | Mismatch at settled vctl | Worst, 0.3 V to 0.75 V |
|---|---|---|---|---|---|
| tt | 0.531 | 10.731 | 10.725 | 0.056 % | 0.115 % |
| ss | 0.381 | 9.667 | 9.659 | 0.078 % | 0.218 % |
| ff | 0.656 | 12.066 | 12.059 | 0.060 % | 0.250 % |

The pump current doubled from 5 uA to 10 uA at the same time, which shortened the loop time constant from 32.6 ns to 23.6 ns at tt (see the simulation cost notes).

## Replica node acting as a negative capacitance on vctl

The first balance amplifier was compensated by 600 fF in series with 62 kohm from `vrep` to ground. Any current that moves `vrep` flows through the replica up source, and the main up source carries the same current into `vctl` for half of each cycle. The capacitor on `vrep` therefore appeared on `vctl` as about -300 fF against the 340 fF loop capacitor. In 160 ns settle runs at ss (10 ps step, pump sources without enables), the skew swung from +4 ps to -32 ps and was still at -7.5 ps at the end, against an approach within 5 ps in 30 ns with the capacitor returned to `vctl`. A replica at twice the pump current would have halved the effect, but its ratio to the main pump left 0.46 % of mismatch. The capacitor now returns to `vctl` in place of ground, so `vrep` follows `vctl` through it and the up source carries no current for that.

## Enable switches kicking the amplifier output

The pump's enable switches sat at the rails in series with the sources. When `en` rose, the source node of the up source jumped to vdd and kicked `vbp` through the 50 um2 gate, and the slow amplifier took tens of ns to restore it. `vctl` fell by 140 mV after enable and the skew overshot to 170 ps at tt. The sources now run all the time, and an output mux sends the current that would reach `vctl` to `vdump` while the loop is off.

Running the sources through the reset switch with no mux was tried first. The reset level `vrst` is a diode node of several kohm, and the pump pulled `vctl` from 0.39 V to between 0.30 V and 0.32 V at ss during reset, even with the reset switch four times wider, which moved the loop-off skew from -20 ps to between -10 ps and -2 ps. The mux keeps the loop-off skew where it was (57.4 ps, -19.6 ps and 85.6 ps at tt, ss and ff with the earlier splitter). The mux switches on the `vctl` side are 8 um wide, because at 2 um their drop moved the settled skew by 0.7 ps at tt.

## Splitter retuned for the new pump

With the new pump the settled skew was -5.2 ps at tt and about -9 ps at ss, with the pump balanced to 0.1 %. The steering offset from the splitter edges had been tuned against the old pump's charge, and at 10 uA it no longer cancelled. The splitter NMOS (main and replica alike) went from 1.5 um to 1.8 um, which moved the settled skew at tt to -1.5 ps (1.2 um gave -9.3 ps). The loop-off skew moved to 69 ps at tt, -2.8 ps at ss and 94 ps at ff, inside the +/-120 ps that the control range must cover.

## Mismatch samples at ss

The ten fixed-seed mismatch samples of the `clock_mismatch` settle (seeds 1 to 10, the kit's `_mismatch` sections) were run at ss on the schematic with `make mismatch-ss JOBS=1`, which calls `signoff sim signoff/indar.toml clock_mismatch --corner ss --samples 10` and leaves its table in `build/mismatch_ss/spec/table.md`. Every sample settled and met the 20 ps of `skew_mismatch`, as the table shows.

| Seed | Settled skew, worst of 30 cycles (ps) | Settled mean (ps) | Settling (ns) | Window margin (ns) | Settled vctl (V) |
|---|---|---|---|---|---|
| 1 | 8.93 | 8.05 | 62.8 | 39.1 | 0.374 |
| 2 | 2.09 | −0.86 | 56.6 | 45.3 | 0.377 |
| 3 | 8.82 | −7.43 | 66.0 | 35.9 | 0.360 |
| 4 | 4.96 | 4.24 | 37.8 | 64.1 | 0.383 |
| 5 | 6.53 | 5.61 | 56.6 | 43.7 | 0.374 |
| 6 | 6.02 | 4.65 | 75.3 | 26.6 | 0.366 |
| 7 | 12.15 | 11.60 | 3.5 | 96.9 | 0.391 |
| 8 | 13.54 | 13.04 | 0 | 100.3 | 0.390 |
| 9 | 9.20 | 7.92 | 69.1 | 32.8 | 0.365 |
| 10 | 14.47 | 13.58 | 50.3 | 50.0 | 0.378 |

The worst sample reads 14.5 ps. The settled mean spreads with a sigma of 6.5 ps over the ten samples, well above the 1.5 ps budgeted for random main to replica skew, and this run does not split it between the pump's random mismatch and the main to replica path. Samples 7 and 8 have a loop-off skew within 5 ps of their settled value, so their settling reads near zero.

## Clock edge at the slicers and random main to replica skew

With 3 um and 6 um drivers the clock at the slicer pins rose in 93.6 ps (20 to 80 %, `v(clk_s)` of the clock bench) at tt and 127.4 ps at ss, against the 80 ps of the level table. The settled skew of the ten fixed-seed mismatch samples at tt spread with a sigma of 5.2 ps (worst sample 10.4 ps, CI run of commit 0438713), against 1.5 ps budgeted for the random part of the main to replica skew. The splitters and drivers of both outputs were resized alike, device for device, in three attempts. The dummy load is unchanged.

Every figure below comes from the schematic. Rises are measured on the bench's own waveform table with the 20 to 80 % rise of `indar.noise`, over the last 30 edges of the settle run. The mismatch figures come from `signoff sim signoff/indar.toml clock_mismatch --corner tt --samples 10`, and "open-loop sigma" is a scratch run on the same seeds with `vctl` held at 0.53 V for 25 ns, which compares the main skew (`clk_s` against `clkb_s`) with the replica skew (`clk_r` against `clkb_r`) and so leaves out the loop and the pump. The power is that of `clkrx` at tt. The figures of the earlier sizing, other than the sigma and worst sample, come from the same commands run on it. No nominal clock run was made at tt for attempts 1 and 2, so their rise at tt comes from the open-loop run without mismatch and the power of attempt 1 is the mean of its ten samples.

The table compares the attempts with the earlier sizing (widths in um, main and replica alike, splitter channels 0.2 um and drivers 0.13 um).

| Sizing | Earlier | Attempt 1 | Attempt 2 | Attempt 3 (kept) |
|---|---|---|---|---|
| Driver NMOS, PMOS | 3, 6 | 7.5, 15 | 6, 12 | 6, 12 |
| Splitter inverter NMOS, PMOS | 1.8, 6 | 3.6, 12 | 2.7, 9 | 2.7, 11 |
| Splitter pass gate NMOS, PMOS | 3, 6 | 6, 12 | 4.5, 9 | 4.5, 9 |
| Cross-coupling NMOS, PMOS | 1.2, 2.4 | 2.4, 4.8 | 1.8, 3.6 | 1.8, 3.6 |
| Shared buffer `xi6` NMOS, PMOS | 6, 12 | 12, 24 | 9, 18 | 9, 18 |
| Rise at `clk_s`, tt (ps) | 93.6 | 46.5 | 54.0 | 54.3 |
| Rise at `clk_s`, ss (ps) | 127.4 | 63.2 | 73.3 | 73.6 |
| Settled skew at tt, no mismatch (ps) | 1.90 | not run | not run | 2.21 |
| Settled skew, mean of the ten samples at tt (ps) | not run | −0.99 | −0.57 | 0.74 |
| Settled skew sigma, ten samples at tt (ps) | 5.2 | 4.60 | 4.60 | 4.50 |
| Worst sample at tt (ps) | 10.4 | 8.89 | 8.76 | 7.24 |
| Open-loop main to replica sigma at tt (ps) | 4.10 | 2.35 | 2.69 | 2.74 |
| Power at tt (mW) | 1.139 | 1.54 | 1.35 | 1.361 |

### Attempt 1

The drivers were made 2.5 times wider (with fingers, to keep their drain capacitance down), the splitters twice as wide, and the shared buffer that drives both splitters twice as wide (the inverter ahead of it 1.5 times), so that the driver input edges stay sharp. The clock rose in 63.2 ps at ss, well inside the limit, and the open-loop main to replica sigma fell from 4.10 ps to 2.35 ps. In open-loop runs with the kit's mismatch switched off (`mm_ok=0`) on every device but one group, the drivers gave 1.40 ps of that sigma and the splitters 0.74 ps. The settled skew of the mismatch samples still spread by 4.60 ps, and the power rose by 0.40 mW, above the 0.3 mW allowed. The time constant at ss was not measured, because the loop-off skew (3.4 ps) lay within 5.6 ps of the settled skew (−2.2 ps) and the enable step left the skew inside the fit's floor.

### Attempt 2

The drivers went to twice and the splitters and buffer to 1.5 times the earlier widths, with the inverter ahead of the buffer back at its earlier size, which brought the power down to 1.35 mW (+0.21 mW). The clock rose in 73.3 ps at ss (78.9 ps at `clkb_s`). The open-loop sigma rose to 2.69 ps, while the settled sigma stayed at 4.60 ps. The time constant at ss was again not measured, with the loop-off skew at 0.5 ps and the settled skew at −1.5 ps.

### Attempt 3

The splitter inverter PMOS went from 9 um to 11 um in both outputs. It sets the clk fall, which the pump sees and the rise-to-rise skew does not, so it moves the settled `vctl` against the reset level. At ss the loop-off skew moved to −7.1 ps against a settled skew of 0.1 ps, and the time constant was fitted again (34.4 ns). The rise and the power hardly changed. The ten samples at tt settled with a sigma of 4.50 ps and a worst sample of 7.24 ps, and every sample met `skew_mismatch` and `settle_margin_mismatch`. This sizing is kept.

### Kept sizing

The clock rows of the kept circuit are given in the table, from `signoff sim signoff/indar.toml clock --corner C` on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settled skew, worst of 30 cycles (ps) | 2.21 | 1.09 | 5.01 |
| Loop-off skew (ps) | 65.9 | −7.1 | 90.1 |
| Settling (ns) | 54.8 | 44.1 | 57.8 |
| Time constant (ns) | 23.2 | 34.4 | 20.1 |
| Gain (ps/mV) | 1.29 | 1.02 | 1.31 |
| Pump mismatch at the settled `vctl` (%) | 0.056 | 0.079 | 0.061 |
| Settle margin (ns) | 26.6 | 37.5 | 23.4 |
| Settled `vctl` (V) | 0.529 | 0.378 | 0.654 |
| Rise at `clk_s`, `clkb_s` (ps) | 54.3, 58.1 | 73.6, 77.9 | 40.9, 45.3 |
| Power (mW) | 1.361 | 1.199 | 1.564 |

The supply ramp from 1.14 V to 1.26 V at ss (`signoff sim signoff/indar.toml ramp --corner ss`) gave a largest skew of 6.9 ps against the 25 ps of `skew_supply_ramp`, with 0.35 ps just before the ramp and a loop-off skew of −9.3 ps at 1.14 V and 77.7 ps at 1.26 V. The loop-off skew therefore moved by 87.0 ps between the supply ends, above the 80 ps budget line for that change, which no row checks and which was not measured on the earlier sizing. The clock command cost 127 s of CPU at ss against 125 s before, and two mismatch samples 150 s against 172 s on a busier machine, so the cost notes are unchanged.

The edge line of the level table is met at every corner, at 77.9 ps or less on either phase at ss. The random main to replica line is not met. Held open loop, the copied splitters and drivers now differ by 2.74 ps (1 sigma over the ten seeds, 4.10 ps with the earlier sizing), and holding `vctl` on each seed where the replica skew returns to its nominal value gives the same differences within 0.25 ps (2.69 ps sigma). In the model the channel length of every device spreads by 2 nm whatever its width, so the random delay of a 0.13 um driver follows its delay more than its gate area, and halving it again needs drive strength that the 0.3 mW allowance does not cover.

The settled skew of the ten samples spread by 4.60 ps, 4.60 ps and 4.50 ps over the three attempts, although the open-loop figure fell by a third, so the copied outputs are not its only source. DC sweeps of the pump on the same seeds near their settled `vctl` gave up to down mismatches from −1.09 % to +0.87 % (seeds 2 and 8 above the 1 % budget line for every mismatch sample), a sigma of 2.5 ps of settled skew. A fit of the settled skew on the pump term and the open-loop difference still leaves 2.2 ps unexplained, so the split between the pump and the copied outputs is not settled by these runs.

## Settled skew at yield over the mismatch samples

Ten samples can each meet 20 ps while the spread of their settled mean leaves no yield margin. The architecture therefore adds a yield line, |mean| + 3σ of the settled mean skew (`skew_final_ps` of the `clock_mismatch` settle) within 20 ps at tt and at ss. Two rows of `signoff/indar.toml` judge it over the ten fixed-seed samples: `skew_mismatch_yield` (statistic 3sigma, from −20 ps to 20 ps) and `skew_mismatch_sigma` (statistic sigma, printed as a stretch row against the 1.5 ps line for random main to replica skew). signoff takes the sigma with the sample count less one. The figures below were also computed from the samples' own prints and from `spec/values.csv`, and agree with the table to the last digit.

The runs are `signoff sim signoff/indar.toml clock_mismatch --corner tt --samples 10` and `make mismatch-ss` (the same bench at ss), both on the extracted block.

| Run | Corner | Mean (ps) | Sigma (ps) | \|mean\| + 3σ (ps) | Worst settled skew (ps) |
|---|---|---|---|---|---|
| commit 9f0c2e3 | tt | −1.61 | 3.98 | 13.55 | 10.14, sample 5 |
| commit 9f0c2e3 | ss | −0.78 | 5.30 | 16.68 | 10.85, sample 5 |
| commit f2483d0 (replica load in wide fingers, main spines without resistance) | tt | 0.09 | 6.63 | 19.99 | 17.92, sample 2 |
| commit f2483d0 | ss | −0.61 | 9.48 | 29.04 | 25.29, sample 2 |

The earlier ss run on the schematic with the 3 um and 6 um drivers had a sigma of 6.5 ps (section "Mismatch samples at ss"), and on the extracted block with the present drivers the sigma is 5.3 ps.

The two runs differ only in the replica's dummy load and in the main spines, which lost their resistance (clock receiver layout notes, section 4). Together these moved the nominal figures of `signoff sim signoff/indar.toml clock --corner tt` by 0.05 ps at most. Magic numbers the extracted devices afresh for every layout, and the kit draws each device's mismatch in netlist order, so the same seed gives every device a new draw and the two runs are independent sets of ten samples of nearly the same circuit. On commit f2483d0 sample 2 settles at −17.1 ps at tt and −24.7 ps at ss. Without it the other nine samples at ss have a sigma of 4.5 ps, and the twenty samples of both runs at ss give a sigma of 7.5 ps and |mean| + 3σ of 23.1 ps (16.9 ps at tt). The yield line is therefore missed at ss and met at tt by 0.01 ps, and ten samples fix the sigma only to about a quarter of its value.

Sample 2 at ss was taken apart by running its settle deck again on the same draws, with the kit's mismatch switched off (`mm_ok=0`) on groups of devices in the extracted netlist. The table gives the settled mean of each run. With no mismatch at all the deck settles at −0.97 ps.

| Mismatch kept on | Settled mean at ss (ps) |
|---|---|
| every device (sample 2) | −24.7 |
| the copied outputs alone (splitters, cross-coupling, drivers, dummy loads) | 2.7 |
| the pump alone (sources and their replicas, reference mirrors, steering switches, output mux) | −0.8 |
| the front end alone (receiver up to the buffer that drives `d`, bias, reset level) | −1.1 |
| the balance amplifier and the `vdump` follower alone | −2.5 |
| the slicers, the divider or the bias cell alone | −0.8 to −1.0 |
| every device but the copied outputs | −0.9 |
| every device but the front end | 1.5 |
| every device but the pump | −0.6 |
| every device but the pump's up and down sources and their replicas | 8.7 |
| every device but the steering switches and output mux | −5.1 |
| every device but the balance amplifier and the follower | 1.1 |
| every device but the balance amplifier | −11.4 |
| every device but the follower | −5.6 |
| every device but the slicers | −24.6 |

No group alone moves the settled mean by more than 3.7 ps from the run without mismatch, while removing the mismatch of the copied outputs, the front end, the pump or both amplifiers each brings the sample within 1.5 ps of zero. The outlier therefore comes from an interaction. The front end's mismatch raises the loop-off skew by about 30 ps and with it the settled `vctl` (0.43 V against 0.37 V), and at that point the pump, the replica's steering edges and the amplifier offsets together shift the pump's balance. The skew first settles near 1 ps after enable and then drifts to −25 ps over 100 ns as `vctl` rises.

The same deck with the pump's up and down sources and their replicas at twice their width and length (four times the area, so half the random spread on the same draws) settled at −53.7 ps, with 3.1 ns of settle margin left, while without mismatch it moved by only 0.08 ps. Enlarging the pump sources for their area alone would therefore make this sample worse, and enlarging the copied splitters and drivers cannot help more than the 2.7 ps that their mismatch gives alone. No resizing was made, and the yield line at ss stays open until the mechanism in the pump's balance is found. The sigma also stays 2.7 to 6.3 times the 1.5 ps line for random main to replica skew.

## Up steering switches stepping the source node

Sample 2 of commit f2483d0 was run again at ss and at tt on its own draws, with a zero-volt source in series with each steering and replica switch, and with `vrep`, `vbp`, `vdump`, `cu`, `cd`, `ru`, `rd` and the amplifier nodes printed through the settle. The balance loop does what it is meant to do. At ss `vrep` sits 3.5 mV and `vdump` 3.8 mV above `vctl`, the replica's up and down currents agree within 0.1 % (9.37 uA and 9.36 uA), the amplifier's tail keeps 0.26 V across it, and `vrep` follows `vctl` within 4 mV from enable to the end of the run. The drift after enable is the main loop settling from a loop-off skew of +12 ps with its own time constant, not a slow balance loop.

The up switches carry the source current in saturation. Their gates swing to 0 V, so each holds `cu` at its own Vsg, near 0.68 V at ss with `vctl` at 0.43 V, and `cd` likewise sits one NMOS Vgs below `vdd`. In sample 2 at ss, `cu` sat at 0.675 V while `xcsu1` conducted and at 0.696 V while `xcsu2` conducted, a step of 21 mV against 2.5 mV without mismatch, and `cd` stepped by 4 mV. At every steering change the capacitance on `cu` (the source's drains, the switch sources and the wire) is charged by the step, and that charge reaches `vctl` once a cycle in the same direction. The replica's switches never change state, so the balance loop cannot see it. With the kit's mismatch switched off on the four steering switches alone, sample 2 settled at +4.0 ps at ss instead of −24.7 ps, and its settled `vctl` fell to 0.395 V (0.369 V without any mismatch). Why removing the mismatch of the other groups of the earlier table also brought the sample near zero was not run down.

The switches were resized in the extracted netlist of commit f2483d0 first, on the same draws, and then drawn. Without mismatch, the same deck at tt settled at −1.09 ps with the old switches, −1.91 ps with the up switches and `xrsu` at 2 um by 0.26 um, +6.75 ps with the down switches and `xrsd` at 1 um by 0.26 um as well, and +2.85 ps with the down switches and `xrsd` at 1 um by 0.13 um instead. Larger down switches thus shift the nominal settled skew, while the step that makes sample 2 comes from the up side. The table gives each attempt, with the ten-sample figures from `signoff sim signoff/indar.toml clock_mismatch --corner tt --samples 10` and `make mismatch-ss` on the drawn block (extracted), and the nominal settled mean from `signoff sim signoff/indar.toml clock --corner C` (extracted).

| Attempt | Sample 2, ss (ps) | Sample 2, tt (ps) | Nominal mean tt, ss (ps) | Ten samples at tt: mean, sigma, \|mean\| + 3σ (ps) | Ten samples at ss (ps) |
|---|---|---|---|---|---|
| commit f2483d0 | −24.7 | −17.1 | −0.03, not run | 0.09, 6.63, 19.99 | −0.61, 9.48, 29.04 |
| 1: all six switches at twice W and L | +3.5 | +4.5 | +8.34, +3.97 | 11.25, 4.79, 25.63 | not run |
| 2: up switches and `xrsu` at twice W and L | −2.2 | −2.0 | −1.16, −3.18 | 2.32, 4.76, 16.60 | 4.20, 6.58, 23.92 |
| 3: as 2, down switches at 0.7 um by 0.18 um, `xrsd` at 2 um by 0.18 um | not run | not run | +1.17, −2.06 | 2.38, 7.82, 25.83 | 1.51, 8.33, 26.51 |

Attempt 1 was drawn and then given up, because the down switches moved every sample by about +8 ps at tt. Attempt 3 is described below. Attempt 2 is kept. `xcsu1` and `xcsu2` are 2 um by 0.26 um, and `xrsu` the same in two 1 um fingers beside the `ru` column. The wire on `cu` rose from 1.74 fF to 1.97 fF, `cd` is unchanged, and the block keeps its 8973 um2. At tt the power moved from 1.3115 mW to 1.3146 mW, the time constant from 28.6 ns to 28.9 ns, the gain stayed at 1.14 ps/mV, and the pump mismatch moved from 0.067 % to 0.056 %. The new draws of attempt 2 at tt have their worst sample at 11.95 ps (sample 5, worst cycle 12.64 ps). The sigma is still three times the 1.5 ps line for random main to replica skew.

At ss the new draws spread from −6.75 ps to +12.50 ps, and the two highest samples were taken apart in the same way on the extracted netlist of commit af7488e. The table gives their settled means.

| Mismatch switched off | Sample 1 at ss (ps) | Sample 5 at ss (ps) |
|---|---|---|
| none | +12.05 | +12.50 |
| `xcsu1`, `xcsu2` and `xrsu` | +7.07 | +2.47 |
| all six pump switches | −4.74 | −1.99 |
| every pump device (sources, references, switches, mux) | −1.68 | +0.01 |

The switches therefore still set most of the spread at ss, and the down switches, still at 0.5 um by 0.13 um, give 11.8 ps and 4.5 ps of it. Enlarging the down switches at the same W/L moved the nominal settled skew by about +8 ps in attempt 1, so the next attempt needs the down side resized together with a change that brings the nominal mean back.

In attempt 3 the down steering switches went to 0.7 um by 0.18 um (1.9 times their area) and the replica's `xrsd` to 2 um by 0.18 um in two fingers, because a wider `xrsd` moves the settled skew the other way. On the extracted netlist of commit af7488e without mismatch this settled at −0.12 ps at tt (−2.06 ps before) and −1.37 ps at ss (−2.23 ps before), and on their own draws samples 1 and 5 at ss fell from +12.05 ps to +5.51 ps and from +12.50 ps to +9.30 ps. Drawn (DRC and LVS clean), the block's new draws gave a mean of 2.38 ps, a sigma of 7.82 ps and |mean| + 3σ of 25.83 ps at tt (worst cycle 13.90 ps, sample 6), and 1.51 ps, 8.33 ps and 26.51 ps at ss (worst cycle 15.25 ps, sample 7). These ten samples are a fresh set, and ten samples fix a sigma only to about a quarter, so the rise from 4.76 ps to 7.82 ps at tt does not show that the change is harmful. The wider `xrsd` also unbalances the pump at DC, to 0.63 % at tt and 0.72 % at ss at the settled `vctl` (1.01 % and 1.55 % at worst over the `vctl` range, against 0.11 % and 0.31 % for attempt 2), while the time constant, gain, settling and power moved little. It misses the yield row at tt, which attempt 2 meets, so attempt 3 was not kept and the block stays at attempt 2.

## Yield line lost on the draw after the interpolator's bias output

The bias cell's ninth output (`nb_pi`) comes ahead of `clkrx` in every clock deck, so it moved the mismatch draw of every instance of the receiver. On the new draw the ten samples at tt settled between −13.7 ps and +10.5 ps with a sigma of 8.60 ps, and `skew_mismatch_yield` read 26.26 ps against 20 ps (worst settled skew 14.62 ps, sample 3). The run was `signoff sim signoff/indar.toml clock_mismatch --corner tt --samples 10 -j 3` on commit f5310a9, extracted, in `build/mm_tt_0`. The four sets of ten samples recorded at tt on this circuit and on its predecessor with the smaller up switches (3.98, 6.63, 4.76 and 8.60 ps) give a sigma of about 6.3 ps together, so the row had been met on a favourable draw and the circuit had to be sized for the spread itself.

### Where the spread comes from

Scratch runs of the extracted netlist of the same commit held `vctl` at 0.53 V by a source with the loop enabled for 25 ns. Each run gave the main skew (`clk_s` against `clkb_s`), the replica skew (`clk_r` against `clkb_r`) and the mean current of the pump into the `vctl` source over the last eight periods. The loop settles where that current is zero, and without mismatch it changes by 12.07 nA for each ps of replica skew (runs at 0.51 V and 0.55 V). The settled skew of a sample is then predicted as its main to replica difference plus the replica skew at which its pump balances. For the ten samples of `build/mm_tt_0` the prediction came within 2.1 ps of the bench's settled mean, and within 4.0 ps for sample 2, whose settled `vctl` (0.50 V) lies furthest from 0.53 V. Sample 1, for example, split into +2.4 ps of main to replica difference and −13.1 ps of pump offset, against −10.6 ps settled.

The kit's mismatch was then kept on one group of devices at a time, with `mm_ok=0` on every other instance, over the same ten seeds. The table gives the sigma of the predicted settled skew for each group.

| Mismatch kept on | Sigma of the predicted settled skew (ps) |
|---|---|
| down steering switches `xcsd1`, `xcsd2` | 3.25 |
| down sources `xcpd2` and their replica `xrpd2` | 3.60 |
| `vdump` follower | 1.65 |
| up steering switches `xcsu1`, `xcsu2` | 1.49 |
| splitters, main and replica | 1.36 |
| up sources `xcpu2` and their replica `xrpu2` | 1.31 |
| drivers, main and replica | 0.96 |
| front end, bias cell, termination, slicers, divider and the passives | 0.67 |
| replica switches `xrsu`, `xrsd` | 0.50 |
| reference mirrors | 0.16 |
| balance amplifier | 0.14 |
| dummy load | 0.03 |
| output mux | 0.00 |

Note that an instance with `mm_ok=0` takes no random draw, so every later instance draws afresh. With the mismatch of the output mux alone switched off, whose own share is zero, sample 1 moved from −10.7 ps to +5.5 ps. Each row is therefore a set of draws of its own, and the rows cannot be added sample by sample. The group runs of the earlier sections, which switched groups off, did not keep the other draws either. The root sum of squares of the table is 5.8 ps, close to the spread of the recorded sets.

The copied splitters, drivers and load give about 1.7 ps together, close to the 1.5 ps line for random main to replica skew, and the pump gives the rest. The down steering switches were 0.5 um by 0.13 um. While both clock phases pass mid-swing both switches are off, the down source pulls `cd` down, and the switch that turns on conducts once its rising gate passes `cd` plus its threshold. The charge that restores `cd` then comes from the side that has just switched on, so the down handover follows each switch's own threshold, which at 0.13 um is dominated by the kit's 2 nm spread of channel length. The follower's mirror load (4 um by 1 um) sets the offset of `vdump` against `vctl`, and that offset steps `cd` at every steering change.

### Down switch sizes

The down switches and `xrsd` were resized together in the extracted netlist, with only their own mismatch kept on, and each size was also run without mismatch. The table gives the results.

| Down switches and `xrsd`, W by L | Sigma, their mismatch alone (ps) | Settled skew without mismatch, predicted (ps) |
|---|---|---|
| 0.5 um by 0.13 um (before) | 4.19 | −0.93 |
| 1 um by 0.13 um | 1.93 | +4.20 |
| 0.7 um by 0.26 um | 1.06 | +5.70, with the follower change below |
| 1 um by 0.26 um | 0.61 | +9.30 |
| 0.7 um by 0.36 um | 0.71 | +6.77 |
| 0.5 um by 0.52 um | 0.86 | +4.69 |

Length helps more than area, and width moves the nominal settled skew up, by about 12 ps for each um at 0.26 um. The size of 0.7 um by 0.26 um was drawn. The longer sizes of the table spread a little less (0.71 ps and 0.86 ps) and were not drawn. `xrsd` stays a copy of the closed `xcsd1`, so the pump's DC balance holds (0.089 % at the settled `vctl` at tt). The follower's mirror went to 8 um by 2 um in two fingers, four times the area at the same W/L and headroom, which brought the follower's share from 1.65 ps to 0.75 ps and moved the settled skew by −0.07 ps.

### Attempts

Every attempt was drawn, DRC and LVS clean (`signoff run signoff/clkrx.toml --only drc,lvs,pex`), with the outline and area (8973 um2) unchanged. The down switches keep their places above the paired down sources, and the follower's mirror moved to x = 44.5 um and 50.5 um in band 3, so that the `vdump` drain stays on the column of `xfbm`. The mismatch figures come from `signoff sim signoff/indar.toml clock_mismatch --corner C --samples 10 -j 3 --out build/mm_C_N` on the extracted block, with C at tt and ss and N the attempt (0 for commit f5310a9). Magic numbers the extracted devices afresh for every layout, so each attempt is a fresh set of draws.

| Attempt | Change | tt: mean, sigma, \|mean\| + 3σ (ps) | tt: worst settled skew | ss: mean, sigma, \|mean\| + 3σ (ps) | ss: worst settled skew |
|---|---|---|---|---|---|
| before, commit f5310a9 | | −0.47, 8.60, 26.26 | 14.62 ps, sample 3 | not run on this draw | |
| 1, commit c8f791f | down switches and `xrsd` at 0.7 um by 0.26 um, follower mirror at 8 um by 2 um, splitter NMOS from 2.7 um to 2.2 um | −0.89, 4.16, 13.38 | 7.63 ps, sample 9 | −3.38, 4.07, 15.58 | 11.08 ps, sample 9 |
| 2, commit 12a1ada (kept) | as 1, splitter NMOS at 2.45 um | +0.69, 4.88, 15.33 | 11.38 ps, sample 10 | −0.56, 5.14, 15.99 | 11.24 ps, sample 8 |
| 3, commit 108572d (not kept) | as 2, down sources `xcpd2` and `xrpd2` 9 um long, reference diode `xcnd` at 2 um by 6 um, no end dummies in the down row | +2.65, 3.79, 14.03 | 10.19 ps, sample 5 | +1.55, 5.37, 17.67 | 15.19 ps, sample 5 |

In attempt 1 the narrower splitter NMOS, which sets the `clk_r` rise against the `clkb_r` fall, took back the +6.6 ps that the longer down switches were predicted to give at tt, but at ss it moved the settled skew without mismatch to −6.34 ps (worst cycle 9.44 ps against the 10 ps of `skew_stretch`) and the loop-off skew to −37.4 ps, against −18.9 ps in the CI run of commit 1eb5f48, and one mismatch sample at ss settled only 1.56 ns before its window. At 2.45 um the splitter NMOS centres the nominal skew between the corners.

Attempt 3 went after the largest remaining share, the down sources' main to replica mismatch. With their length at 9 um and the same width, and the reference diode narrowed to keep their W/L, the scratch runs on the extracted netlist of commit 12a1ada cut their share from 3.66 ps to 2.68 ps on the same ten seeds, with `cd` unchanged (0.455 V against 0.459 V at tt) and the nominal skew moved by −0.7 ps at tt and −0.2 ps at ss. The row was redrawn without its end dummies, DRC and LVS clean. The drawn block held the nominal clock rows (settled mean 2.55, −0.72 and 2.19 ps at tt, ss and ff), but the loop at ss settled later, with 6.25 ns of settle margin against 12.5 ns and a time constant of 46.0 ns against 41.6 ns, although the pump current rose from 9.65 uA to 10.07 uA there. Two of its samples at ss settled only 1.56 ns before their window, and the pump mismatch over the `vctl` range at ss rose to 0.46 %. Its set at ss also spread more (5.37 ps), so it was not kept and the block is back at attempt 2 (commit 401bf5e). The cause of the slower settling at ss was not run down.

The clock rows of the kept sizing are given in the table, from `signoff sim signoff/indar.toml clock --corner C --out build/clock_C_2` (extracted), beside commit f5310a9 at tt. The rise is the 20 to 80 % rise of `indar.noise` over the last 30 edges of the settle run.

| Figure | tt, before | tt | ss | ff |
|---|---|---|---|---|
| Settled skew, worst of 30 cycles (ps) | 2.35 | 4.35 | 4.77 | 4.35 |
| Settled mean skew (ps) | −1.16 | 2.94 | −2.04 | 2.85 |
| Loop-off skew (ps) | 56.1 | 49.7 | −27.5 | 79.5 |
| Settling (ns) | 64.1 | 57.9 | 69.0 | 64.0 |
| Settle margin (ns) | 17.2 | 23.4 | 12.5 | 17.2 |
| Time constant (ns) | 28.9 | 29.3 | 41.6 | 24.2 |
| Gain (ps/mV) | 1.14 | 1.12 | 0.88 | 1.10 |
| Pump mismatch at the settled `vctl` (%) | 0.056 | 0.089 | 0.089 | 0.115 |
| Pump mismatch, worst from 0.3 V to 0.75 V (%) | 0.112 | 0.112 | 0.331 | 0.248 |
| Settled `vctl` (V) | 0.528 | 0.519 | 0.359 | 0.650 |
| Rise at `clk_s`, `clkb_s` (ps) | 53.3, 56.3 | 53.9, 56.2 | 73.7, 75.8 | 40.6, 43.3 |
| Power of `clkrx` (mW) | 1.315 | 1.318 | 1.170 | 1.501 |

The supply ramp at ss (`signoff sim signoff/indar.toml ramp --corner ss --out build/ramp_ss_2`, extracted, 319 s of CPU) gave a largest skew of 8.79 ps against the 25 ps of `skew_supply_ramp`, with −2.10 ps just before the ramp. The loop-off skew read −28.6 ps at 1.14 V and 59.7 ps at 1.26 V, a change of 88.4 ps against 87.6 ps in the CI run of 451b6d7, so the supply line of the clock receiver supply notes is where it was. The drawn block's own configuration (`signoff run signoff/clkrx.toml -j 2` on commit 1def4f6, and again with `-j 3` on commit 401bf5e with the fault patches at their new line numbers) ended SIGNOFF PASS with the same figures. The table gives its checks.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS against `circuits/clkrx.sp` | 91 devices and 9 ports match |
| Extraction | 456.5 fF of wiring capacitance |
| Area | 8973 um2 |
| `clkrx_skew_settled` at tt, ss and ff | 2.48, 2.45 and 2.91 ps |
| `pump_swapped.patch`, refreshed to the new down switch lines | caught, 250.7, 188.1 and 281.9 ps |
| `missing_contact.patch` | caught by LVS, 44 nets in the layout against 43 in the schematic |

The front end and its input pair are unchanged, so the load on `clkpi` is the same. The extracted block has two MOS fingers more (the follower's mirror). On this machine `signoff sim signoff/indar.toml clock --corner tt` took 95.9 s of CPU (user) on commit c8f791f against 96.1 s on commit f5310a9, both started together, a ratio of 1.00, and 96.7 s on commit 12a1ada. The ten samples of `clock_mismatch` at tt took 892 s on commit f5310a9, 970 s on commit c8f791f and 818 s on commit 12a1ada (0.92 of before), in runs that were not paired and shared the machine with other jobs.

### What is left

The six sets of ten samples of the three attempts spread with sigmas of 3.79 ps to 5.37 ps (4.6 ps together). The kept sizing was also run on a further draw of twenty samples at each corner, with `--samples 20 --seed 2` added to the commands above (`build/mm_tt_2s2` and `build/mm_ss_2s2`, commit 401bf5e, extracted, 30.2 and 30.7 CPU-minutes). The table gives both draws of the kept sizing.

| Draw | Corner | Mean (ps) | Sigma (ps) | \|mean\| + 3σ (ps) | Worst settled skew | Least settle margin |
|---|---|---|---|---|---|---|
| seeds 1 to 10 | tt | +0.69 | 4.88 | 15.33 | 11.38 ps, sample 10 | 25.0 ns |
| seeds 20001 to 20020 | tt | +1.32 | 4.83 | 15.81 | 14.92 ps, sample 20010 | 28.1 ns |
| seeds 1 to 10 | ss | −0.56 | 5.14 | 15.99 | 11.24 ps, sample 8 | 10.9 ns |
| seeds 20001 to 20020 | ss | −1.36 | 5.24 | 17.09 | 15.22 ps, sample 20010 | 4.7 ns |

Over thirty samples the sigma is about 4.9 ps at tt and 5.2 ps at ss. The yield line holds on every set, with 2.9 ps to spare at worst, but the sigma is not well under 5 ps, and it is more than three times the 1.5 ps line for random main to replica skew. The down sources `xcpd2` and `xrpd2` give the largest share (3.6 ps), from their 36 um2 each. Halving it needs four times their area at the same overdrive, about 150 um2 for each of the two sources, which the down row of the pump, with its switches directly above the paired units, has no room for. A larger overdrive is not available, because `cd` sits near 0.3 V at ss (0.31 V with `vctl` held at 0.36 V in a scratch run), and the longer sources of attempt 3, which need more overdrive at the same current, came with a slower settling at ss whose cause was not found.
