# Link model design notes

## 1. Model

The link model is a peak-distortion model of both routes. The pulse response comes from a transistor `.ac` run of the transmitter, channel, termination, CTLE and slicer load at the corner and boost. The CTLE's large-signal transfer is applied after the linear sum as a static curve, for the eyes, the worst case and the levels that the logic trains on. The sampling phase maximises the smallest eye over a window of ±20 ps around it, swept in steps of 1/32 UI. The error-rate estimate and the timing margin add the noise at the slicer inputs and the clock jitter, both from `.noise` runs at the same corner. The clock jitter holds the bench clock, the clock receiver and the phase interpolator (section 12). Every block figure comes from a run inside the same command (`python3 -m indar.model_bench`, bench `model`), and the lane bench runs the same blocks again.

All figures below are from the link model on the transistor schematics, from standalone runs of `python3 -m indar.lane --model-only --corner tt` and `--corner ss` on one core, unless a section names another run. Sections 2 and 5 come from commit 2019fc2 (folders `build/distance/model3` and `build/distance/model_ss3`), and the other sections from commit f8565f5 (folders `build/model/tt5` and `build/model/ss5`), whose eyes, phases and levels the later commit leaves unchanged.

## 2. Block figures

The model takes the block figures that the table lists.

| Figure | Run | tt | ss |
|---|---|---|---|
| Threshold step with the CTLE driving six slicers, read at the clock edge | `dac_in_situ`, ramp through three codes on both phases | 3.14 mV | 3.24 mV |
| Threshold range, code −128 to +127 | same | −401 to 400 mV | −413 to 413 mV |
| Threshold at code 0 | same | 0.9 mV | 1.7 mV |
| Threshold step read one aperture delay after the clock edge | same | 2.87 mV | 2.98 mV |
| DAC's own output step | `lane_dac`, operating points | 2.57 mV | 2.74 mV |
| Clock rise at the slicers, 20 to 80 %, loop off | `clock_path` | 96 ps | 130 ps |
| Slicer aperture delay after the clock's mid-rail crossing, with that rise | `slicer_aperture` | 32.9 ps | 48.1 ps |
| Slicer integration time (clock edge to a latch node at mid-rail) | same | 84 ps | 118 ps |
| Noise at the slicer inputs from source, termination and CTLE, long route | `noise_ctle_6` | 0.40 mV rms | 0.43 mV rms |
| Slicer input stage noise over its integration time | `noise_slicer` | 0.45 mV rms | 0.55 mV rms |
| Total noise sigma, long route | | 0.60 mV rms | 0.69 mV rms |
| Clock receiver noise referred to the bench clock's EMF | `noise_clock` | 0.40 mV rms | 1.08 mV rms |
| Clock jitter sigma (1 ps of bench jitter included) | | 1.0005 ps | 1.0033 ps |
| Clock path delay, loop off | `clock_path` | 921 ps | 1191 ps |
| Largest departure of the large-signal curve from a level mean | `stair` | 0.60 % | 0.70 % |

The threshold step is measured as the lane uses the slicers: six slicers, three on each clock phase at codes −30, 0 and +30, behind the CTLE at the long route's `BOOST` setting and the lane's wire, while the bench transmitter ramps through every threshold. The ramp rises by 10 mV at the slicer inputs for each clock cycle inside windows that hold each threshold for a step from 1.0 to 1.45 times the DAC's own step, and crosses the gaps between them in one cycle. The two phases sample the ramp 5 mV apart, and each threshold pools the decisions of both. It is read between the highest sampled input that gave a zero and the lowest that gave a one, so it carries up to ±2.5 mV of resolution error.

Each threshold is read twice from the same decisions. The first reading takes the input at the clock edge, before the slicers' kickback, and gives the transfer that training uses, because the model's levels carry no kickback. The step there is 22 % above the DAC's own output step at tt, because the kickback of the other slicers on the same inputs, which lie far from their own thresholds, pulls the input towards zero while the slicer at its threshold is balanced. The second reading takes the input one aperture delay after the edge, where the lane reads its eye, and gives the transfer for the slicer distances of section 9. Within that delay the kickback pulls the differential input towards zero by about 9 % of its value (2.87 against 3.14 mV a code at tt).

The aperture, threshold and integration-time benches clock the slicers with linear edges whose 20 to 80 % rise equals that of the clock at the slicers in the loop-off clock run, because the aperture delay follows the edge. The lane's own clock rose in 96.9 ps at tt (lane run of section 9) against 96.0 ps in the loop-off run.

The slicer's noise comes from its input stage (both pairs and the tail) at the start of evaluation, with the stack nodes held near vdd by noiseless sense resistors. Its input-referred density over 0.1 to 10 GHz (5.9 nV/√Hz at tt) is taken over the noise bandwidth 1/(2 t) of the integration time t. The clock receiver's own jitter is the noise of its first stage at the crossing over the bench clock's slope, which adds 0.03 ps (tt) in quadrature to the bench's 1 ps.

## 3. Large-signal curve

The curve is an odd cubic fitted by least squares to the four level means of a staircase against the linear value of each level. The staircase runs from the bench transmitter straight into the pads at the long route's `BOOST` setting, and the linear values come from an `.ac` run of the same deck, so the fit sees the CTLE's static transfer alone. The same curve serves the short route, because the boost capacitors leave the settled levels alone (staircases at settings 2 and 6 gave the same means within 0.02 mV at tt). Beyond the outer levels the curve continues along its end tangents. At tt and ss the CTLE expands slightly, and the outer level lies 3 % above its linear value at tt and 6 % at ss while the inner levels lie within 0.5 %, so the outer eyes grow by 1 to 2 mV against the linear model.

The model prints its curve at the four linear values against the level means, as the table shows.

| Level | tt mean | tt model | ss mean | ss model |
|---|---|---|---|---|
| 0 | −230.8 mV | −231.0 mV | −248.5 mV | −248.6 mV |
| 1 | −74.6 mV | −75.1 mV | −77.3 mV | −77.8 mV |
| 2 | 75.1 mV | 74.7 mV | 77.8 mV | 77.2 mV |
| 3 | 231.1 mV | 231.0 mV | 248.8 mV | 248.6 mV |

## 4. Sampling phase

Each candidate phase, 1/32 UI apart within one UI of the pulse peak, is scored by its smallest eye at five offsets from −20 ps to +20 ps, and the phase with the largest score is kept. The eye row, the training levels and the lane's clock all use that phase. The lane's bench clock is then placed so that the clock at the slicers crosses mid-rail one aperture delay before the phase, which takes the clock path delay of the lane's own clock settle, and the lane's transistor eye is read one aperture delay after each clock edge.

The table compares the window rule with the largest-eye rule on the lane's symbols, at the register's setting of each route.

| Route, corner | Rule | Phase | Eye | Eye at −20 ps | Eye at +20 ps |
|---|---|---|---|---|---|
| long, tt | largest eye, linear | 2905.3 ps | 93.9 mV | 76.9 mV | 82.4 mV |
| long, tt | window, with the curve | 2905.3 ps | 96.2 mV | 78.5 mV | 84.6 mV |
| long, ss | largest eye, linear | 2929.7 ps | 97.0 mV | 79.8 mV | 85.4 mV |
| long, ss | window, with the curve | 2929.7 ps | 97.1 mV | 84.5 mV | 85.4 mV |
| short, tt | largest eye, linear | 878.9 ps | 107.1 mV | 107.3 mV | 106.8 mV |
| short, tt | window, with the curve | 878.9 ps | 109.5 mV | 109.4 mV | 109.1 mV |
| short, ss | largest eye, linear | 976.6 ps | 115.0 mV | 112.9 mV | 115.0 mV |
| short, ss | window, with the curve | 1001.0 ps | 117.3 mV | 117.1 mV | 116.7 mV |

At the register's settings the window rule keeps the phase of the largest eye, because both ends of the ±20 ps window stay above 78 mV there. The early side of the long route's eye is steep, so the phase still lies close to the early edge of the opening. The rule moves the phase where the window's ends differ more, for example boost 5 on the long route at ss (one step later, 93.6 mV with 104.0 and 85.3 mV at the ends, against 103.1 mV with 75.1 and 95.9 mV).

The model bench prints the offsets from the phase at which the smallest eye on the lane's symbols falls to 45 mV and to zero, as the table shows.

| Route, corner | Early to 45 mV | Late to 45 mV | Early to zero | Late to zero |
|---|---|---|---|---|
| long, tt | 37.4 ps | 146.6 ps | 57.9 ps | 602.6 ps |
| long, ss | 39.5 ps | 531.8 ps | 59.1 ps | 578.4 ps |
| short, tt | 295.1 ps | 227.9 ps | 486.5 ps | 242.4 ps |
| short, ss | 353.0 ps | 112.7 ps | 601.8 ps | 125.5 ps |

## 5. Error-rate estimate and timing margin

The error-rate estimate is a figure of the link model, not a measured rate, and it rests on these assumptions:

- The sampled values are those of the periodic PRBS7 stream (127 symbols, every cursor of the pulse response folded onto the period), through the large-signal curve.
- The thresholds stay at the eye centres of that stream at the trained phase while the sampling phase moves.
- The noise at the slicer inputs is Gaussian with the sigma of section 2 (CTLE and slicer `.noise`), and includes no residual offset, DAC quantisation, crosstalk or supply noise.
- The jitter is Gaussian with the sigma of sections 2 and 12 and acts through each sample's slope, as noise of slope times jitter added in quadrature.
- Each slicer error between adjacent levels costs one of the symbol's two bits (Gray code), and the rate is the sum of the slicer errors over the bits of the stream.
- The even/odd skew lies anywhere within ±20 ps, the limit of the specification, because the model bench runs no clock loop. The lane uses the worst settled skew of its own clock settle in its place.

The estimate at the trained phase is the largest of the estimates at the phase and at ±20 ps from it. The timing margin is the width of the run of phases around the trained phase over which the estimate stays below 1e-12, less the 40 ps of the window, in UI. At 1e-12 a single Gaussian tail lies at Q = 7.03. The table gives both routes before the interpolator's jitter was added (section 12 has the figures with it).

| Figure | long, tt | long, ss | short, tt | short, ss |
|---|---|---|---|---|
| Noise sigma | 0.60 mV | 0.69 mV | 0.60 mV | 0.69 mV |
| Jitter sigma | 1.00 ps | 1.00 ps | 1.00 ps | 1.00 ps |
| log10 of the error-rate estimate at the trained phase | −118.8 | −96.1 | −1533 | −1516 |
| Timing margin at 1e-12 | 0.139 UI | 0.125 UI | 0.555 UI | 0.466 UI |

`timing_margin_ui` is the smaller of the two routes, 0.139 UI at tt and 0.125 UI at ss, against the specification's stretch goal of 0.2 UI. The long route's margin ends early where its eye closes fast, and late where the thresholds trained at the phase fall outside the moving levels (about +100 ps at tt), long before the eye itself closes. `doc/bathtub_tt.png` shows the estimate against the phase for both routes at tt with the interpolator's jitter (section 12), made by the command of `make bathtub` at commit 621b3f0 (clock receiver on its schematic, 0.125 UI long and 0.530 UI short). At ff (commit e8fe2fb, folder `build/model/ff4`) the long route's eye is 80.3 mV, with 79.2 and 79.8 mV at −20 and +20 ps, the timing margin is 0.728 UI on the long route and 0.648 UI on the short one, and the four trainings end with no flag.

## 6. Planted boost fault

The planted fault must move `model_eye_slow` at ss through the long route's `BOOST` setting, 6. A single boost switch driven from a wrong bit leaves at least 2 of the 7 units at setting 6, and the model's eye at ss with 2 units is 67.1 mV, above 45 mV. The table gives the model's eye at ss for each wiring that was considered, from the eyes of the settings with the same number of units (bench `model` at ss, commit c27715b, folder `build/model/ss4`).

| Wiring | Units at setting 6 | Eye at ss |
|---|---|---|
| as drawn | 6 | 97.1 mV |
| b2's switches from bit 0 | 2 | 67.1 mV |
| b2's switches from bit 1, or b1's from bit 2 | 6 | 97.1 mV |
| b1's switches from bit 0 | 4 | 94.7 mV |
| b0's switches from bit 1 or bit 2 | 7 | 90.2 mV |
| b0 and b2 exchanged | 3 | 86.6 mV |
| b0 and b1 exchanged | 5 | 93.6 mV |
| b1's and b2's switches from bit 0, as copied from b0's lines | 0 | 22.7 mV |

The planted fault (`tests/faults/ctle_boost_bit.patch`) is the last wiring. In a patched copy of the project the model bench at ss printed an eye of 22.7 mV at setting 6, which misses `model_eye_slow`, and a best setting of 1, at which bit 0 now switches in all seven units (90.3 mV). Training still ended with no flag, so only the eye row catches the fault.

## 7. Bench problems met

The first slicer noise run took the whole slicer at its balanced DC point with the clock high. That point is the end of a decision, with the input devices in triode, and it gave about 0.3 µV/√Hz over the band, 23 mV rms over the integration time. The deck now holds the input stage at the start of its evaluation.

The first staircase for the curve ran through the route's channel, whose slow tail made each level depend on the levels before it. The inner levels of the long route sat 5.6 mV off centre at tt although the linear model of the same deck put them within 0.4 mV, and a curve through them would have moved every threshold by that offset. The staircase now runs straight into the pads, where the inner levels are symmetric within 0.25 mV.

The first threshold ramp started at its low end, so the operating point charged the coupling capacitors to it and the pads saw only half the ramp. The ramp now leaves zero after the operating point.

The first threshold ramp ran three slicers on the even phase alone. The lane's six slicers kick its inputs differently, and the step at the clock edge was 3.30 mV a code against 3.14 mV with six slicers at tt, so the outer codes that training chose sat about 6 mV nearer zero in the lane than the model intended. The ramp now runs all six slicers.

The first slicer benches clocked the slicers with 40 ps linear edges (28 ps from 20 to 80 %), where the lane's clock at the slicers rises in 96 ps at tt. The aperture delay was 23.5 ps instead of 32.9 ps at tt and 28.7 ps instead of 48.1 ps at ss, so the lane placed its clock 9 ps late at tt and read its eye 9 ps before the slicers decided. The benches now take the rise from the loop-off clock run.

A 768-point `.ac` sweep in place of 1024 points saved 5 CPU-s, but its 33 ps sampling of the pulse moved the long route's phase by 8 ps on the steep early edge and the eye at −20 ps by 16 mV, so the 1024-point sweep stays.

## 8. Cost

The table gives the CPU time (user, ngspice and Python together) of each run alone on one core.

| Run | Before | After |
|---|---|---|
| `model`, tt | 78 s | 169 s |
| `model`, ss | | 205 s |
| `model`, ss, planted fault (commit c27715b) | | 170 s |
| `model`, ff (commit e8fe2fb) | | 218 s |
| `lane`, tt | 10.1 to 10.8 min in the CI run on 8 busy cores | 9.7 min |

The lane was not timed alone before the change. The staircase takes about 14 s of each `model` and `lane` run at tt, and the aperture and noise runs 5 s. The planted fault adds one more `model` run at ss.

The six-slicer threshold ramp and the clock rise of commit 2019fc2 were timed against commit e8b63cf with both commits run side by side at tt, so that both saw the same load on the shared machine. The table gives the CPU time (user) of the whole runs and of single decks.

| Run at tt | Commit e8b63cf | Commit 2019fc2 |
|---|---|---|
| `model`, whole run (`build/distance/model_old`, `model4`) | 131 s | 120 s |
| `lane`, whole run (`build/distance/lane_old`, `lane4`) | 475 s | 474 s |
| Threshold ramp deck alone | 44.9 s | 47.5 s |
| Loop-off clock path deck alone, now also in `lane` | 9.2 s | 9.2 s |
| Aperture deck alone | 4.3 s | 4.0 s |

The ramp runs twice the slicers over 30.7 ns of ramp against 65 ns, so its cost grows by 2.6 s. The lane now runs the loop-off clock path for the clock rise, which adds 9.2 s. The two add about 14 s a corner to `model` and `lane` together, within the noise of the whole runs. The `model` run at ss took 161 s (`build/distance/model_ss3`).

## 9. Lane at tt

The lane bench at tt (`python3 -m indar.lane --corner tt`, commit 3c6b5c2, folder `build/distance/lane5`, schematic) trained the long route on the model with 0.60 mV rms of noise and ran 128 bits through the transistor lane with no bit error and no `rx_errors`. Its figures are in the table.

| Figure | tt |
|---|---|
| Transistor eye, one aperture delay after each clock edge | 86.4 mV |
| Model eye at the same instants | 94.2 mV (9.0 %) |
| Sampling skew, lane | −6.5 ps |
| Clock rise at the slicers, 20 to 80 %, lane | 96.9 ps |
| Worst settled skew of the clock settle | 2.1 ps |
| Model timing margin with that skew | 0.184 UI |
| Codes (even low, middle, high, then odd) | −38, 1, 37, −38, 1, 37 |
| Slicer distance, even low, middle, high | −3.2, 0.6, 1.3 mV |
| Slicer distance, odd low, middle, high | −1.8, 1.4, 1.1 mV |
| Pattern share, even low, middle, high | 4.1, −0.3, −1.6 mV |
| Pattern share, odd low, middle, high | −3.6, −0.4, 0.4 mV |

A slicer distance is the slicer's threshold, from its code and the transfer read one aperture delay after the clock edge (section 2), less the transistor eye centre of its phase at the same instant, less the pattern share. Both readings then hold the same kickback. Training aims at the eye centres of the periodic stream at the model's phase, while each phase of the lane sees 32 compared symbols at its own instant. The pattern share is the model's own difference between the two, scaled into the frame one aperture delay after the edge, so the distance compares transistors and model on the same symbols at the same instant, as the eye comparison does.

### 9.1 Kickback and the model eye

The model's levels agree with the transistors' up to the clock edge. Over the compared symbols of the run above, the transistors' outer level means lie 1.6 to 2.7 mV nearer zero than the model's from 20 ps before the edge to the edge itself, and the inner ones within 0.4 mV. After the edge the slicers' kickback pulls the inputs towards zero, and the outer means lie 5.6 mV inside the model's 10 ps after the edge and 14 mV inside 23.5 ps after it. The kickback is the reason why the model eye exceeded the transistor eye, by 9.0 % when the eye is read 32.9 ps after the edge against 6.4 % at 23.5 ps. It acts in the threshold ramp as in the lane, and the transfer read at the edge holds its effect on the thresholds, so the model's levels stay free of it. The model now holds the pull as a term (section 10).

### 9.2 Slicer distance attempts

The lane at commit f8565f5 (folder `build/lane/tt2`, reproduced at commit e8b63cf in `build/distance/lane0`) printed slicer distances of up to 14.5 mV, against the 3 mV that the eye budget of the architecture gives to threshold placement. Its thresholds came from a transfer read at the clock edge in a ramp with three slicers on one phase, and its eye centres from the input 23.5 ps after the edge, after most of the kickback. The table gives each attempt at tt, all on the schematic with the CPU time of the whole lane run.

| Run | Change | Even low, middle, high | Odd low, middle, high | Lane CPU |
|---|---|---|---|---|
| `lane0` | none (commit e8b63cf) | −7.7, −0.9, 8.2 mV | −14.5, −0.3, 6.6 mV | 549 s |
| `lane1` | attempt 1, six slicers in the ramp and distances in the aperture frame | 5.6, −1.9, −6.2 mV | −1.1, −1.3, −1.6 mV | 499 s |
| `lane2` | attempt 2, slicer benches clocked with the lane's clock rise | −0.1, −1.1, −2.1 mV | −6.4, −0.4, 2.5 mV | 519 s |
| `lane3` | attempt 2 with the shorter ramp (commit 2019fc2) | 0.9, 0.3, −0.3 mV | −5.4, 1.0, 1.5 mV | 485 s |
| `lane5` | attempt 3, pattern share taken out (commit 3c6b5c2) | −3.2, 0.6, 1.3 mV | −1.8, 1.4, 1.1 mV | 481 s |

Attempt 1 ran the threshold ramp with all six slicers and read every threshold both at the clock edge and one aperture delay later. The step at the edge fell from 3.30 to 3.14 mV a code, so training moved each outer code one to three steps outwards, and the distances, taken in the aperture frame, fell to 6.2 mV. The even outer slicers still sat 5.6 and 6.2 mV inside their eye centres, because the lane placed its clock and read its eye for an aperture delay measured with a 28 ps clock rise.

Attempt 2 clocked the aperture, threshold and integration-time benches with the lane's clock rise, which moved the aperture delay from 23.5 to 32.9 ps at tt. The lane now places its clock 9 ps earlier, so the slicers decide at the model's phase, and reads its eye there. Every even slicer came within 2.1 mV and the odd middle and high slicers within 2.5 mV. The shorter ramp of `lane3` (two settling cycles, windows from 1.0 to 1.45 times the DAC's own step) moved the threshold at code 0 by 1.6 mV, inside the ramp's resolution, and left every slicer but the odd low one within 1.5 mV.

Attempt 3 compares like with like. Training aims at the periodic stream's eye centres at the model's phase (−118.3, 3.4 and 117.4 mV at tt), but each phase of the lane sees only its 32 compared symbols, at its own instant. On those symbols the model itself puts the odd low eye centre 3.6 mV nearer zero than the target and the even low one 4.1 mV further out (both in the aperture frame), and the transistors follow. With that share taken out the odd low slicer lies 1.8 mV from its eye centre. The largest distance is now the even low slicer's, 3.2 mV, just above the 3 mV budget, and the attempt costs no simulation.

The runs of this table predate the lane's held `vctl` start, so their odd phase sampled about 6.5 ps early. In the CI run of commit 0438713, which holds every change, the largest distance reads 3.5 mV at tt, 5.3 mV at ss and 3.8 mV at ff, above the 3 mV budget at every corner, and it stands as a listed miss.

The even low distance is a property of one symbol. The transistors' even low eye centre is set by a level-0 sample (symbol 64) other than the model's (symbol 28), because the transistors depart from the model by amounts that vary by 7.1 mV from symbol to symbol on level 0 of the even phase, against 2.0 mV on level 3. The departure grows after the clock edge with the kickback (section 9.1), which the model does not hold. The ramp's resolution of ±2.5 mV on each threshold also lies close to the budget.

## 10. Kickback term

Within the aperture delay the slicers' kickback pulls the slicer inputs towards zero. The link model holds this as one term per corner, the pull k, taken from the in-situ threshold ramp of section 2. Both readings of each threshold come from the same decisions, so the pull is

  k = 1 − s_a / s_e,

where s_e is the threshold step read at the clock edge and s_a the step read one aperture delay later. The model's value at the slicers' decision instant is (1 − k)·y, where y is the compressed value of section 3. Each slicer's differential kick follows its own overdrive, a share κ of v − t for its threshold t, so the three slicers of a phase pull an input v by about 3κ(v − t̄), where t̄ is the mean of their thresholds. With the thresholds placed about zero the pull is proportional to v, and one share serves every level.

Two development runs checked that form. A DC input through the termination and CTLE at boost 6 into six slicers at codes −38, 0 and 37, each with its DAC, was pulled by 10.2, 9.7, 9.9 and 10.0 % within 28.2 ps of the clock edge at inputs of 40, 124, 216 and 341 mV (tt, schematic). The staircase of section 3 straight into the pads at ss, with the six slicers and their DACs clocked on the CTLE's outputs through the lane's wire, read the settled levels within 0.2 % of those with the static load at the clock edge, and 7.7 to 8.0 % inside them one aperture delay later. The slicers therefore leave the CTLE's settled levels alone and pull every level by about the same share.

The term enters the comparison with the transistors, which is made one aperture delay after each clock edge: the lane's model eye (`model_eye_mv`) and the model's eye centres behind the pattern shares. Training stays in the frame of the clock edge, where the model's levels and the threshold transfer read at the edge carry no kickback, and the phase search is unchanged because the term scales every eye alike. The model and lane benches print k as `kickback_pull_pct`, and the lane prints the model's eye before the term as `model_eye_edge_mv`.

## 11. Lane with the kickback term and the DAC's gate resistors

Each threshold DAC now drives its threshold gates through 200 Ω a side, so the threshold gates take the same common-mode kickback as the data gates (slicer and threshold DAC design notes). The lane ran at each corner with that DAC and the term of section 10 (`signoff sim signoff/indar.toml lane --corner CORNER` at commit 6e92b9b, clock receiver extracted by Magic, every other leaf on the schematic). The folders are `build/kick/lane_tt1`, `lane_ss2` and `lane_ff2`. The lanes at commits a9559ff (ss, ff) and 4fb0a94 (tt), whose slicer noise deck also holds the gate resistors (folders `lane_tt3`, `lane_ss3` and `lane_ff3`, 7.5, 8.8 and 9.3 CPU-minutes), printed the same figures except the noise. The first column of the table is the lane of the circuit before the change (commit 9f0c2e3, folder `build/kick/lane_tt0`), analysed again without simulation with the term in place.

| Figure | tt, before, with the term | tt | ss | ff |
|---|---|---|---|---|
| Kickback pull k | 8.95 % | 9.33 % | 7.58 % | 10.10 % |
| Threshold step at the edge, in situ | 3.18 mV | 2.81 mV | 3.04 mV | 2.71 mV |
| Threshold step one aperture delay later | 2.89 mV | 2.55 mV | 2.81 mV | 2.44 mV |
| DAC's own output step | 2.57 mV | 2.57 mV | 2.74 mV | 2.46 mV |
| Transistor eye | 86.8 mV | 86.7 mV | 89.5 mV | 71.3 mV |
| Model eye at the same instants, without the term | 95.8 mV | 95.9 mV | 98.9 mV | 80.2 mV |
| Model eye with the term | 87.3 mV | 86.9 mV | 91.4 mV | 72.1 mV |
| Model against transistors | 0.55 % | 0.28 % | 2.14 % | 1.11 % |
| Largest slicer distance | 4.34 mV | 2.66 mV | 6.02 mV | 1.99 mV |
| Codes, even low, middle, high (odd the same unless given) | −38, 1, 36 (odd −38, 0, 36) | −43, 0, 41 | −44, −1, 42 (odd −43, −1, 42) | −42, 0, 39 |
| Bit errors and `rx_errors` | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Energy per bit | 2.13 pJ/bit | 2.13 pJ/bit | 1.82 pJ/bit | 2.57 pJ/bit |
| Lane CPU time (user) | 11.2 min | 10.4 min | 10.0 min | 9.5 min |

The model bench at tt on the same circuit (`signoff sim signoff/indar.toml model --corner tt` at commit 9151edd, 3.7 CPU-minutes) printed a threshold step of 2.81 mV at the edge and 2.55 mV one aperture delay later, a pull of 9.33 %, no flagged slicer in its four trainings and the same eye of 96.2 mV. The model now agrees with the transistors within 2.2 % at every corner, against 10.4 to 12.1 % in the CI run of commit 8358fdd. The table gives each slicer's distance.

| Slicer | tt | ss | ff |
|---|---|---|---|
| even low | −2.66 mV | −5.12 mV | −1.99 mV |
| even middle | −0.90 mV | −3.22 mV | 0.52 mV |
| even high | 0.55 mV | 4.95 mV | −1.27 mV |
| odd low | −0.95 mV | −4.71 mV | −1.85 mV |
| odd middle | 0.15 mV | −1.51 mV | 0.37 mV |
| odd high | 0.79 mV | 6.02 mV | −0.43 mV |

At tt the largest distance falls from 4.34 to 2.66 mV, within the 3 mV budget, but the larger part of that change comes from the codes. The model's even low eye centre in the frame after the kickback still lies 2.3 mV outside the transistors' in both runs, and the smaller threshold step moves the chosen threshold closer to its target.

At ss the low slicers sit below their eye centres and the high slicers above them, by up to 6.0 mV. That distance does not come from the kickback. On the lane's compared symbols at ss the transistors' outer levels lie 3.4 to 3.7 % inside the model's at the clock edge itself, before any kickback, while the inner levels agree within 1.1 % (1.0 to 1.4 % and 0.3 % at tt). The kickback then pulls every level by nearly the same share up to the aperture. The static curve of section 3, fitted on a settled staircase, does not hold the CTLE's large-signal response on the lane's symbols, so the model places its outer eye centres about 3 to 6 mV too far out at ss, and training aims the outer slicers there. The departure is about the expansion that the curve gives the outer levels (section 3). On the lane's compared symbols at the clock edge the linear model, without the curve, lies within 0.5 % of the transistors' outer level means at ss and tt, where the curve puts them 3 to 4 % out at ss. The expansion of the settled staircase therefore does not appear on the lane's symbols. The lanes above were analysed again without simulation with the linear model in place of the curve and with the codes that the noise-free model itself gives (`dac_code` at each eye centre of the periodic stream), which training would come close to. The largest distance then reads 2.62, 3.28 and 2.00 mV at tt, ss and ff, against 2.66, 6.02 and 2.01 mV with the curve and the same rule, and the agreement 1.45, 2.07 and 0.99 %. These are estimates on the waveforms of the runs above, not lane runs with the logic's training, and the curve and its staircase were not changed here. The same departure narrows the transistors' upper eye on the odd phase's own symbols to 89.5 mV against 99.3 mV in the model after the term. The agreement row still reads 2.1 %, because it compares the model's smallest eye over all compared symbols at both phase instants (91.4 mV) with the transistors' smallest eye.


## 12. Interpolator jitter

The clock jitter of the model adds three terms in quadrature: the bench clock's 1 ps rms, the clock receiver's noise over the bench clock's slope (section 2) and the random jitter of `clkpi`. The last is the rms differential noise at the `clkrx` input from one `.noise` run at code 0 (`clkpi_noise_0`, the interpolator bench's own noise deck, 1 MHz to 20 GHz, on the netlist as extracted), over the slowest slope of that input at any code's crossing. The slopes come from the phase run that also gives φ(c), where code c + 32 takes the falling crossing of code c, so the term costs one `.noise` run (7.1 s at tt). The model bench and the lane bench print it as `clkpi_jitter_ps`, beside `clock_jitter_ps` (bench clock and clock receiver) and the total `jitter_ps`.

The noise code and the slope rule were checked once at tt. The noise deck ran at all 64 codes (development run at commit 985cc13 on the extracted clock receiver, folder `build/dev/noise_codes/tt`), and the slopes of all 64 codes were read from the 64-code phase run of the model bench at commit f5310a9 (folder `build/base/model_tt`). The table gives the comparison.

| Figure | tt |
|---|---|
| Noise at the `clkrx` input at code 0 | 2.226 mV |
| Largest and smallest noise over the 64 codes | 2.226 mV (code 63), 1.973 mV (codes 7, 8, 39, 40) |
| Slowest slope over codes 0 to 31, rising and falling crossings, as the model takes it | 1.267 mV/ps (code 6) |
| Slowest rising slope over the 64 codes | 1.231 mV/ps (code 38) |
| Model's interpolator jitter | 1.756 ps |
| Worst code's own jitter, its noise over its own slope | 1.619 ps (code 38) |
| The interpolator bench's rule (noise at codes 0 and 8 over the slowest rising slope), same 64-code run | 1.809 ps |

Code c + 32 has the noise of code c to 0.02 µV, and code 0 lies within 0.02 % of the largest noise. The worst code's own jitter lies 7.8 % below the model's term, so the term covers every code. The interpolator bench's rule reads 3.0 % above the model's term on the same run (1.80 ps in the bench's own run without the lane's load), because it sets the largest noise over the slowest slope, which fall on different codes, and the slowest rising slope lies on code 38, whose crossing is 2.9 % slower than code 6's. At ss and ff the noise at code 0 equals the bench's noise figure to the printed digit (2.33 and 2.12 mV), so code 0 carries the larger noise of the bench's two codes there too.

The model bench ran at each corner on the extracted clock receiver (`signoff sim signoff/indar.toml model --corner C --out build/new/model_C`, commit 985cc13). The table gives the figures that the term moves, with the bench before the change at tt (commit f5310a9, folder `build/base/model_tt`).

| Figure | tt, before | tt | ss | ff |
|---|---|---|---|---|
| Interpolator noise at code 0 | | 2.226 mV | 2.326 mV | 2.119 mV |
| Slowest slope, code | | 1.267 mV/ps, 6 | 1.153 mV/ps, 36 | 1.133 mV/ps, 8 |
| `clkpi_jitter_ps` | | 1.756 ps | 2.017 ps | 1.870 ps |
| `clock_jitter_ps` | 1.000 ps | 1.000 ps | 1.003 ps | 1.000 ps |
| `jitter_ps` | 1.000 ps | 2.021 ps | 2.253 ps | 2.121 ps |
| Long route's window at 1e-12 | −34.3 to +111.9 ps | −28.5 to +109.2 ps | −26.6 to +94.5 ps | −497.7 to +99.3 ps |
| Short route's window at 1e-12 | −261.5 to +200.2 ps | −257.9 to +195.9 ps | −281.9 to +101.6 ps | −233.3 to +291.0 ps |
| `timing_margin_ui` | 0.136 UI | 0.125 UI | 0.104 UI | 0.620 UI |
| log10 of the estimate at the trained phase, long route | −105.0 | −33.8 | −24.4 | −591.3 |
| `phase_margin_ps` | 53.8 ps | 51.1 ps | 15.3 ps | 53.3 ps |
| Trained codes, long route from four pad phases | 26, 9, 25, 9 | 26, 9, 25, 9 | 17, 33, 17, 32 | 20, 5, 20, 4 |

At tt the term takes 5.8 ps off the early edge of the long route's window and 2.7 ps off its late edge, and the trained codes stay. At ss `phase_margin` reads 15.3 ps, on the late side of the training from pad phase T/4 + T/256 with every offset at −50 mV (code 33). That code's instant comes from the half-period estimate (simulation cost notes), which puts it 1.6 ps earlier than the 64-code run, so the same training on the 64-code phases would read about 13.7 ps. The row stays in `signoff/pending`.

The lane bench at tt (`signoff sim signoff/indar.toml lane --corner tt --out build/lane_new/tt`, commit 621b3f0, clock receiver extracted, 11.5 CPU-minutes) printed the same interpolator term (1.756 ps, 2.021 ps in all), trained code 26 as before, met every row it carries and read its sampling instant 3.18 ps after t(c), as in the CI run of commit 451b6d7.

## 13. Margins after the supply drift

After training, nothing tracks the supply. The model bench therefore prints each training's early and late margin to the window at 1e-12 after the supply moves from the corner's own to 1.14 V and to 1.26 V (`NAME_drift_low_early_ps`, `NAME_drift_low_late_ps`, `NAME_drift_high_early_ps`, `NAME_drift_high_late_ps`), and the smallest of them over the trainings (`drift_margin_ps`). The sample moves against the data by `phase_drift_ps_per_100mv` (section 5 of the sampling phase notes) for every 100 mV, and the window is held as it is at the corner's supply, because its width at the other supplies is not simulated. A negative drift moves the sample early as the supply rises, so the early margin shrinks at 1.26 V and the late margin at 1.14 V. The figures are printed and gate nothing. The table gives them from the runs of section 12.

| Figure | tt | ss | ff |
|---|---|---|---|
| Corner's supply | 1.20 V | 1.14 V | 1.26 V |
| `phase_drift_ps_per_100mv` | −35.1 ps | −34.0 ps | −26.5 ps |
| Move of the sample at 1.14 V and at 1.26 V | +21.1, −21.1 ps | 0, −40.8 ps | +31.8, 0 ps |
| `drift_margin_ps` | 30.1 ps | 15.3 ps | 21.5 ps |
| Where | long, pad 3T/4 + 3T/256, −50 mV, late at 1.14 V | long, pad T/4 + T/256, −50 mV, late at 1.14 V | long, pad T/2 + T/128, +50 mV, late at 1.14 V |
| Smallest margin at the other end | 37.0 ps (early at 1.26 V) | 29.2 ps (early at 1.26 V) | 53.3 ps (late at 1.26 V) |

At ss the corner's supply is the low end, so the worst figure is `phase_margin` itself, and at 1.26 V the early margins fall by 40.8 ps. Over the specified range every training keeps at least 15.3 ps to both edges of the window on the model. That is below the 20 ps of `phase_margin` only at ss, where the corner's own supply is already the low end.

## 14. Case files

`make logic-case` writes the link data of both routes at each corner (`python3 -m indar.model_bench --corner C --folder build/case/C --case tests/cases/link_C.json`), and each file names the command that generated it. The command runs outside signoff, so its clock receiver is the schematic. The windows in the files include the interpolator's jitter (2.03, 2.26 and 2.12 ps at tt, ss and ff), which each route also records as `jitter`. The files of commit 23051f2 were generated at commit 985cc13 and took 241, 252 and 301 CPU-seconds. The logic bench on the new typical file (`python3 -m indar.logic_bench --folder build/logic_new`, 138 CPU-seconds) passed all 29 cases, with one flagged time-out and no unknown output after reset.
