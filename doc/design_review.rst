Design review findings
======================

The plan of the output buffer was broken with worked cases before design work began, and two
later reads of the plan added more. This table keeps each finding with the fix the project carries
and the test or run that covers it. A finding whose covering work belongs to a later block says so.
Figures come from the runs named in the last column. Severity is blocking (the block would be
signed off wrong), serious (a row or fault would pass on a broken design) or minor.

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
     - The fault leg_halved in every signoff run, ``tests/test_faults.py``, and one run of the step-leg
       variant, whose result is kept as a listed miss where it passes.
   * - 9
     - The rating bench fails on a device kind with no rating, and the model files carry none, so a
       clean design with poly resistors or MIM capacitors would fail terminal_rating.
     - serious
     - The rating table lists every device kind in use, from the kit documentation's operating
       voltages.
     - Belongs to the rating bench, which is not written yet.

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
