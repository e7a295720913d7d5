Design review findings
======================

A design review breaks the plan of the output buffer with worked cases before design work, so that
each fault is fixed before it is built. You find each finding here with its severity, the fix that
the project carries, and the test or run that covers it. The first review broke the plan before
design work began, and later reads of the plan and of the built driver added more. Where the
covering work belongs to a later block, the row says so. Figures come from the runs named in the
last column. Severity is blocking (the block would be signed off wrong), serious (a row or fault
would pass on a broken design) or minor.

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
     - Belongs to the monitor, which is not built yet. The power_up bench (rows mode_select and
       power_up_release) and the crossing run with a 100 µs VDDIO ramp will cover it.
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
     - Belongs to the power_up bench, which is not written yet. The edges bench already reads PAD
       current through a 0 V source at the pin for its OE check (case 2 of the second review).
   * - 5
     - At the plan's per-run times CI took about 93 minutes on two cores before the build, DRC and LVS,
       against 60 minutes.
     - blocking
     - A CPU ledger with measured seconds per run, a settled start for edges, a short worst-case eye
       pattern, and faults held against single-mode rows.
     - ``doc/ci_budget.md``, with the seconds per run from signoff's report and a timed ``make check``
       on two cores.
   * - 6
     - Detectors on VDD read the core supply. At a supply crossing the strongest pull-up gets the most
       legs and the two rise slews differ by more than the 3.0 window.
     - serious
     - The detectors, gate drive and leg control run from VDDIO_Q. In ``driver`` the codes and MODE are
       shifted up to VDDIO_Q at the cell's edge and the leg enables are decoded there.
     - The edges bench at ``fs_0C_corelo_iohi`` and ``sf_0C_corehi_iolo`` in both modes, in every
       signoff run. The detectors themselves are a later block.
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

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - CLK may stop after lock. If it stops in the half period that charges the detector capacitor, the
       capacitor charges to the rail, and the first latch after CLK restarts reads fast while READY is
       high. In the 1.8 V mode at sf, 0 °C and 1.62 V the pull-up drops to W0 for one CLK period and
       gives at most 0.44 V/ns, below 0.5 V/ns.
     - serious
     - A code changes only when two measurements in a row agree, and the edges bench waits three
       detection cycles.
     - Belongs to the corner detectors, which are not built yet. The codes bench must stop CLK at each
       level, restart it and check every latched code.
   * - 2
     - No bench would notice that OE fails to turn the legs off. With DOUT static and no resistive load
       a leg that is still on draws no current, so every row and LVS pass.
     - serious
     - OE enters every leg enable of ``driver``, so every leg is off while OE is low.
     - The project's own row ``oe_hiz``: the edges bench connects 1 kΩ from PAD to VDDIO/2, takes OE low
       at both DOUT levels and prints the largest PAD pin current, which must stay under 10 µA at every
       CI corner in both modes. The power_up bench is to check the same with READY high once it
       exists.

Findings while building the driver
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The PMOS rows of the plan's drive table agree with the current at \|Vds\| = VDDIO, not at
       VDDIO/2 as the table says. At VDDIO/2 the PMOS gives 17 to 19 % less (for example
       13.8 µA/µm against 16 at sf, 0 °C, 1.62 V). A tool sized from the table would make the
       pull-up too narrow.
     - minor
     - The tool never uses mid-swing currents. It sizes from the current averaged over the 20–80 %
       swing, which reproduces the plan's four transients within 4 %.
     - ``cocoa-drive characterise spec/outbuf.toml`` prints both currents, and the NMOS point of the
       table (tt, 0 °C, 3.3 V, 334 µA/µm) is held within 5 % by ``tests/test_characterise.py``.
   * - D2
     - The first layout lowered the weakest 1.8 V-mode rise slew from 0.558 V/ns on the schematic to
       0.502 V/ns on the extracted netlist, 0.5 % above the limit, because the leg gate wiring slows
       the weak predrivers at a cold, low-supply corner.
     - serious
     - The sizing step draws and extracts the layout twice more and rescales the leg widths from
       transients on the extracted netlist.
     - The layout rounds of the sizing report, and the slew rows of every signoff run.
   * - D3
     - On the extracted layout the crowbar-direction charge is almost all PAD-to-supply wiring
       capacitance (about 140 fF from PAD to VDDIO and 40 fF to VSSIO, so 0.7 % and 0.2 % of
       CL·VDDIO), not current through two conducting legs. The signed charge then no longer matches
       the device-only hand value of review item 2.
     - minor
     - ``cocoa-drive compare`` takes the extracted PAD-to-supply capacitance out of the bench's signed
       charge before it compares the rest with the hand value.
     - ``make check`` after every signoff run, and ``tests/test_compare.py``.
   * - D4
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
   * - D5
     - Thick-oxide logic at VDDIO_Q = 1.62 V has about 0.6 V of overdrive, so DOUT to PAD takes 4 to
       15 ns and the nonoverlap gap is 1.4 to 9 ns. An isolated bit at 400 Mb/s is swallowed, and the
       stretch row ``rate_400`` is missed at every CI corner.
     - serious (stretch row)
     - Partly fixed with finding 12, which removed the delay after the sensing. On the repaired driver
       DOUT to PAD takes 3.5 to 14.6 ns and the gap is 0.95 to 7.0 ns, and ``rate_400`` is still
       missed at every CI corner (at best 6.5 % at ff_0C_hi in the 3.3 V mode). Fewer stages
       between DOUT and the leg gates are the way to a usable eye.
     - The edges bench prints ``eye_pct`` at every CI corner, and signoff reports the row as missed.

Findings on the extracted driver
--------------------------------

The first three rows were found on the extracted driver of commit de857f4, and row 14 in the
sizing runs of commit 34490e4. The figures before the
repair come from a spec-only signoff run of that driver with the delay figures added to the edges
bench, and the figures after it from the whole signoff run of commit bb3d31e.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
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
       all six pull-down leg gates and every pull-down leg gate on all six pull-up leg gates.
     - ``tests/test_sense.py``, and the fault ``sense_partial`` in every signoff run, which the check
       must catch. Its one run with the edges bench on the repaired driver met every edges row, so the
       spec rows still miss it.
   * - 14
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
-----------------------------

Before the repair was built, a fresh review broke its plan with worked cases on the schematic (one
NOR3 gate of 4/24 µm for each of ``up`` and ``dn``, no keepers, the sense gates at logic size).
Row R3 changed the design, and the rest hold or are open as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Shifter headroom at fs, 0 °C, VDDIO 3.63 V. The core switches down to VDD 1.20 V and fails at
       1.15 V, while the 0.42/1 µm PMOS switched down to 1.05 V. At the real crossing (VDD 1.62 V)
       the skew is 0.19 ns.
     - minor
     - The wider PMOS stays. With the keepers of R3 a standalone core still switched at VDD 1.3 V,
       0.32 V below the lowest VDD, at fs with VDDIO 3.63 V at 0 °C and at −40 °C, and failed at
       1.2 V.
     - The crossing corner ``fs_0C_corelo_iohi`` in every signoff run. The margin runs were made once
       and are not in CI.
   * - R2
     - The crossing sf, 0 °C, VDD 1.62 V with VDDIO 3.63 V is not a CI corner. There the skew was
       0.69 ns on the schematic (1.16 ns at VDD 1.4 V), and the slow part is the VDD-side inverter.
     - minor
     - None here. The corner list is the locked specification's.
     - The full grid outside CI, which is not run yet.
   * - R3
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
   * - R4
     - VDD collapses while VDDIO stays. Every shifter keeps its last level, and PAD stays driven
       (1.6 to 1.8 mA into 1 kΩ to VDDIO/2), as before the repair.
     - blocking until the isolation input exists
     - The isolation input of the power-on reset (finding 10) must also trip when VDD is lost while
       VDDIO stays.
     - Belongs to the monitor and the power_up bench, which are not built yet.
   * - R5
     - Single 12 ns pulses at every CI corner in both modes came out 11.4 to 12.6 ns wide at full
       swing with no overlap.
     - holds
     - None.
     - ``make pulse`` on the extracted driver.
   * - R6
     - Single 3 ns pulses. In the 1.8 V mode the pulse is lost at 16 of 17 corners, and a 90 % swing
       needs 3.5 to 9 ns (2.5 to 5 ns in the 3.3 V mode), because six gates of 0.5 to 0.9 ns lie
       between the sensing and the leg gates. No required row sees this, and ``rate_400`` is a stretch
       row.
     - serious
     - Not fixed. The sense and select gates were made stronger (finding 12), which shortens the chain
       but does not remove a stage. The shortest pulse that reaches PAD is not yet stated in the README.
     - The edges bench's eye at 400 Mb/s (stretch row ``rate_400``).
   * - R7
     - The gap at the fastest corners was 574 ps on the schematic. The other side's gates are already
       at 0.02 V when the sensing declares them off, so the sensing itself is the margin, and the plan's
       wording of a fixed added delay no longer holds.
     - holds
     - The README describes the generator without an added delay (``delay_stages`` is 0).
     - The gap rows at every CI corner.
   * - R8
     - The schematic devices have no drain and source areas, so the schematic runs carry no junction
       capacitance. With estimated areas the delays rose 10 to 15 % and every row still held.
     - minor
     - None. The sizing step's layout rounds and every signoff run use the extracted netlist.
     - The layout rounds of the sizing report.
   * - R9
     - DOUT changes again before an edge has finished (752 pulses of 0.2 to 9 ns at eight corners).
       The gates never overlapped and the crowbar charge stayed below 0.03 %. A 20 pF load with 1 kΩ
       to VDDIO/2 and OE high kept VOH at least 98.0 % and VOL at most 1.6 % of VDDIO.
     - holds
     - None.
     - Review runs only, not in CI.
