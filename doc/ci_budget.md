# CI budget

CI must end within 60 minutes on a machine with two cores, and a two-core run must stay below 110 minutes so that every landing fits. The budget is kept as a ledger of the simulations of one CI pass, because signoff runs its simulations in parallel and the wall time on a larger machine says little about a two-core one. Every ngspice run uses one thread.

## Ledger

The ledger comes from the timed run of the driver repairs after extraction (commit 2d4954a, the third column of the next table), a clean clone with an empty HOME and `CI=true`, pinned to two cores. The seconds of a signoff run are taken from its run folder under `build/signoff/outbuf`, from the time its deck (or command file) was written to the time its log was last written. The spec check runs two simulations at a time on the two cores, so its seconds are close to CPU seconds. The faults check runs more at once, so the seconds of a fault run are more than its CPU seconds. The times of `make` are taken from the stage lines of `.ci/run`. For its first 29 minutes a second clean clone ran `.ci/run` on the other six cores, so the spec check's runs read slower than on an idle machine (section "Edges bench with the OE turnaround cases").

| item | runs in a CI pass | seconds per run (mean, max) | minutes on two cores |
|---|---|---|---|
| install: venv and pip | 1 | | 0.3 |
| `make`: DC sweeps, five sizing rounds with two layouts and two extractions, the views | 25 + 45 | | 6.7 |
| unit tests (291) and the sense check | | | 1.3 |
| DRC, LVS and extraction of `driver` | 1 each | 7, 10, 10 | 0.5 |
| edges, 17 CI corners in both modes | 34 | 60.1, 84.4 | 19.9 (spec check, with rating) |
| rating, 17 CI corners in both modes, KLU | 34 | 9.1, 12.8 | |
| fault leg_halved: `make size` from the cache, then edges in the 1.8 V mode | 1 + 17 | 86.5, 136.3 (edges) | 14.4 (faults check) |
| fault nonoverlap_removed: views, then edges in the 3.3 V mode | 1 + 17 | 96.2, 157.5 (edges) | |
| fault leg_halved_layout: views, then LVS | 1 | | |
| fault sense_partial: views, then the sense check | 1 | | |
| `cocoa-drive compare` and the open items | 1 | | under 0.1 |
| whole `.ci/run` | | | 42.6 |

The signoff run is four fifths of the pass, and its 68 edges runs (34 for the rows and 34 for the two faults) are most of that. The whole block will add the codes, thresholds and power_up benches, which the plan puts at about 106 CPU minutes more, so the pass will not fit in 60 minutes on two cores as it stands. That is the open row `plan:budget:ci_minutes`.

## Timed runs on two cores

`.ci/run` was timed in a clean clone with an empty HOME and `CI=true`, pinned to two cores with `taskset -c 0,1` on an 8-core machine. The first two runs had nothing else running, and the third shared the machine with a second clean clone's `.ci/run` on the other six cores for its first 29 minutes. Every run ended with `SIGNOFF OPEN` (every failing item on the open list) and exit code 0. The first column is commit 7375efd, before the cell interface, the second commit 96e8bb5, after it, and the third commit 2d4954a, after the driver repairs after extraction.

| part | 7375efd | 96e8bb5 | 2d4954a |
|---|---|---|---|
| install (venv from commit 96e8bb5 on) | 14 s | 22 s | 18 s |
| `make`: DC sweeps, five sizing rounds, views | 6 min 11 s | 6 min 29 s | 6 min 44 s |
| unit tests and the sense check | 47 s (201 tests) | 44 s (210 tests) | 1 min 18 s (291 tests) |
| `signoff run signoff/outbuf.toml` | 27 min 51 s (spec 960 s, faults 710 s) | 23 min 43 s (spec 755 s, faults 668 s) | 34 min 17 s (spec 1194 s, faults 862 s) |
| whole `.ci/run` | 35 min 4 s | 31 min 19 s | 42 min 38 s |
| mean seconds of an edges run, of a rating run | 42.7, 13.1 | 35.1, 8.5 | 60.1, 9.1 |

Both runs built the same sizes, netlist and GDS, and every figure of every edges run is the same in both. The rating runs moved by at most 0.005 % with KLU. Of the 3.4 minutes that the spec check gained, KLU in the rating bench accounts for about 1.3 (2.6 minutes of run time on two cores). The rest came from the edges runs, whose deck was the same in both runs and which took 18 % less time in the second, which is how much this machine moves between runs (section "Solver").

## Corner detectors

The corner detectors add the `pvt_detector` sizing step to `make` and 320 codes runs to the signoff run (310 for the rows corner_codes and corner_codes_nominal, 10 for the fault refs_swapped). The sizing step runs ten decks in each of four rounds (one on the schematic, three on the extracted layout, each with a layout and a Magic extraction), ten code map runs that loop 15 grid points each, and twenty runs at the MIM corners. Its runs are cached by deck and netlist, so the fault's rebuild takes them from the cache.

A codes run was not timed alone on a core before the bench entered CI. In a signoff run of six runs at a time on six cores, a codes run took 7.3 s on average (310 runs), and in the timed two-core run below 6.0 s (310 runs, at most 10.4 s). About 4 s of each is the loading of the kit's models. The deck already runs only the cycles that it needs: three CLK rises to lock, the stop of 1 µs and three rises after it.

`.ci/run` was timed in a clean clone of commit 4e2a7e0 with an empty HOME and `CI=true`, pinned to two cores with `taskset -c 6,7` on the 8-core machine, while other work ran on the other six cores for most of its time (the detector's sizing runs and one signoff sim), so its figures read slow.

| part | commit 4e2a7e0 |
|---|---|
| install | 22 s |
| `make`: the driver's sizing and views, then the detector's | 16 min 36 s |
| unit tests (358) and the sense check | 1 min 21 s |
| signoff spec check (edges, rating and codes) | 36 min 42 s |
| signoff faults check | 37 min 46 s |
| whole `.ci/run` | 92 min 49 s, SIGNOFF OPEN, exit 0 |

| item | runs in a CI pass | seconds per run (mean, max) | minutes of run time |
|---|---|---|---|
| edges, 17 CI corners in both modes | 34 | 64.2, 80.9 | 36.4 |
| rating | 34 | 9.2, 13.3 | 5.2 |
| codes, five process corners in both modes, nominal and 30 samples | 310 | 6.0, 10.4 | 31.0 |
| fault leg_halved (edges, 1.8 V mode) | 17 | 154.2, 342.4 | 43.7 |
| fault nonoverlap_removed (edges, 3.3 V mode) | 17 | 134.0, 264.8 | 38.0 |
| fault refs_swapped (codes, nominal) | 10 | 11.2, 17.8 | 1.9 |

The pass does not fit the 48 minutes that the detectors' step allows, nor the 60 minutes of the CI aim, and it stays below the 110 minutes that a landing allows. The faults check runs more simulations at once than it has cores, so its seconds per run are more than CPU seconds. The open row `plan:budget:ci_minutes` carries the figure. The largest items are the edges runs of the rows and of the two faults, the codes runs, and the detector's sizing step in `make`.

## Edges bench with the OE turnaround cases

The driver repairs after extraction added two OE turnaround cases to the edges bench (30 ns more of simulated time, and a start with OE low) and the driver changed with them (the OE delay, the active-low pull-down select and its enable inverters, 638 extracted transistors against 623, and the leg metal spread over four rows). Which of the driver's changes costs the most run time was not measured. One edges run at tt in the 3.3 V mode was timed alone on one core before the bench entered CI, from its deck to its log as in the ledger:

| deck | driver | seconds |
|---|---|---|
| edges before the change | commit dcfdcde | 34.6 |
| edges with the turnaround cases | commit dcfdcde | 40.8 |
| edges with the turnaround cases | commit 2d4954a | 53.2 |

A rating run at the same corner on commit 2d4954a took 8.0 s alone on one core. The edges run of the timed CI pass at that corner took longer than 53 s because the other cores were busy. At 53 s a run, the 68 edges runs of a pass cost about 30 minutes on two cores, which the two-core budget still holds.

## Enable bench

The OE-off and OE turnaround cases moved from the edges bench into the enable bench (`benches/driver/enable.sp`), which the rows `oe_hiz` and `oe_turnaround` read. The edges bench now starts with OE high and DOUT low and ends 20 ns after its 400 Mb/s pattern, at 157.5 ns of simulated time where it ran 487.5 ns before. The enable bench runs two cases of 32 ns, each from an operating point with OE low, so a CI pass adds 34 enable runs and the two edges faults, which rerun only the edges bench, lose the OE cases.

Each deck was timed alone on one core (`taskset -c 7`, nothing else running but a short test run) at tt in the 3.3 V mode, on the extracted driver of commit 5d76ce9, with the `.spiceinit` that signoff writes. The seconds are user and system CPU of ngspice, from two runs each.

| deck | seconds per run (two runs) |
|---|---|
| edges with the OE cases (before) | 58.5, 59.0 |
| edges without the OE cases (after) | 35.8, 31.7 |
| enable (after) | 10.9, 11.0 |

The CPU of the two edges faults was taken from one `signoff run signoff/outbuf.toml --only faults` in a copy of the tree with the old edges bench and one in the tree of this change. The two ran side by side on the 8-core machine, and an `ngspice` wrapper on `PATH` recorded the user and system seconds of every run. The shared machine inflates both alike, so the ratio carries over and the seconds do not.

| fault | runs | CPU seconds before (total, mean, max) | after (total, mean, max) |
|---|---|---|---|
| leg_halved (edges, 1.8 V mode) | 17 | 626, 36.8, 46.9 | 350, 20.6, 23.6 |
| nonoverlap_removed (edges, 3.3 V mode) | 17 | 713, 41.9, 53.6 | 403, 23.7, 28.8 |

The two faults take 0.56 of their earlier CPU. In a CI pass the spec rows now cost 34 edges runs at about 34 s and 34 enable runs at about 11 s alone on a core, against 34 edges runs at about 59 s before, so about 26 CPU minutes against 33, and the two faults about 19 against 33 at the alone-on-a-core rates. Both figures are estimates from these per-run times, not from a timed two-core `.ci/run`.

A clean clone of commit 1f09a92 ran `.ci/run` with an empty HOME and `CI=true` on all eight cores in 42 min 4 s (SIGNOFF OPEN, exit 0), against 44 min 10 s for commit 5d76ce9. The machine was not free during this run: a `make` of the project and the builds and sizing runs of two other work trees ran beside it, so its figures are upper bounds. The spec check took 913 s against 579 s, and the faults check 922 s against 1218 s. The run folders give these seconds per run, from deck to log, with eight runs at a time:

| bench | runs | seconds per run (mean, max) |
|---|---|---|
| edges | 34 | 57.8, 83.6 |
| enable | 34 | 19.2, 26.1 |
| codes, the code rows and detector_iq | 334 | 11.8, 23.7 |
| fault leg_halved (edges, 1.8 V mode) | 17 | 50.6, 58.0 |
| fault nonoverlap_removed (edges, 3.3 V mode) | 17 | 70.6, 139.7 |
| fault refs_swapped (codes, nominal) | 10 | 11.4, 12.8 |

The codes bench now runs at every CI corner in both modes for the stretch row detector_iq, which signoff measured at all 34 points (89 to 410 µA against 5 µA). Of the 334 codes runs, 24 are for that row alone. No timed two-core run was made of this change.

### Solver on the edges and enable benches

The comparison of the section "Solver" was repeated on the new edges bench and on the enable bench, at the same six points (tt in both modes, sf_0C_lo and fs_0C_corelo_iohi in the 1.8 V mode, fs_100C_lo and sf_0C_hi in the 3.3 V mode), each pair side by side on two cores and each pass twice, with signoff's `.spiceinit`. Every repeat printed the same figures as its first run.

| bench | CPU time, KLU against the default (two passes) | largest difference of a row figure | decision |
|---|---|---|---|
| edges | 0.64, 0.66 | `crowbar_fall_pct` −1.83 % (0.6614 against 0.6493 %, fs_100C_lo, 3.3 V mode), `delay_skew_ns` −0.39 %, `slew_rise_vns` +0.11 %, at the same point | default solver |
| enable | 0.75, 0.73 | `oe_off_ua` −0.54 % (sf_0C_hi, 3.3 V mode); `oe_turnaround_pct` and `old_gate_v` agreed exactly | default solver |

Neither bench keeps every figure within 0.1 %, so both keep the default solver. The enable bench's pin current is 15 pA at that point, where the two solvers' operating points differ by 0.08 pA. The comparison was first run without signoff's `.spiceinit` (no `ngbehavior=hsa`), and there `oe_turnaround_pct` at tt in the 3.3 V mode read 3 % below signoff's own run of the same deck, so the figures above come from the rerun with it.

## Solver

ngspice-45 is built with two direct linear solvers, Sparse 1.3 (the default) and KLU, which a deck selects with `.options klu`. Both were run on the edges and rating benches of the extracted driver at tt and at the weakest and strongest corner of each mode (1.8 V mode: sf_0C_lo and fs_0C_corelo_iohi; 3.3 V mode: fs_100C_lo and sf_0C_hi, taken from the slews of the signoff run), and on the six sizing transients of the last sizing round at tt and at the weakest and strongest corner of each mode. The build was the clean clone of commit 7375efd of the timed run above. Each pair of runs differed only in the one line, ran side by side on two otherwise idle cores, and was run twice. Every run printed which solver it used, and each repeat printed exactly the figures of its first run.

| bench | runs compared | CPU time, KLU against the default (two passes) | largest difference of a figure | decision |
|---|---|---|---|---|
| edges | 6 | 0.59, 0.61 | `oe_off_ua` +109 % (0.072 against 0.150 µA, fs_100C_lo, 3.3 V mode) and `crowbar_fall_pct` −0.118 % (tt, 3.3 V mode) | default solver |
| rating | 6 | 0.57, 0.63 | `worst_pct` −0.0007 % | KLU |
| sizing transient, last round | 6 | 0.82, 0.91 | a signed crowbar charge +0.008 % | default solver (see below) |
| DC sweep of the unit devices, tt at 25 °C | 12 curves | 1.05 | 4e-17 A at Vds = 0 | default solver |

The rating deck uses KLU, because every figure agreed within 0.1 % and its runs take about 0.6 of the CPU time. The other decks keep the default solver:

- Edges: with KLU, two figures moved by more than 0.1 %. The OE-off pin current (`oe_off_ua`, the largest PAD current in the last 30 ns of each DOUT level with OE low) reads 0.002 to 0.15 µA against its 10 µA limit, and the solver alone moves it by up to a factor of two, so it follows the time-step control more than the driver's leakage. The clipped crowbar charge at tt in the 3.3 V mode read 0.7274 % with the default solver and 0.7266 % with KLU (limit 5 %). No slew, delay or gap moved by more than 0.012 %. A lone run at tt in the 3.3 V mode took 47.9 s with the default solver and 27.9 s with KLU, so the edges bench would have saved about 40 % of its time.
- Sizing transient: the six decks of the last round agreed, but a whole `cocoa-drive size` with KLU in the deck moved two of its 180 transient figures by more than 0.1 %, the signed crowbar charge at fs_100C_lo (1.8 V-mode fall) in the first and second schematic rounds (−0.17 % and +0.12 %). No slew moved by more than 0.07 %, and the sizes, netlist and GDS came out the same. A sizing transient spends about 15 s of its 13 to 29 s reading the model library through `.lib`, so KLU saved only 10 to 20 % there.
- The DC sweeps agree with KLU but take 5 % longer, and the pulse and VDDIO-first decks, which run outside CI, were not compared.

CPU times on this machine move by up to 60 % between runs of the same deck (47.9 s and 76.2 s for one edges run eight minutes apart), so the ratios are taken from the totals of six pairs whose runs shared the same conditions.

## Sizing transients

The sizing transient runs with adaptive steps of at most 100 ps and tight step control (`reltol=1e-4`, `trtol=1`). This control replaced fixed 5 ps steps after the nine decks of the last sizing round of the driver of commit bb3d31e were run once with each, interleaved so that both saw the same load. No slew moved by more than 0.24 % and no signed crowbar charge by more than 0.11 %. To measure the cost, three copies of the tree ran `cocoa-drive size` side by side on the 8-core machine, and an `ngspice` wrapper on `PATH` recorded the user and system seconds of every run. The copies shared the machine, so only the ratios carry over.

| sizing transient deck | runs | CPU seconds, total | mean per run | CPU minutes of the whole `cocoa-drive size` |
|---|---|---|---|---|
| fixed 5 ps steps | 45 | 2569.5 | 57.1 | 45.0 |
| fixed 20 ps steps (tried) | 45 | 969.5 | 21.5 | 16.4 |
| adaptive steps (in use) | 45 | 618.2 | 13.7 | 12.5 |

The adaptive runs take 0.24 of the CPU time of the 5 ps runs. Because the loop rounds every leg to whole fingers, the driver sized with them came out one finger narrower on two pull-up legs (finding 37 of the design review).

The sizing transient now drives the edges bench's 50 Mb/s rise and fall on the edges bench's `.param` timeline (DOUT rises at 40 ns and falls at 60 ns, where it rose at 2 ns and fell at 37 ns before) and measures under the edges bench's names and signs. In the sizing run of this change no transient figure of any round moved by more than 0.14 % from the run of commit 7375efd, and the sizes, netlist and GDS came out the same. On the extracted netlist of the signoff run of commit 7375efd at tt, the sizing deck and the edges bench agree within 0.30 % in every slew (3.3 V-mode rise, 1.4429 against 1.4386 V/ns) and within 0.16 % in every signed crowbar charge. The edges bench takes steps of up to 500 ps.

## Sense check of function

The sense check's logic evaluation adds no simulation. It takes 0.07 to 0.11 s on the driver netlist (126 cases) and about 1.5 s with the start of Python, once in `make check` and once for the fault `pu_all_nand`, which builds the views and runs the check. A clean clone of commit 549932f ran `.ci/run` with an empty HOME and `CI=true` on all eight cores in 38 min 17 s (SIGNOFF OPEN, exit 0, 425 unit tests). Two studies of the corner detector ran ngspice on up to four cores beside it. The spec check took 613 s and the faults check, now with six faults, 943 s. No timed two-core run was made of this change.
