# Sign-off history notes

These are the earlier CI runs that the datasheet's sections 1 and 8 named, with the figures that the CI run of commit 5bc6605 replaced.

## 1. CI run of commit 1eb5f48

Most of the datasheet's full block tables still come from this run (`signoff run` on `signoff/clkrx.toml` and `signoff/indar.toml` on a clean clone). In it the drawn block ended SIGNOFF PASS with its planted fault caught, and the slice ended SIGNOFF OPEN, with 27 of 31 specification items met, the four flow rows failed as listed open, and all three of its planted faults caught. The clock receiver in the slice's benches was the netlist extracted by Magic (`build/signoff/indar/netlists/clkrx.spice` of the run), although signoff's tables mark every row as judged on the schematic.

The pump-swap fault then ran in `signoff/indar.toml` on the whole bench `clock`, where it read 257 and 288 ps at tt and ff, and 18.9 ps at ss, where the swapped loop was still moving at the end of the run.

## 2. CI run of commit 8358fdd

In this run all four planted faults were caught. The pump swap had moved to `signoff/clkrx.toml`, where it reruns the drawn block's settle at three corners, about half the cost of the whole `clock` bench that it reran before. The table gives the figure that each patched copy printed.

| Patch | Row or check that must fail | Figure in a patched copy |
|---|---|---|
| `search_lowest.patch` | `logic_failures` | 10 of 22 cases failed, none of them a PRBS case |
| `ctle_boost_bit.patch` | `model_eye_slow` | 22.6 mV at ss, with setting 1 the best at 90.8 mV |
| `pump_swapped.patch` | `clkrx_skew_settled` | 257.3, 30.9 and 286.0 ps at tt, ss and ff |
| `missing_contact.patch` | LVS of the drawn block | 44 nets in the layout against 43 in the schematic, `vpump` unmatched |

The CI run of commit 5bc6605 caught all four again with the same figures, except the pump swap on the resized steering switches at 257.9, 27.9 and 286.1 ps.

## 3. CI runs of commits 5bc6605 and 451b6d7

Before the CI run of commit c11a7f0, most block tables of the datasheet came from the CI runs of commits 1eb5f48 and 5bc6605, made before the phase interpolator was added. The CI run of commit 5bc6605 (`signoff run` on `signoff/clkrx.toml` and `signoff/indar.toml` on a clean clone) ended SIGNOFF PASS on both, with all 35 specification items of the slice met and every planted fault caught. The lanes at the fixed pad phase came from the CI run of commit 451b6d7, the first with the interpolator and phase training, in which the drawn clock receiver ended SIGNOFF PASS and the slice failed on two items that were mended or listed afterwards: the interpolator bench's noise deck lost its operating point at ff on the merged netlist, and `phase_margin` read 18.4 ps at ss on the phase rule of that commit. The model's figures came from bench `model` at commit f678876.

The four planted faults of the CI run of commit 5bc6605 printed the figures in the table, and all four were caught. In the CI run of commit 451b6d7 six faults were caught, the search fault with 12 of 29 logic cases failed and the phase fault with 3.

| Patch | Row or check that must fail | Figure in a patched copy |
|---|---|---|
| `search_lowest.patch` | `logic_failures` | 10 of 22 cases failed, none of them a PRBS case |
| `ctle_boost_bit.patch` | `model_eye_slow` | 22.6 mV at ss, with setting 1 the best at 90.8 mV |
| `pump_swapped.patch` | `clkrx_skew_settled` | 257.9, 27.9 and 286.1 ps at tt, ss and ff |
| `missing_contact.patch` | LVS of the drawn block | 44 nets in the layout against 43 in the schematic, `vpump` unmatched |
