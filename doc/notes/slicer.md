# Slicer and threshold DAC: design notes

## SR latch on the latch nodes gave hysteresis

A NAND SR latch driven straight from the StrongARM latch nodes loaded them unequally, because the series NMOS of the NAND that holds the stored state has its channel formed and the other has not. The slicer then kept its last decision for inputs of 5 mV and more. Inverters now sit between the latch nodes and everything else, so the load on each latch node depends only on its own voltage.

## NOR SR latch too slow at ss

With inverter buffers and a NOR SR latch, q settled 700 ps after the clock edge at ss for a 5 mV input, because the second output waits for the first and then rises through two series PMOS. The output stage is now a push-pull driver on each of q and qb with a weak cross-coupled keeper, so each output switches without waiting for the other.

## Driver gate on a latch node gave a memory of the last decision

The first push-pull stage had the q pull-up PMOS gate tied to a latch node. That PMOS turns on in the common-mode dip of the latch nodes, and its gate charge then depends on whether q is high or low. The second of two decisions at a fixed input moved by about 5 mV with the first. The pull-ups are now driven through a second inverter, and the hysteresis is under 0.6 mV at every corner.

## Precharge too weak at ss

With 0.4 um reset PMOS the latch nodes reached only 1.09 V after the 780 ps low phase at ss, and the next decision followed the last one. The reset devices are 0.8 um, which completes the precharge with margin.

## DAC mirror in weak inversion

Unit sinks of 0.5/4 um at 0.31 uA sat in weak inversion, where the cells at 0.5 V of Vds and the leg feeding the PMOS diode at 0.87 V carried 6% and 14% more than the reference. The PMOS push current then exceeded the sink current and lifted the output common mode by 13 mV. Units of 0.3/5 um and push devices of m=242 in place of 255 bring the common-mode error under 2.2 mV at every corner.

## Threshold gates kicked less than the data gates

The trip point equals the DAC voltage only where both input pairs see the same source impedance and kickback. The data gates hang on the CTLE's 367 Ω loads, which three slicers kick at the same clock edge, while each threshold pair has its own DAC outputs with 3.9 kΩ and 0.38 pF of push-device drains (422 Ω at 1 GHz). In a development deck at tt (CTLE at boost 6 with a DC input into six slicers at codes −38, 0 and 37, each with its DAC) the data gates' common mode fell by 52 mV within 30 ps of the clock edge and the threshold gates' by 11 mV. The data pair then worked at a lower gate voltage than the threshold pair during integration, and one code moved the threshold at the slicer input by 2.88 mV, read one aperture delay after the edge, against 2.57 mV at the DAC outputs. The same kickback also pulls the differential data input towards zero, by about 10 % of its value within the aperture at every input from 40 mV to 340 mV, because each slicer's differential kick follows its own overdrive and the three thresholds lie about zero.

Decoupling the DAC outputs cannot close the gap, because the threshold gates then move even less. With 1 pF from each output to ground, one of the three ramp thresholds moved outwards by one ramp step. Each DAC now drives its threshold gates through a 200 Ω `rppd` per side (`xgate_p`, `xgate_n`), which lets the gates fall with the data gates while the DAC's outputs hold their level. The resistors carry no DC current, so the DAC's transfer, common mode, power and settling stay as they were. The threshold step read one aperture delay after the edge is now the DAC's own step within the ±2.5 mV resolution of each ramp threshold. The pull of the data inputs by the other slicers on the same edge remains, and the link model holds it as a term (link model design notes, section 10).

The table gives the in-situ threshold step of each variant tried, from the development ramp of the model's threshold bench (six slicers behind the CTLE at boost 6, codes −30, 0 and 30, clock rise 56.4 ps at tt and 76.1 ps at ss, schematic leaves, clock receiver included only through its rise).

| Variant | Corner | Step at the edge | Step one aperture delay later | DAC's own step | Ratio, aperture to own |
|---|---|---|---|---|---|
| as before | tt | 3.16 mV | 2.88 mV | 2.57 mV | 1.118 |
| 1 pF from each DAC output to ground | tt | 3.24 mV | 2.95 mV | 2.57 mV | 1.145 |
| 200 Ω gate resistors | tt | 2.80 mV | 2.54 mV | 2.57 mV | 0.985 |
| 200 Ω gate resistors | ss | 3.01 mV | 2.78 mV | 2.74 mV | 1.013 |

The gate resistors add their thermal noise to the threshold gates, about 2.6 nV/√Hz differential at tt. The slicer's noise deck now places them in front of its threshold gates, which raises the slicer's input-referred density from 5.9 to 6.4 nV/√Hz at tt and its noise over the integration time from 0.48 to 0.52 mV rms at tt, 0.58 to 0.62 mV at ss and 0.44 to 0.49 mV at ff (bench `model` at tt on commit 4fb0a94, 2.9 CPU-minutes, and the lanes at ss and ff on commit a9559ff). The long route's total sigma becomes 0.66, 0.75 and 0.62 mV rms, and the model's timing margin at tt 0.136 UI against 0.137 UI.

A 600 Ω gate resistor overshoots. In the development deck the threshold gates' common mode then fell by 120 mV within 30 ps against the data gates' 59 mV, and each slicer's own regeneration kicked its threshold gates apart by up to 50 mV. A lower DAC output impedance was not tried, because the six DACs draw 626 µW at tt (`dac_power_uw`, 104.4 µW each) against the 700 µW of the power budget, and halving the loads would double that.

The table records each attempt on the lane, all with `signoff sim signoff/indar.toml lane` (clock receiver extracted by Magic, every other leaf on the schematic). Attempt 1 is the lane of commit 9f0c2e3 (folder `build/kick/lane_tt0`), analysed again without simulation with the model's kickback term of commit 8b4da96. Attempt 2 adds the gate resistors (commit 6e92b9b, folders `build/kick/lane_tt1`, `lane_ss2` and `lane_ff2`). The lanes at commits a9559ff (ss, ff) and 4fb0a94 (tt), whose slicer noise deck also holds the gate resistors, printed the same figures. The DAC figures come from `python3 -m indar.crossed --bench slicer_timing` at the row's corner, on commit 9f0c2e3 for the first row and on commit 6e92b9b for attempt 2, and the power is that of one DAC with its reference branch excluded.

| Attempt | Corner | Largest slicer distance | Model against transistors | Transistor eye | In-situ step, edge and aperture | DAC's own LSB, settling | DAC power |
|---|---|---|---|---|---|---|---|
| before (distances, agreement and eyes from the CI run of commit 8358fdd, the rest from commit 9f0c2e3) | tt, ss, ff | 4.34, 6.21, 1.62 mV | 10.4, 10.5, 12.1 % | 86.8, 89.6, 71.6 mV | 3.18 and 2.89 mV at tt | 2.46 mV, 9.8 ns at tt | 104.4 µW |
| 1, kickback term | tt | 4.34 mV | 0.55 % | 86.8 mV | 3.18 and 2.89 mV | unchanged | unchanged |
| 2, term and 200 Ω gate resistors | tt | 2.66 mV | 0.28 % | 86.7 mV | 2.81 and 2.55 mV | 2.46 mV, 9.8 ns | 104.4 µW |
| 2 | ss | 6.02 mV | 2.14 % | 89.5 mV | 3.04 and 2.81 mV | 2.69 mV, 11.2 ns | 96.6 µW |
| 2 | ff | 1.99 mV | 1.11 % | 71.3 mV | 2.71 and 2.44 mV | 2.26 mV, 8.7 ns | 113.7 µW |

The model's agreement is within the 5 % aim at every corner, and the slicer distance within its 3 mV budget at tt and ff. At ss the worst slicer sits 6.02 mV from its eye centre because the model's outer levels lie 3.4 to 3.7 % outside the transistors' at the clock edge, before any kickback (link model design notes, section 11). The kickback term and the gate resistors cannot remove that part, so it is left to the CTLE's large-signal model.

## Trimmed offset at the DAC's major carry

After the gate resistors were added, the worst of the 30 trimmed offsets at tt rose from 3.20 mV (CI run of commit 1eb5f48) to 7.11 mV, within the 12 mV row but above the 4 mV design target (`signoff sim signoff/indar.toml offset --corner tt --samples 30 -j 2`, commit 6e92b9b, 9.3 CPU-minutes). The worst sample, 14, trims between codes −1 and 0, and operating points of its DAC read −6.27 mV and +5.91 mV there, a step of 12.2 mV, against 2.55 mV between the neighbouring codes. The two new resistors shift every later device of the netlist to other fixed-seed draws. The same seed with the earlier DAC netlist reads 1.7 mV at that step. The kit's mismatch model scales the threshold and mobility errors with the square root of the area times `m`, but draws the width and length errors (4 nm and 2 nm) once for the whole instance, so the sign cell (`m=128`) carries the 1.3 % width error of one 0.3 µm unit, about 1.7 LSB at one sigma. Drawing the large cells as separate unit instances would average that error as the layout will. It was not done here, and the case stays as found.

