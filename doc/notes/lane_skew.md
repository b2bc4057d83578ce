# Lane sampling skew

## 1. Design

The lane prints the even/odd skew of its own sampling edges at the slicer clock pins, averaged over the 64 compared symbols (`sampling_skew_ps`), its magnitude (`sampling_skew_abs_ps`, row `lane_sampling_skew`, at most 20 ps at every corner) and the drift of `vctl` over the same symbols (`vctl_drift_mv`). The lane command first runs the clock bench's settle at its corner, and the lane starts its loop from that settled state. A bench switch holds `vctl` at the settled mean while the bench clock and the replica start, and opens at the first instant after 6 ns at which the settled `vctl` of the clock bench rose through its mean in the same phase of the bench clock (`vctl_phase_ps` from the settle run). The loop then continues from where the settle run left it, ripple included.

## 2. Cause of the gap

The first lane read −6.6 ps, −20.8 ps and +17.4 ps at tt, ss and ff against a settled mean of +1.9 ps, −15.3 ps and about +13 ps in the clock bench, and its `vctl` drifted by −6.9 mV, −6.8 mV and +6.4 mV over the compared symbols (sign-off run of the schematic, before this change). The drift shows that the loop was still settling. The lane set only `.ic v(vctl)` from the clock bench. The operating point is solved with the bench clock static, so the replica outputs sit in one state and the pump steers one way from time zero until the first bench clock edge has passed through the receiver (1.4 ns in the tt run). With the first pump (5 uA into 340 fF) that moved `vctl` by about 13 mV, and the loop removed it with its 33 ns time constant across the compared symbols (16.5 ns to 66.5 ns).

The clock deck was run as the lane starts, with `en` high from time zero, the lane's bench clock phase at tt and the first clock receiver, to separate this from the load. The table compares the two starts over the compared interval.

| Start of the clock deck, first clock receiver, tt | Mean skew, 16.5 ns to 66.5 ns | vctl drift |
|---|---|---|
| `.ic` on `vctl` alone, as the first lane | −6.98 ps | −6.91 mV |
| `vctl` held until the replica runs, then released | +1.48 ps | +0.12 mV |
| First lane (sign-off run) | −6.6 ps | −6.9 mV |
| Clock bench, settled mean | +1.90 ps | |

The `.ic` start reproduces the lane's skew and drift without the lane's slicers, DACs and data, so the gap came from the start and not from the live load. With the held start the clock deck lands within 0.4 ps of the clock bench.

## 3. Lane runs after the change

The lane runs below use the balanced pump and the held start (`python3 -m indar.lane --corner C --folder build/loop/lane_C`, schematic). The clock bench figures come from `signoff sim signoff/indar.toml clock --corner C` on the same circuit. The gap is the lane's skew less the clock bench's settled mean.

| Corner | Lane skew | vctl drift | Clock bench mean | Clock bench worst of 30 cycles | Gap |
|---|---|---|---|---|---|
| tt | −1.72 ps | −0.10 mV | −1.05 ps | 1.90 ps | −0.67 ps |
| ss | +0.62 ps | +0.58 mV | +1.20 ps | 2.20 ps | −0.58 ps |
| ff | −3.60 ps | +0.97 mV | −3.20 ps | 3.81 ps | −0.40 ps |

The lane's bit errors stayed at 0 at every corner run, and its energy rose from 2.07 pJ/bit to 2.09 pJ/bit at tt with the larger pump.

## 4. Budget

The measured gap between the lane's skew and the clock bench's replaces the 2 ps line of the duty loop budget for main to replica and lane against clock bench: 0.67 ps at most over the three corners, the lane reading lower than the clock bench at each. It contains what is left of the main clock's live load against the replica's dummy, and the small drift of the lane's loop.
