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
starts without a `build/` folder:

| item | runs | CPU minutes (8-core machine, from `time make`) |
|---|---|---|
| DC sweeps of the unit devices, both types, 150 points | 25 | about 3 |
| sizing transients, three schematic rounds and two layout rounds | 45 | about 23 |
| layout and Magic extraction, three times | 3 | about 1 |
| total `make` | | 27.1 |

The whole CI pass is therefore about 60 CPU minutes with the rating bench, against 120 CPU minutes
for 60 minutes on two cores.

## Timed run on two cores

`.ci/run` was timed in a clean clone with an empty HOME and `CI=true`, pinned to two cores with
`taskset -c 0,1` on an 8-core machine. It ended with `SIGNOFF OPEN` (every failing item on the
open list) and exit code 0. The first column is the run of commit e0e3b62, the second the run of
the commit that added the rating bench, the third the run of commit bb3d31e with the driver repair.

| part | e0e3b62 | with the rating bench | bb3d31e |
|---|---|---|---|
| install and `make` (characterisation, five sizing rounds, layout) | 15 min 52 s | about 17 min 20 s | about 28 min, with the second pass of `make signoff` |
| unit tests and the sense check | 10 s (124) | 19 s (182) | 20 s (197) |
| `signoff run signoff/outbuf.toml` | about 14 min 40 s (spec 455 s, faults 428 s) | about 22 min 20 s (spec 753 s, faults 586 s) | about 31 min (spec 1053 s, faults 804 s) |
| `cocoa-drive compare` and the open items | under 5 s | under 5 s | under 5 s |
| whole `.ci/run` | 30 min 46 s (57.4 CPU minutes) | 40 min 2 s (75.2 CPU minutes) | 59 min 51 s |

The run of bb3d31e is not a clean measurement. For its first 26 minutes other simulations of this
issue ran on the six other cores, so its `make` figure is too high by an unknown amount. Its edges
runs, after those had ended, averaged 49.0 s against 35.4 s in the run before, which the larger
netlist explains only in part (18 % on an idle core). The run is over the 31 minutes of the first
column plus the cost of the new row, and it is at the 60-minute limit.

The rating bench accounts for about 2.4 minutes of the growth (34 runs of 8.4 s on two cores).
The rest is the machine: the faults, which the rating bench does not touch, took 37 % longer, the
edges runs averaged 35.4 s against 25.6 s in the ledger, and the edges run at tt in the 3.3 V mode
took 33.3 s alone on an idle core of the same machine. The ledger's seconds are therefore low for
this machine by about a third. That run stood at 40 minutes before the corner detectors, while the
plan allows at most 42 minutes after them, so the detectors fit only once `make` spends less on
its sizing transients.

The sizing transients are the largest share of `make`. They are cached in `build/`, so only a
clean tree pays for them, and CI always starts from one.
