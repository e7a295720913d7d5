# Variants of the planted faults

These patches are variants of the planted faults, each run once as the fault would be. Most have no
`[[fault]]` entry: a variant that is not caught would fail the faults check, and one that is caught
adds CI time without guarding anything new. `sense_partial.patch` and `pu_all_nand.patch` have one,
because the spec rows miss them or catch them only at a few points, and the sense check of
`make check` must catch them. `tests/test_faults.py` checks that each still applies, and
`tests/test_sense.py` that the sense check fails on the three nonoverlap variants.

The circuit patches were rewritten when the pull-down side of the driver began to select active low (the nonoverlap section of the README). The results below come from the runs that each row names, on the circuit of that commit, and were not repeated on the rewritten patches unless the row says so.

| patch | variant of | what was run | result |
|---|---|---|---|
| `leg_halved_step.patch` | leg_halved | on the driver of commit f318a96, `make size` in a copy of a built tree, then `signoff sim signoff/outbuf.toml edges --at vddio_nom=1.8` on the extracted netlist at every CI corner | caught: `slew_rise_1v8` reads 0.488 V/ns at `sf_0C_lo` and misses at two corners. The 40 µm it removes is less than the 96 µm width margin at that corner, so the width alone would not be caught. The layout generator picked a different number of leg rows for the changed finger count (106.7 × 56.5 µm against 79.0 × 73.7 µm), and the weakest slew moved with it. |
| `nonoverlap_sense_tied.patch` | nonoverlap_removed | on the first driver, the fault entry with this patch in a whole signoff run; on the repaired driver of commit bb3d31e, `cocoa-drive views` and `signoff sim signoff/outbuf.toml edges` in a patched copy, at every CI corner in both modes | not caught by the spec rows, a listed miss: on the first driver the pull-up gate path was slower than the pull-down path at every corner, and on the repaired one the two DOUT outputs come from the two nodes of the shifter core, so the gates do not overlap without sensing either (smallest gap 481 ps, `nonoverlap_gap_fall_3v3` at fs_0C_corelo_iohi). Caught by the sense check. |
| `sense_partial.patch` | a random fault draw, no planted fault | on the repaired driver of commit bb3d31e, `cocoa-drive views` and `signoff sim signoff/outbuf.toml edges` in a patched copy, at every CI corner in both modes | not caught by the spec rows, a listed miss: every edges row is met (smallest gap 957 ps, `nonoverlap_gap_fall_3v3` at fs_0C_corelo_iohi), because the small legs 3 to 5 turn off before the large legs 0 to 2 that `up` still waits for. Caught by the sense check, which the `[[fault]]` entry holds in every signoff run. |
| `dn_reads_one_node.patch` | a random fault draw (seed 20261224), no planted fault | on the extracted driver of commit 7375efd, every spec row at every CI corner and the VDDIO-first run, as the draw ran it | not caught, a listed miss: every spec row and the VDDIO-first run pass. With VDD absent the pull-down side is selected anyway, and the OE shifter's keepers hold the legs off, so reading one core node changes nothing that a bench sees. The isolation input of the monitor step is planned to hold the legs off in that state. |
| `oe_skips_enable_stages.patch` | a targeted mutant of the OE path, no planted fault | on the extracted driver of commit 5d76ce9 (the driver is unchanged since), `cocoa-drive views` in a patched copy, then `signoff sim signoff/outbuf.toml enable` and `signoff sim signoff/driver_runs.toml enable_skew` at every CI corner in both modes | not caught, a listed miss: every row holds (`oe_turnaround` at most 0.258 % against 0.210 %, `oe_hiz` unchanged), and no leg gate of the old level leaves its off rail by more than 32 mV when OE and DOUT change together. The pull-up base leg still waits for the enable stages, and it decides the longest DOUT lag after OE that the driver tolerates (492 ps against 469 ps at ff_0C_hi in the 3.3 V mode, the worst corner of both). Only the lag of a DOUT rise drops (820 ps against 1008 ps there). With `enable_stages` set to 0 in the saved sizes, every row holds as well, and the tolerated lag halves to 234 ps, so the stages are margin for a late DOUT and not needed when both change together. |
| `pu_all_nand.patch` | a targeted mutant of the nonoverlap generator, no planted fault | on the extracted driver as it stood before the patch was kept, `signoff run --only spec` in a patched copy (a run whose figures were filed with the request for the logic evaluation, not repeated here), and on the driver of the commit that added the patch, `cocoa-drive sense` on the default netlist of a patched copy (`tests/test_sense.py`) | caught by the spec rows at only 2 of 34 points, by `delay_skew` (2.46 ns at fs_100C_lo in the 1.8 V mode), while `nonoverlap_gap_fall_3v3` fell from 766 ps to 311 ps and still passed, figures from that run. The wiring part of the sense check passes it, because `pu_all` still reads both halves of the pull-up gates. The logic evaluation catches it (`leg gate gn0 can turn on while gp0 is on`, and the same for gn1 to gn5), and the `[[fault]]` entry holds that in every signoff run. |
