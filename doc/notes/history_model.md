# Link model history notes

These are the link model's block figures that the datasheet's section 4.2 gave before the DAC's gate resistors, and the earlier runs of its plots.

## 1. Block figures before the DAC's gate resistors

The table gives the block figures that the model took in the CI run of commit 1eb5f48 (bench `model`, clock receiver extracted, every other leaf on the schematic). The gate resistors changed the threshold steps, the threshold range and the noise of the slicer's input stage. The other rows are still the datasheet's.

| Figure | tt | ss | ff |
|---|---|---|---|
| Threshold step, in situ, at the clock edge | 3.18 mV | 3.27 mV | 3.08 mV |
| Threshold range, code −128 to +127, at the clock edge | −406 to 404 mV | −417 to 417 mV | −392 to 395 mV |
| Threshold at code 0, at the clock edge | 0.78 mV | 1.54 mV | 2.99 mV |
| Threshold step, in situ, one aperture delay after the edge | 2.89 mV | 3.02 mV | 2.78 mV |
| DAC's own output step | 2.57 mV | 2.74 mV | 2.46 mV |
| Clock rise at the slicers, 20 to 80 %, loop off | 56.4 ps | 76.1 ps | 45.1 ps |
| Slicer aperture delay after the clock's mid-rail crossing | 28.2 ps | 38.3 ps | 23.1 ps |
| Slicer integration time | 75 ps | 104 ps | 57 ps |
| Noise at the slicer inputs, CTLE path, long route | 0.40 mV rms | 0.43 mV rms | 0.38 mV rms |
| Noise of the slicer's input stage | 0.48 mV rms | 0.58 mV rms | 0.44 mV rms |
| Noise sigma in total, long route | 0.62 mV rms | 0.72 mV rms | 0.58 mV rms |
| Jitter sigma, 1 ps rms of bench jitter included | 1.0004 ps | 1.0031 ps | 1.0002 ps |
| Clock path delay, loop off | 848 ps | 1111 ps | 682 ps |
| Largest departure of the large-signal curve from a level mean | 0.60 % | 0.70 % | 0.53 % |

In that run the step at the edge was 23 % larger than the DAC's own output step at tt. With the gate resistors the step one aperture delay after the edge equals the DAC's own step within the ramp's resolution (datasheet, section 5.3). The model's total noise at tt was 0.62 mV rms from the resized clock drivers until the gate resistors, against the 0.60 mV rms that the logic bench's case file of revision eb3ef9a holds.

## 2. Plots

The bathtub plot `doc/bathtub_tt.png` was first drawn on the earlier clock drivers (commit 0438713), and the run on the circuit of commit e775ec0 drew the same plot.
