# Lane design notes

## Lane closed on behavioural stand-ins first

The lane script was first run with behavioural stand-ins for every leaf (B-sources, XSPICE flip-flops and bridges) and an RLC stand-in channel, before any transistor leaf existed. That run exercised the deck writer, the table reader, the word order, the alignment and the eye measurement. The model's linear prediction of the slicer input matched the stand-in lane's waveform to 0.65 mV rms (out of 204 mV rms), which showed that the pulse response, the symbol timing and the transmitter's PWL agree to the sample. The stand-ins were then replaced leaf by leaf by transistor subcircuits, and none is kept in the project.

## wrdata header

ngspice's `wrdata` with `wr_vecnames` writes one header line of vector names, and the first table read stopped on it. The reader now skips that line, takes the column names from it and checks that their count matches the columns.

## Boost never changed in the small-signal run

The first model run chose boost 0 on the long route with a 20 mV eye, although the CTLE peaks by 8.5 dB at code 7. The small-signal deck set the boost bits with `alter vb0 dc = {vdd}` inside its `.control` block, where braces are not expanded, so every boost ran with the bits low. The deck now writes the corner's supply as a number, and the model picks boost 6 at typical with a 93 mV eye.

## DAC probe printed the whole operating point

The DAC transfer deck had both `.op` and `run` in its control block, and batch mode printed every node of the first operating point, 4.6 MB of log each run. The deck now runs `op` once inside `.control` and prints only the three DAC outputs.

## Lane clock at half amplitude

The lane's bench clock swung 0.7 V to 0.9 V per side at the source, which is 0.2 Vppd at the matched pads, half the specified 0.4 Vppd. The clock bench used the right swing, so its settled `vctl` and path delay did not hold in the lane, and the lane showed 36 to 50 ps of even/odd sampling skew against 8 to 20 ps in the clock bench. The lane source now swings 0.6 V to 1.0 V, as the clock bench does.

## Threshold step larger than the DAC step

With a 1 kΩ source on the data inputs, one DAC code moved the slicer's threshold by about 4.2 mV at typical, against the DAC's own 2.46 mV step, and by 2.8 mV with a stiff source. The StrongARM's kickback pulls the data pair's common mode down while the DAC outputs hold theirs, so the two pairs no longer work at the same common mode and the threshold stops tracking the DAC voltage one to one. The first lane trained its codes on the DAC's output voltage. Training now takes the in-situ transfer measured with the CTLE driving six clocked slicers, read at the clock edge, and the threshold DACs drive their gates through 200 Ω, which makes the step one aperture delay after the edge equal the DAC's own step within 2 % (slicer notes).

## Short route on transistors

The lane command takes `--route short` (bench `lane_short`). It runs the same clock settle and block benches as the long route, the logic trains the short route on the model at its `BOOST` setting (2) with the long setting's DAC transfer and large-signal curve, as the model bench does, and the lane runs on `channel/short_fit.sp` with the codes found. `make -j 2 lane lane-short` at commit b0bb57d ran it at tt, ss and ff on the extracted clock receiver (`signoff sim signoff/indar.toml lane_short --corner C --out build/lane_short/C`).

| Corner | Bit errors | Checker errors, words in lock | Eye | Model's eye | Agreement | Largest slicer distance | Skew | Energy |
|---|---|---|---|---|---|---|---|---|
| tt | 0 in 128 | 0, 4 of 4 | 99.6 mV | 109.9 mV | 10.3 % | 2.93 mV | −1.05 ps | 2.12 pJ/bit |
| ss | 0 in 128 | 0, 5 of 5 | 108.8 mV | 117.4 mV | 8.0 % | 3.00 mV | −0.16 ps | 1.82 pJ/bit |
| ff | 0 in 128 | 0, 4 of 4 | 92.2 mV | 100.7 mV | 9.3 % | 3.63 mV | −2.21 ps | 2.57 pJ/bit |

Every corner passed. The largest slicer distance at ff (3.63 mV, even low slicer) exceeds the 3 mV placement budget, as the long route's does at tt and ss. It has not been analysed.

`/usr/bin/time signoff sim signoff/indar.toml lane_short --corner tt --out build/short/tt` took 645 s of user time (10.7 CPU-minutes) against the 12 of the plan, while the load average ran from 6 to 9 on the 8 cores. The long route's lane at tt took 641 s in the same minutes, and 673 s at commit 9f0c2e3 a few minutes earlier.

`signoff run` takes check names after `--only` (spec, models and the like), not rows, so `--only lane_short_bits` was refused, and the spec check covers every row of the configuration. `signoff sim signoff/indar.toml lane_short -j 1 --out build/short/rows`, which runs the bench at its rows' own corners, ran it at tt alone and judged the four rows there (534 s of user time on a quieter machine).

## Block power from supply taps

Each block group in `circuits/lane.sp` draws its supply through a 0 V source inside the lane subcircuit (`vtap_ctle`, `vtap_slicer`, `vtap_sdac`, `vtap_demux` with `clkdiv`, `vtap_clkrx`, `vtap_bias` with both `rxterm`). The lane prints each group's mean power over the compared symbols (`power_GROUP_mw`), the bench supply's total (`power_total_mw`, the energy per bit times the bit rate) and the rest (`power_rest_mw`), which is the bench's 50 µA reference current into `iref` and its 1 MΩ. At tt the long route reads 2.443, 0.455, 0.656, 0.225, 1.317 and 0.288 mW and the rest 0.061 mW, 5.445 mW in all.

The taps change no device. The long-route lane at tt read 2.12682 pJ/bit with them (b0bb57d) and without them (9f0c2e3). Its transistor eye moved by 0.3 µV and its skew by 0.3 fs. The model's figures moved slightly more, by up to 0.05 mV of eye at −20 ps and 0.015 mV of slicer distance, because the model's small-signal run includes the lane subcircuit and its operating point converged to a slightly different point within the simulator's tolerance.

## Lane skew against its own clock settle

The lane now prints the settled mean skew of the clock settle that it runs to start `vctl` (`settle_skew_final_ps`) and its own sampling skew less that mean (`skew_gap_ps`). The settle in the lane steps at 20 ps and stops at 140 ns, so its mean can differ by a few tenths of a ps from that of bench `clock`, which steps at 10 ps. The runs of commit b0bb57d read these gaps (long route at tt from `make lane`, at ss and ff from `signoff sim signoff/indar.toml lane --corner C --out build/lane/C`, 497 s and 537 s of user time).

| Corner | Settle mean | Long: skew, gap, vctl drift | Short: skew, gap, vctl drift |
|---|---|---|---|
| tt | −0.21 ps | −1.31 ps, −1.10 ps, +0.41 mV | −1.05 ps, −0.84 ps, +0.42 mV |
| ss | −2.19 ps | −1.14 ps, +1.05 ps, −0.01 mV | −0.16 ps, +2.03 ps, −1.76 mV |
| ff | −1.41 ps | −2.17 ps, −0.76 ps, +1.25 mV | −2.21 ps, −0.80 ps, +0.18 mV |

At ss the short route's gap exceeds the 2 ps that the duty loop budget allows for main to replica and lane against clock bench, where the CI run of commit 1eb5f48 read 0.82 ps against bench `clock` on the long route. The mean of `vctl` over each clock cycle, taken from the lane tables at ss, falls from the settle's 369.0 mV to about 367.5 mV within 15 cycles of the release on both routes. On the long route it then stays between 366.9 and 368.2 mV. On the short route it keeps falling to 365.8 mV by the end of the run. The lane's loop therefore settles below the settle's `vctl` at ss and has not finished moving within the run, so the gap at ss is a lower bound of the lane's settled difference. Whether the cause is the main spines' 10 Ω, which the replica's spines lack (design review, W1), or the lane's live load has not been separated. No change was made for it.
