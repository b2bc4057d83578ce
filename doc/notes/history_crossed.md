# Crossed corner history notes

These are the crossed-corner runs that the datasheet's section 5.4 gave before the run of revision 3141cc7, which the crossed corners notes now hold. Every leaf is a schematic.

## 1. Run of revision cc7db53

The table gives every figure of `make crossed` at revision cc7db53, started 2026-12-20 11:35 UTC, on the schematic leaves with estimated wire loads (the clock receiver is not drawn). The offset rows take the worst of seeds 1, 2 and 3. A row marked (miss) lies beyond its limit, and a row marked (fail) has no figure because its bench did not run to the end.

| Figure | Limit | Source | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| CTLE RLM, short route, boost 0 | >= 0.9 | specification | 0.9081 | 0.9848 | 0.9652 | 0.9806 |
| CTLE peaking, boost 0 (dB) | <= 1 | specification | 0.6208 | 0.4549 | 0.4855 | 0.5149 |
| CTLE peaking, boost 7 (dB) | >= 6 | specification | 8.627 | 8.475 | 7.458 | 9.464 |
| CTLE output common mode (V) | 0.75 to 0.9 | architecture | 0.8903 | 0.7434 (miss) | 0.8377 | 0.8619 |
| DAC LSB (mV) | 1.97 to 3 | architecture | 2.344 | 2.54 | 2.225 | 2.73 |
| DAC range, low end (mV) | <= -250 | architecture | -298.8 | -323.9 | -283.7 | -348.1 |
| DAC range, high end (mV) | >= 250 | architecture | 298.8 | 323.9 | 283.7 | 348.1 |
| DAC smallest step (LSB) | >= 0 | architecture | 0.7185 | 0.7592 | 0.7576 | 0.7332 |
| DAC settling (ns) | <= 100 | architecture | 9.844 | 9.924 | 9.31 | 10.64 |
| Slicer delay, 5 mV (ps) | <= 400 | architecture | 494.2 (miss) | 232.8 | 355.4 | 173.1 |
| Slicer hysteresis (mV) | <= 3 | architecture | 5.332 (miss) | 0.01465 | 0.5078 | 0.1367 |
| t_div smallest, state 0 (ps) | >= 100 | architecture | 260.8 (rerun) | 172.3 | 265.6 | 137.2 |
| t_div largest, state 0 (ps) | <= 400 | architecture | 314.4 (rerun) | 195 | 310 | 160.2 |
| Demux setup to window, state 0 (ps) | >= 480 | architecture | 642.1 (rerun) | 553.5 | 646.9 | 518.5 |
| Demux hold to window, state 0 (ps) | >= 480 | architecture | 566.8 (rerun) | 686.3 | 571.2 | 721 |
| Demux order errors, state 0 | <= 0 | architecture | 0 (rerun) | 0 | 0 | 0 |
| t_div smallest, state 1 (ps) | >= 100 | architecture | 260.8 (rerun) | 172.3 | 265.6 | 137.2 |
| t_div largest, state 1 (ps) | <= 400 | architecture | 314.4 (rerun) | 194.9 | 310 | 160.2 |
| Demux setup to window, state 1 (ps) | >= 480 | architecture | 642.1 (rerun) | 553.5 | 646.9 | 518.5 |
| Demux hold to window, state 1 (ps) | >= 480 | architecture | 566.9 (rerun) | 686.3 | 571.3 | 721.1 |
| Demux order errors, state 1 | <= 0 | architecture | 0 (rerun) | 0 | 0 | 0 |
| Offset untrimmed, worst of 3 (mV) | printed | specification | 31.1 | 34.53 | 33.82 | 28.51 |
| Offset trimmed, worst of 3 (mV) | <= 12 | specification | 1.855 | 0.8008 | 1.348 | 1.035 |
| Clock settled skew (ps) | <= 20 | specification | 2.883 | 7.906 | 5.224 | 4.168 |
| Clock settling (ns) | <= 300 | specification | 40.91 | 92.32 | 72.21 | 73.42 |
| Clock loop-off skew (ps) | printed | specification | 45.02 | 95.96 | -12.96 | 88.03 |
| Clock settled vctl (V) | printed | architecture | 0.4146 | 0.5839 | 0.3662 | 0.6552 |

The misses and failures of this run were the following:

- `ff_hot`, CTLE output common mode 0.743 V against 0.75 V to 0.90 V (crossed corners notes, section 4.2).
- `ss_cold`, slicer delay 494 ps against 400 ps, and hysteresis 5.3 mV against 3 mV (crossed corners notes, section 4.3).
- `ss_cold`, every `demux_timing` row failed in the whole run, because the deck's operating point for start state 0 did not converge at −25 °C. The deck was mended, and its `ss_cold` rows (marked rerun) come from the rerun of the mended deck (crossed corners notes, section 4.4).

RLM at `ss_cold` (0.895 before) was mended (crossed corners notes, section 4.1). At `ss_bcs` and `ff_wcs` every row held.
