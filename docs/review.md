# Review table

Each finding of the design review of the plan is listed with the test or run that covers it and the part it comes with. A finding whose part is not built yet is not covered, and its row says so.

| Finding | Covered by | Comes with | State |
|---|---|---|---|
| R1. The steady-state check could never accept a balanced rectifier | Steady-state tests with a balanced waveform whose odd harmonics sit at solver noise, which must be accepted | Steady-state check | Not covered yet, the check is not written |
| R2. RF runs could not settle within their time budget | The accelerated start of the steady-state check and the CI time table, from one-core measurements of the rf bench | rf bench | Not covered yet |
| R3. CI could not finish within 60 minutes on two cores | The CI time table in `docs/` and the split between CI and `make proof` | rf bench, then the extracted top | Not covered yet. CI now runs the netlist, layout, tests and signoff of `rfdc_rect` only |
| R4. A dead reference passed the start-up row at the cold corners | The 10 nA floor in the startup deck and a case without the start-up device at ss_cold that must read 100 % | `rfdc_bias` and the startup bench | Not covered yet |
| R5. The search had no feasible trial | Search constraints drawn from binding rows only, with the +3 dBm terminal voltages printed per trial | Optuna search | Not covered yet |
| R6. The gate coupling capacitors carry supply ripple into the gate bias | The psrr bench on `rfdc_rect` with bench bias, and PSRR at 10 kHz as a search constraint | rf and psrr benches | Not covered yet. The first-cut Rg of `rfdc_rect` is chosen against the hand bound in the rfdc_rect note (First-cut sizes) |
| R7. The guard-ring check expected one ring where the layout draws two | Guard-ring check tests with a clean two-ring layout and each ring opened alone | Guard-ring check | Not covered yet |
| R8. The reference draw doubles at ff_hot | The ref_draw row at every corner and the table of branch currents at tt and ff_hot | `rfdc_bias` and the bias bench | Not covered yet |
| R9. The bias may never start at the low end of vout | The unbiased start: a settled -10 dBm run into 100 kOhm with the bias off, against the start voltage of the reference at every corner | `rfdc_bias`, the rf bench and the search | Not covered yet. A first study of the unbiased core at tt and ss_cold is the note "Unbiased start of rfdc_rect at -10 dBm" |
| R10. Some steps did not fit a three-hour issue | The order of work, one issue a step | Every step | The `rfdc_rect` step was done as one issue |

## Second review

A second reading of the plan and the specification raised three cases. Each held for the plan as written.

| Case | What it shows | State |
|---|---|---|
| 1. Self-start at -10 dBm does not constrain the sizing | The search constrains `vout` at -10 dBm only with the reference running, so it can pick a core that settles below the 1.0 V start voltage of the reference when unbiased, and the unbiased check comes only after layout | Not built yet. The rule is written into the rfdc_rect note (Unbiased start) and into the pending row of the search. The first cut reaches 2.41 V unbiased at ss_cold in the study note "Unbiased start of rfdc_rect at -10 dBm", so the case does not show on it |
| 2. The start-up row passes a reference stuck at a small fraction of its current | A settle error taken against the run's own final value reads 0 % for a reference stalled at 15 nA, above the 10 nA floor, and a slow creep can pass because the run length is open | Not built yet. The rule is written into the pending rows of startup_settle |
| 3. The steady-state check can accept a run whose gate bias is still far from settled | A five-cycle geometric ratio cannot resolve a 1000-cycle gate filter, so an error of 0.2 uV in one change cuts the predicted drift from 20 mV to 2 mV | Not built yet. The rule is written into the pending row of the steady-state step, and the slow nodes of `rfdc_rect` are listed in the rfdc_rect note (Slow nodes) |
