# Loop-off skew against the supply

## 1. Result

The budget line of the duty loop allows the loop-off skew to move by at most 80 ps from 1.14 V to 1.26 V, so that the loop's lag in a 1 us supply ramp, τ times the rate at which that skew moves, stays within 5 ps. On the extracted clock receiver at ss the skew moves 87.4 ps. Three attempts are recorded below. The last two met 80 ps as the bench measures it, with `vctl` held at a new hold level while the loop is off, but they did not change what the lag follows, and they were not adopted. The line therefore stays open, with its analysis. The lag that it bounds is 41.4 ns × 87.4 ps/us = 3.6 ps at ss, within its 5 ps, and the ramp row reads 7.5 ps against 25 ps.

While the loop runs, `vctl` sits on the loop capacitor, which is returned to vdd, so a supply ramp leaves the pull-up's source-gate voltage where it was and the receiver's skew moves as its loop-off skew does at a rail-referred control voltage. That is the rate the loop must follow. The reset level `vrst` is one Vsg below vdd for the same reason, so the loop-off skew measured there is the same figure.

Every figure below comes from the loop-off part of bench `ramp` (16 periods held at 1.14 V, a 2 ns step, 16 periods at 1.26 V, 15 ps step, loop-off skew averaged over the last 6 periods at each end) on the clock receiver extracted by Magic, unless a row names another netlist. The runs called the loop-off part of `indar/clock_bench.py` directly with the extracted netlist from `signoff extract signoff/clkrx.toml clkrx`, and probed the receiver's inner nodes. One such run took 34 s to 53 s of CPU.

## 2. Cause

The table gives the change, from 1.14 V to 1.26 V, of each node's high time on the receiver of commit 9f0c2e3 at ss, judged at vdd/2 and counted in the phase of `clk` (a node in antiphase contributes its low time). The skew change is 87.4 ps (−20.37 ps to 67.08 ps), which equals the CI run of commit 1eb5f48.

| Node | Stage | Change of high time (ps) |
|---|---|---|
| `a` | input pair and mirror load | 82.6 |
| `s1` | first restoring inverter | 78.3 |
| `e` | after both starved stages | 77.3 |
| `d` | buffer to both splitters | 78.9 |
| `xa_m` | main splitter | 81.7 |
| `clk_s` | driver, at the slicers | 82.4 |
| skew | `clkb_s` against `clk_s` | 87.4 |

Nearly all of the change is already present at node `a`. Its rising edge reaches vdd/2 37.0 ps earlier at 1.26 V and its falling edge 45.7 ps later. The input common mode stays at 0.800 V at both ends, because the bench clock sets it through the termination. The mirror node `md` follows the supply (0.422 V to 0.523 V) while the tail node hardly moves (0.285 V to 0.308 V), and `a` swings from 0.22 V to 1.04 V at 1.14 V and to 1.21 V at 1.26 V. The two starved stages move both edges at `e` by the same amount (−40.6 ps and −41.8 ps against `s1`), so the corrector adds about 1 ps. The splitter and drivers add about 5 ps.

With `en` high and `vctl` held by a bench source at `vrst` at both ends, the change read 87.4 ps (−21.49 ps to 65.87 ps). With `vctl` 30 mV above `vrst` at 1.26 V the high end read 38.31 ps, a gain of 0.92 ps/mV at the hold level. A hold level that climbs 8 mV more than `vrst` over the supply range would therefore meet 80 ps at ss as the bench measures it (section 4).

## 3. Attempts

Each attempt was first simulated by adding its devices to the extracted netlist. The table gives the loop-off skew at 1.14 V and at 1.26 V and its change.

| Attempt | ss | tt | ff |
|---|---|---|---|
| Before | −20.37, 67.08, 87.4 ps | 23.2, 73.2, 50.0 ps (CI) | 55.2, 83.5, 28.3 ps (CI) |
| 1, steeper `vrst` | −20.33, 64.86, 85.2 ps | not run | not run |
| 2, separate hold level, slope device gate at vss | −23.43, 47.65, 71.1 ps | not run | not run |
| 3, separate hold level, slope device gate at `nbias` (drawn, not adopted) | −16.97, 54.20, 71.2 ps | 14.98, 41.79, 26.8 ps | 25.09, 22.28, −2.8 ps |

### Attempt 1

A PMOS of 1 um by 2 um with its gate at vss fed `vrst` from vdd, and two more bias units were added to its sink. `vrst` then climbed 18 mV more over the supply range, but the change fell only to 85.2 ps. The same `vrst` biases the starved sources of both stages (`xm6` and `xm7` for the clk rise, `xm8` for the clk fall), so both edges slowed together.

### Attempt 2

`vctl` got its own hold level, made like `vrst` (2 um by 0.5 um diode, 30 uA sink) with a 1 um by 2 um PMOS, gate at vss, feeding the diode node. At ss the change fell to 71.1 ps. A DC sweep of the level generator put the hold level 0.3 mV, 23 mV and 40 mV above `vrst` at 1.14 V at ss, tt and ff, and 34 mV and 60 mV above it at the clock bench's own supply at tt (1.2 V) and ff (1.26 V). That device's current rises steeply at low temperature. With the gain at the hold level, the loop-off skew of bench `clock` would fall to about 17 ps at tt and 16 ps at ff, close to the settled skew, which leaves the time-constant fit too short an approach. It was not drawn.

### Attempt 3

The slope device's gate went to `nbias`, which gives it a smaller overdrive and a current that rises with temperature as well as with vdd, so the hold level spreads less over the corners for the same slope at ss. Sized on the extracted netlist with added devices, a 2.2 um diode with a 0.8 um slope device gave 71.3 ps at ss but a loop-off skew of only 15.7 ps at ff and 1.26 V. A 0.7 um slope device gave 73.8 ps at ss. The 2.1 um diode was kept, because it lowers the hold level by 6 mV to 9 mV at every corner, which moves the loop-off skew of bench `clock` away from its settled skew at tt and ff and leaves ss where it was. The trial settle runs of bench `clock` on this sizing read a loop-off skew of −18.9 ps, 32.7 ps and 21.9 ps and a time constant of 44.5 ns, 27.8 ns and 23.4 ns at ss, tt and ff.

The first drawing made the sink one finger 5 um wide. It drew more current than five 1 um units, and `vhold` sat 49 mV below `vrst` at ss and 1.14 V, where the loop-off skew read +21.8 ps in place of −17 ps. The sink was then drawn as five 1 um fingers, the width of the bias units, with `ng=5` in the schematic. That trial drawing passed DRC and LVS (`signoff run signoff/clkrx.toml --only drc,lvs,pex`), with the three devices in the free part of band 3 of the pump region and the outline and area (8973 um2) unchanged.

## 4. Why the hold level was not adopted

Attempts 2 and 3 give `vctl` its own hold level `vhold` while `en` is low, made by a PMOS diode on a 25 uA sink like `vrst`, with a third device whose current grows with vdd, so that `vhold` climbs about 18 mV more than `vrst` from 1.14 V to 1.26 V. The starved pull-up then carries less current at the high supply end, and the loop-off skew measured at `vhold` moved 71.2 ps at ss, 26.8 ps at tt and −2.8 ps at ff on the drawn block of attempt 3 (DRC and LVS clean, area unchanged), while the settled skew, time constant, gain, pump balance and settling stayed within their rows (3.49 ps, 41.7 ns, 0.90 ps/mV, 0.099 % and 56.5 ns at ss).

Nothing changes while the loop runs, however. With `en` high and `vctl` held one `vrst` level below vdd at both ends, the change still read 87.4 ps, so the rate that sets the lag in a ramp is the same, and the figure met 80 ps only because the point at which it is measured moved with the supply. The hold level also breaks the rule that the reset level is referred to the rail that `vctl` drives. It was therefore not merged, and the drawn block keeps `vrst` as the reset level.

## 5. What it would take

Nearly all of the change comes from the front end, whose output `a` changes its high time by 82.6 ps at ss. Meeting the line means a front end whose crossing does not move with the supply, for example a load that tracks the tail rather than vdd, or a fully differential stage ahead of the restoring inverters. Either redesigns the shared receiver ahead of the copied outputs, moves every nominal and mismatch figure of the clock benches and the layout's front region, and was not attempted in this work.
