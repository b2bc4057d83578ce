# Lane design notes

## Lane closed on behavioural stand-ins first

The lane script was first run with behavioural stand-ins for every leaf (B-sources, XSPICE flip-flops and bridges) and an RLC stand-in channel, before any transistor leaf existed. That run exercised the deck writer, the table reader, the word order, the alignment and the eye measurement. The model's linear prediction of the slicer input matched the stand-in lane's waveform to 0.65 mV rms (out of 204 mV rms), which showed that the pulse response, the symbol timing and the transmitter's PWL agree to the sample. The stand-ins were then replaced leaf by leaf by transistor subcircuits, and none is kept in the project.

## wrdata header

ngspice's `wrdata` with `wr_vecnames` writes one header line of vector names, and the first table read stopped on it. The reader now skips that line, takes the column names from it and checks that their count matches the columns.
