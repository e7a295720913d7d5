# Fault variants that are not caught

These patches are variants of the planted faults that signoff's rows do not catch. They have no
`[[fault]]` entry, because an entry that is not caught fails the faults check, and they are kept so
that the weakness stays on record. `tests/test_faults.py` checks that each still applies to the tree.

| patch | variant of | what was run | result |
|---|---|---|---|
| `leg_halved_step.patch` | leg_halved | RESULT_STEP_RUN | RESULT_STEP |
| `nonoverlap_sense_tied.patch` | nonoverlap_removed | the fault entry with this patch, in a whole signoff run, rows `nonoverlap_gap_rise_3v3` at every CI corner | not caught: the row still passes, because the pull-up gate path (NAND and two inverters) is slower than the pull-down path at every corner, so the gates do not overlap even without sensing |
