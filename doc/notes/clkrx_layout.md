# Clock receiver layout

## 1. Design

`layout/clkrx.py` draws the clock receiver, its replica output and the charge pump on the kit's PCells (`nmos`, `pmos`, `rppd`, `cmim`, and `via_stack` for the via stacks) at coordinates written in the script. `make layout` writes `build/gds/clkrx.gds`. The block is 99.7 um by 90 um (8973 um2, the `clkrx.area_um2` figure of `signoff run signoff/clkrx.toml`) in three regions and a bus channel.

| Region | Span (um) | Contents |
|---|---|---|
| Front | x 0 to 50, y 50 to 90 | bias and reset level, input pair and loads, tail array, restoring inverter, the two starved stages, the buffer that drives `d` |
| Outputs | x 50 to 100, y 50 to 90 | main and replica splitters and drivers side by side, the replica's 100 um spines and dummy loads, `clk` and `clkb` on the top edge |
| Channel | y 40 to 50 | Metal4 buses `vss`, `vctl`, `nbias`, `vrst`, `vdd`, `clkb_r`, `clk_r` |
| Pump | x 0 to 100, y 0 to 40 | reference mirrors and sources, steering switches, output mux, replica pump, balance amplifier, `vdump` follower, MIM capacitors over the devices |

The placement follows the matching that the circuit relies on:

- The input pair is an A B B A row with dummies, and the two loads sit side by side between dummies. `ck_p` and `ck_n` run on equal Metal2 tracks, each beside its own drain's track.
- The main and replica outputs are one block drawn twice, 24 um apart in the same orientation, each row with a dummy at both ends. `d` forks into two equal branches (1.22 fF to each `xa` net, extracted).
- The up source and its replica are a common-centroid row (replica, source, source, replica) beside the reference mirror's A B B A row. The down reference diode, the down source and the replica's down source are a common-centroid row (D, reference, replica, source, source, replica, reference, D).
- The steering switches sit directly above the two paired source units, so `cu` and `cd` are short (section 2).
- The loop capacitor sits at the left of the pump beside `vctl`, 60 um from the clock buses. The clock buses exist only over the risers that use them (x 56 to 84), with the `vdd` bus between them and the quiet buses.
- Each output block has 2 um Metal4 straps for `vss` and `vdd` at the same places in main and replica, joined to 1.6 um Metal2 rails with several cuts. The supply buses are 2 um (`vss`) and 1.6 um (`vdd`) wide for a block average of 1.1 mA.

The block loses its estimated wire loads. The replica's spines are drawn wire (100 um of Metal3 a phase, 0.9 um wide, folded), about 10 ohm as drawn. Extraction gives them their capacitance only, so the clock decks and `circuits/lane.sp` give the main spines their 16 fF estimate and no resistance either (section 4). Some devices were folded to draw them (the splitters' `xsap` 4 fingers, `xsbp` 3, `xsbn` 2, the mux `xmon`/`xmop` 4, the follower pair 2 and its mirror load 2, the replica's up switch `xrsu` 2 so that it fits beside the `ru` column), main and replica alike, and the 120 um amplifier resistor is two 60 um segments.

## 2. Pump source nodes

The first extracted run settled to 17.7 ps of skew at tt against 1.0 ps on the schematic of the same commit (`signoff sim signoff/indar.toml clock --corner tt`, extracted and `--schematic`). The loop time constant rose from 23 ns to 36 ns. The wire capacitors of single nets were then removed from the extracted netlist and the settle run repeated. The table gives the settled mean skew of each run.

| Wire capacitance removed from the extracted clock receiver | Settled mean skew at tt |
|---|---|
| none | +16.1 ps |
| all | +1.0 ps |
| every pump net | −1.7 ps |
| `cu` and `cd` | −1.6 ps |
| `cu` alone | −7.3 ps |
| `cd` alone | +20.9 ps |
| the balance amplifier's nets | +14.3 ps |
| `vpump` and `vdump` | +17.4 ps |
| the outputs' nets | +7.4 ps |

`cu` (the up source's drain, 7.5 fF of wire) and `cd` (the down source's drain, 9.8 fF) ran 30 to 60 um from the source arrays to the steering switches, beside the static replica and reference wires. Through each steering transition these nodes hold charge that lands on `vctl` unevenly, so the pump behaves as if up and down were mismatched, and the loop settles where the replica's duty makes up for it. The source units of each row were paired in the middle of their common-centroid rows, with the steering switches directly above them. `cu` fell to 1.7 fF and `cd` to 1.0 fF, and the settled skew at tt to 1.9 ps. With the up steering switches at 2 um by 0.26 um (clock receiver notes, last section) `cu` carries 1.97 fF of wire, and the second switch sits 0.13 um further left so that its gate stays on the `clk_r` column.

## 3. Layout failures

Each failure met while drawing, with its cause and fix:

| Check | Cause | Fix |
|---|---|---|
| LVS time-out | Magic's extraction hung for minutes on a 50 nm Metal1 gap left by a reversed wire | `wire` sorts its end points, and every region is made DRC clean before LVS |
| fault build | `make layout` reported the target up to date because a `layout/` folder exists | `layout` is a phony target |
| Pin.e | a port's pin box reached beyond its metal | pin boxes of 0.1 um inside the wire |
| M1.d, M2.d | a gate contact or via pad alone is under the least area | the `via` helper pads the metals between its ends, and gate pads are 0.3 um square |
| Cnt.g, Cnt.h, M1.c1 | the `tap` helper's end contacts come too close to the active's end for some lengths | ties are trimmed to a whole number of 0.36 um contact pitches |
| CntB, M1.b | tie columns that overlap a tie rail merge their contacts, and their Metal1 leaves a notch | columns start beside the rail, with a Metal1 bridge |
| M1.b | a Via1 pad on a 0.16 um spine beside a gate pad left a 15 nm notch | one Metal1 box over both |
| grid | an 11 um finger split three ways is off the 5 nm grid | `xsap` has 4 fingers |
| LVS | a dummy's tie ended beyond a trimmed well tie, so the dummy floated | the tie rail is longer |
| Sal.b | the two resistor segments were 1.3 um apart | 1.35 um pitch |
| TM1.b | the 20 um capacitor's top plate ends short of its strap | the strap starts 1 um lower |
| NW.b | the front and output wells met 0.2 um apart at x = 50 | a well bridge, both wells on `vdd` |
| LVS | `vpump` shorted to `vdump` where a column ran through a via pad, and `xcnr`'s gate to its drain where a Metal2 gate wire crossed a drain via | a jog, and the gate on Metal4 |
| skew | `clkb_r` ran beside `vrst` over 50 um (3.1 fF), the two clock buses beside each other (6.3 fF) | `vdd` between the quiet buses and the clocks, clock buses only over their risers |
| skew | `cu` and `cd` wiring (section 2) | sources paired, switches above them |

## 4. Replica load and spines as simulated

signoff simulates the extracted block finger by finger, so every finger costs a device evaluation in each clock deck. The replica's dummy load copied the lane's clock pins device for device, 28 fingers a phase (the slicer tails as 3 um fingers, the precharge PMOS as 0.8 um fingers, and four divider devices). Only their gate area loads `clk_r` and `clkb_r`, because their sources and drains sit on the rails. Each phase now has one NMOS of 37.6 um in 8 fingers of 4.7 um and one PMOS of 10.5 um in 3 fingers of 3.5 um, side by side in the same band, with the gate area of the three slicer pins and the divider pin. The spine still lands on the gate wire at the same point, so its drawn length and folds are unchanged. A pytest checks the load's gate widths against `circuits/slicer.sp` and `circuits/clkdiv.sp`.

The table gives the extracted block before and after (`signoff extract signoff/clkrx.toml clkrx` and `signoff run signoff/clkrx.toml --only drc,lvs,pex`, both DRC and LVS clean).

| Figure | Before (commit 9f0c2e3) | After |
|---|---|---|
| MOS fingers in the extracted netlist | 250 | 216 |
| Devices that LVS compares | 99 | 91 |
| Wiring capacitance (`clkrx.wiring_fF`) | 456 fF | 452.1 fF |
| Wiring on `clk_r`, `clkb_r` | 28.7 fF, 26.7 fF | 26.4 fF, 24.4 fF |

On this machine `signoff sim signoff/indar.toml clock --corner tt` took 143.1 s and 138.8 s of CPU (user) on commit f2483d0 against 158.5 s and 158.6 s on commit 9f0c2e3, in two pairs of runs started together beside other jobs (the second on commit f12d4b9, the same circuits and layout), ratios of 0.90 and 0.88. Its figures moved by 0.05 ps at most in skew and 4 uW in power.

The other narrow fingers were left as drawn. The splitters and drivers keep their 2.25 um to 4 um fingers, because fewer and wider fingers would add drain diffusion on the clock nodes, and the row ends keep their dummies. The front end's tail array (40 fingers of 1 um by 1 um, with the bias diode and the reset sink in the same array) could be drawn in 4 um fingers, at the cost of redoing the mirror that sets `vrst`.

The main outputs carry 4.3 fF of drawn riser on `clk` and 4.2 fF on `clkb` in the extracted block, and the decks add the 16 fF estimate of each main spine, so the main phases are simulated with about 20 fF of wire against 26.4 fF and 24.4 fF on the replica's phases. A 10 ohm main spine, as the decks had it before, moved the settled figures of `signoff sim signoff/indar.toml clock --corner tt` (extracted) by 0.01 ps in the settled mean, 0.04 ps in the worst settled skew and 0.35 ps in the path delay, so both spines are now simulated without resistance.
