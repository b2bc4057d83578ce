# Flow history notes

These are the earlier runs of the logic's flow that the datasheet's section 6.6 gave beside the present configuration.

## 1. Setup before the pipelined checker and search

Before the PRBS checker and the threshold search were pipelined, the flow bench of commit dfd3e91 missed setup by 2.99 ns at the slow corner, because the checker's error count and the search's evaluation each took about twice the period in one cycle (flow design notes, section "Setup at the slow corner").

## 2. Cost against the earlier configuration

The present configuration (commit 99afb08, `python3 -m indar.flow_bench --folder build/flow5`) took 11.3 CPU-minutes of user time. The configuration of commit 9f0c2e3 took 16.0 CPU-minutes when run right after it under the same load, a ratio of 0.70. Most of the cut comes from a denser core, the area script in synthesis and the detailed router's reuse of the stored pin access (flow design notes, section "Cost by step").

## 3. Flow before the phase training

`python3 -m indar.flow_bench --folder build/flow5` on the configuration of commit 99afb08 gave the table, and the CI run of commit 5bc6605 gave the same slacks, cell count and cell area. The worst setup path at the slow corner ran from the `manual` register to `reg_rdata[0]`, and the worst hold path at the fast corner lay in the gearbox's shift register. The bench took 11.3 CPU-minutes there and 14.3 CPU-minutes in the CI run of commit 5bc6605.

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| setup slack | 0.129 ns | 0.909 ns | `flow_setup_slack`, at least 0 |
| hold slack | 0.225 ns | 0.061 ns | `flow_hold_slack`, at least 0 |
| `data_in` setup slack | 1.116 ns | 0.909 ns |  |
| `data_in` hold slack | 0.883 ns | 1.257 ns |  |
| derate | 5.0 % | 5.0 % | `flow_derate`, at least 5 % |
| route violations | 0 |  | `flow_route_violations`, 0 |
| cells (no fill) | 6491 |  |  |
| cell area | 97936 µm² |  |  |
| die area | 161556 µm² |  |  |
