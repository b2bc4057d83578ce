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
