# mica-wave rfdc

A 900 MHz RF-DC rectifier on IHP SG13G2 3.3 V devices with a self-powered nanoamp gate bias, and `micawave`, the Python tool that sizes it. The rectifier is a one-stage cross-coupled differential-drive (CCDD) cell whose gates are AC coupled to the opposite input and DC biased by a reference powered from the rectified output. The block needs no supply of its own and is signed off as one analog block, `rfdc_top`.

```
make run     # the Optuna search of the rfdc_rect sizes at the default point
make test    # netlists, layouts, Python tests and signoff
```

`make test` builds every netlist with xschem and every layout with its KLayout generator, checks the mirror symmetry of `rfdc_rect`, runs the Python tests and then `signoff run signoff/rfdc.toml`, prints `signoff/pending`, and then runs the tests that read that signoff run (`make signoff-report`, the stored `vout` of each match point against the reported one). It fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR, or when a stored `vout` is stale. Each command creates the virtual environment it needs under `build/`.

`make run` builds the virtual environment, the schematic netlist and the device tables it needs and runs `micawave size` at the default operating point (900 MHz, 0 dBm available, 10 kOhm) with 60 trials. It prints one line a trial with the predicted PCE, the largest terminal voltage at 0 dBm, the least `vout` at -10 dBm into 100 kOhm biased and unbiased, the PSRR at 10 kHz, the reference draw and the terminal voltages at +3 dBm, with Optuna's progress bar on stderr. It then runs the five best trials in settled ngspice runs on their schematic netlists, prints their confirmed figures, and ends with one table: the sizes of the first cut beside those of the accepted trial, and the predicted and ngspice figures of each binding point at every corner, with the gate levels, the PSRR, the draw and the cycles of each run. The accepted sizes go to `build/search/run.toml`, and `micawave apply --sizes build/search/run.toml` types out `xschem/rfdc_rect.sch` from them. It exits 1 when no trial meets every binding row, after printing the least violation. On a fresh clone with an empty HOME it took 31 min on eight cores, most of it in the confirmation runs. `make search` runs 300 trials and keeps its accepted design in `benches/search.toml` (note "Search of the rfdc_rect sizes").

## What the project needs

- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, xschem, KLayout, Magic, netgen and ngspice.
- `signoff`, the sign-off command. It runs the kit's DRC, LVS with Magic and netgen, extraction, the benches over corners and mismatch, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. Everything not met yet is listed in `signoff/pending`.
- Python 3.11 or newer.

`.ci/run` installs the Debian packages it uses, checks for the tools above and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `micawave/` | The sizing tool |
| `xschem/` | Schematics and symbols |
| `layout/` | Layout generators and the netlist reader they share |
| `benches/` | Benches for signoff and studies |
| `signoff/` | `rfdc.toml`, the locked `rfdc.limits.toml`, `pending` |
| `doc/` | Design notes, the review table `design_review.rst` and reports |
| `tests/` | Python tests, own inputs in `tests/cases/`, outside files in `tests/fixtures/`, fault patches in `tests/faults/` |

## Cells

| Cell | State |
|---|---|
| `rfdc_rect` | Schematic typed out by `micawave apply` from `benches/first_cut.toml`, every rectifier device as repeated two-finger instances, and layout, clean in DRC and LVS, see `doc/rfdc_rect.md` |
| `rfdc_gate`, `rfdc_bias`, `rfdc_cstore`, `rfdc_top` | Not built yet |

## Sizing tool

| Module | State |
|---|---|
| `micawave.harmonics` | Fourier components in the cosine form, normalised components, the waveform distance and the source model, see `doc/harmonic_core.md` |
| `micawave.classe` | Ideal class-E waveforms in the rectifier sense |
| `micawave.ngspice` | Batch ngspice runs on one thread each, one run folder a run, the kit corners, raw files read back, and the check of every probe and `.ic` target against the netlist |
| `micawave.steady` | The steady-state check on a transient and the accelerated start, see `doc/steady_state.md` |
| `micawave.bench` | The rf bench (`python -m micawave.bench rf`, deck `benches/rf_rect.sp`) and the entry of the psrr bench, for signoff and while designing, see the rfdc_rect note (Benches) |
| `micawave.psrr` | The psrr bench (`python -m micawave.bench psrr`, deck `benches/psrr_rect.sp`) |
| `micawave.settings` | The match table, bench bias levels and signoff conditions that the rf and psrr benches share, so that `psrr` imports no bench and `bench` imports `psrr` |
| `micawave.replica` | The slope factor of the gate-bias replicas per corner and their resistance n Vt / I, read from `benches/replica.toml` |
| `micawave.network` | The lossless L-section of the bench match and ABCD helpers |
| `micawave.match` | The match table `benches/match.toml`, read and written |
| `micawave.schematic` | The `rfdc_rect` schematic typed out from a design, every rectifier device in the schematic's form (repeated instances of two fingers, no `m=`) |
| `micawave.cli` | The `micawave` command, with `micawave match`, `micawave firstcut`, `micawave predict`, `micawave size` and `micawave apply` |
| `micawave.tables` | Large-signal tables of the intrinsic sg13_hv_nmos and sg13_hv_pmos (drain current and the gate, drain and bulk capacitances over Vgs and Vds from -5 V to 5 V and Vbs from -0.6 V to 0.6 V, and the source and drain junctions apart) at tt, ss_cold and ff_hot, built by `make tables`, with the threshold, I_s0 and slope factor read from them |
| `micawave.shared` | ngspice as a shared library (libngspice, ctypes), loaded once a process with the kit's models: a run that stops at a given time, takes `alter` and resumes, and reads its vectors back |
| `micawave.held` | The start that holds `vout` and every gate through filtered holds in one continuous run of libngspice, moves the holds between windows and releases them together, see the note "Steady state on ngspice transients" (The held start). No bench takes it yet |
| `micawave.instances` | The kit's gate, bulk, well and junction resistances of one instance and its gate-bulk overlap, read by ngspice per corner and finger width |
| `micawave.bessel` | The subthreshold model of the CCDD thesis (eq. 3.7 as printed, the two-PMOS form that the quadrature of eq. 3.6 confirms, and the form with the fitted slope factor) |
| `micawave.firstcut` | The cell model of `rfdc_rect` built on the same integrals, and the first-cut sizes (`micawave firstcut`), see the note "First cut from the device tables and the Bessel model" |
| `micawave.predict` | The harmonic-balance predictor of the rf bench on the device tables, with the kit's network on every instance (`micawave predict`), see the note "Harmonic-balance predictor". It reads a device as instances of two fingers without `m` |
| `micawave.search` | The Optuna search of the `rfdc_rect` sizes on the predictor, its ranking, the replica levels from the device tables, the confirmation in ngspice and `micawave apply` (`micawave size`), see the note "Search of the rfdc_rect sizes" |

`make device-forms` runs the accepted design of `benches/search.toml` in the settled rf bench on its extracted netlist (`FORMS_EXTRACTED`) and on its schematic with every device in other forms, at tt at both binding points behind matches sized on the extracted cell, and `make device-forms-first-cut` does the same for the first cut behind `benches/match.toml` (note "rfdc_rect", Schematic form). `make cycle-cost` measures the CPU time of a cycle of a plain transient on the extracted first cut and on its schematic (`benches/cycle_cost.py`, which takes any netlist and match). `make table-vi` compares the extractor on the ideal class-E waveforms with Table VI of the waveform-guided paper and prints every entry's error. It is also the command of the planted fault `harmonic_phase_flipped`. `make steady` runs the steady-state tests on synthetic runs and is the command of the planted fault `first_cycle_read`. `make steady-benchmark` compares the accelerated start with a plain transient from the operating point and with a fixed 2000-cycle transient on the extracted cell at both binding points, and judges it against a plain run carried on until its drift is a tenth of the bound (16 minutes on eight cores). `make held-start` runs the held start on the first-cut schematic at both binding points at tt, ss_cold and ff_hot (`benches/study/held_start.py --accepted` on the accepted design of `benches/search.toml`). `make settle-grid` runs the start on 30 designs of the schematic (Cy from 15 fF to 0.5 pF, bench bias 0 to 0.8 V, the first-cut widths and twice them) at both binding points and three corners and writes `tests/cases/settle_grid.toml`, and `make settle-cases` runs the three measured cases of the steady-state note. `make slow-nodes` prints the time constants of the slow nodes of `rfdc_rect` at every corner. `make tables-check` compares the device tables with ngspice at 400 points off their grid, `make firstcut-study` sets the cell model beside settled rf runs on the schematic from -25 to 0 dBm, `make predict-study` sets the predictor beside settled rf runs on the schematic from -20 to +3 dBm into 10 kOhm and 100 kOhm at tt, ss_cold and ff_hot, `make predict-drive` drives two devices alone in ngspice by their predicted waveforms, `make instance-ac` checks the kit's network of one instance against an AC reading, `make accepted-vs-bench` predicts the accepted design of `benches/search.toml` and settles it on its schematic at both binding points, and `make predict-benchmark` times one predicted point against one settled ngspice run.

The rf and psrr benches run on `rfdc_rect` with the match and gate bias supplied by the bench. Under signoff they take the extracted netlist and the corner from signoff. While designing they take `--corner`, `--netlist` and the operating point (`make rf`, `make psrr` on the extracted netlist). `make extract` writes that netlist with `signoff extract`. `make match` sizes the bench match of every operating point of the rf rows at tt and writes `benches/match.toml`, `make replica` fits the replica table, `make time-step` compares the time steps of the rf bench with T/400 at tt and ss_cold, `make unbiased` runs the rf bench with the gate bias off at tt and ss_cold, `make bias-study` sweeps the bench bias levels, and `make ci-times` prints the CI time table from the last signoff run. Each of these takes minutes and none of them runs in `make test`.
