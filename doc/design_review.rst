Design review findings
======================

A design review breaks the plan of the output buffer with worked cases before design work, so that
each fault is fixed before it is built. You find each finding here with its severity, the fix that
the project carries, and the test or run that covers it. The first review broke the plan before
design work began, and two later rounds of the plan's design review added more. Rows 1 to 29 carry
the numbers of the plan's design review, so a finding number means the same here and in the plan.
The project's own rows follow from 30. They come from later reads of the plan and of the built
driver. Where the covering work belongs to a later step of the plan's order of work, the row names
the step. Figures of built rows come from the runs named in the last column, and figures of planned
rows are the plan review's. Severity is blocking (the block would be signed off wrong), serious (a
row or fault would pass on a broken design) or minor.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - VDD is up first and VDDIO ramps to 3.3 V. A reset that only looks at levels crosses its VDDIO_Q
       level while VDDIO/VDD is still below the mode threshold, so MODE latches the 1.8 V mode and the
       1.8 V widths drive a 3.3 V pad at about 4 V/ns.
     - blocking
     - MODE follows its comparator at all times. READY needs VDD valid, VDDIO_Q above 90 % of the low
       end of MODE's range, the codes latched, and all of these unchanged for a counted number of CLK
       cycles. A MODE change after release drops READY.
     - Belongs to the monitor (step 6 of the order of work), which is not built yet. The power_up
       bench (rows mode_select and power_up_release) and the crossing run with a 100 µs VDDIO ramp
       will cover it.
   * - 2
     - The crowbar figure as the signed charge through VSSIO or VDDIO is negative on a correct design,
       because the leg that turns off returns its channel and overlap charge through its source.
       signoff fails a figure that meets a lone max only by being negative.
     - blocking
     - The edges bench counts only current in the crowbar direction and prints the signed charge beside
       it.
     - The edges bench at every CI corner. The signed charge at tt, in both modes and both edges, is
       compared with −(Qchannel/2 + Coverlap·W·VDDIO)/(CL·VDDIO) within 2× in the unit tests (against
       the sizing step's own transient) and by ``cocoa-drive compare`` after the signoff run (against
       the edges bench on the extracted netlist).
   * - 3
     - Driving both gate sets from one signal moves the crowbar figure by under 0.05 % of CL·VDDIO,
       because the 20 pF load holds PAD at its rail during a short overlap, so the planted fault would
       pass on the crowbar rows.
     - serious
     - Rows of their own for the break-before-make gap at the leg gates, at least 50 ps per edge and
       mode, and the fault held against ``spec:nonoverlap_gap_rise_3v3``.
     - The fault nonoverlap_removed in every signoff run, and the gap printed by the edges bench at
       every CI corner.
   * - 4
     - The power_up bench reads the 1 kΩ load's charging current while VDDIO ramps as block current,
       and after READY the driver holds PAD against the 1 kΩ.
     - serious
     - Judge the current in a 0 V source at the PAD pin, and open the 1 kΩ, take OE low and stop CLK
       before the quiescent window.
     - Belongs to the power_up bench, which is written with the leg control and the whole block (step
       7 of the order of work). The edges bench already reads PAD current through a 0 V source at the
       pin for its OE check (row 31).
   * - 5
     - At the plan's per-run times CI took about 93 minutes on two cores before the build, DRC and LVS,
       against 60 minutes.
     - blocking
     - A CPU ledger with measured seconds per run, a settled start for edges, a short worst-case eye
       pattern, and faults held against single-mode rows.
     - The CI budget, with the seconds per run from signoff's report and a timed ``make check`` on two
       cores.
   * - 6
     - Detectors on VDD read the core supply. At a supply crossing the strongest pull-up gets the most
       legs and the two rise slews differ by more than the 3.0 window.
     - serious
     - The detectors, gate drive and leg control run from VDDIO_Q. In ``driver`` the codes and MODE are
       shifted up to VDDIO_Q at the cell's edge and the leg enables are decoded there.
     - The edges bench at ``fs_0C_corelo_iohi`` and ``sf_0C_corehi_iolo`` in both modes, in every
       signoff run. The detectors are built later, with the corner detectors (step 5 of the order of
       work).
   * - 7
     - The pull-down gate was driven from VDD while its width was sized at Vgs = VDDIO, which gives
       about 0.47 V/ns at 3.3 V, below the 0.8 V/ns minimum.
     - serious
     - Both leg types are driven in the VDDIO_Q domain.
     - The sizing step runs a schematic transient of the whole driver, every pull-down leg with its
       real predriver, at ``fs_100C_lo`` and ``sf_0C_hi`` in the 3.3 V mode, and lists it against the
       hand value in the sizing report.
   * - 8
     - Halving a code-step leg removes less width than the margin at the weakest corner, so a
       leg_halved fault planted there would pass.
     - serious
     - Plant the fault in the largest 1.8 V-mode pull-up leg that is on in every code. A unit test
       asserts that the width it removes exceeds the width margin in the sizing report.
     - The fault leg_halved in every signoff run and ``tests/test_faults.py``. The step-leg variant
       was run once and was caught, but only because the layout changed with it (see the variants in
       ``tests/faults/variants/``). The width it removes is less than the margin.
   * - 9
     - The rating bench fails on a device kind with no rating, and the model files carry none, so a
       clean design with poly resistors or MIM capacitors would fail terminal_rating.
     - serious
     - The rating table lists every device kind in use, from the kit documentation's operating
       voltages (poly resistors and MIM capacitors 5.0 V), beside the other kit facts.
     - ``tests/test_rating.py``, whose cases hold every rated kind, with a resistor and a MIM
       capacitor in the netlist, and the rating bench at every CI corner in both modes.

Second round: the built driver and the revised detector plan
------------------------------------------------------------

After the driver was built, its extracted netlist was probed with short decks and a random fault
draw, and the revised plan of the corner detectors, the power-on reset and the budgets was read
again. Rows 11 to 13 were found on the extracted driver of commit de857f4 and are built. Their
figures before the repair come from a spec-only signoff run of that driver with the delay figures
added to the edges bench, and the figures after it from the whole signoff run of commit bb3d31e.
The other rows are planned.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - On the driver alone, at tt in the 3.3 V mode with 1 kΩ from PAD to VDDIO/2, VDD collapses to
       0 V while VDDIO stays up. The cross-coupled level shifters keep their last state, so PAD stays
       driven (1.61 mA with DOUT high, 36 µs after VDD reached 0 V). A VDDIO-first ramp with VDD at
       0 V leaves the shifters near mid-rail at VDDIO 1.24 V and turns pull-up leg 0 on (0.74 mA
       peak). The figures are the plan review's, on the extracted driver of commit de857f4.
     - blocking
     - The driver gets an isolation input in the VDDIO_Q domain that forces every leg off. The
       power-on reset runs from VDDIO_Q and senses VDD, and its default before its logic works is the
       isolated state.
     - Planned for the monitor (step 6 of the order of work): the VDD collapse with VDDIO up and the
       VDDIO ramp with VDD at 0 V in ``make crossings``. Planned for the leg control and the whole
       block (step 7): the power_up bench on ``outbuf`` with the row power_up_hiz. Until then
       ``make vddio-first`` covers the VDDIO-first ramp on the driver alone (row 40), and the VDD
       collapse is open (row 41).
   * - 11
     - In the 1.8 V mode DOUT to PAD took 16.8 ns rising and 28.8 ns falling at ss_0C_lo (12.0 ns of
       skew), and a single 12 ns low pulse never brought PAD below 1.79 V at tt (1.62 V at
       ss_0C_lo, so PAD did not move at all). The 3.3 V mode had
       up to 3.5 ns of skew (ss_100C_lo). Almost all of it was the DOUT level shifter, whose slow edge
       was pulled up by a 0.42/1 µm PMOS.
     - serious
     - The cross-coupled PMOS is 1/0.5 µm, and the DOUT shifter has an output inverter on each core
       node, so that both DOUT edges start on the node that the NMOS pulls down and the slower node
       finishes during the nonoverlap wait. The project's own row ``delay_skew`` holds the difference
       of the two delays to 2 ns. The skew is now at most 0.32 ns in the 1.8 V mode
       (sf_0C_corehi_iolo) and 0.87 ns in the 3.3 V mode (sf_0C_lo).
     - The edges bench prints ``delay_rise_ns``, ``delay_fall_ns`` and ``delay_skew_ns`` at every CI
       corner for the row ``delay_skew``. ``make pulse`` runs single 12 ns pulses at tt and ss_0C_lo in
       both modes, and PAD now reaches at least 99.4 % of its swing in each, with widths of 11.3 to 12.7 ns at 50 % of VDDIO.
   * - 12
     - PAD floats for the whole nonoverlap gap, 3.6 to 9.3 ns per edge in the 1.8 V mode, and
       gate-drain coupling lifts it to 1.995 V with VDDIO at 1.98 V (ff, 0 °C).
     - minor
     - The delay inverters after the sensing are removed, and the sense gates, the ``up`` and ``dn``
       gates and the DOUT outputs are stronger. The 1.8 V-mode gap is now 2.6 to 7.0 ns and the
       3.3 V-mode gap 0.95 to 1.7 ns. What is left is the delay of six thick-oxide gates at 1.62 to
       1.98 V, so PAD still floats that long. A probe of the edges deck at ff_0C_hi found PAD at
       2.013 V, 33 mV above VDDIO, on the repaired driver and 2.014 V on the driver of commit
       de857f4. The lift is set by the gate-drain charge of the legs, so the shorter gap does not
       lower it.
     - The gap rows at every CI corner, and the rating bench, which sees the overshoot.
   * - 13
     - A random fault draw made the pull-down sense gates read only legs 0 to 2, so ``up`` no longer
       waits for legs 3 to 5. Every spec row passed at all 17 CI corners in both modes, because the
       predriver skew alone keeps the gap positive.
     - serious
     - An own netlist check, ``cocoa-drive sense``, run by ``make check`` on the generated netlist. It
       traces the logic that drives each leg gate and fails unless every pull-up leg gate depends on
       all six pull-down leg gates and every pull-down leg gate on all six pull-up leg gates. The
       check also evaluates the logic of each leg gate at switch level, for every state of the other
       side's leg gates with at least one of them on, and fails if the gate can then be on. This
       catches a generator whose wiring is complete but whose logic is wrong, such as ``pu_all``
       built as a NAND.
     - ``tests/test_sense.py``, and the fault ``sense_partial`` in every signoff run, which the check
       must catch. Its one run with the edges bench on the repaired driver met every edges row, so the
       spec rows still miss it. The fault ``pu_all_nand`` is held the same way.
   * - 14
     - VDD is at 1.8 V and VDDIO ramps to 3.3 V in 100 µs. VDDIO_Q passes the 1.8 V-mode low level
       (1.46 V) at 44 µs, while MODE turns to the 3.3 V mode only at a ratio of 1.35 (2.43 V, 74 µs).
       The 29 µs dwell is far longer than a 64-cycle count (2.56 µs), so READY rises in the 1.8 V mode
       and PAD is driven with the 1.8 V widths while VDDIO climbs to 2.43 V. Any ramp slower than
       about 9 µs does this, and so does a power-down. The figures are the plan review's, worked from
       the plan's numbers.
     - blocking
     - Each mode has an upper end to its valid range, and READY needs VDDIO_Q inside the range of the
       mode that MODE reports. The plan first placed the 1.8 V-mode upper end at about 2.1 V, and
       finding 22 made it a ratio.
     - Planned for the monitor (step 6 of the order of work): the 10 µs and 100 µs VDDIO ramps in
       ``make crossings``, and the thresholds bench, which prints every threshold against the
       legitimate range of each mode at every CI corner. Planned for the leg control and the whole
       block (step 7): the MODE errors while READY is high in the power_up bench.
   * - 15
     - The CI ledger counted one edges bench, while the plan signed off the sub-cells on their own and
       ran the edges bench on the whole block as well. The plan also gave both one and three detection
       cycles as the wait before the edges.
     - serious
     - Each sub-cell carries only the benches that judge it alone. The edges bench moves from
       ``driver`` to ``outbuf`` and waits three detection cycles. The ledger was redone with a limit
       for each stage (42 minutes on two cores after the detectors and 58 with the whole block, the
       plan review's figures), and finding 20 rebuilt it again.
     - Planned for every step from the corner detectors (step 5 of the order of work) on: a timed
       two-core ``.ci/run`` at the end of the step, held against the ledger of the CI budget. The
       edges bench moves to ``outbuf`` with the leg control and the whole block (step 7).
   * - 16
     - Swapping Vref1 and Vref2 of the P detector gives the right bits at ss, ff, sf and fs, and the
       pattern PF = 0 with PS = 1 at tt. That pattern gives the typical width, so no slew row changes,
       and a codes bench that compares values (PF + PS = 1) passes on the broken design.
     - serious
     - The codes bench compares both bits with the bit pattern of the code table, and a pattern that
       is no thermometer code is an error at every corner.
     - The codes bench counts every bit that differs from the code table's pattern, so 01 is an error
       at every corner. The fault refs_swapped (a patch of the sizing step, so both views carry it)
       is held against corner_codes_nominal, and ``tests/test_detector.py`` refuses the pattern 01 in
       the code map's decoder. corner_codes_nominal itself is not met yet (finding 51), so the fault
       run shows the row failing but not that the swap alone fails it.
   * - 17
     - In the 3.3 V mode at ss, 25 °C, nominal supply and low MIM capacitance the N detector reads
       0.587 of VDDIO_Q against an upper reference of 0.584, so NCODE reads fast instead of slow, two
       steps off. The figures are the plan review's, from a first detector sizing with MIM
       capacitors.
     - minor
     - Either the legs absorb the whole code range (a factor of 1 + 2a in width) at a capacitor
       corner, or the detector is made insensitive to it. The sizing report says which.
     - The sizing report prints the codes at the five process corners with low and with high MIM
       capacitance in both modes. In the run of commit 6f33c15 the 3.3 V-mode codes were 2/1 (P/N) at
       low C and 0/0 at high C at every process except sf, so the detector reads the capacitor corner
       rather than the process, and the legs do not yet absorb it. Which of the two fixes the block takes is open for
       the leg control (step 7). Planned for step 10: the crossing run, which pairs slow devices with
       low C and fast devices with high C.
   * - 18
     - A sweep with the older corner files under ``libs.tech/ngspice`` gave process spreads of ±9 %
       (NMOS) and ±14 % (PMOS) at 3.3 V and 0 °C, and ratios up to 4.24 across the 1.8 V-mode grid,
       against ±5 % and ±7 % in the plan. The figures are the plan review's.
     - not a fault here
     - The same sweep with the ``libs.tech/combined`` models that signoff supplies gave ±5 % and
       ±7 %. The plan says that the tool uses the models that signoff supplies.
     - No further step. Since the driver (step 1 of the order of work) the tool's DC sweeps and sizing
       transients load the ``libs.tech/combined`` library named in the kit facts.
   * - 19
     - A detector whose long-channel device runs at low overdrive has the opposite temperature
       coefficient to the legs. A pfet_g5v0d10v5 (W 10 µm, L 4 µm, tt) gave 1.1 µA at 0 °C and
       3.5 µA at 100 °C at \|Vgs\| = 1.2 V, against 144 µA and 109 µA at 3.3 V. Such a detector
       reads fast at the hot corners, where the 3.3 V legs are weakest, and removes legs there. The
       figures are the plan review's, from a DC sweep with the combined models.
     - serious
     - The detector device runs at the legs' gate drive. The tool prints the detectors' code map over
       the whole grid, and the legs are sized against it once the block is whole.
     - The charging devices' gates swing the full VDDIO_Q from logic gates on VDDIO_Q. The sizing
       report carries the code map over the 75-point grid in both modes (one run per process and mode
       on the extracted layout, temperature and supply looped with ``option temp``), with the hand
       slew of the present driver at every point that has a code. The map is not yet usable: in the
       run of commit 6f33c15, 30 of 75 points of the 1.8 V mode and 11 of the 3.3 V mode had no P
       code, and at 25 °C and nominal supply only ss and fs read their process code in both modes
       (findings 51 and 52). Two of 216 hand slews left their window.
       Planned for step 7: the edges bench on ``outbuf`` with the codes that the detectors give.

Third round: the monitor and the whole block
--------------------------------------------

Before the VDDIO detector and the power-on reset were designed, their revised plan, the power_up
bench and the budget were read again with hand numbers and short ngspice decks. Every row here is
planned.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - CI cost of the long benches. A clocked schematic of 434 thick-oxide transistors (CLK shifter,
       four comparators, a counter) took 26.4 s of CPU for 2 µs at 25 MHz, and one of 1234
       transistors took 110 s. A ramps bench with 10 µs and 100 µs ramps in both orders would then
       cost about 3000 s a run, and a power_up bench with two 64-cycle counts about 600 s, against
       targets of 15 s and 30 s. power_up alone would take about 340 CPU-min at 34 runs. The figures
       are the plan review's, from schematics without parasitics, so the extracted cells will be
       slower.
     - blocking
     - The count shrinks to 8 cycles, because the slew condition of finding 21 covers slow ramps. In
       CI the monitor's own rows come from DC threshold sweeps and one short count transient, and the
       long ramps run in ``make crossings``. power_up keeps CLK-active time near 3 µs. The ledger is
       rebuilt with these costs and the KLU solver, and a two-core overrun stands in
       ``signoff/pending`` with its figure.
     - The solver comparison of the cell interface (step 4 of the order of work), in the CI budget,
       section "Solver". The rating bench runs with KLU. The edges bench and the sizing transient keep
       the default solver, because with KLU some of their figures moved by more than 0.1 %, so the
       ledger counts KLU only for the rating runs. Planned for the monitor (step 6) and for the leg
       control and the whole block (step 7): the measured seconds of the thresholds and power_up runs
       in the CI budget, and a timed two-core ``.ci/run`` at the end of each step. The overrun row
       ``plan:budget:ci_minutes`` stands in ``signoff/pending``.
   * - 21
     - VDD is at 1.8 V and VDDIO ramps to 3.3 V in 100 µs. VDDIO_Q stays inside the 1.8 V valid
       window for 19.4 µs, so READY rises at 46.8 µs in the 1.8 V mode and PAD is driven at 0.8 to
       1.0 mA into the load for 16.8 µs. The last release, in the 3.3 V mode, comes 6.5 µs before the
       90 % point. Any ramp slower than about 13 µs to 3.3 V, or 29 µs to 1.8 V, does this, and so
       does a slow power-down. A count long enough to cover the dwell breaks the 10 µs release row at
       a 1 µs ramp. The figures are the plan review's.
     - serious
     - READY also needs both supplies to slew slower than about 10 mV/µs. The README states the
       slowest ramp that the design covers. MODE is judged against the range of the corner's final
       VDDIO.
     - Planned for the monitor (step 6 of the order of work): the 100 µs ramps in
       ``make crossings``, and the threshold of the slew condition in the thresholds bench at every CI
       corner.
   * - 22
     - Levels set from a thick-oxide Vgs move too far over the corners. An nfet_g5v0d10v5 (W 2 µm,
       L 4 µm, 100 nA, Vds 1 V) gives 0.816 V at tt and 25 °C, and 0.659 V (sf, 100 °C) to 0.904 V
       (fs, 0 °C). The 1.46 V low level then moves to about 1.62 V at fs or sf and 0 °C, where VDDIO
       is 1.62 V, so READY never rises. A 2.1 V upper level moves to about 1.77 V at ff and 100 °C,
       against VDDIO 1.98 V. The figures are the plan review's.
     - serious
     - The 1.8 V-mode upper level is a ratio, VDDIO_Q/VDD below about 1.26. The absolute low levels
       are placed from the measured spread (about 1.30 V and 2.40 V at tt). The sizing report prints
       every level at all 17 CI corners beside the legitimate range of each mode.
     - Planned for the monitor (step 6 of the order of work): the thresholds bench at every CI corner
       in both modes.
   * - 23
     - At ff, 100 °C, in the 1.8 V mode with VDDIO at 1.98 V, VDD collapses. The mode comparator
       flips at VDD = 1.98/1.35, about 1.47 V, while a VDD-valid level that stays below 1.62 V at
       every corner sits near 1.23 V there. READY can then fall only through the path for a MODE
       change, which is always later than the MODE port itself, so MODE reports the 3.3 V mode while
       READY is still high. The figures are the plan review's.
     - serious
     - MODE is held by a latch while READY is high. A comparator change clears READY first, and MODE
       follows only while READY is low.
     - Planned for the leg control and the whole block (step 7 of the order of work): the VDD
       collapse of the power_up bench at every CI corner, which prints the MODE errors while READY is
       high.

Third round: the repaired driver after extraction
-------------------------------------------------

The extracted driver of commit 7375efd was probed with short decks at corners that CI does not run,
and a random fault draw (seed 20261224) was run on it. The failing cases quote the plan review's
figures. The repairs landed with the driver repairs after extraction, and the last column gives the
figures before (commit c009913, or dcfdcde where said, with the same netlist and layout) and after
(commit c12d89e, its ``make check`` run unless another run is named).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - Electromigration in the 3.3 V mode with 20 pF and continuous toggling at sf_0C_hi and
       fs_0C_hi. The metal2 source bars of the legs (2.25 µm) carry 0.84 mA/µm at 50 Mb/s and up to
       2.7 mA/µm at 400 Mb/s, and the 4 µm metal3 VDDIO and VSSIO straps 1.54 mA/µm at 400 Mb/s. The
       kit publishes no electromigration rule. The estimates in use are 0.65 mA/µm for metal1 and
       metal2 and 1.5 mA/µm for metal3 and metal4 (DC). The figures are the plan review's.
     - serious
     - The bars and straps are sized from the mean current at the highest continuous toggle rate that
       the README states, against these estimates, and the README gives the table.
     - ``make toggle`` (the toggle bench at ff_0C_hi and sf_0C_hi, both modes) and the README's
       section "Leg and strap currents". At 100 Mb/s the worst conductor went from 1.69 mA/µm (the
       metal2 bars, 260 % of the estimate) to 87 % of its estimate, and every bar, strip and strap
       meets the estimates up to 110 Mb/s (commit 4654422). ``tests/test_density.py`` holds the
       hand density of the pull-down bar against the run.
   * - 25
     - OE and DOUT switch together with PAD parked at VDDIO/2 (tt and ff_0C_hi, 3.3 V mode). The
       enables arrive one stage before ``up`` and ``dn``, so the old DOUT level drives first. PAD
       rises to 2.60 and 2.81 V before a fall and dips to 1.58 and 1.70 V before a rise, about a
       third of VDDIO the wrong way. The gates never overlap, so no crowbar row sees it. The figures
       are the plan review's.
     - serious
     - The OE path is matched to the DOUT path, so that PAD never moves the wrong way by more than
       10 % of VDDIO when OE rises with a DOUT change. The edges bench adds that case and prints the
       figure, which a row of the project's own holds.
     - OE passes two inverters on VDD before its shifter and four after it. The row
       ``oe_turnaround`` (at most 10 %) holds the enable bench's ``oe_turnaround_pct`` at every CI
       corner in both modes (the edges bench carried the case until rows 62 and 63). In the 3.3 V
       mode PAD moved toward the old level by 23.6 % at tt and 22.0 % at ff_0C_hi before (2.43 and
       2.61 V before a fall, dcfdcde), and by 0.10 % and 0.09 % after. The largest figure after is
       0.21 % (ss_0C_lo, 1.8 V mode), in the edges bench of commit 2d4954a and in the enable bench
       on the driver of commit 5d76ce9 alike.
   * - 26
     - The shortest DOUT pulse that takes PAD to 90 % of the far rail in the 1.8 V mode is 7.3 ns at
       tt and 11.3 ns at ss_0C_lo, where a 9.25 ns pulse moves PAD by 0.3 %. The nonoverlap wait and
       the sensing run through six thick-oxide gates at 1.62 V. The figures are the plan review's.
     - serious
     - The README states the shortest pulse of each mode from a named run. The path from the sensing
       to the legs is shortened where the gap rows keep their margin.
     - The pull-down side selects active low, which takes two gates out of its path, and the
       pull-down sense NORs and the ``up`` gates are wider, so both sides pass six gates and the
       delays match. The smallest gap after is 766 ps (``nonoverlap_gap_fall_3v3``, ff_0C_hi).
       ``make pulse`` (a bisection) gives the shortest pulse in the 1.8 V mode as 7.29 ns at tt and
       11.30 ns at ss_0C_lo before, and 6.63 and 10.22 ns after, and in the 3.3 V mode
       4.32 and 4.78 ns before, and 4.05 and 4.51 ns after.
   * - 27
     - Coupling from ``gp0`` and ``pu_off`` pulls ``pu_on1`` to −0.35 V (ff_100C_hi, 3.3 V mode), so
       an NMOS of the pull-up sense gate sees its body 0.35 V above its source, outside the documented
       range (VBS 0 to −5.5 V). The rating bench holds magnitudes only and passes it. The figures are
       the plan review's.
     - minor
     - The rating bench holds the sign of each documented range and prints the largest junction
       forward bias as a figure of its own.
     - The rating bench holds the signed ranges and prints ``forward_bias_v``, and
       ``tests/test_rating.py`` has a forward-biased body in both orders. The row ``forward_bias``
       (at most 0.33 V, where the PAD drains of the pull-down legs conduct 1 µA at 100 °C) is out of
       reach and open: 0.292 to 0.448 V before, 0.325 to 0.487 V after, with ``pu_on1`` no longer
       the worst junction. The nodes between the series devices of every stacked gate clamp on
       their own junctions, and three attempts are recorded in ``doc/out_of_reach``. The row stands
       on the open list as a ``tool:`` row, because signoff's lock admits no other new row there.
   * - 28
     - VDDIO comes up first with VDD absent. At every CI corner ``dn`` settles at VDDIO, so the
       pull-down side is selected and high-Z rests on the keepers of the OE shifter alone, while the
       README says that neither side is selected. Every leg stays off (PAD current at most 0.072 µA).
       The mutant dn_reads_one_node of the fault draw, in which ``dn`` no longer reads the second core
       node, survives every spec row and the VDDIO-first run for this reason. The figures are the plan
       review's.
     - minor
     - The README says what holds the legs off, and the isolation input of the monitor takes over that
       job. The mutant is kept as a listed variant.
     - ``make vddio-first`` prints the VDDIO and VSSIO currents and the levels of the DOUT shifter,
       ``up``, ``dn_b`` and ``oe_q``. On commit c12d89e ``dn_b`` settles at 0 V, so the pull-down side is still
       selected, and ``up`` and ``oe_q`` at 0 V, at every CI corner in both modes. With VDD absent the
       PAD and VSSIO currents stay at or below 0.049 µA and the VDDIO current at or below 0.006 µA. The README says what holds the legs off, and
       ``tests/faults/variants/dn_reads_one_node.patch`` keeps the mutant as a listed miss.

Found after the third round
---------------------------

The plan's design review lists this case with the monitor's round. It was found by reasoning
about the slew condition of finding 21 after that round, and it is planned.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The slew condition of finding 21 while READY is high and the driver switches 20 pF. With a
       package inductance of a few nH the block's own current (tens of mA from VDDIO and VDDIO_Q)
       bounces the supply by around 100 mV in a few ns, many volts per µs, so a slew condition that
       can clear READY would put PAD in high-Z in normal operation. The benches' ideal supplies never
       show it. It was found by reasoning after the review round, not from a run.
     - serious
     - The slew condition only holds READY low before it rises. Once READY is high, only a level
       condition or a MODE change clears it, each filtered against bounces.
     - Planned for the monitor (step 6 of the order of work): the monitor's short transient with a
       100 mV, 2 ns bounce on VDDIO_Q while READY is high, after which READY must still be high.

Fourth round: the corner detectors after a first build
------------------------------------------------------

After the first corner detector (commits bad7218 to 5d76ce9) read wrong codes, the plan's section
on the corner detectors was rewritten and its design review worked the cases below. Each fix is
planned for the redesigned detector (step 5 of the plan's order of work), and no covering run has
been made on a built detector yet. The charging side and the phase counter, and the comparator, were
first studied on the schematic with the decks in ``benches/pvt_detector/study/`` (reports: Corner
detector charging side and phase timing, and Detector comparator study), and the last column gives their figures where they bear on a row. That study also
found finding 17 still open for the new charging side: at a MIM corner the P detector reads two
code steps wrong in the 3.3 V mode (``charge_corners.sp``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 53
     - The N detector's single device of L = 8 µm moves its drive by only about 2 % between tt and
       ff or ss at 3.3 V, so the gaps were 15 to 21 mV against a total sigma of 12 mV.
     - blocking
     - The weak side is a series stack of thick-oxide devices of L = 0.5 µm with every gate at the
       full VDDIO_Q swing, which keeps the corner shift of the short device.
     - Planned: the sizing report's gap table in mV and sigma, and corner_codes over 30 samples.
       In the study, stacks of 16 devices put tt 90 to 260 mV from every process corner at 25 °C
       and nominal supply, and 44.9 to 79.5 mV from the nearer reference (``charge_corners.sp``).
   * - 54
     - Two clocked latches fire on the held capacitor node while their tap inputs are stiff. The
       node dips as the latches draw channel charge, which moves the trip point by +60 to +70 mV
       against a 39 mV gap (P detector, 1.8 V mode).
     - blocking
     - Both inputs of every latch see the same capacitance (a MIM capacitor on each tap input equal
       to the capacitor node's share per latch), or a static preamplifier isolates both. The
       references are placed from the simulated trip point of the real comparator.
     - Planned: the sizing report's trip points beside the references, and corner_codes_nominal.
       In the comparator study (tt, 25 °C, kit ngspice library, ideal string switch) a StrongARM
       with a 16/1 pair on a 60 kΩ string tripped +50 to +84 mV off on stiff taps, and -7.0 to
       +15.9 mV off in the 1.8 V mode and -0.6 to +7.9 mV in the 3.3 V mode with 0.224 pF on each
       tap (``cmp_kick.sp``). The 1.8 V-mode residue is more than the few millivolts aimed at, and
       its fix is open.
   * - 55
     - The four-phase measurement from an arbitrary counter state takes about 28 periods to stop,
       restart and agree, so one codes run would cost 13 to 19 s and the CI ledger would rise to
       about 220 to 260 CPU minutes.
     - blocking
     - The codes deck starts from ``.ic`` on the phase counter and the agreement registers, stops
       CLK in the first window after the load only as long as the capacitor needs to reach the
       rail, and ends at the load after the restart. One run costs at most 10 s alone on a core.
     - Planned: the timed codes run in ``doc/ci_budget.md`` and the timed two-core ``.ci/run``.
       A 20-period run of the charging side and the counter, without comparators, took about 2.8 s
       alone on a core (``charge_cpu.sp``).
   * - 56
     - After a VDDIO ramp or a mode change, LOCKED never clears, so READY can release PAD on a code
       measured during the ramp or in the other mode.
     - serious
     - The detector gets an input CLEAR_Q. LOCKED rises again only at a load from two windows that
       both began after the clear, and the monitor pulses CLEAR_Q at every restart of its count.
     - Planned: the codes bench with a clear, and the power_up bench on the whole block.
   * - 57
     - The sigma cross-check held the hand sigma with the comparator offset against the spread of
       the capacitor voltage alone, which misses the offset.
     - minor
     - The capacitor's hand sigma is compared with the samples' capacitor spread, and the
       comparator's hand offset with its trip point over the same samples, each within a factor
       of 2.
     - Planned: the sizing report's sigma table. In the study the capacitor's spread over 30
       fixed-seed samples was 1.25 to 1.79 times its hand sigma (``charge_mismatch.sp``). The
       comparator's trip point spread 2.40 to 2.89 mV over 30 samples against a hand offset of
       2.90 mV (``cmp_offset.sp``).
   * - 58
     - The decision is read at the CLK rise that also precharges a latch clocked from CLK.
     - minor
     - An SR latch holds each comparator decision until the next one.
     - Planned: the codes bench at the fastest CI corner. The comparator study's latch feeds a
       NOR SR latch through inverters (``cmp_latch.sp``).
   * - 59
     - The window is one CLK period, so the code moves with the CLK frequency. A CLK 3.5 % slow
       puts tt on the N reference in the 3.3 V mode.
     - minor
     - The README states the CLK frequency tolerance that the references hold. Until then
       ``cocoa-drive check`` accepts 25 MHz only.
     - Planned: the sizing report's gaps. ``tests/test_spec.py`` holds the 25 MHz refusal. In the
       study the references hold a CLK within 3.6 % either way, set by the P detector in the 3.3 V
       mode, with no room left for mismatch (``charge_corners.sp``).
   * - 60
     - When CLK stops outside the window, the railed capacitor after a restart is never exercised,
       and the stack's inner nodes carry the last window's end voltage through reset.
     - minor
     - The codes bench stops CLK in the window. The reset sets the stack's inner nodes as well as
       the capacitor, and the sizing report gives the detector current in every phase.
     - Planned: the codes bench, and the sizing report's residue after reset. In the study the
       residue after one reset period was at most 0.061 mV (``charge_reset.sp``), and the
       charging side drew 0.2 nA to 5.9 nA in every phase.
   * - 61
     - detector_iq was reported as not measured, because the codes deck never used VDD while the
       row applies at every CI corner.
     - minor
     - The codes deck runs at every corner where its rows apply.
     - signoff's report of detector_iq, measured at all 34 points in the clean-clone run of commit
       1f09a92 (89 to 410 µA against the 5 µA stretch limit).

The project's own cases
-----------------------

These rows are the project's own cases, found while building and probing the driver. They are not
in the plan's design review.

Cases from a later read of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - CLK may stop after lock. If it stops in the half period that charges the detector capacitor, the
       capacitor charges to the rail, and the first latch after CLK restarts reads fast while READY is
       high. In the 1.8 V mode at sf, 0 °C and 1.62 V the pull-up drops to W0 for one CLK period and
       gives at most 0.44 V/ns, below 0.5 V/ns.
     - serious
     - A code changes only when two measurements in a row agree, and the edges bench waits three
       detection cycles.
     - Belongs to the corner detectors (step 5 of the order of work), which are not built yet. The
       codes bench must stop CLK at each level, restart it and check every latched code.
   * - 31
     - No bench would notice that OE fails to turn the legs off. With DOUT static and no resistive load
       a leg that is still on draws no current, so every row and LVS pass.
     - serious
     - OE enters every leg enable of ``driver``, so every leg is off while OE is low.
     - The project's own row ``oe_hiz``: the edges bench connects 1 kΩ from PAD to VDDIO/2, takes OE low
       at both DOUT levels and prints the largest PAD pin current, which must stay under 10 µA at every
       CI corner in both modes. The power_up bench is to check the same with READY high once it
       exists.

Findings while building the driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row 37 was found later than the others, in the sizing runs of commit 34490e4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - The PMOS rows of the plan's drive table agree with the current at \|Vds\| = VDDIO, not at
       VDDIO/2 as the table says. At VDDIO/2 the PMOS gives 17 to 19 % less (for example
       13.8 µA/µm against 16 at sf, 0 °C, 1.62 V). A tool sized from the table would make the
       pull-up too narrow.
     - minor
     - The tool never uses mid-swing currents. It sizes from the current averaged over the 20–80 %
       swing, which reproduces the plan's four transients within 4 %.
     - ``cocoa-drive characterise spec/outbuf.toml`` prints both currents, and the NMOS point of the
       table (tt, 0 °C, 3.3 V, 334 µA/µm) is held within 5 % by ``tests/test_characterise.py``.
   * - 33
     - The first layout lowered the weakest 1.8 V-mode rise slew from 0.558 V/ns on the schematic to
       0.502 V/ns on the extracted netlist, 0.5 % above the limit, because the leg gate wiring slows
       the weak predrivers at a cold, low-supply corner.
     - serious
     - The sizing step draws and extracts the layout twice more and rescales the leg widths from
       transients on the extracted netlist.
     - The layout rounds of the sizing report, and the slew rows of every signoff run.
   * - 34
     - On the extracted layout the crowbar-direction charge is almost all PAD-to-supply wiring
       capacitance (about 140 fF from PAD to VDDIO and 40 fF to VSSIO, so 0.7 % and 0.2 % of
       CL·VDDIO), not current through two conducting legs. The signed charge then no longer matches
       the device-only hand value of finding 2.
     - minor
     - ``cocoa-drive compare`` takes the extracted PAD-to-supply capacitance out of the bench's signed
       charge before it compares the rest with the hand value.
     - ``make check`` after every signoff run, and ``tests/test_compare.py``.
   * - 35
     - A variant of nonoverlap_removed that keeps the up and down gates but ties off their sensing
       inputs still meets ``nonoverlap_gap_rise_3v3`` at every CI corner, because the pull-up gate
       path is slower than the pull-down path. The gap rows cannot tell a sensing generator from a
       lucky skew.
     - serious
     - The planted fault drives both gate sets from DOUT alone, which the row catches. The tied variant
       is kept, and the sense check of finding 13 catches it, because no leg gate then depends on the
       other side's leg gates. It still meets every gap row on the repaired driver (at least 481 ps),
       because the two DOUT outputs come from the two nodes of the shifter core.
     - ``tests/faults/variants/nonoverlap_sense_tied.patch``, run once as a fault entry on the first
       driver and once with the edges bench on the repaired one, and ``tests/test_sense.py``.
   * - 36
     - Thick-oxide logic at VDDIO_Q = 1.62 V has about 0.6 V of overdrive, so DOUT to PAD takes 4 to
       15 ns and the nonoverlap gap is 1.4 to 9 ns. An isolated bit at 400 Mb/s is swallowed, and the
       stretch row ``rate_400`` is missed at every CI corner.
     - serious (stretch row)
     - Partly fixed with finding 12, which removed the delay after the sensing. On the repaired driver
       DOUT to PAD takes 3.5 to 14.6 ns and the gap is 0.95 to 7.0 ns, and ``rate_400`` is still
       missed at every CI corner (at best 6.5 % at ff_0C_hi in the 3.3 V mode). Fewer stages
       between DOUT and the leg gates are the way to a usable eye.
     - The edges bench prints ``eye_pct`` at every CI corner, and signoff reports the row as missed.
   * - 37
     - The sizing transients moved from fixed 5 ps steps to adaptive steps, which read the slews 0.1
       to 0.2 % lower. That moved the rounding of two code-step legs in the first layout round, and
       the finished driver has one finger less on pull-up legs 0 and 1 (41 and 92 against 42 and
       93). In signoff the weakest 3.3 V-mode rise slew fell 2.5 %, to 0.938 V/ns, and the crowbar,
       delay_skew and oe_hiz figures moved by up to 2.4 % (oe_hiz, a leakage of 0.13 µA, by 26 %).
       The loop rounds every leg to whole 5 µm fingers, so a few tenths of a percent in a transient
       can move a leg.
     - minor
     - None yet. Every required row is still met, and the margins of the sizing report show how far
       each weakest corner is from its limit. Finer fingers or a rounding that keeps the last
       round's legs where a rescale moves them by less than half a finger would make the result
       steady.
     - The sizing runs of commit 34490e4 with both step controls and with 20 ps steps, and the
       signoff run of its timed CI pass, in the CI budget, section "Sizing transients".

Review of the repaired driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the repair was built, a fresh review broke its plan with worked cases on the schematic (one
NOR3 gate of 4/24 µm for each of ``up`` and ``dn``, no keepers, the sense gates at logic size).
Row 40 changed the design, and the rest hold or are open as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - Shifter headroom at fs, 0 °C, VDDIO 3.63 V. The core switches down to VDD 1.20 V and fails at
       1.15 V, while the 0.42/1 µm PMOS switched down to 1.05 V. At the real crossing (VDD 1.62 V)
       the skew is 0.19 ns.
     - minor
     - The wider PMOS stays. With the keepers of row 40 a standalone core still switched at VDD
       1.3 V, 0.32 V below the lowest VDD, at fs with VDDIO 3.63 V at 0 °C and at −40 °C, and failed
       at 1.2 V.
     - The crossing corner ``fs_0C_corelo_iohi`` in every signoff run. The margin runs were made once
       and are not in CI.
   * - 39
     - The crossing sf, 0 °C, VDD 1.62 V with VDDIO 3.63 V is not a CI corner. There the skew was
       0.69 ns on the schematic (1.16 ns at VDD 1.4 V), and the slow part is the VDD-side inverter.
     - minor
     - None here. The corner list is the locked specification's.
     - The full grid outside CI (step 10 of the order of work), which is not run yet.
   * - 40
     - VDDIO ramps with VDD at 0 V. One node of the DOUT core rises to VDDIO and the other floats at
       0.4 to 1.9 V, and that node now drives an inverter, so VDDIO_Q drew 51 to 183 µA in the 3.3 V
       mode (up to 12.5 µA in the 1.8 V mode) against at most 0.1 µA before. PAD stayed high-Z,
       because the OE shifter parks low.
     - serious
     - Two weak NMOS keepers in every shifter core make it a latch, so each node is held at a rail.
       With equal keepers (0.42/2 µm) the OE shifter powered up enabled at ff_100C_hi and fs_100C_lo,
       and a leg drove 22 to 94 mA into PAD held at VDDIO/2. The keeper on the output side is
       therefore shorter (0.42/1 µm against 0.42/4 µm), so every shifter powers up as if its input
       were low and PAD stays high-Z. On the extracted driver of commit bb3d31e, at every CI corner in
       both modes, VDDIO_Q then draws at most 0.084 µA and the PAD pin at most 0.048 µA with VDD
       absent, and both stay below 0.09 µA after VDD comes up with OE low.
     - ``make vddio-first`` on the extracted driver at every CI corner, outside CI.
   * - 41
     - VDD collapses while VDDIO stays. Every shifter keeps its last level, and PAD stays driven
       (1.6 to 1.8 mA into 1 kΩ to VDDIO/2), as before the repair.
     - blocking until the isolation input exists
     - The isolation input of the power-on reset (finding 10) must also trip when VDD is lost while
       VDDIO stays.
     - Belongs to the monitor (step 6 of the order of work) and the power_up bench (step 7), which
       are not built yet.
   * - 42
     - Single 12 ns pulses at every CI corner in both modes came out 11.4 to 12.6 ns wide at full
       swing with no overlap.
     - holds
     - None.
     - ``make pulse`` on the extracted driver.
   * - 43
     - Single 3 ns pulses. In the 1.8 V mode the pulse is lost at 16 of 17 corners, and a 90 % swing
       needs 3.5 to 9 ns (2.5 to 5 ns in the 3.3 V mode), because six gates of 0.5 to 0.9 ns lie
       between the sensing and the leg gates. No required row sees this, and ``rate_400`` is a stretch
       row.
     - serious
     - Not fixed. The sense and select gates were made stronger (finding 12), which shortens the chain
       but does not remove a stage. The shortest pulse that reaches PAD is not yet stated in the
       README. Finding 26 plans a shorter path from the sensing to the legs and the stated pulse.
     - The edges bench's eye at 400 Mb/s (stretch row ``rate_400``).
   * - 44
     - The gap at the fastest corners was 574 ps on the schematic. The other side's gates are already
       at 0.02 V when the sensing declares them off, so the sensing itself is the margin, and the plan's
       wording of a fixed added delay no longer holds.
     - holds
     - The README describes the generator without an added delay (``delay_stages`` is 0).
     - The gap rows at every CI corner.
   * - 45
     - The schematic devices have no drain and source areas, so the schematic runs carry no junction
       capacitance. With estimated areas the delays rose 10 to 15 % and every row still held.
     - minor
     - None. The sizing step's layout rounds and every signoff run use the extracted netlist.
     - The layout rounds of the sizing report.
   * - 46
     - DOUT changes again before an edge has finished (752 pulses of 0.2 to 9 ns at eight corners).
       The gates never overlapped and the crowbar charge stayed below 0.03 %. A 20 pF load with 1 kΩ
       to VDDIO/2 and OE high kept VOH at least 98.0 % and VOL at most 1.6 % of VDDIO.
     - holds
     - None.
     - Review runs only, not in CI.
   * - 47
     - The comparators hold the capacitor against taps of a resistor string. With a 3 MΩ string of
       2 kΩ/sq poly, the tap-side device of each input pair turns off and on as the capacitor ramps
       past, and its gate charge moved the taps by up to 300 mV at the sampling instant (schematic,
       tt, 3.3 V mode).
     - blocking
     - One string for each detector and mode (60 kΩ of 300 ohm/sq poly, 2.85 µm wide, switched on in
       its mode), input pairs of 4 × 0.5 µm, and taps set by the sizing step against their voltage at
       the sampling instant. The residual error was below 2.1 mV after the last round.
     - The sizing report's tap table, which gives each tap's target beside its voltage at the
       sampling instant.
   * - 48
     - The sizing step's extraction counted only capacitance to the substrate. Magic's default
       extraction, which signoff's matches (101 fF and 88 fF on the two capacitor nodes), adds about
       60 fF from the MIM capacitor's metal4 plate to its metal3 plate, so the capacitor voltages of
       the sizing rounds lay 6 % above those of the signoff run.
     - serious
     - The detector's sizing rounds extract with Magic's defaults (``extract.extract(...,
       coupling=True)``). The driver's rounds keep the old extraction.
     - The capacitor voltages of the signoff run's codes bench against the sizing report.
   * - 49
     - The two-stage comparator's second stage tripped about 0.6 V above the first stage's balance,
       with a first-stage gain near 15, which gave about 40 mV of systematic offset.
     - serious
     - The second stage's PMOS matches the load and its NMOS sinks half the tail current, so it trips
       where the first stage balances.
     - The sizing rounds at tt in the 3.3 V mode (no error after the change).
   * - 50
     - On the extracted layout the sample and reset delays of the 1.8 V mode were twice those of the
       schematic, and the reset began 19.5 ns after the CLK rise at ss (25 °C), so the capacitor was not
       discharged and ss read fast.
     - blocking
     - MODE selects the delays: two and four inverters of L = 1 µm in the 1.8 V mode, ten and twelve
       (the last four of L = 2 µm) in the 3.3 V mode. The sizing report's runs give the sample and
       reset instants of every corner.
     - The sizing runs (``sample_ns`` and ``reset_ns``).
   * - 51
     - In the 1.8 V mode the comparators settle 3.4 to 5.5 ns after a 20 mV step on the schematic
       (4.3 to 8 ns at ss, 1.62 V), about twice that on the extracted layout, and the sample falls
       about 9 ns after the CLK rise, so near a tap the measurements disagree. At tt in the sizing
       run the N detector read slow (NF = 0) with the capacitor 19 mV below its tap. A second bias
       resistor for the 1.8 V mode starved the comparators' headroom, and a step test gave no output
       transition with it, so it was taken out again.
     - blocking
     - Not fixed. The fixes left are a faster or clocked comparator, or a sample instant taken from
       the CLK edges rather than from inverter delays, which vary by about four times from 3.63 V to
       1.62 V.
     - Rows corner_codes and corner_codes_nominal, which stay open in the pending list.
   * - 52
     - The comparators' input pairs are 4 × 0.5 µm, small so that their gate charge disturbs the taps
       little (finding 47). From the kit's mismatch parameters their offset is 11.8 mV (one sigma, both
       input and both load devices), against 3.1 to 3.9 mV for the capacitor voltage. The gaps of the
       sizing run of commit 6f33c15 are then 7.0 sigma for the P detector in the 1.8 V mode, 3.9 to
       4.1 sigma in the 3.3 V mode, and 1.3 to 1.9 sigma for the N detector, against the 6 sigma
       target.
     - serious
     - Not fixed. Larger pairs need taps of lower impedance or a preamplifier in front of them.
     - The sizing report's sigma table, and corner_codes over 30 samples, which stays open.

Cases of the enable bench
~~~~~~~~~~~~~~~~~~~~~~~~~

These rows come from moving the OE cases out of the edges bench, on the driver of commit 5d76ce9.
Rows 53 to 61 are the plan's fourth round, above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 62
     - A targeted mutant feeds ``oe_b`` from ``oe_q``, so that the pull-down base enable and every
       code-step and 1.8 V-mode enable skip the four enable stages. Every row held:
       ``oe_turnaround`` moved from 0.210 to 0.257 % and ``oe_hiz`` read the same. With
       ``enable_stages`` set to 0 every row held too, and no leg gate of the old level left its off
       rail by more than 28 mV when OE and DOUT changed together. The two inverters on VDD alone keep
       the order of finding 25.
     - holds
     - None to the circuit. The stages are margin for a DOUT change that arrives after the OE rise,
       which the README now states: DOUT may follow OE by 469 ps at the worst CI corner (ff_0C_hi,
       3.3 V mode) with the stages, 492 ps with the mutant, whose pull-up base leg still waits for
       them, and 234 ps without any. The mutant is kept as a listed variant.
     - ``make oe-skew`` at every CI corner in both modes, on the driver and on both variants, and
       the enable bench's ``old_gate_v`` at every CI corner in CI. ``tests/test_skew.py`` runs the
       search on a stand-in driver.
   * - 63
     - The edges bench took the OE-off PAD current as the largest pin current over the last 30 ns of
       each DOUT level in a transient. It read 0.002 to 0.15 µA, and KLU alone moved it from 0.072
       to 0.150 µA (fs_100C_lo, 3.3 V mode), because the charging current of the pad capacitance at
       the solver's tolerance exceeds the leakage.
     - minor
     - The enable bench reads the pin current from the operating point with OE low, at both DOUT
       levels. On the driver of commit 5d76ce9 it is 8 pA to 49 nA over the CI corners.
     - ``make oe-settled`` at ff_100C_hi in both modes: the mean pin current over the last
       microsecond of a 2 µs settled transient agrees with the operating point within 0.12 %, while
       the largest sample reads 3 to 35 times higher.

Found on the built detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 64
     - LOCKED's flip-flop takes ``lk_d``, two gates behind ``agree``, on the load's ``sck`` edge,
       and misses every load at high poly resistance and low MIM capacitance (3.3 V mode).
     - serious
     - Open. The README states it.
     - Extracted runs, outside CI.
