# Phase interpolator

## 1. Design

`clkpi` takes the bench clock from the pad termination and drives `clkrx` in its place. Two clocks in quadrature come from an RC pair on the pads: I is a low pass (2.5 kΩ `rppd` into 100 fF) and Q a high pass of the same R and C, taken from the opposite pad so that it lags I. Both paths share one pole, so they stay 90° apart at every corner, and the RC spread moves only their amplitude ratio. A linear NMOS gain stage on each (40 µA, 10 kΩ loads) restores the amplitude without limiting it.

The interpolator is four NMOS pairs (I, −I, Q, −Q) into 1.6 kΩ loads. Fifteen thermometer units of 33 µA and one half unit on each side feed the I and Q tails, so that the units on the Q side are k' + 1/2, where k' is the count decoded from `phase3..phase0`. Each unit enters a switch tree at its own node, and every node is switched by one Gray bit and its inverse, so the tree itself is the decoder and needs no gates beyond six inverters. A bit that toggles at a step carries only the unit that moves, so one step moves one unit. `phase4` and `phase5` set the signs of I and Q. The half units put every code half a step off the axes, so a change of quadrant is the sign change of a half unit, a step like any other, and nothing carries weight while its sign changes.

The output is DC coupled. A common-mode loop (a five-transistor amplifier and two PMOS that add current to the loads) holds the output at the pads' common mode, the level that `clkrx` was sized for. The loads put the output below that level without the loop at tt and ss. At ff the loop's PMOS is nearly off and the output sits up to 21 mV above the bench's 0.80 V, still below the termination's 0.84 V at that supply.

The table lists the devices, 107 in all: 85 MOS (75 NMOS, 10 PMOS), 15 `rppd` and 7 `cap_cmim`. The schematic of `clkrx` has 83 MOS.

| Part | Devices |
|---|---|
| bias diode, mirror gate filter, pad common mode | 1 MOS, 3 `rppd`, 1 `cap_cmim` |
| RC quadrature | 4 `rppd`, 3 `cap_cmim` |
| gain stages | 6 MOS, 4 `rppd` |
| code inverters | 12 MOS |
| units, half units and switch tree | 17 MOS sources, 30 switches, 4 sign switches, 2 `cap_cmim` |
| interpolator pairs and loads | 8 MOS, 2 `rppd` |
| output common-mode loop | 7 MOS, 2 `rppd` |
| Miller shunt on `out_n` | 1 `cap_cmim` |

## 2. Results

The figures below come from `signoff sim signoff/indar.toml clkpi --corner X --out build/clkpi_X` on commit bde792b, with the clock receiver extracted by Magic. They are transistor figures. The bench steps the code through 0..63 and back to 0, three periods a code (five after the steps to 16, to 48 and from 63 to 0), with `clkrx` loaded by its spines alone and its loop held off. It reads φ(c) from the last rising edge of `clkb` in each segment.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest step (ps) | 34.2 | 43.9 | 35.2 | 48.8 (target 36.6) |
| smallest step (ps) | 17.0 | 14.8 | 15.7 | at least 1 |
| step 63 to 0 (ps) | 32.7 | 43.9 | 34.0 | |
| extra and missing crossings of `clk` | 0, 0 | 0, 0 | 0, 0 | 0 |
| duty error at the `clkrx` input (ps) | −8.8 to 3.6 | −6.6 to 4.7 | −15.5 to −0.4 | ±20 |
| duty change, 1.14 V to 1.26 V (ps) | 2.8 | 4.4 | 4.0 | 5 |
| phase change at the `clkrx` input, 1.14 V to 1.26 V (ps) | 5.2 | 7.6 | 2.8 | 20 |
| the same at `clkb` (ps) | 71.7 | 77.2 | 60.9 | printed |
| swing (Vppd) | 0.78 to 0.93 | 0.67 to 0.80 | 0.74 to 0.97 | at least 0.4 |
| common mode (V) | 0.799 to 0.807 | 0.796 to 0.806 | 0.795 to 0.821 | |
| settling to 2 ps (ns) | 4.6 | 5.6 | 5.3 | 20 |
| noise at the `clkrx` input (mV rms) | 2.23 | 2.33 | 2.12 | |
| random jitter (ps rms) | 1.80 | 2.03 | 1.94 | 0.5, missed |
| power (mW) | 0.85 | 0.75 | 0.99 | 1.0 at tt |

The phase change over the supply is judged at the `clkrx` input, where it belongs to `clkpi`. At `clkb` the receiver's own delay adds 60 ps to 77 ps, the loop-off movement that the clock benches already hold. The jitter is the rms differential noise at the `clkrx` input from `.noise` (1 MHz to 20 GHz) at the input's crossing, the larger of codes 0 and 8, over the slowest output slope of the sweep.

`phases(workspace, codes=range(64), loads=True)` in `indar/clkpi_bench.py` returns φ(c) in ps for other benches. It runs the bench's own deck over the codes in rising order, three periods a code, so all 64 codes cost about one sweep (section 5). The lane's clock load on `clkrx` (three slicers and the divider on each phase, with the spines) moved φ(c) by up to 1.27 ps on the schematic of `clkrx` at tt (codes 0 to 56 in steps of 8, and 63), so the function includes it unless told otherwise, and the bench's own rows run without it. One call over all 64 codes with that load took 197 CPU-s on the schematic of `clkrx` at tt, on the busy machine of section 5.

The planted fault `tests/faults/pi_unit_bit.patch` steers unit 2 from code bit 1 in place of bit 0. On a patched copy of commit 8f2a949 the same command at tt read a largest step of 60.2 ps, so `pi_step_max_tt` fails.

## 3. Design failures on the way

**Bench clock started away from zero.** The first deck started the clock at its low level, and the AC-coupled output of the first version started 0.25 V off its mean, so `clkrx` did not toggle for tens of nanoseconds. The bench now holds the clock at zero differential for the operating point, as it does its data source, and starts it in the middle of a high half.

**Miller kick of the `clkrx` input.** `ck_n` drives the input device whose drain swings rail to rail, so its kick lands on one side only. From a 1 kΩ source it flattened the top of `out_n` and read −17 ps of duty error at codes 0 and 8, against 1 ps to 4 ps with 80 fF in place of `clkrx`. Short interpolator pairs, which leave less capacitance on the outputs, and a 40 fF shunt on `out_n` keep the duty within −15.5 ps to 4.7 ps.

**Weights set by √I.** With the pairs in their linear range, each pair's gain follows the square root of its tail current, so the half unit weighed far more than half a unit and the steps at the quadrant changes read 42 ps to 50 ps. A larger drive makes the half-unit pair switch fully while the large pair stays partly linear, which brings those steps to the others.

**Unit sources in triode at ss.** The switch tree dropped 0.2 V at 640 µA, so the unit drains sat at 0.13 V at ss and the total current changed by 5 % with the code. The switches are twice as wide, the units 4 µm by 1 µm and the pairs wider or shorter. The drains now sit at 0.18 V or more at ss.

**Common mode and `clkrx` delay.** `clkrx` moves its edges by about 1 ps for each mV of input common mode. The code still changes the units' current by a few percent through their output resistance, and the AC coupling (13 ns) turned each change into a common-mode step that decayed over the next segments. The phase of `clkb` drifted by 16 ps over 20 ns after one step, and code 0 read 23 ps apart at the start and end of the sweep at ss. The output is now DC coupled with its common-mode loop, which holds the common mode between 0.795 V and 0.821 V over every code and corner and settles in about a period. Its first compensation capacitor (200 fF) made it settle over three periods and was removed.

**Kicks into the bias cell.** At a change of quadrant the sign switches dump their channel charge into the tree, and the unit sources coupled steps of 3 mV to 4 mV into `nbias`, which reach the other mirror outputs of `bias` through its shared PMOS gate. One pF on each tree root and an RC (20 kΩ, 2 pF) between the diode and the mirror gates keep `nbias` within 0.4 mV.

**Memory of `clkrx`.** A step lengthens or shortens one pulse at the `clkrx` input, and the `clkb` edge that follows it is off by up to 18 ps while the `clkpi` output has settled. With two periods a code, that edge was the one read, and the steps alternated between 19 ps and 47 ps. The bench now holds each code three periods.

**Duty change over the supply at ss.** The duty of the codes where Q dominates moved by 6.2 ps from 1.14 V to 1.26 V at ss, because the interpolator pairs dropped into triode at the low swing of the output when the gain stages' common mode rose with the supply. Gain-stage loads of 10 kΩ put that common mode near 1.0 V, and the change is 4.4 ps.

## 4. Random jitter

The budget line of 0.5 ps rms is missed at every corner. At the crossing of code 0 the noise comes mostly from the interpolator pair and its loads, then from the common-mode PMOS and the gain stages (`.noise` with one summary a decade). Meeting the line needs about four times less noise power at the same slope, which the 1.0 mW budget does not leave. Three attempts are recorded at tt. The first ran the bench functions from `python3` on the schematic of `clkrx` (codes 0, 4, 8, 12, 15 and 16), the others are the bench's own figures on the extracted `clkrx` (`signoff sim`, the second on the uncommitted state between c737801 and bde792b, the third on bde792b).

| Attempt | Noise (mV) | Slope (mV/ps) | Jitter (ps) |
|---|---|---|---|
| AC-coupled output, 150 fF shunts on both outputs to narrow the noise band | 0.97 to 1.04 | 0.62 to 1.15 | 0.9 to 1.7 |
| DC-coupled output with the common-mode loop and 1.8 kΩ loads, for a larger swing | 1.72 | 0.94 | 1.83 |
| gain-stage loads of 10 kΩ, for a larger drive into the interpolator (this design) | 2.23 | 1.23 | 1.80 |

On the first, AC-coupled design, a quadrature network with four times the capacitance (R/4) and gain stages with twice the current lowered the output noise from 1.17 mV to 0.97 mV only (schematic of `clkrx`, code 0).

## 5. Cost

One bench run cost 4.85 to 5.23 CPU-minutes (user time of the signoff sim, extraction of `clkrx` included) at the three corners run together on this shared machine with every core busy, and 5.34 CPU-minutes at tt alone at a load of about six. The sweep is 201 periods (314 ns) and took 238 s of wall time in that last run, beside 16 periods at each supply end (29 s and 30 s) and two `.noise` runs (7 s each). That is above the 2 CPU-minutes of the plan for the sweep, as far as a busy machine can tell. Two periods a code would cut the sweep by a third but read the edge that the `clkrx` memory moves (section 3), and a 40 ps time step moved φ(c) by 7 ps against a 20 ps step.

## 6. Noise deck on the merged netlist

With parallel transistors merged, the operating point of the noise deck at code 8 failed at ff in the CI run of commit 451b6d7 (gmin and source stepping both failed at the bias cell's PMOS gate), and the bench gave no figure at ff. The sweep and supply decks keep the merged netlist (the typical bench read the same figures to the printed digits, 3.0 CPU-minutes against 5.2), while the two `.noise` decks run on the netlist as extracted. The ff bench then ran clean (`signoff sim signoff/indar.toml clkpi --corner ff`, 3.4 CPU-minutes), with a largest step of 35.6 ps and 1.94 ps of jitter.
