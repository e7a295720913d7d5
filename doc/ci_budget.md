# CI budget

CI must end within 60 minutes on a machine with two cores. The budget is kept as a ledger of CPU time
per simulation, because signoff runs its simulations in parallel and the wall time on a larger
machine says little about a two-core one. Every ngspice run uses one thread.

## Ledger

Seconds per run are the mean over the runs of one whole `signoff run signoff/outbuf.toml` on an
8-core machine (run 3 of this stage, commit 4243820), taken as the time from each run's deck to its
log in the run folders under `build/signoff/outbuf`. signoff's `report.json` gives the time of each
check, which is listed below the table. Eight runs shared eight cores, so these are close to
single-core seconds.

| item | runs in a CI pass | seconds per run (mean, max) | CPU minutes |
|---|---|---|---|
| edges, both modes at 17 CI corners | 34 | 25.6, 32.7 | 14.5 |
| fault leg_halved (edges, 1.8 V mode) | 17 | 21.4, 25.4 | 6.1 |
| fault nonoverlap_removed (edges, 3.3 V mode) | 17 | 24.3, 31.2 | 6.9 |
| fault builds (`make size` from the cache, views twice) | 3 | 13, 4, 5 | 0.4 |
| DRC, LVS and extraction of `driver` | 1 each | 4.9, 2.8, 2.8 | 0.2 |
| rating, both modes at 17 CI corners | 34 | 8.4, 12.9 | 4.8 |
| total signoff | 106 simulations | | 32.9 |

The driver repair (commit bb3d31e) changed these seconds. Its extracted netlist holds 625 devices
against 537, because of the shifter keepers and the copies of the sense and select gates. In its
whole signoff run on the 8-core machine, edges took 63.9 s mean and 85.3 s max and rating 15.1 s
and 18.9 s (spec 351 s and faults 439 s in `report.json`). On this machine eight parallel runs are
much slower than one: the edges run at ff_0C_hi in the 1.8 V mode took 42.8 s alone on an idle
core, against 36.3 s for the driver before the repair. The new row delay_skew costs no run of its
own, because the edges bench prints its figure. The new fault sense_partial costs a views build of
4.8 s and the sense check, 0.2 s.

The rating row was added with the rating bench and measured the same way, as the time from each
run's command file to its log, in a whole signoff run on the 8-core machine (spec 173 s and faults
276 s in `report.json`). It covers the netlist reading, one ngspice transient of 130 ns and the
pass over the waveforms.

| check | seconds in report.json (wall, 8 cores) |
|---|---|
| lock | 0.2 |
| drc | 4.9 |
| lvs | 2.8 |
| pex | 2.8 |
| spec | 126.9 |
| faults | 218.6 |

`make` on a clean tree adds the sizing tool's own runs, which are part of every CI pass because CI
starts without a `build/` folder. The first table is the ledger's, from `time make` on the 8-core
machine before commit 34490e4.

| item | runs | CPU minutes (8-core machine, from `time make`) |
|---|---|---|
| DC sweeps of the unit devices, both types, 150 points | 25 | about 3 |
| sizing transients, three schematic rounds and two layout rounds | 45 | about 23 |
| layout and Magic extraction, three times | 3 | about 1 |
| total `make` | | 27.1 |

## Sizing transients

Commit 34490e4 moved the sizing transient into `benches/sizing_slew.sp` and replaced its fixed 5 ps
steps by adaptive steps (`reltol=1e-4`, `trtol=1`, steps of at most 100 ps). Every round and every
corner still runs. To measure the cost, three copies of the tree that became commit 34490e4 (before
its last edits, which touched only the cell lookup of the flow, the stdout guard of the command
line and the tests) ran `cocoa-drive size spec/outbuf.toml` on a clean tree side by side on the 8-core machine, each with four transient
workers: one as committed, one with the 5 ps deck (`tests/cases/sizing_slew_5ps.sp`) in place of
the bench, and one with fixed 20 ps steps. An `ngspice` wrapper on `PATH` recorded the user and
system seconds of every run. These runs shared the machine, so the seconds are higher than on an
idle core, and only their ratios carry over.

| sizing transient deck | runs | CPU seconds, total | mean per run | CPU minutes of the whole `cocoa-drive size` |
|---|---|---|---|---|
| fixed 5 ps steps (before) | 45 | 2569.5 | 57.1 | 45.0 |
| fixed 20 ps steps (tried) | 45 | 969.5 | 21.5 | 16.4 |
| adaptive steps (committed) | 45 | 618.2 | 13.7 | 12.5 |

The adaptive runs take 0.24 of the CPU time of the 5 ps runs. A clean `make` now costs 12.5 CPU
minutes in these runs against 45.0 with the 5 ps deck. Of the 12.5 minutes the DC sweeps took
113.7 s (25 runs), and the rest is layout, extraction and Python. The whole CI pass took 61.5 CPU
minutes in the timed run below. About 10 to 14 s of every transient is spent reading the model
library and the netlist (a `tran 1n 2n` run of the same decks took 9.9 to 13.8 s), which no step
control removes.

On the same netlist the two step controls agree closely. The nine decks of the last sizing round
of the driver of commit bb3d31e, run once each with both controls and interleaved so that both saw
the same load, differ by at most 0.24 % in any slew and 0.11 % in any signed crowbar charge, at the
typical corner and the weakest corner of each mode alike. `tests/test_sizing.py` holds the same
comparison below 1 % on a small driver (`tests/cases/slew_small.spice`) at tt and at the weakest
corner of each mode.

The sized driver is not the same, though. The adaptive runs read the slews 0.1 to 0.2 % lower, and
that moved the rounding of the code-step legs that the first layout round drew (6.49 against
6.51 fingers for pull-up leg 2, so 6 against 7). The recentring after that round then ended one
finger lower on pull-up legs 0 and 1 (41 and 92 against 42 and 93). The run with 20 ps steps
ended one finger lower on leg 1 only. The sizing loop rounds to whole 5 um fingers, so a change of
a few tenths of a percent in the transients can move a leg by a finger.

The signoff figures moved with the legs. The table holds the worst figure of each row in the whole
signoff run of commit bb3d31e (the run before this change) and in the signoff run of the timed CI
pass of commit 34490e4. Every required row is still met. The copy with the 5 ps deck wrote the
same sizes as commit bb3d31e, and the same netlist and GDS byte for byte (apart from the netlist's
title line), so the other changes of the commit leave the design as it was.

| figure | bb3d31e | 34490e4 | change |
|---|---|---|---|
| driver.area_um2 | 7890.9 | 7833.7 | -0.72 % |
| slew_rise_3v3 (V/ns) | 0.9624 | 0.9380 | -2.53 % |
| slew_rise_1v8 (V/ns) | 0.5569 | 0.5512 | -1.03 % |
| slew_fall_3v3 (V/ns) | 0.9403 | 0.9408 | +0.04 % |
| slew_fall_1v8 (V/ns) | 0.5847 | 0.5848 | +0.01 % |
| crowbar_rise (%) | 0.2841 | 0.2774 | -2.37 % |
| crowbar_fall (%) | 0.8111 | 0.8258 | +1.80 % |
| nonoverlap_gap_rise_3v3 (ps) | 1019.5 | 1017.8 | -0.17 % |
| nonoverlap_gap_rise_1v8 (ps) | 2973.8 | 2969.2 | -0.16 % |
| nonoverlap_gap_fall_3v3 (ps) | 952.9 | 955.3 | +0.26 % |
| nonoverlap_gap_fall_1v8 (ps) | 2592.4 | 2593.0 | +0.02 % |
| terminal_rating (%) | 72.591 | 72.589 | -0.00 % |
| oe_hiz (uA) | 0.1720 | 0.1268 | -26.3 % |
| delay_skew (ns) | 0.8746 | 0.8575 | -1.96 % |
| rate_400 (stretch, %) | -99.998 | -99.998 | 0.00 % |

## Timed run on two cores

`.ci/run` was timed in a clean clone with an empty HOME and `CI=true`, pinned to two cores with
`taskset -c 0,1` on an 8-core machine. Each run ended with `SIGNOFF OPEN` (every failing item on
the open list) and exit code 0. The columns are the runs of commit e0e3b62, of the commit that
added the rating bench, of commit bb3d31e with the driver repair, of commit d526a86 (the last
commit before the sizing transients changed, with nothing else running on the machine) and of
commit 34490e4 with the adaptive sizing transients (nothing else running either).

| part | e0e3b62 | with the rating bench | bb3d31e | d526a86 | 34490e4 |
|---|---|---|---|---|---|
| install and `make` (characterisation, five sizing rounds, layout) | 15 min 52 s | about 17 min 20 s | about 28 min, with the second pass of `make signoff` | about 23 min | 6 min 0 s |
| unit tests and the sense check | 10 s (124) | 19 s (182) | 20 s (197) | 20 s (197) | about 41 s (199) |
| `signoff run signoff/outbuf.toml` | about 14 min 40 s (spec 455 s, faults 428 s) | about 22 min 20 s (spec 753 s, faults 586 s) | about 31 min (spec 1053 s, faults 804 s) | about 26 min (spec 842 s, faults 737 s) | about 26 min (spec 857 s, faults 712 s) |
| `cocoa-drive compare` and the open items | under 5 s | under 5 s | under 5 s | under 5 s | under 5 s |
| whole `.ci/run` | 30 min 46 s (57.4 CPU minutes) | 40 min 2 s (75.2 CPU minutes) | 59 min 51 s | 49 min 41 s | 32 min 51 s (61.5 CPU minutes) |

In the run of commit 34490e4 the install took 6 s, the DC sweeps 56 s and the five sizing rounds
with the views 4 min 58 s, taken from the stage lines of `.ci/run` and the times of the files in
`build/`. `make check` no longer sizes a second time before the signoff run, and `.ci/run` installs
the Python packages once through `make install`. `make` took about 23 minutes in the run of commit
d526a86 and 6 minutes in this one.

The signoff run is now 80 % of the pass. Its 68 edges runs (34 for the rows and 34 for the faults
leg_halved and nonoverlap_removed) and 34 rating runs cost about 26 minutes on two cores, so the
pass stays above 24 minutes however little `make` spends. The run of bb3d31e is not a clean
measurement, because other simulations ran on the six other cores for its first 26 minutes.

The rating bench accounts for about 2.4 minutes of the growth from the first column (34 runs of
8.4 s on two cores). The edges runs on this machine average about a third more than the ledger's
25.6 s, and the driver repair made them 18 % longer again (625 devices against 537).
