# CTLE: level mismatch at slow and cold

## 1. Cause

At the crossing of slow transistors with −25 °C and 1.14 V (typical passives), the short-route staircase at minimum boost gave an RLM of 0.895 against the specification's 0.90. The termination's centre tap sits at 2/3 of vdd (0.76 V), and the cold slow input pair needs the most gate voltage, so the tails rest at 173 mV of drain voltage. At the outer levels the tail on the low side fell to 53 mV and left saturation. Its current then drops while the other side's rises through the degeneration resistor, so the outer levels grow and the middle eye is the smallest (levels −234.7, −72.3, 68.0 and 235.5 mV).

## 2. Fix

The tails were widened from 20 to 23 fingers of 8 um by 0.3 um, so they stay in saturation at a lower drain voltage. The replica tail follows at 1/20 of the width (9.2 um), and the replica load was trimmed from 112.6 um to 107.3 um to bring `vcm` back within 5 mV of the output common mode. The reference resistor from vdd into the tail mirror was raised from 36.5 um (9.5 kohm) to 46.3 um (12 kohm), which keeps the tail current near 0.93 mA at tt and lifts the output common mode by about 8 mV at every corner. The fixed 20 uA from `nbias` now carries a larger share of the current.

## 3. Results at the crossings

The table gives the `ctle` bench at the four crossings before and after the change, on the schematic. The figures before come from `python3 -m indar.crossed` on the leaves of revision 91911a9, and those after from the `make crossed` run at revision cc7db53, both on 2026-12-20.

| Figure | Limit | ss_cold before | ss_cold after | ff_hot before | ff_hot after | ss_bcs before | ss_bcs after | ff_wcs before | ff_wcs after |
|---|---|---|---|---|---|---|---|---|---|
| RLM, short route, boost 0 | ≥ 0.90 | 0.895 | 0.908 | 0.986 | 0.985 | 0.958 | 0.965 | 0.981 | 0.981 |
| Peaking, boost 0 (dB) | ≤ 1 | 0.47 | 0.62 | 0.33 | 0.45 | 0.35 | 0.49 | 0.38 | 0.51 |
| Peaking, boost 7 (dB) | ≥ 6 | 8.54 | 8.63 | 8.47 | 8.48 | 7.36 | 7.46 | 9.48 | 9.46 |
| Output common mode (V) | 0.75 to 0.90 | 0.882 | 0.890 | 0.736 | 0.743 | 0.830 | 0.838 | 0.851 | 0.862 |

The output common mode at ff_hot stays below its window (see the crossed-corner notes, section 4.2).

## 4. Locked corners

The table gives every bench that holds the CTLE (`ctle`, `model` and `lane`) at the three locked corners, each run alone with `python3 -m indar.ctle_bench --corner C` or `signoff sim signoff/indar.toml BENCH --corner C -j 1` on the schematic, before (revision 91911a9) and after (revision 12b168e), on 2026-12-20. CPU times are the user time of each command.

| Bench | Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| `ctle` | RLM, short route, boost 0 | ≥ 0.90 | 0.986 | 0.987 | 0.953 | 0.960 | 0.980 | 0.979 |
| `ctle` | Peaking, boost 0 (dB) | ≤ 1 at ss | 0.38 | 0.51 | 0.57 | 0.74 | 0.23 | 0.33 |
| `ctle` | Peaking, boost 7 (dB) | ≥ 6 at ss | 8.55 | 8.57 | 9.13 | 9.16 | 7.57 | 7.59 |
| `ctle` | Output common mode (V) | 0.75 to 0.90 | 0.852 | 0.862 | 0.811 | 0.818 | 0.870 | 0.883 |
| `ctle` | `vcm` less output common mode (mV) | within 10 | 0.0 | −0.5 | −4.3 | −2.7 | 3.8 | 3.0 |
| `ctle` | Smallest tail Vds in the staircase (mV) | | 134 | 136 | 110 | 112 | 179 | 183 |
| `ctle` | Power (mW) | | 2.53 | 2.43 | 2.04 | 1.98 | 3.30 | 3.16 |
| `ctle` | CPU time (s) | | 15.4 | 14.4 | 15.7 | 14.7 | 17.0 | 15.0 |
| `model` | Eye on the lane's symbols, long route (mV) | ≥ 45 at ss | 93.9 | 94.6 | 97.0 | 97.2 | 80.3 | 80.1 |
| `model` | Slicers flagged, four trainings | = 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `model` | Worst-case eye, peak distortion (mV) | | 67.2 | 68.4 | 68.5 | 68.9 | 45.8 | 45.2 |
| `model` | Boost, sampling phase (ps) | | 6, 2905 | 6, 2905 | 6, 2930 | 6, 2930 | 6, 3369 | 6, 2905 |
| `model` | CPU time (s) | | 81 | 97 | 109 | 93 | 108 | 103 |
| `lane` | Bit errors in 128 compared | = 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `lane` | Errors counted by the logic's checker | = 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `lane` | Eye height (mV) | ≥ 45 at ss | 94.6 | 95.3 | 85.0 | 84.4 | 78.6 | 80.6 |
| `lane` | Model against transistors (%) | ≤ 20 | 3.0 | 1.7 | 2.8 | 4.1 | 1.7 | 5.0 |
| `lane` | Energy (pJ/bit) | ≤ 8 at tt | 2.07 | 2.04 | 1.76 | 1.74 | 2.53 | 2.47 |
| `lane` | Even/odd sampling skew (ps) | | −6.6 | −6.6 | −20.8 | −20.8 | 17.4 | 3.8 |
| `lane` | Demultiplexer setup, hold (ps) | | 756, 711 | 758, 710 | 751, 674 | 751, 674 | 725, 720 | 738, 729 |
| `lane` | CPU time (s) | | 483 | 456 | 491 | 414 | 541 | 423 |

Every locked row still holds. The lowest-boost peaking at ss rose from 0.57 dB to 0.74 dB, because the wider tails add drain capacitance at the sources, and stays within its 1 dB. At ff the model picked a sampling phase 464 ps earlier (2905 ps against 3369 ps) with nearly the same eye there, so its eye 1/16 UI early fell from 76.4 mV to 32.6 mV, and the lane's even/odd skew at ff moved from 17.4 ps to 3.8 ps with the bench clock's phase. Neither figure is a row. The lane's CPU times vary with the machine's load (other runs shared it), so they show no cost change beyond the spread between runs.
