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

With a 1 kΩ source on the data inputs, one DAC code moved the slicer's threshold by about 4.2 mV at typical, against the DAC's own 2.46 mV step, and by 2.8 mV with a stiff source. The StrongARM's kickback pulls the data pair's common mode down while the DAC outputs hold theirs, so the two pairs no longer work at the same common mode and the threshold stops tracking the DAC voltage one to one. The lane trains its codes on the DAC's output voltage, which held zero errors at every corner, but the model's DAC transfer must be measured with the CTLE driving the slicers before the thresholds can be trusted to the millivolt.
