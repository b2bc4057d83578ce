# Flow history notes

These are the earlier runs of the logic's flow that the datasheet's section 6.6 gave beside the present configuration.

## 1. Setup before the pipelined checker and search

Before the PRBS checker and the threshold search were pipelined, the flow bench of commit dfd3e91 missed setup by 2.99 ns at the slow corner, because the checker's error count and the search's evaluation each took about twice the period in one cycle (flow design notes, section "Setup at the slow corner").

## 2. Cost against the earlier configuration

The present configuration (commit 99afb08, `python3 -m indar.flow_bench --folder build/flow5`) took 11.3 CPU-minutes of user time. The configuration of commit 9f0c2e3 took 16.0 CPU-minutes when run right after it under the same load, a ratio of 0.70. Most of the cut comes from a denser core, the area script in synthesis and the detailed router's reuse of the stored pin access (flow design notes, section "Cost by step").
