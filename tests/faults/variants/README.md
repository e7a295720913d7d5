# Variants of the planted faults

These patches are variants of the planted faults, each run once as the fault would be. They have no
`[[fault]]` entry: a variant that is not caught would fail the faults check, and one that is caught
adds CI time without guarding anything new. `tests/test_faults.py` checks that each still applies.

| patch | variant of | what was run | result |
|---|---|---|---|
| `leg_halved_step.patch` | leg_halved | `make size` in a copy of a built tree, then `signoff sim signoff/outbuf.toml edges --at vddio_nom=1.8` on the extracted netlist at every CI corner | caught: `slew_rise_1v8` reads 0.488 V/ns at `sf_0C_lo` and misses at two corners. The 40 µm it removes is less than the 96 µm width margin at that corner, so the width alone would not be caught. The layout generator picked a different number of leg rows for the changed finger count (106.7 × 56.5 µm against 79.0 × 73.7 µm), and the weakest slew moved with it. |
| `nonoverlap_sense_tied.patch` | nonoverlap_removed | the fault entry with this patch in a whole signoff run, row `nonoverlap_gap_rise_3v3` at every CI corner | not caught, a listed miss: the row still passes, because the pull-up gate path (NAND and two inverters) is slower than the pull-down path at every corner, so the gates do not overlap even without sensing |
