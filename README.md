# cocoa-drive

cocoa-drive is a sizing tool for a slew-controlled output buffer on SKY130. You give it an I/O specification and it returns the buffer's circuits sized, laid out and ready for sign-off: SPICE netlists, Magic layouts and GDS, the testbenches that sign-off runs, and a sizing report. The buffer drives a 20 pF pad from a 1.8 V core in either of two pad-supply modes (VDDIO 1.8 V or 3.3 V). Its output legs are thick-oxide `nfet_g5v0d10v5` and `pfet_g5v0d10v5` devices that the corner codes switch in steps, so that the 20–80 % slew rate at PAD stays inside its window at every corner, and a nonoverlap generator keeps the pull-up and pull-down legs from conducting together.

The block is built in stages. The first stage is the cell `driver`: the output legs, their per-leg gate logic and predrivers, the level shifters and the nonoverlap generator. At this stage MODE, PCODE and NCODE are inputs of `driver` that the testbench drives. The corner detectors, the VDDIO detector and the power-on reset follow as their own cells.

## Getting started

You need a machine with the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`, kit `sky130A`), ngspice, Magic, Netgen and KLayout on `PATH`, Python 3.11 or later with its `venv` module (Debian's package `python3-venv`), and the sign-off command `signoff`. `signoff` is a tool the project needs and does not ship. Two commands do all of the set-up on a fresh machine:

```
make          # make build/venv and install the package, then size and lay out spec/outbuf.toml into build/outbuf
make check    # the unit tests, then signoff run signoff/outbuf.toml, then the open items
```

`make` creates a virtual environment in `build/venv` from the `python3` on your `PATH` and installs the package and its imports there, so a system Python that refuses `pip install` (Debian's, for example) works too. To use another interpreter, remove `build/venv` and run `make PYTHON=python3.12`, or give the interpreter's full path. To run `cocoa-drive` yourself, activate the environment with `. build/venv/bin/activate`.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which `make check` prints at the end. CI runs `.ci/run`, which installs what it uses (`python3-venv` too, where `python3` cannot create a venv with pip) and calls `make check`.

## Sizing a buffer

```
cocoa-drive size spec/outbuf.toml --out build/outbuf
```

The command reads and checks the specification, then sizes every cell of the block in the order that the block needs them, and writes each cell's views. Add `--cell NAME` to size one cell only. Each part can be run on its own:

| command | what it does |
|---|---|
| `cocoa-drive check SPEC` | reads the specification and refuses a missing key, a wrong type or unit, a zero or negative load, or a kit that is not installed |
| `cocoa-drive characterise SPEC` | runs the ngspice DC sweeps of the unit devices, prints the drive table and checks that each slew window is wider than the drive spread within one process |
| `cocoa-drive size SPEC [--cell NAME]` | sizes each cell, or the one named, and writes its views |
| `cocoa-drive views SPEC [--cell NAME]` | writes each cell's netlist and layout again from its saved sizes |
| `cocoa-drive rating --cell CELL` | the rating bench, which signoff runs at every corner (see below) |
| `cocoa-drive sense NETLIST` | the driver's own check that every leg gate waits for every leg gate of the other side (see below) |
| `cocoa-drive compare OUT REPORT` | the driver's own check of the signed crowbar charge of a signoff run against the sizing report's hand value |
| `cocoa-drive density [LOG]` | run by the toggle bench after each run: the current density of each leg bar, strip and io strap against its estimate (see below) |

The DC sweeps are cached in `build/char/`, keyed by the model files and the sweep settings, so that a second run costs no simulation. They run only when a cell's sizing step needs the drive table. The sizing transients are cached beside their decks in `build/outbuf/sizing/`, keyed by the deck and the netlist.

The tool's own decks are templates beside the ones that signoff runs. The tool fills the fields in braces and writes each filled deck into its run folder, where you can repeat it with `ngspice -b`.

| bench | run by | filled copy |
|---|---|---|
| `benches/unit_sweep.sp` | the drive table, one run for each process and temperature | `build/char/runs/WORKER/sweep.cir` (kept only when a sweep fails) |
| `benches/driver/sizing_slew.sp` | the sizing step of `driver`, one run for each checked corner and round | `build/outbuf/sizing/ROUND/runs/NN_CORNER/slew.sp` |
| `benches/pvt_detector/codes.sp` with `sizing_probes.sp` | the sizing step of `pvt_detector`, one run for each process and mode and round | `build/outbuf/sizing/pvt_detector/ROUND/PROCESS_MODE/deck.sp` |
| `benches/pvt_detector/code_map.sp` | the code map, one run for each process and mode, and one for each process, mode and MIM corner | `build/outbuf/sizing/pvt_detector/map/PROCESS_MODE_CAP/deck.sp` |

The sizing transient of `driver` drives the same 50 Mb/s rise and fall as the edges bench, on the same `.param` timeline, and measures the slews and the signed crowbar charges under the edges bench's names and signs. It uses adaptive steps of at most 100 ps with tight step control (`reltol=1e-4`, `trtol=1`). The CI budget, section "Sizing transients", gives the comparison with fixed 5 ps steps and its cost. `tests/test_sizing.py` holds the two step controls within 1 % of each other on a small driver (`tests/cases/slew_small.spice`), against the 5 ps deck `tests/cases/sizing_slew_5ps.sp`.

### Views

Every view has a folder of its own under the output folder (`build/outbuf` by default), with a file for each cell.

| view | path | written by |
|---|---|---|
| sizes | `build/outbuf/sizes/CELL.json` | `cocoa-drive size` |
| sizing report | `build/outbuf/report/CELL.md`, `.json` (only for a cell with a sizing step) | `cocoa-drive size` |
| netlist | `build/outbuf/netlist/CELL.spice` | `cocoa-drive size` or `cocoa-drive views` |
| layout | `build/outbuf/layout/CELL.tcl`, `.mag`, `.gds` | `cocoa-drive size` or `cocoa-drive views` |

## Code

The package `cocoa_drive` holds the engine that every cell shares, and `cocoa_drive/cells/` holds a package for each cell: `driver` and `pvt_detector`.

| module | content |
|---|---|
| `spec.py` | the specification reader |
| `kit.py` | the kit facts: model names, PDK root, model library, Magic start-up file, minimum sizes, ratings, gate charge |
| `corners.py` | the corner grid of the specification and the points of each mode |
| `characterise.py` | the DC sweeps of the unit devices and the drive table |
| `circuit.py`, `netlist.py` | devices, gates, gate kinds, cells and the SPICE writer, and the SPICE reader |
| `layout/` | the laygo2 technology and templates, the row placer and router (`rows.py`, `engine.py`), the leg arrays, the block of passives (`passives.py`) and the Magic export |
| `extract.py` | the Magic extraction of a layout |
| `flow.py`, `report.py`, `cli.py` | the steps of each command, the sizing report writer and the command line |
| `rating.py` | the rating bench, which runs the rating deck of a cell's bench folder |
| `cells/__init__.py` | what a cell provides, and the cells of the block in order |
| `cells/pvt_detector/` | the `pvt_detector` cell: `circuit.py`, `sizing.py` (the reference taps, on the schematic and then on the extracted layout) and `codemap.py` (the code map over the grid and the codes at the MIM corners) |
| `cells/driver/` | the `driver` cell: `circuit.py`, `legs.py` (leg split and predriver sizes), `hand.py`, `points.py`, `transient.py` and `loop.py` (the slew loop), `report.py`, `plan.py` (floorplan), `currents.py` (the hand currents and widths of the leg metal), and its own checks `sense.py`, `compare.py` and `density.py` |

### Cells

A cell gives the flow what `CellKind` in `cocoa_drive/cells/__init__.py` lists: a name, a dataclass of sizes whose defaults make a complete cell, a function that builds the circuit from the sizes, a floorplan, and optionally a sizing step and its own checks for the command line. Its benches go in `benches/NAME/`. The flow writes the sizes, the netlist and the layout of every cell, and the sizing report of a cell with a sizing step. A cell without a sizing step is built from its default sizes and needs no table of unit devices.

To add a cell, write its package under `cocoa_drive/cells/` with a `CELL = CellKind(...)`, and put it into `CELLS` in the order that the block needs it. `tests/test_cells.py` then builds it from its default sizes, writes and reads back its netlist, checks it and plans its layout without routing, and the flow, the command line and the layout engine need no change. The same test registers a cell of two logic gates and runs `size` and `views` on it.

### The specification

`spec/outbuf.toml` is the default. Every quantity is a string with its unit, so that a wrong unit is caught.

| key | default | meaning |
|---|---|---|
| `kit` | `sky130` | the process kit, which must be installed under `$PDK_ROOT` |
| `load` | `20 pF` | the pad load, 10 to 30 pF |
| `vdd.nominal`, `vdd.tolerance` | `1.8 V`, `10 %` | the core supply |
| `temperature.min`, `temperature.max` | `0 C`, `100 C` | the temperature range |
| `mode.1v8.vddio`, `mode.3v3.vddio` | `1.8 V`, `3.3 V` | the pad supply of each mode, with its tolerance |
| `mode.*.slew_min`, `mode.*.slew_max` | 0.5 to 1.5 V/ns, 0.8 to 2.4 V/ns | the 20–80 % slew window at PAD |
| `crowbar.max` | `5 %` | crowbar charge per edge, as a share of CL·VDDIO |
| `nonoverlap.gap_min` | `50 ps` | break-before-make gap at the leg gates |
| `detector.clock` | `25 MHz` | the corner detectors' clock |

The driver is sized and laid out for loads from 10 pF to 30 pF (`LOAD_RANGE` in `cocoa_drive/spec.py`). Every command checks the specification first and refuses any other load before anything is simulated, naming the key `load`. Two sizing runs (`cocoa-drive size --cell driver`, on the work tree that became commit 6739caa, which differed from it in one message and one comment) showed the ends of the range. The legs took two rows at 10 pF and six rows at 30 pF. In both runs the weakest slew of the last round is the 1.8 V-mode rise at sf_0C_lo (0.554 V/ns at 10 pF and 0.567 V/ns at 30 pF, against 0.5 V/ns), and the strongest is the 1.8 V-mode rise at ss_0C_hi (1.315 and 1.352 V/ns, against 1.5 V/ns). A spec-only signoff run of the 10 pF driver, in a copy whose limits carry the 10 pF load, met every driver row except `forward_bias` (0.540 V at ss_0C_lo in the 1.8 V mode, against 0.487 V at 20 pF), which is open at 20 pF too. The weakest slew of that run was 0.543 V/ns (rise, sf_0C_lo, 1.8 V mode). The 30 pF driver has not been through signoff. The metal2 bars set the upper end, because with the legs of the 10 pF run scaled to the load, no count of leg rows holds them from 35 pF.

`cocoa-drive check` reads the specification and prints what it accepted: the load, each mode's VDDIO range and slew window, the temperature range, the clock and the limits. A specification that the tool cannot serve is refused with its key and the range that it serves, the command exits with code 2, and nothing is written into the output folder. Every command checks the specification first, so `size` and `views` refuse the same cases.

| key | served | why |
|---|---|---|
| `load` | 10 to 30 pF | the loads at which a sizing run has sized and laid out the driver (above) |
| `vdd.nominal`, `mode.*.vddio` | up to 5.0 V with the tolerance | the lowest rating of the devices on the supplies, the MIM capacitors and poly resistors at 5.0 V (the thick-oxide transistors take 5.5 V between gate and source) |
| `mode.1v8.vddio` | its upper end below the lower end of the 3.3 V mode | the modes are told apart by the VDDIO level |
| `temperature.min`, `temperature.max` | −40 to 100 °C | the temperatures at which the kit's own cell libraries are characterised |
| `detector.clock` | 25 MHz only | the corner detectors place their references from runs at 25 MHz, and their tolerance to another clock has not been measured |
| `crowbar.max` | up to 100 % | a larger share of CL·VDDIO is no limit |

### How the legs are sized

The slew rate is taken as SR = Iavg/CL, where Iavg is the drain current per µm averaged over the 20–80 % swing with the gate at VDDIO, from the DC sweeps. The enabled width is W(mode, code) = W0(mode)·(1 + a·s(code)), with s = 2 for a slow process code, 1 for typical and 0 for fast. The tool picks one step `a` that leaves the widest worst-case margin over both modes and both edges, and centres W0 of each mode and device geometrically in its window over every process, temperature from 0 to 100 °C and supply at −10 %, nominal and +10 %.

Each hand value is then checked by a transient of the whole `driver` at the typical corner, at the weakest and strongest corner of each mode and edge, and at `fs_100C_lo` and `sf_0C_hi` in the 3.3 V mode. After each round the tool rescales W0 so that the measured weakest and strongest slews sit about the centre of the window. The loop has a fixed five rounds: three on the schematic, then two on the layout, which is drawn and extracted by Magic (capacitance to substrate, no wire resistance) in each of them. The last round measures the final sizes and is not followed by a rescale. The sizing report `build/outbuf/report/driver.md` lists each hand value beside its transient from the last round, the error, and the margin to each slew bound at the weakest and strongest corner, in V/ns and as leg width.

The widths are split into six legs on each side, shared between the modes: the 3.3 V-mode width, the width that the 1.8 V mode adds, and a code step of each.

| leg | on when |
|---|---|
| 0 | always (OE high) |
| 1 | 1.8 V mode |
| 2, 3 | code typical or slow (PS low), leg 3 only in the 1.8 V mode |
| 4, 5 | code slow (PF low), leg 5 only in the 1.8 V mode |

### The `driver` cell

| port | direction | domain | description |
|---|---|---|---|
| DOUT | input | VDD | data from the core |
| OE | input | VDD | output enable, PAD is high-Z while OE is low |
| MODE | input | VDD | high in the 3.3 V mode |
| PCODE1, PCODE0 | input | VDD | P-corner code (PF, PS) |
| NCODE1, NCODE0 | input | VDD | N-corner code (NF, NS) |
| PAD | inout | VDDIO | the pad node |
| VDD, VSS | supply | | core supply and ground, VSS is the substrate |
| VDDIO_Q | supply | | pad-domain logic, predrivers and the pull-up n-well |
| VDDIO, VSSIO | supply | | sources of the pull-up and pull-down legs only |

DOUT, OE, MODE and the codes are level-shifted to VDDIO_Q at the cell's edge, so that the gate drive of both leg types swings the full pad supply. Each shifter is a cross-coupled pair (NMOS 6/0.5 µm, PMOS 1/0.5 µm) behind an inverter on VDD. Two weak NMOS keepers make each pair a latch, so that with VDD absent neither node is left between the rails, where it would draw current through the inverter it drives. The keeper on the output node is the shorter one (0.42/1 µm against 0.42/4 µm), so that every shifter powers up as if its input were low, and PAD stays high-Z while VDDIO comes up before VDD. In a cross-coupled pair the node that the NMOS pulls down moves first and the other node follows through the PMOS, so the DOUT shifter has an output inverter on each node: a DOUT rise is seen first on `d_q` and a DOUT fall first on `d_b`, and the slower node finishes while the nonoverlap generator waits. Both DOUT edges therefore take the same path length to PAD.

A pull-up leg gate is NAND(up, enable) and a pull-down leg gate is NOR(dn_b, not enable), where `dn_b` selects the pull-down side when it is low. The nonoverlap generator lets `up` rise only after every pull-down gate is low, and `dn_b` fall only after every pull-up gate is high. Because the pull-down side selects active low, its predriver needs no inverter for the polarity, and each side passes six gates from the sensed leg gates of the other side to its own: two sense gates, the select gate, the predriver's gate and two inverters. `up` reads both DOUT outputs, and `dn_b` reads them through the NOR `dn_d`. When VDDIO comes up while VDD is absent, the keepers hold the DOUT shifter as if DOUT were low, so `dn_b` settles at 0 V and the pull-down side is selected. Every leg is then held off by the OE shifter alone, whose keepers hold OE low and with it every leg enable (`dn_b_v` and `oe_q_v` of `make vddio-first`, see below). A shifter that was set before VDD is lost keeps its level, so if VDD is lost while VDDIO stays up and OE is high, PAD stays driven at its last level (Design review findings, finding 41). The isolation input of the monitor, a later step, takes both jobs over. No delay is added after the sensing by default (`delay_stages` in the sizes adds pairs of inverters to both sides). The leg gate nets are `gp0` to `gp5` and `gn0` to `gn5`, labelled in the layout so that a testbench can probe them after extraction.

OE passes two inverters on VDD before its shifter and four inverters (`enable_stages`) after it, so that when OE rises together with a DOUT change the leg enables arrive after `up` and `dn_b` have taken the new level. The two inverters on VDD match the DOUT shifter's input inverter, which a DOUT fall passes before its shifter core, so the order holds at low VDD too. Without them the enables came first, and the old DOUT level drove PAD by about a third of VDDIO before the new one (Design review findings, finding 25).

The two inverters on VDD alone keep that order when OE and DOUT change together: with `enable_stages` set to 0, no leg gate of the old level left its off rail by more than 28 mV at any CI corner in either mode. The four stages are margin for a DOUT change that arrives after the OE rise. With them, DOUT may follow OE by 469 ps before a leg gate of the old level leaves its off rail by 0.5 V (ff_0C_hi, 3.3 V mode, the worst CI corner), and without them by 234 ps. The figures are from `make oe-skew` on the driver of commit 5d76ce9, and from the same run in a copy whose saved sizes set `enable_stages` to 0 (section "Runs outside CI"). Keep DOUT and OE from the same clock edge, and let OE lead DOUT by no more than this.

### The `pvt_detector` cell

The corner detectors measure the process once per CLK cycle and give two thermometer codes, PF and PS for the PMOS and NF and NS for the NMOS (11 fast, 10 typical, 00 slow). The whole cell runs from VDDIO_Q.

| port | direction | domain | description |
|---|---|---|---|
| CLK_Q | input | VDDIO_Q | detector clock, 25 MHz |
| MODE_Q | input | VDDIO_Q | high in the 3.3 V mode |
| PF, PS | output | VDDIO_Q | P-corner code |
| NF, NS | output | VDDIO_Q | N-corner code |
| LOCKED | output | VDDIO_Q | goes high with a load of the outputs, and can miss it (see below) |
| VDDIO_Q | supply | | the only supply of the cell |
| VSS | ground | | ground and substrate |

While CLK_Q is low, a long-channel PMOS (L = 4 µm) charges one MIM capacitor (22 × 22 µm) from 0 V, and a long-channel NMOS (L = 8 µm) discharges another from VDDIO_Q. Their gates swing the full VDDIO_Q, like the legs' gates, so the reading follows the legs over temperature and supply as well as process. In the 1.8 V mode a second device is added on each side. When CLK_Q rises, charging stops and the capacitors hold. Each capacitor faces two comparators, one against each of its two reference taps. A flip-flop samples the comparators a delay after the rise, and the capacitors are reset from a longer delay until CLK_Q falls. MODE selects both delays, because the gates are about twice as fast in the 3.3 V mode. Each comparator is an NMOS pair with a PMOS mirror and a second stage, with one input pair for each mode behind its own switches. Each detector and mode has its own string of 300 Ω/sq poly (60 kΩ), switched on in its mode.

A code reaches the outputs only when two measurements in a row agree. The sampled bits are compared with the last measurement, and a clock gate loads the output flip-flops on agreement. LOCKED rises with the first load. LOCKED is taken on the same sample edge as the load, two gates behind the clock gate, so a load whose agreement settles close to that edge can pass while LOCKED stays low. This happens with tt and ss transistors at high poly resistance and low MIM capacitance in the 3.3 V mode, where LOCKED stays low while a code is loaded in every cycle.

A power-on clear (a long PMOS into a small MIM capacitor) holds LOCKED low for a few tens of nanoseconds after VDDIO_Q comes up, so it covers only a fast ramp. If CLK_Q runs while VDDIO_Q ramps more slowly, two readings at a partial supply can agree, and LOCKED then rises before VDDIO_Q is up, over a code that is wrong for the full supply (Design review findings, finding 56).

The sizing step places each tap halfway between the capacitor voltage at tt and at ss or ff, at 25 °C and nominal supply, first on the schematic and then in three rounds on the extracted layout. Each round corrects every tap by its error at the sampling instant, because the comparators' input pairs pull their taps as the capacitor ramps past. The sizing report `build/outbuf/report/pvt_detector.md` gives the taps, the gap to the nearest corner in mV and in hand sigma (from the kit's mismatch parameters for the charging device, the MIM capacitor and the comparator), the capacitor voltage of every process in both modes, the code map over the grid with the hand slew of the present driver at each point, and the codes at low and high MIM capacitance. The code map runs on the extracted layout of the last round, because its parasitic capacitance moves the capacitor voltages by about 10 % against the schematic.

The codes bench (`benches/pvt_detector/codes.sp`) ramps VDDIO_Q from 0 V, runs three CLK cycles, holds CLK_Q low for 1 µs in a charging half, restarts it and runs three cycles more. It prints `errors`, the count of code bits that differ from the corner's expected pattern over five checks after lock (a check with LOCKED low counts all four bits), the capacitor voltages at the sampling instant, and `iq_ua`, the supply current with CLK stopped.

The detectors do not meet the specification yet. In the 1.8 V mode the comparators settle after the sample near a tap, the comparators' offset (11.8 mV, one sigma) leaves the N detector's taps 1.3 to 1.9 sigma from the nearest corner, and the code map and the MIM corners show codes that move with temperature, supply and capacitance (Design review findings, findings 17, 19, 51 and 52). The rows corner_codes and corner_codes_nominal are on the open list. The supply current with CLK stopped is far above the 5 µA stretch row, because the strings and the comparators stay biased.

## Packages

`make` installs the package into `build/venv` with `pip install -e ".[test]"` once, and leaves the stamp `build/.installed`, so that later targets and `.ci/run` do not install again. The venv is created again when `pyproject.toml` changes. Every Python step of the Makefile runs with the venv's interpreter, and its recipes have `build/venv/bin` first on `PATH`, because signoff runs the bench commands and fault builds of `signoff/outbuf.toml` by name (`python3 -m cocoa_drive`, `make size`). `make clean` removes the venv with the rest of `build/`. laygo2 0.6.9 imports numpy, PyYAML and matplotlib without declaring them, so `pyproject.toml` lists all three.

## Layout

The layout of `driver` is drawn by `cocoa_drive.layout` and the floorplan in `cocoa_drive/cells/driver/plan.py`. The layout package holds the project's own SKY130 technology for laygo2. Its templates paint Magic layers directly (`mvndiff`, `mvpdiff`, `poly`, `locali`, `metal1` and so on) and cover a thick-oxide transistor of any width, length and finger count with its gate and diffusion contacts, tap strips, closed tap rings and via stacks. laygo2 exports a Magic Tcl script, and Magic writes the `.mag` and the GDS, adding the implants and the thick-oxide marker.

The logic gates are placed in rows, PMOS over NMOS, with the ground rail and substrate taps along the bottom of each row and the supply rail and well taps along the top. Each pin has its own metal2 column, each net its own metal3 track in its row, and a net that leaves its row has a metal4 trunk. The level-shifter input inverters on VDD sit at the end of the first row in an n-well of their own. The pull-up legs sit in an n-well inside an n+ ring on VDDIO_Q and the pull-down legs inside a p+ ring on VSS, with a tap rung under every row of fingers, so both rings lie between any pull-up and any pull-down leg. The PAD strap runs between the two rings, and the VDDIO and VSSIO straps along their outer sides. Every substrate tap is on VSS, so VSS and VSSIO stay separate nets. The floorplan of `driver` tries two to six rows of leg fingers and keeps the count that gives the least area.

| file in `build/outbuf/layout/` | content |
|---|---|
| `driver.tcl` | the Magic script that laygo2 exported, with a few lines of plain Magic Tcl |
| `driver.mag`, `driver.gds` | the layout, top cell `driver` |
| `magic.log` | Magic's output, where any error stops the build |

Every port is labelled as a pin on metal. The leg gate nets `gp0` to `gp5` and `gn0` to `gn5` carry plain labels on their metal4 trunks, so that a testbench can probe them on the extracted netlist.

| cell | layout path |
|---|---|
| `driver` | laygo2 templates, exported as Magic Tcl, written by Magic. Plain Magic Tcl is used only where laygo2 has no command: the units at the start of the script, the probe labels (laygo2 makes every label a port), the cell name and the GDS write. klayout.db is not used. |

### Transistor groups and passives

A `group` gate (`circuit.group`) is placed in the rows like any other gate, each NMOS paired with a PMOS on the same gate net where there is one. A source on the gate's own rail drops to the rail, and a source on any other net goes to a metal1 bar under the device with its own column. A gate or source on the gate's supply or ground is tied to that rail by its column and takes no track or trunk. The placer refuses a drain on a rail, and a gate or source on a rail of other gates that its own gate does not have, because such a net would be routed apart from its rail. Diode-connected devices, transmission gates, channels up to 10 µm and several fingers need nothing more. A finger count may follow the length in a group's device tuple.

A cell with MIM capacitors or poly resistors (`Cell.passives`) is planned by `engine.plan_mixed`. The passives are placed side by side under the rows, and a channel of metal3 tracks between the two joins every passive pin to its net. A net of the rows reaches its track with its metal4 trunk, which ends in the channel and never crosses a capacitor. The strapped supply and the ground reach theirs by their metal2 straps, and a net of the passives alone is labelled on its track when it is a port. The rows are made at least as wide as the passives. The templates are `mim` and `xres` in `layout/tech.py`, and the block and channel are in `layout/passives.py`.

| rule of the MIM template | value | kit rule |
|---|---|---|
| capm width and length | 2 to 40 µm, width along x | capm.1 (1 µm) |
| metal3 plate around capm | 0.14 µm | capm.3 |
| mimcapcontact inside capm | 0.08 µm, so via3 lies 0.14 µm inside | capm.4 |
| metal3 of other nets, and the pin pads, from capm | at least 1.34 µm | capm.11 (Magic), capm.2b_a |
| space between two passives | 2 µm | capm.2a, capm.2b |

Magic extracts a capacitor as `sky130_fd_pr__cap_mim_m3_1` with w the x side and l the y side, and names the metal4 plate first. signoff's LVS holds the two plates in that order, so `Passive.spice()` writes the metal4 plate (`b`) first.

A resistor is a strip of `uhrpoly` 0.35 µm wide between `xpc` contacts 2.16 µm long. Magic extracts the body as 0.16 µm longer than it is drawn, so the body is drawn 0.16 µm shorter than the schematic length L, and L must be at least 0.51 µm. Resistors in series become strips side by side, 0.48 µm apart and joined alternately at the top and at the bottom by metal1. A node between two strips gets a riser only where it reaches something else, such as a tap to a comparator. Magic extracts each strip as `sky130_fd_pr__res_xhigh_po_0p35` with l = L. signoff's LVS matches that to the netlist's `sky130_fd_pr__res_xhigh_po W=0.35 L=...`, and refuses a schematic width of 0.69 µm or a length that differs, and ngspice simulates both names from the combined models, so the netlist keeps the generic name.

`tests/cases/mixed_trial.py` builds a trial cell of a comparator, a transmission gate, two inverters, a NAND2, capacitors of 20 × 20 µm and 10 × 30 µm and a string of six 20 µm resistors, and `python3 tests/cases/mixed_trial.py` writes its netlist and layout into `build/outbuf`. To sign it off, copy `signoff/outbuf.toml` without its benches, specification rows and faults, set `cells = ["mixed_trial"]` and run `signoff run CONFIG --only drc,lvs,pex`. On commit f6be5a4 that run passed DRC, LVS (23 devices and 6 ports) and extraction, at 2632.5 µm².

### Leg and strap currents

Every edge moves CL·VDDIO through the metal of one side of the legs, so the source and drain bars (metal2), the strips over each source and drain (metal1) and the io straps (metal3) are sized for the mean current of continuous toggling. SkyWater publishes no electromigration rule for SKY130. The layout uses the estimates that the open_pdks maintainer derived from another aluminium process, scaled to the SKY130 metal thicknesses (open-source-silicon.dev forum, thread "max. allowed current density of the metal layers", February 2022): 0.65 mA/µm for metal1 and metal2 and 1.5 mA/µm for metal3 and metal4, for the mean current. The kit's standard-cell tech LEF gives looser figures (2.8 and 6.8 mA/µm at Tj = 90 °C). Before a tape-out you should check the widths against the foundry's own electromigration rules at the product's junction temperature and lifetime, and count the via1 and via2 cuts of each bar, which this layout does not check.

`cocoa_drive/cells/driver/currents.py` computes every width from one hand current. The current of each side is 1.2·CL·VDDIO·f/2 for a toggle rate of f bits per second at the highest pad supply of each mode (3.63 V and 1.98 V), which is 4.36 mA at 100 Mb/s into 20 pF. CL is the load that the legs were sized for, which the sizes keep as `load`. The fingers scale with it, so the current of each finger stays close to that of the 20 pF driver at any load of the range. The factor 1.2 covers the crowbar charge, the PAD node's own capacitance and the leg gate charge that returns through the sources, which the toggle bench puts at about 5 % (3.3 V mode) and 6 % (1.8 V mode). The side current is shared by the fingers that are on, in the mode and code that give each conductor the most. That is mostly the 3.3 V mode, whose fast code leaves leg 0 alone to carry it. Each leg is spread evenly over the rows of its array, so every row takes its share in every code. A bar carries its row's current, a strip the part that two fingers collect beyond its via, and a strap the whole side. The floorplan refuses a count of leg rows whose two bars do not fit within a finger, and keeps the least area of the others.

The widths of the default 20 pF driver, from the floorplan of its `make` build (four leg rows), are these.

| conductor | metal | width |
|---|---|---|
| pull-up bars, pull-down bars | metal2 | 1.80 µm, 1.975 µm |
| pull-up strips, pull-down strips | metal1 | 0.26 µm, 0.485 µm |
| VDDIO, PAD and VSSIO straps | metal3 | 2.905 µm each |

`make toggle` runs the toggle bench `benches/driver/toggle.sp` on the extracted driver through `signoff sim` at ff_0C_hi and sf_0C_hi, both modes, at 50, 100, 110, 120, 200 and 400 Mb/s. The bit rate is the parameter `rate_mbps`, which `--at` sets. DOUT toggles with OE high into 20 pF, and the bench prints the mean, RMS and peak of the PAD, VDDIO and VSSIO currents over four whole periods after four settling ones (`vddio_mean_ma` and so on). After each run, `cocoa-drive density` reads the run's log and prints the density of the worst conductor of each kind (`up_bar_ma_um` and so on) and `worst_pct`, the highest as a share of its estimate. The two corners were chosen from a 100 Mb/s run at tt and every corner with the high supplies. There the mean currents differed by less than 0.3 %, so the codes decide. ff_0C_hi has the fast codes on both sides, which put each side's current on the fewest fingers, and sf_0C_hi carried the most mean current in both modes.

| conductor | metal | mean current (mA) | density (mA/µm) | estimate (mA/µm) |
|---|---|---|---|---|
| pull-up bar | metal2 | 1.02 | 0.566 | 0.65 |
| pull-down bar | metal2 | 1.12 | 0.548 | 0.65 |
| pull-up strip | metal1 | 0.120 | 0.460 | 0.65 |
| pull-down strip | metal1 | 0.267 | 0.563 | 0.65 |
| VDDIO strap | metal3 | 3.80 | 1.308 | 1.5 |
| PAD strap, each direction | metal3 | 3.67 | 1.264 | 1.5 |
| VSSIO strap | metal3 | 3.80 | 1.308 | 1.5 |

The table is the run at ff_0C_hi in the 3.3 V mode at 100 Mb/s (`make toggle`, commit 4654422), which is 87 % of the estimates at its worst. At sf_0C_hi the straps reach 1.310 mA/µm (87.3 %). Continuous toggling into 20 pF meets every estimate up to 110 Mb/s (96.0 % at sf_0C_hi in the 3.3 V mode) and misses it from 120 Mb/s (104.8 %), so 110 Mb/s is the highest rate of the run. The 3.3 V mode misses by up to 72 % at 200 Mb/s, where PAD still swings fully, and by 27 % at 400 Mb/s. The 1.8 V mode stays below 65 % of the estimates at every rate of the run. PAD does not follow continuous toggling at 400 Mb/s in the 1.8 V mode, nor at 200 Mb/s at sf_0C_hi.

The same run at 100, 110 and 120 Mb/s on commit c12d89e, after the changes to the logic of the driver repairs, gives 87.4 %, 96.0 % and 104.8 % at its worst (the straps at sf_0C_hi in the 3.3 V mode), with the pull-down bar at 0.566 mA/µm at ff_0C_hi.

`tests/test_density.py` holds the hand density of the pull-down bar against the same run (`tests/cases/toggle_ff_0C_hi_3v3_100.txt`), which must lie between 1 and 1.4 times the run's.

## Sign-off

`signoff run signoff/outbuf.toml` runs the kit's DRC (KLayout deck and Magic's full rules), LVS with sizes, extraction, the testbenches on the extracted netlist at every corner of the locked specification table, and the planted faults. The testbench `benches/driver/edges.sp` prints the slew rates, the crowbar charge (clipped to the crowbar direction, and signed), the nonoverlap gap at the leg gates on each edge, the delay of each 50 Mb/s edge from DOUT at 50 % of VDD to PAD at 50 % of VDDIO (`delay_rise_ns`, `delay_fall_ns`) and their difference (`delay_skew_ns`, the project's own row `delay_skew`, at most 2 ns), and the 400 Mb/s eye. OE is high throughout.

The testbench `benches/driver/enable.sp` runs the OE cases, each from an operating point with OE low and PAD resting at VDDIO/2 through 1 kΩ. It takes the PAD pin current of that operating point with DOUT high and with DOUT low, and the larger is `oe_off_ua`, which the project's own row `oe_hiz` holds to at most 10 µA. It then raises OE together with a DOUT fall, and again, from the other operating point, together with a DOUT rise. The larger move of PAD toward the old DOUT level, as a share of VDDIO, is `oe_turnaround_pct`, which the project's own row `oe_turnaround` holds to at most 10 %. The bench also prints `old_gate_v`, the furthest that any leg gate of the old level leaves its off rail during the two cases. On the driver of commit 5d76ce9 it is 32 mV at most over the CI corners, all of it coupling (`signoff sim signoff/outbuf.toml enable`).

The pin current is read from the operating point and not from a transient, because in a transient the charging current of the 20 pF load at the solver's tolerance hides the leakage. The earlier edges bench took the largest pin current over the last 30 ns of each DOUT level, which read 0.002 to 0.15 µA and moved by a factor of two with the solver alone. `make oe-settled` holds the operating point against a transient that settles for 2 µs at ff_100C_hi, the corner with the most leakage. The mean pin current over its last microsecond agrees with the operating point within 0.12 % at both DOUT levels in both modes, while the largest sample over the same microsecond reads 3 to 35 times higher (0.071 to 0.54 µA against 0.016 to 0.024 µA, driver of commit 5d76ce9).

After the run, `make check` calls `cocoa-drive compare`, which holds the signed crowbar charge at tt against the hand value of the sizing report within a factor of two, after taking out the extracted wiring capacitance from PAD to the leg supplies.

### The sense check

The gap rows cannot tell a generator that senses every leg gate from one that is merely skewed the right way, so `make check` also runs `cocoa-drive sense build/outbuf/netlist/driver.spice` on the generated netlist. It finds the legs as the transistors on PAD, traces the logic that drives each leg gate back to the ports and to the other leg gates, and fails unless every pull-up leg gate depends on all six pull-down leg gates and every pull-down leg gate on all six pull-up leg gates.

Wiring alone does not show that the logic waits, so the check also evaluates it. For each side it takes every state of the other side's six leg gates in which at least one of them is on (63 states per side). The supplies are held at their levels (VDD, VDDIO_Q and VDDIO high, VSS and VSSIO low), and every other port and the side's own leg gates are unknown. Every net of the logic cone starts unknown and is evaluated at switch level until no net changes. A net takes a level only if a path of transistors that are certainly on connects it to a source at that level and no path of transistors that may be on connects it to a source at another or an unknown level. Drive strength is not modelled, so a ratioed fight reads as unknown. The check fails if a leg gate can be on, or is unknown, in any of these states, and prints the first such state with the fewest legs on (`leg gate gn3 can turn on while gp0 is on`).

The check exits with code 2 and does not judge the netlist when the netlist is missing or unreadable, has no legs of one kind, lacks one of the five supply ports, holds resistors (the evaluation follows transistor channels only), or when a state does not settle within one round more than the nets it evaluates. Because levels only move from unknown to 0 or 1, that limit is reached only by a fault in the check itself.

### Runs outside CI

Five benches of `signoff/driver_runs.toml` run through `signoff sim` on the extracted driver and are not part of CI:

| command | bench | what it prints |
|---|---|---|
| `make pulse` | `benches/driver/pulse.sp`, at tt and at ss, 0 °C, low supply, both modes | the shortest DOUT pulse that takes PAD to 90 % of the far rail, for a low pulse on a settled high (`shortest_low_ns`, PAD below 10 % of VDDIO), for a high pulse on a settled low (`shortest_high_ns`, PAD above 90 %), and the larger of the two (`shortest_pulse_ns`) |
| `make vddio-first` | `benches/driver/vddio_first.sp`, every CI corner, both modes | the largest settled VDDIO_Q, VDDIO, VSSIO and PAD pin currents (`iq_ua`, `vddio_ua`, `vssio_ua`, `pad_ua`, PAD held at VDDIO/2) over the last 250 ns after VDDIO ramps in 1 µs with VDD and every core input at 0 V, the same four again (`iq_core_ua`, `vddio_core_ua`, `vssio_core_ua`, `pad_core_ua`) after VDD ramps in 1 µs with OE and DOUT low, and the levels of `d_q`, `d_b`, `up`, `dn_b` and `oe_q` with VDD absent |
| `make oe-settled` | `benches/driver/enable_settled.sp`, at ff_100C_hi, both modes | for DOUT high and DOUT low, the PAD pin current of the operating point with OE low (`high_op_ua`, `low_op_ua`), and the mean and the largest pin current over the last microsecond of a 2 µs transient in which OE falls at 10 ns and PAD relaxes to VDDIO/2 through 1 kΩ (`high_mean_ua`, `high_peak_ua`, `low_mean_ua`, `low_peak_ua`) |
| `make oe-skew` | `benches/driver/enable_skew.sp`, every CI corner, both modes | the longest delay of a DOUT fall (`skew_fall_ps`) and of a DOUT rise (`skew_rise_ps`) after an OE rise for which no leg gate of the old level leaves its off rail by more than 0.5 V, and the smaller of the two (`skew_ps`) |
| `make toggle` | `benches/driver/toggle.sp`, at ff_0C_hi and sf_0C_hi, both modes, 50 to 400 Mb/s | the mean, RMS and peak PAD, VDDIO and VSSIO currents of continuous toggling, and the densities of the leg bars, strips and io straps (section "Leg and strap currents") |

The pulse bench searches each polarity by bisection inside ngspice. Each trial starts from the operating point at the start level, applies one DOUT pulse 2 ns in and runs for 25 ns after it, which covers the slowest DOUT-to-PAD delay (13.2 ns at ss_0C_lo in the 1.8 V mode, in the edges runs of commit c12d89e) and the return of PAD. The first trial of each polarity is the upper bound of 40 ns, and ten halvings between 0.5 ns and 40 ns follow, so a result is at most 39 ps above the shortest width. The run fails, with the reason in its `run.log`, when the upper bound falls short of 90 %, when every trial reaches 90 %, when PAD does not start at its rail, or when PAD is not back within 10 % of it at the end of a trial. The trials after the first are set with `alterparam` and `reset`. A `reset` keeps a temperature from the deck's `.temp` line, which is where signoff puts the corner temperature, but drops one set in a control section. The bench therefore repeats its first trial at the end and fails unless PAD crosses 50 % of VDDIO within 1 ps of the first time. `tests/test_pulse.py` runs the search on a stand-in driver (`tests/cases/pulse_stand_in.spice`).

The skew bench searches in the same way. Each trial starts from the operating point with OE low and PAD at VDDIO/2 through 1 kΩ, raises OE at 2 ns and changes DOUT a lag later, and runs for 10 ns after the DOUT change. A trial holds while every leg gate of the old level (the pull-up gates before a DOUT fall, the pull-down gates before a rise) stays within 0.5 V of its off rail, the threshold of the gap rows. The first trial of each case is the upper bound of 6 ns, and eight halvings follow, so a result is at most 23 ps below the longest lag that holds. The run fails when the upper bound holds, when every lag tried leaks, when a trial stops early, or when the leg gate voltages cannot be read. `tests/test_skew.py` runs the search on a stand-in driver whose tolerance is set by ideal delay lines (`tests/cases/skew_stand_in.spice`), and finds it within the search's resolution for each case and each leg. As a second simulation, single transients of the enable bench with DOUT late by a fixed lag, on the extracted driver at tt in the 3.3 V mode, kept the old gates within 0.42 V of their rail at 635 ps and let them go 0.71 V at 650 ps, where the search gives 633 ps with its next trial at 656 ps.

The shortest pulses of the driver of commit c12d89e (`make pulse`), with the shortest pulse of commit c009913, before the pull-down side selected active low, beside them:

| corner | mode | low pulse | high pulse | shortest pulse | commit c009913 |
|---|---|---|---|---|---|
| tt | 1.8 V | 6.63 ns | 6.32 ns | 6.63 ns | 7.29 ns |
| ss_0C_lo | 1.8 V | 10.22 ns | 9.84 ns | 10.22 ns | 11.30 ns |
| tt | 3.3 V | 4.05 ns | 3.39 ns | 4.05 ns | 4.32 ns |
| ss_0C_lo | 3.3 V | 4.51 ns | 3.47 ns | 4.51 ns | 4.78 ns |

The stretch row `rate_400` is missed at every CI corner. The slew windows alone put it out of reach at a weak corner whose slew sits at the lower end of its window. The edges bench samples PAD once in each 2.5 ns bit of its 400 Mb/s pattern and takes the eye as the lowest high sample less the highest low sample, as a share of VDDIO. An isolated bit after five bits of the other level starts from a settled rail. If PAD moves at the slowest slew rate of the window from the first instant, it travels at most that rate times 2.5 ns before the bit ends, and the eye is at most twice that travel less VDDIO:

| mode | VDDIO | slowest slew | travel in 2.5 ns | share of VDDIO | largest eye |
|---|---|---|---|---|---|
| 1.8 V | 1.8 V | 0.5 V/ns | 1.25 V | 69 % | 39 % |
| 1.8 V | 1.62 V | 0.5 V/ns | 1.25 V | 77 % | 54 % |
| 3.3 V | 3.3 V | 0.8 V/ns | 2.0 V | 61 % | 21 % |
| 3.3 V | 2.97 V | 0.8 V/ns | 2.0 V | 67 % | 35 % |

The driver's slowest slews lie above the lower ends of the windows, but its delay path swallows an isolated 2.5 ns bit, which is far shorter than the shortest pulse in the table above. The signoff run of commit c12d89e (`make check`) reported a best eye of 24.0 % (fs_0C_hi, 3.3 V mode), and about −100 % at every corner in the 1.8 V mode. Before the pull-down side selected active low (commit dcfdcde, with the netlist and layout of c009913) the best eye was 5.5 % (ff_0C_hi, 3.3 V mode).

In `make vddio-first` on the driver of commit c12d89e, `dn_b` settles at 0 V (the pull-down side selected) and `d_q`, `up` and `oe_q` at 0 V in every run, at every CI corner in both modes, as `dn` settled at VDDIO on commit c009913. With VDD absent the PAD pin and VSSIO currents stay at or below 0.049 µA (sf_100C_lo in the 3.3 V mode) and the VDDIO current at or below 0.006 µA, so every leg is off.

### The rating bench

The rating bench holds two rows, `terminal_rating` and `forward_bias`. signoff runs it as a command at every corner and mode. It reads the extracted netlist, lists every device with its terminals, and runs the cell's `rating.sp` (`benches/driver/rating.sp`) with signoff's header and the netlist included: a settled start with DOUT low, one rise, 60 ns high, one fall and 60 ns low, in the corner's mode and codes, into 20 pF. The deck uses ngspice's KLU solver, which gives the default solver's figures in less time (the CI budget, section "Solver"). The bench prints two figures from the waveforms, each with its device, pair or junction and time on a line of its own.

| figure | row | meaning |
|---|---|---|
| `worst_pct` | `terminal_rating`, at most 100 % | the largest voltage of any terminal pair of any device, as a share of the end of its range on the side that the voltage is on |
| `forward_bias_v` | `forward_bias`, at most 0.33 V | the largest forward bias of any body junction of any device over the whole stimulus |

The ratings are the operating voltages where the SPICE models are valid, from the "Device Details" part of the SkyWater SKY130 PDK documentation. The model files carry none, so they are kept with the other kit facts in `cocoa_drive/kit.py`, each range with its documented sign.

| device | documented range (section) | range held by the bench |
|---|---|---|
| `nfet_g5v0d10v5` | VDS 0 to 11.0 V, VGS 0 to 5.5 V, VBS 0 to −5.5 V (5.0V/10.5V NMOS FET) | VDS 0 to 11.0 V, VGS −5.5 to 5.5 V, VBS −5.5 to 0 V |
| `pfet_g5v0d10v5` | VDS 0 to −11.0 V, VGS 0 to −5.5 V, VBS 0 to +5.5 V (5.0V/10.5V PMOS FET) | VDS −11.0 to 0 V, VGS −5.5 to 5.5 V, VBS 0 to 5.5 V |
| `cap_mim_m3_1` | \|Vc0 − Vc1\| 0 to 5.0 V (MiM Capacitor) | c0-c1 −5.0 to 5.0 V |
| `res_high_po`, `res_xhigh_po` | \|Vr0 − Vr1\| 0 to 5.0 V (P+ poly precision resistors, P- poly precision resistors) | r0-r1, r0-b and r1-b −5.0 to 5.0 V |
| `diode_pw2nd_*`, `diode_pd2nw_*`, `model__parasitic__diode_ps2dn`, `model__parasitic__diode_pw2dn` | \|Vd0 − Vd1\| 0 to 5.0 V (Diodes) | cathode to anode 0 to 5.0 V |

Source and drain of a MOSFET are interchangeable, so the bench takes the channel terminal that acts as the source at each instant (the lower one for an NMOS, the higher one for a PMOS) and measures VDS, VGS and VBS from it. VDS then always has its documented sign, and only the far end of its range can be reached. The documentation gives VGS only in the direction that turns a device on. A gate beyond its channel the other way, which is the off state of a stacked device, is held to the same 5.5 V. That is the project's own choice, as are the body pairs of a poly resistor. A voltage past an end at 0 V forward-biases a junction. It adds nothing to `worst_pct` and is held by `forward_bias` instead.

The junctions are the body to source and body to drain junctions of every MOSFET (forward while the body is above the terminal for an NMOS, below it for a PMOS) and every diode of the netlist. Magic's extraction of this kit writes no n-well diode, so the n-well to p-substrate junction is judged only where a netlist holds it as a diode. In the driver the n-wells are the PMOS bodies on VDD and VDDIO_Q, and the substrate is VSS.

The 1.8 V devices have no rating. Their documentation gives VDS and VGS up to 1.95 V, below VDD at +10 %, and VBS from −1.95 V to +0.3 V for `nfet_01v8` and from −0.1 V to +1.95 V for `pfet_01v8` (1.8V NMOS FET, 1.8V PMOS FET). The bench refuses them by name, with that figure.

The bench fails, and signoff with it, when the netlist is missing, holds a line it cannot read or holds no device, when ngspice fails or stops early, when a waveform is missing or not finite, and when a device kind has no rating, which it names. A failed run prints neither figure. The extraction's wiring capacitors and resistors are not devices of the kit and are counted but not rated.

#### The forward-bias limit

The limit of `forward_bias` is the lowest forward bias at which one of the largest junctions of the driver, the PAD drains of its legs, conducts 1 µA at 100 °C, the hottest CI temperature. 1 µA is a tenth of the 10 µA PAD current that `oe_hiz` allows with every leg off, so a junction held at the limit would not show in that row even if it stayed there. The limit is one figure for every junction, and a smaller junction or a colder corner draws less current at the same bias.

`benches/driver/junction_forward.sp` sweeps the forward bias of the largest junctions with the kit's MOSFET models (their BSIM4 body diodes). Each junction is one device with the summed area and perimeter of its fingers in the extracted netlist. `tests/test_rating.py` runs the deck at tt, ff and ss, checks that the three agree (the junction parameters do not depend on the process corner) and holds the row's `max` to the result. These are its figures at 100 °C:

| junction (extracted fingers) | area, perimeter | forward bias at 1 µA | current at 0.35 V |
|---|---|---|---|
| PAD drains of the pull-down legs (54 of W 5 µm) | 40.6 µm², 296.24 µm | 0.338 V | 1.43 µA |
| PAD drains of the pull-up legs (177 of W 5 µm) | 129.05 µm², 941.62 µm | 0.516 V | |
| drain of one NMOS of the pull-up sense gate, on `pu_on1` | 0.58 µm², 4.58 µm | 0.470 V | 31 nA |

The NMOS junction draws far more current than a PMOS junction three times its size, so the pull-down legs set the limit. 0.338 V is rounded down to 0.33 V. When the legs change, copy their summed geometry from the extracted netlist into the deck, and the test then holds the row to the new figure.

The row is open and out of reach. On the driver of commit c12d89e (`make check`) `forward_bias_v` ranges from 0.325 V to 0.487 V over the CI corners and meets the limit at one point of 34. The worst junctions are the nodes between the series devices of the stacked gates (`pd_all`, `dn_gate` and the sense gates), which are pushed past their rail until their own junction clamps them, and at a few corners a core node of the DOUT shifter. Three attempts to hold them are recorded in `doc/out_of_reach` and named by the row.

### Planted faults

| fault | planted in | must fail |
|---|---|---|
| `leg_halved` | the sizing step: half of pull-up leg 1, the largest 1.8 V-mode leg that is on in every code | `spec:slew_rise_1v8` |
| `leg_halved_layout` | the layout only: half the fingers of pull-down leg 0 | `lvs` |
| `nonoverlap_removed` | the predrivers take DOUT directly, bypassing the nonoverlap generator | `spec:nonoverlap_gap_rise_3v3` |
| `sense_partial` | the second pull-down sense gate reads legs 0 to 2 in place of 3 to 5 | the sense check (`make check`) |
| `pu_all_nand` | `pu_all` is a NAND in place of a NOR, so `pu_off` rises once either half of the pull-up gates is off | the sense check (`make check`) |
| `refs_swapped` | the sizing step: the two reference taps of the P detector change places in both modes | `spec:corner_codes_nominal` |

Variants of these faults, with the result of one run of each, are kept in `tests/faults/variants/`.

The specification table `signoff/outbuf.limits.toml` and its grid are copies of the locked tables, and `make lock` copies them again. `signoff/pending` lists every item that is not met yet, with its reason.
