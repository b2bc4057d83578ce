# Clock receiver history notes

These are the clock receiver's figures that the datasheet's sections 5.2 and 5.5 gave before the up steering switches were resized (commit af7488e), and the earlier sets of mismatch samples. Every figure is on the netlist extracted from the drawn block unless it says otherwise. The causes and attempts are described in full in the clock receiver notes, the clock receiver layout notes and the clock receiver supply notes.

## 1. Splitters and drivers

The drivers were 3 µm NMOS and 6 µm PMOS before they were resized to 6 µm and 12 µm for the clock edge at the slicers. The splitters and the shared buffer ahead of them were made 1.5 times wider at the same time, with the splitter inverter PMOS at 11 µm (clock receiver notes, section "Clock edge at the slicers and random main to replica skew").

## 2. Drawn block against its schematic

The table compares the drawn block with its schematic. The schematic columns come from `signoff sim signoff/indar.toml clock clock_mismatch --schematic` and `signoff sim signoff/indar.toml lane ramp --schematic` at commit 5e99f3e, whose `circuits/` equal those of commit 1eb5f48, and the extracted columns from the CI run of commit 1eb5f48. The schematic lane ran with the earlier release phase rule, which took the crossing of the mean cycle by cycle. The mismatch rows hold the worst settled skew of the ten samples at tt and the sigma of their settled mean.

| Figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted | ff, schematic | ff, extracted |
|---|---|---|---|---|---|---|
| Settled even/odd skew, worst of 30 cycles (`clock`) | 0.98 ps | 1.87 ps | 3.33 ps | 3.99 ps | 3.21 ps | 2.14 ps |
| Loop-off skew (`clock`) | 69.7 ps | 56.1 ps | −1.8 ps | −18.9 ps | 92.2 ps | 83.9 ps |
| Settling to within 5 ps (`clock`) | 57.9 ns | 64.1 ns | 28.5 ns | 62.8 ns | 56.2 ns | 65.5 ns |
| Largest skew in the supply ramp (`ramp`) | 3.08 ps | 2.10 ps | 7.51 ps | 7.45 ps | 4.38 ps | 3.81 ps |
| Mismatch, worst settled skew of ten samples (`clock_mismatch`) | 8.58 ps, sample 8 | 9.77 ps, sample 5 | | | | |
| Mismatch, sigma of the settled mean (`clock_mismatch`) | 4.81 ps | 3.93 ps | | | | |
| Path delay, bench clock to `clk` at the slicers (`clock`) | 960 ps | 897 ps | 1156 ps | 1096 ps | 818 ps | 758 ps |
| Power (`clock`) | 1.31 mW | 1.32 mW | 1.15 mW | 1.17 mW | 1.51 mW | 1.50 mW |
| Smallest eye at the slicer inputs (`lane`) | 86.7 mV | 86.8 mV | 92.7 mV | 89.6 mV | 71.5 mV | 71.6 mV |

The extracted block settles more slowly than its schematic at every corner and has a longer time constant (28.9 ns against 23.2 ns at tt, 41.4 ns against 27.6 ns at ss). Its path delay is 60 to 63 ps shorter and its loop-off skew 8 to 17 ps lower. The settled skew stays within 4 ps at every corner on both netlists.

## 3. Mismatch samples

Over the 10 fixed-seed mismatch samples at tt in the CI run of commit 1eb5f48 (bench `clock_mismatch`, 160 ns settle) the worst settled skew was 9.77 ps on sample 5, and the settled mean spread with a sigma of 3.93 ps. Every sample settled within 61 to 78 ns, and its settled window started at least 23.4 ns later.

The table gives every set of ten samples run on the drawn block, with `clock_mismatch` at tt and `make mismatch-ss` at ss. The sets of commit af7488e are the datasheet's. signoff's sigma takes the sample count less one.

| Run | Corner | Mean | Sigma | \|mean\| + 3σ | Worst settled skew |
|---|---|---|---|---|---|
| commit 9f0c2e3 | tt | −1.61 ps | 3.98 ps | 13.55 ps | 10.14 ps, sample 5 |
| commit 9f0c2e3 | ss | −0.78 ps | 5.30 ps | 16.68 ps | 10.85 ps, sample 5 |
| commit f2483d0, replica load in wide fingers | tt | 0.09 ps | 6.63 ps | 19.99 ps | 17.92 ps, sample 2 |
| commit f2483d0 | ss | −0.61 ps | 9.48 ps | 29.04 ps | 25.29 ps, sample 2 |
| attempt 1, all six pump switches at twice W and L (not kept) | tt | 11.25 ps | 4.79 ps | 25.63 ps | 21.50 ps, sample 5 |
| commit af7488e, up switches and `xrsu` at twice W and L | tt | 2.32 ps | 4.76 ps | 16.60 ps | 12.64 ps, sample 5 |
| commit af7488e | ss | 4.20 ps | 6.58 ps | 23.92 ps | 14.73 ps, sample 1 |
| attempt 3, down switches at 0.7 µm by 0.18 µm and `xrsd` at 2 µm by 0.18 µm (not kept) | tt | 2.38 ps | 7.82 ps | 25.83 ps | 13.90 ps, sample 6 |
| attempt 3 (not kept) | ss | 1.51 ps | 8.33 ps | 26.51 ps | 15.25 ps, sample 7 |

The runs of commits 9f0c2e3 and f2483d0 differ only in the replica's dummy load and in the main spines, which lost their resistance. Together these moved the nominal figures of bench `clock` by 0.05 ps at most, but Magic numbers the extracted devices afresh for every layout, so each seed gives every device a new draw and the two runs are independent sets of ten samples of nearly the same circuit. On commit f2483d0 sample 2 settles at −17.1 ps at tt and −24.7 ps at ss, and it alone takes the yield row and `skew_mismatch` (25.29 ps against 20 ps) over their limits at ss. Without it the other nine samples at ss spread with a sigma of 4.5 ps. The yield line was therefore missed at ss and met at tt by 0.01 ps, and ten samples do not fix the sigma closer than about a quarter of its value. The table gives every sample of commit f2483d0 at ss.

| Seed | Settled skew, worst of 30 cycles | Settled mean | Settling | Window margin | Settled `vctl` | Loop-off skew |
|---|---|---|---|---|---|---|
| 1 | 6.30 ps | 4.83 ps | 78.4 ns | 23.4 ns | 0.354 V | −21.0 ps |
| 2 | 25.29 ps | −24.69 ps | 67.5 ns | 34.4 ns | 0.428 V | 12.2 ps |
| 3 | 8.04 ps | −5.12 ps | 90.9 ns | 10.9 ns | 0.335 V | −41.1 ps |
| 4 | 5.05 ps | 3.57 ps | 75.3 ns | 26.6 ns | 0.363 V | −20.9 ps |
| 5 | 6.80 ps | 5.53 ps | 75.3 ns | 26.6 ns | 0.358 V | −12.8 ps |
| 6 | 6.89 ps | 5.79 ps | 65.9 ns | 35.9 ns | 0.374 V | −8.4 ps |
| 7 | 4.63 ps | 3.68 ps | 62.8 ns | 39.1 ns | 0.369 V | −11.5 ps |
| 8 | 3.64 ps | 2.52 ps | 65.9 ns | 35.9 ns | 0.369 V | −15.3 ps |
| 9 | 6.02 ps | 4.07 ps | 84.6 ns | 17.2 ns | 0.339 V | −32.4 ps |
| 10 | 6.95 ps | −6.29 ps | 19.0 ns | 82.8 ns | 0.388 V | −8.5 ps |

## 4. The outlier and the up steering switches

Sample 2 at ss was run again on the same draws with the kit's mismatch switched off on groups of devices. No group alone moved its settled mean by more than 3.7 ps, while leaving out the mismatch of the copied outputs, the front end, the pump or the balance amplifier and follower each brought it within 1.5 ps of zero, so the outlier comes from an interaction that shifts the pump's balance at a higher settled `vctl` (0.43 V against 0.37 V). The same sample with the pump's up and down sources and their replicas at twice their width and length settled at −53.7 ps, so enlarging them for area would not mend it, and the copied splitters and drivers give at most 2.7 ps alone.

Printing the pump's nodes through the same settle showed the cause. The balance loop holds `vrep` within 4 mV of `vctl` throughout the settle at ss, and the replica's up and down currents agree within 0.1 %. The up steering switches, however, carry the source current in saturation with their gates at 0 V, so each holds `cu` at its own Vsg (near 0.68 V at ss). In sample 2 `cu` stepped by 21 mV between the two steering states, against 2.5 mV without mismatch, and the charge of that step on `cu` reaches `vctl` once a cycle, where the static replica cannot see it. With the mismatch of the four steering switches alone switched off, sample 2 settled at +4.0 ps. `xcsu1`, `xcsu2` and the replica's `xrsu` were therefore drawn at 2 µm by 0.26 µm, four times their area at the same W/L. On the draws of commit f2483d0 this moved sample 2 to −2.2 ps at ss and −2.0 ps at tt.

Enlarging the down switches and `xrsd` as well (attempt 1) mended sample 2 too, but moved the nominal settled mean at tt to +8.34 ps and every sample with it, so it was given up. In the two highest samples at ss of commit af7488e (1 and 5), switching off the mismatch of the six pump switches moves the settled mean from +12.05 ps to −4.74 ps and from +12.50 ps to −1.99 ps. Enlarging the down switches 1.9 times with a wider `xrsd` to keep the nominal skew centred (attempt 3) brought these two samples to +5.51 ps and +9.30 ps on the same draws, but its own ten samples spread with a sigma of 7.82 ps at tt and missed the yield row there, so it was not kept.

## 5. Duty-loop budget before the resized switches

The duty-loop budget table of the datasheet gave these figures before the switches were resized:

- pump mismatch: 0.253 % worst over the range of 0.3 V to 0.75 V at the nominal corners (CI run of commit 1eb5f48)
- lane skew against the clock bench's settled mean: 1.19 ps at most (CI run of commit 1eb5f48, lane history notes, section 3)
- main to replica, random, 1 sigma: 6.63 ps at tt and 9.48 ps at ss on commit f2483d0, 3.98 ps and 5.30 ps on commit 9f0c2e3, and 4.81 ps at tt on the schematic (CI run of commit 1eb5f48)
- \|mean\| + 3σ over the mismatch samples: 19.99 ps at tt and 29.04 ps at ss on commit f2483d0, 13.55 ps and 16.68 ps on commit 9f0c2e3
- control gain: 0.90 ps/mV at ss, and loop time constant: 41.4 ns at ss (CI run of commit 1eb5f48)

The loop-off skew's change across the supply ramp at ss reads 84.9 ps on the schematic against 87.4 ps extracted. Of the attempts recorded in the clock receiver supply notes, a steeper reset level gave 85.2 ps, and a hold level of `vctl` that climbs with the supply gave 71.2 ps as measured but left the skew at a rail-referred `vctl`, which the lag follows, at 87.4 ps, so it was not adopted.

## 6. Layout

The signoff configuration of the drawn block gave the table below in the CI run of commit 8358fdd, which ended SIGNOFF PASS, on the layout whose replica load was a device-for-device copy.

| Check | Limit | Result |
|---|---|---|
| DRC | no violation | no violation |
| LVS against `circuits/clkrx.sp` | match | 99 devices and 9 ports match |
| Extraction | printed | 456 fF of wiring capacitance |
| Area | printed | 8973 µm² |
| `clkrx_skew_settled`, extracted, at tt, ss and ff | ≤ 20 ps | 1.69, 2.39 and 3.13 ps |
| Planted fault `missing_contact.patch` | fails LVS | caught, 44 nets in the layout against 43 in the schematic, with `vpump` unmatched |
| Planted fault `pump_swapped.patch` | fails `clkrx_skew_settled` | caught, 257.3, 30.9 and 286.0 ps at tt, ss and ff |

On copies of the layout with the replica's load in wide fingers both faults were caught before the next CI run: with `pump_swapped.patch` and `make layout`, `signoff sim signoff/clkrx.toml clock --corner tt` missed `clkrx_skew_settled` with 257.5 ps, and with `missing_contact.patch` LVS found 44 nets in the layout against 43 in the schematic, with `vpump` unmatched. The ss and ff corners of the pump swap and the rest of the configuration were not run on those copies.

The wide-finger dummy load and the main spines without resistance together moved the figures of `signoff sim signoff/indar.toml clock --corner tt` by 0.05 ps at most in skew, 0.34 ps in path delay and 4 µW in power (clock receiver layout notes, section 4, which also gives the paired CPU times). The first extracted run of the block, at 17.7 ps of settled skew at tt, is described in the clock receiver layout notes, section 2.

## 7. Clock rows before the resized down switches

These tables stood in the datasheet's section 5.2 before the CI run of commit c11a7f0, whose circuit has the down steering switches and their replica at 0.7 um by 0.26 um, the follower mirror at 8 um by 2 um and the splitter NMOS at 2.45 um. The pump currents and loop figures came from the CI run of commit 1eb5f48 (extracted).

| Corner | Settled `vctl` | Up | Down | Mismatch at the settled `vctl` | Worst mismatch, 0.3 V to 0.75 V |
|---|---|---|---|---|---|
| tt | 0.528 V | 10.728 µA | 10.721 µA | 0.067 % | 0.121 % |
| ss | 0.369 V | 9.637 µA | 9.627 µA | 0.099 % | 0.212 % |
| ff | 0.658 V | 12.068 µA | 12.060 µA | 0.063 % | 0.253 % |

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Settled even/odd skew, worst of 30 cycles | ≤ 20 ps (stretch ≤ 10 ps) | 1.87 ps | 3.99 ps | 2.14 ps |
| Settled mean skew |  | −0.03 ps | −1.95 ps | −1.08 ps |
| Loop-off skew | printed | 56.1 ps | −18.9 ps | 83.9 ps |
| Settling to within 5 ps | ≤ 300 ns | 64.1 ns | 62.8 ns | 65.5 ns |
| Settle margin, settling to the start of the settled window (`settle_margin`) | ≥ 0 ns | 17.2 ns | 18.7 ns | 15.6 ns |
| Pump mismatch at the settled `vctl` (`pump_mismatch`) | ≤ 1 % | 0.067 % | 0.099 % | 0.063 % |
| Loop time constant (`loop_time_constant`) | ≤ 60 ns | 28.9 ns | 41.4 ns | 23.7 ns |
| Time-constant fit residual | ≤ 0.1 | 0.042 | 0.019 | 0.053 |
| Control gain k (`loop_gain`) | ≥ 0.6 ps/mV | 1.14 ps/mV | 0.90 ps/mV | 1.13 ps/mV |
| Ripple on `vctl` |  | 12.4 mV | 16.6 mV | 15.0 mV |
| Path delay, bench clock to `clk` at the slicers |  | 897 ps | 1096 ps | 758 ps |
| Power |  | 1.32 mW | 1.17 mW | 1.50 mW |
| Largest skew in a 1.14 V to 1.26 V ramp over 1 µs | ≤ 25 ps | 2.10 ps | 7.45 ps | 3.81 ps |
| Loop-off skew at 1.14 V and 1.26 V | change ≤ 80 ps | 23.2, 73.2 ps | −20.4, 67.1 ps | 55.2, 83.5 ps |

After the up steering switches were resized, bench `clock` (extracted) at tt and ss on commit af7488e and the worst figure over the corners in the CI run of commit 5bc6605 gave the next table.

| Figure | tt, af7488e | ss, af7488e | Worst in CI 5bc6605 |
|---|---|---|---|
| Settled even/odd skew, worst of 30 cycles | 2.35 ps | 5.10 ps | 5.10 ps at ss |
| Settling to within 5 ps | 64.1 ns | 59.6 ns | 67.1 ns at ff |
| Settle margin | 17.2 ns | 21.9 ns | 14.1 ns at ff |
| Pump mismatch at the settled `vctl` | 0.056 % | 0.085 % | 0.085 % at ss |
| Worst pump mismatch, 0.3 V to 0.75 V | 0.11 % | 0.31 % |  |
| Loop time constant | 28.9 ns | 40.7 ns | 40.7 ns at ss |
| Control gain k | 1.14 ps/mV | 0.91 ps/mV | 0.91 ps/mV at ss |
| Power | 1.315 mW | 1.167 mW |  |
| Largest skew in the supply ramp (`ramp`) |  |  | 5.78 ps at ss |
| Loop-off skew |  |  | 83.9 ps at ff |

The mismatch samples of that circuit, `clock_mismatch` at tt in the CI run of commit 5bc6605 and `make mismatch-ss` at commit af7488e, both extracted, gave the table below. The yield line was met at tt and missed at ss.

| Corner | Mean | Sigma | \|mean\| + 3σ | Worst settled skew |
|---|---|---|---|---|
| tt | 2.32 ps | 4.76 ps | 16.60 ps | 12.64 ps, sample 5 |
| ss | 4.20 ps | 6.58 ps | 23.92 ps | 14.73 ps, sample 1 |

The duty-loop budget on that circuit read as follows.

| Budget line | Budget | Figure | Status |
|---|---|---|---|
| Pump mismatch, 0.3 V to 0.75 V, every corner and mismatch sample | 1 % (3.9 ps) | 0.31 % at ss over the range (commit af7488e); up to 1.09 % on two of ten mismatch samples at tt (schematic, clock receiver notes) | missed on two samples |
| Lane skew against its own clock settle | measured gap | 1.75 ps at most (section 4.3) | measured |
| Main to replica, random, 1 sigma | 1.5 ps | 4.76 ps at tt and 6.58 ps at ss (settled mean of the ten samples); 2.74 ps at tt held open loop (schematic) | missed |
| Settled skew over the mismatch samples, \|mean\| + 3σ, at tt and at ss | 20 ps | 16.60 ps at tt, 23.92 ps at ss | missed at ss |
| Loop-off skew that the control range must cover | ±120 ps | −20.4 to 83.9 ps (CI 1eb5f48) | met |
| Control gain k | ≥ 0.6 ps/mV | 0.91 ps/mV at ss | met |
| Loop time constant | ≤ 60 ns | 40.7 ns at ss | met |
| Change of loop-off skew from 1.14 V to 1.26 V | ≤ 80 ps | 50.1, 87.4 and 28.3 ps at tt, ss and ff (CI 1eb5f48) | missed at ss |
