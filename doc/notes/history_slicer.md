# Slicer history notes

These are the slicer and DAC figures that the datasheet's section 5.3 gave before each threshold DAC drove its threshold gates through 200 Ω a side.

## 1. Threshold step against the DAC's own step

Before the gate resistors the in-situ threshold step one aperture delay after the edge was 1.12 times the DAC's own output step at tt (2.89 against 2.57 mV in the CI run of commit 1eb5f48, link model history notes, section 1). With them it is 0.99 times at tt and ff and 1.02 times at ss.

## 2. Offset over the mismatch samples

In the CI run of commit 1eb5f48 (deck `offset`, 30 fixed-seed samples at typical, schematic) the offset was 0.37 to 49.4 mV before trim and 0.23 to 3.20 mV after trim, the worst trimmed sample being sample 12. The two gate resistors moved every later device of the netlist to other fixed-seed draws, so the samples after the change are a new set. The present worst sample, 14, steps by 12.2 mV at the DAC's major carry, and with the earlier DAC netlist the same seed stepped by 1.7 mV there (slicer and threshold DAC design notes, section "Trimmed offset at the DAC's major carry").
