# Clock receiver design notes

## Starved stage fed by its own switched source capacitance

The first controlled stage placed the current sources at the rail and the switch at the output. The source drains charged to vdd while the switch was off and dumped that charge onto the output node when it turned on, so the starved edge was barely slowed and vctl had almost no effect. The switch was moved to the rail side of the sources, and the reset reference `vrst` got a 210 fF capacitor to vdd, because the gate capacitance of the starved sources kicked it by up to 180 mV every edge.

## Charge pump parasitic charge larger than the pumped charge

With 5 uA pumped for half a period (3.9 fC), both the drain-switched and the source-switched charge pump moved 2 fC to 7 fC a cycle through their switched nodes (the internal nodes charging to a rail, or the large gate-source capacitance of long sources). The loop then settled 100 ps or more away from zero skew and in one case ran to the rail. The pump was changed to current steering: both sources run all the time and are switched either to vctl or to `vdump`, which a PMOS-input follower holds at vctl, so the switched nodes move by only tens of millivolts.

## Up and down currents unequal at DC

The first pump took its up current through a second mirror and its down current straight from `nbias`, and the series switches degenerated each source differently, which left 4% of mismatch (about 15 ps). Both sources now mirror from their own long-channel diodes (2 um), which match to 0.1% at vctl = 0.5 V. The match degrades by about 2% for each 0.1 V that vctl settles away from 0.5 V.

## Splitter skew seen by the loop

The pump integrates the duty cycle of the replica `clkb`, so the residual skew equals the difference between the clkb falling and clk rising delays through the splitter. With equal inverter and transmission-gate paths this was 12 ps at tt. The NMOS of the splitter inverter was narrowed to 0.8 um, which leaves 1 ps to 2 ps at tt and ss.

## First stage collapsed at ss

At ss (1.14 V, 125 C) the centre tap sits at 0.76 V. The 8 um/1 um input pair and the 4 um/0.5 um mirror needed so much gate voltage that the tail (at 0.14 V) and the input device fell into triode, and node `a` swung only 0.14 V to 0.79 V, so the receiver stopped toggling. The pair was changed to 16 um/0.5 um (same area), the mirror to 8 um/0.3 um and the tail to 200 uA, which restores a full swing at ss.
