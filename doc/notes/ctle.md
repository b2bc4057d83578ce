# CTLE, termination and bias: design notes

## Output common mode left its window with a fixed tail current

With the tails mirrored from the 20 uA `nbias` current alone, the output common mode is vdd minus a fixed current times an `rppd` load. The load moves from 0.89 to 1.12 of its typical value over the corners and vdd moves by 0.12 V, so no load value kept the common mode within 0.75 V to 0.90 V at both ss and ff. An `rppd` from vdd into the `nbias` diode now adds about 80 uA, so the tail current follows (vdd - Vgs)/R and the drop across the load tracks vdd and the sheet resistance. The common mode is now 0.81 V at ss, 0.85 V at tt and 0.87 V at ff.

## Tail output resistance lowered the degeneration

At 0.3 V of Vds the 0.3 um tails have about 1.4 kohm of output resistance, which lies in parallel with the degeneration resistor for the differential signal. The first cut had a gain of 0.65 where 0.56 was expected. The degeneration resistor was raised to 1.6 kohm. The same effect causes a mild expansion at ss, where the tail on the low side falls to 110 mV of Vds at the outer levels, and limits RLM there to 0.95.

## vcm buffer offset at ss

A five-transistor OTA with wide input devices put its input pair in the linear region at ss (74 mV of Vds), which gave a 31 mV offset between the replica and `vcm`. The input pair is now 2/1 um, so its higher Vgs leaves room for the mirror, and the output stage is a PMOS at the current density of the OTA's mirror driving against a fixed sink. The offset is now within 5 mV, and the output resistance is 80 to 330 ohm.

## Wide single-finger devices

A 40 um single-finger `sg13_lv_pmos` had 380 ohm of on-resistance against 104 ohm for the same width in eight fingers, so the calibration short left a third of the signal. Every wide device is now drawn with fingers of 3 to 5 um. Fingering the input pair raised its Vgs, which moved the tail current, so the replica resistor was trimmed again.

## Staircase levels depended on their order

The short channel's skin-effect tail has not settled 12 or even 24 symbols after a step, so a rising staircase shifted every level by an amount that depended on the level before it, and RLM read 0.965 for a circuit that gives 0.988 without the channel. Each level is now entered from zero differential, so the remaining settling error is proportional to the level and drops out of RLM.

## ngspice vectors after a second analysis

A `let` vector made after one `op` is not found after the next `op`, because each analysis opens a new plot. The bench prints each value right after the analysis that makes it and does the arithmetic in Python.
