# Corner detector charging side and phase timing

Each detector integrates the current of a weak series stack on a 22 × 22 µm MIM capacitor for exactly one CLK period. The P detector charges `cap_p` from VSS through PMOS stacks, and the N detector discharges `cap_n` from VDDIO_Q through NMOS stacks. A stack is sixteen thick-oxide devices of L 0.5 µm in series. The device at the capacitor end is the switch, and its gate swings the full VDDIO_Q range. The other fifteen gates are tied to the rail that turns them on (VSS for a PMOS stack, VDDIO_Q for an NMOS stack), so whenever the switch is off the inner nodes sit at the stack's source rail and every window starts from the same state. Stack A conducts in both modes, and stack B is added in the 1.8 V mode only. A reset switch holds each capacitor at its start level in both reset phases.

This is a schematic study on the kit's combined models (the library that signoff supplies). The circuits are in `benches/pvt_detector/study/charge_cells.sp`, and every figure below names the deck that printed it. Nothing in `cocoa_drive/` has been changed yet.

## Sizes

The widths and lengths are in µm. These values can be typed into `DetectorSizes` as they stand.

| item | P detector | N detector |
|---|---|---|
| devices per stack | 16 | 16 |
| stack length | 0.5 | 0.5 |
| stack A width, both modes | 6.5 | 0.9 |
| stack B width, 1.8 V mode only | 12.0 | 0.9 |
| capacitor, MIM W × L | 22 × 22 | 22 × 22 |
| reset switch | NMOS, W 4, L 0.5, to VSS | PMOS, W 8, L 0.5, to VDDIO_Q |

| logic | NMOS W | PMOS W |
|---|---|---|
| CLK_Q buffer, two inverters | 3 | 6 |
| counter flip-flops (static master-slave, as `flip_flop`) | 1 | 2 |
| stack gates, NAND2 (stack A) and NAND3 (stack B, with the 1.8 V mode) | 2 and 3 | 2 |
| stack gate inverters for the N detector, MODE_Q inverter | 1 | 2 |
| reset buffers, two inverters | 2 | 4 |
| comparator clock, NAND3 then inverter | 3, then 4 | 2, then 8 |

Every logic device has L 0.5. The N stacks are narrow on purpose, because the kit's threshold corner shift grows as W shrinks (its delvto carries a 1/W term), which widens the gaps.

## Phases

A two-bit Johnson counter on CLK_Q (`q0` takes the complement of `q1`, and `q1` takes `q0`) steps through the four phases. Only one bit changes at each edge, so the decode cannot glitch, and every power-up state is one of the four phases.

| q1 q0 | phase | stack switches | reset switches | comparator clock |
|---|---|---|---|---|
| 00 | reset 1 | off | on | low |
| 01 | reset 2 | off | on | low |
| 11 | window | on | off | low |
| 10 | hold | off | off | high while CLK_Q is low |

The stack gates are NAND(q1, q0) for the P stacks (with the 1.8 V mode as a third input for stack B), inverted for the N stacks. The reset is the complement of q1. The comparator clock rises after the CLK fall in the middle of the hold phase and falls after the next CLK rise. Its load in the decks is four StrongARM latches, assumed as an NMOS tail of W 8 and PMOS precharge gates of W 4 per latch.

## Capacitor voltage at the process corners

These are the voltages at the CLK fall in the hold phase, where the comparators fire, at 25 °C (`charge_corners.sp`). The gaps are to tt, in mV.

| detector, supply | tt (V) | ss | ff | sf | fs |
|---|---|---|---|---|---|
| P, 1.8 V | 1.243 | −173 | +159 | −260 | +217 |
| N, 1.8 V | 1.318 | +90 | −104 | −136 | +122 |
| P, 3.3 V | 2.443 | −124 | +117 | −137 | +120 |
| N, 3.3 V | 2.063 | +134 | −144 | −129 | +126 |
| P, 1.62 V | 0.807 | −140 | +159 | −216 | +246 |
| N, 1.62 V | 1.292 | +70 | −83 | −116 | +101 |
| P, 2.97 V | 1.980 | −133 | +128 | −158 | +141 |
| N, 2.97 V | 1.994 | +116 | −124 | −119 | +115 |

With the references halfway between tt and the nearer corner on each side, the deck prints these references (nominal supply, 25 °C, nominal MIM). The margin is the distance from tt to the reference.

| detector, mode | slow reference (V) | fast reference (V) | smaller margin (mV) |
|---|---|---|---|
| P, 1.8 V | 1.157 | 1.323 | 79.5 (fast side, ff) |
| N, 1.8 V | 1.363 | 1.266 | 44.9 (slow side, ss) |
| P, 3.3 V | 2.381 | 2.502 | 58.4 (fast side, ff) |
| N, 3.3 V | 2.126 | 1.999 | 63.0 (slow side, fs) |

At the lowest supply of each mode, the N capacitor sits at 1.292 V (1.62 V) and 1.994 V (2.97 V), and the P capacitor at 1.980 V (2.97 V). These are the middles of the assumed comparator range (1.0 V up to VDDIO_Q). The P capacitor in the 1.8 V mode is the exception. It is placed for the largest gaps at 1.8 V and sits at 0.807 V at 1.62 V, below the assumed range. Placing it in the middle of the range at 1.62 V needs stack B of about W 26 and leaves gaps of only −100/+63 mV at 1.8 V, because the PMOS stack then ends the window in triode close to VDDIO_Q (`charge_placement.sp`).

| stack B width | tt at 1.8 V (V) | tt at 1.62 V (V) | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 6 | 0.840 | 0.540 | −126 | +141 | −181 | +201 |
| 12 | 1.230 | 0.792 | −176 | +166 | −258 | +221 |
| 18 | 1.526 | 1.039 | −156 | +112 | −250 | +142 |
| 24 | 1.685 | 1.267 | −100 | +63 | −167 | +78 |
| 30 | 1.763 | 1.425 | −60 | +35 | −100 | +43 |

In that deck five detectors share one counter, so the figure for W 12 differs by 13 mV from the design figure above.

## Drive against tt

The DC current of each stack with every gate on and |Vds| = VDDIO_Q/2 at 25 °C (`charge_drive.sp`), as a ratio to tt. The first row of each pair repeats the architecture's stack of eight devices of W 4 and gives its table exactly.

| stack | VDDIO_Q | tt (µA) | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| NMOS, 8 × W 4 | 3.3 V | 255.3 | 0.937 | 1.066 | 1.071 | 0.928 |
| NMOS A, 16 × W 0.9 | 3.3 V | 28.5 | 0.901 | 1.104 | 1.083 | 0.915 |
| PMOS, 8 × W 4 | 3.3 V | 73.8 | 0.924 | 1.081 | 0.922 | 1.078 |
| PMOS A, 16 × W 6.5 | 3.3 V | 61.3 | 0.929 | 1.075 | 0.923 | 1.077 |
| NMOS, 8 × W 4 | 1.8 V | 55.4 | 0.867 | 1.145 | 1.225 | 0.791 |
| NMOS A and B, 16 × W 0.9 each | 1.8 V | 11.7 | 0.816 | 1.212 | 1.276 | 0.750 |
| PMOS, 8 × W 4 | 1.8 V | 12.9 | 0.846 | 1.176 | 0.777 | 1.251 |
| PMOS A and B, 16 × W 6.5 and 16 × W 12 | 1.8 V | 29.4 | 0.851 | 1.168 | 0.779 | 1.250 |

One stack drives 4.86 (NMOS) and 5.94 (PMOS) times more at 3.3 V than at 1.8 V. The swing that fits the comparator range is larger at 3.3 V, so the 1.8 V mode needs the current of stack B on top of stack A: twice the N stack and 2.85 times the P stack.

## Comparator input range over the CI grid

`charge_grid.sp` runs five processes, 0 to 100 °C in 25 °C steps and supplies at −10%, nominal and +10%, in both modes (300 capacitor voltages).

| mode | P lowest | P highest | N lowest | N highest |
|---|---|---|---|---|
| 1.8 V | 0.551 V (sf, 0 °C, 1.62 V) | 1.805 V (fs, 0 °C, 1.98 V) | 1.110 V (sf, 0 °C, 1.98 V) | 1.537 V (fs, 100 °C, 1.98 V) |
| 3.3 V | 1.649 V (sf, 100 °C, 2.97 V) | 3.081 V (ff, 0 °C, 3.63 V) | 1.780 V (ff, 0 °C, 2.97 V) | 2.550 V (ss, 100 °C, 3.63 V) |

20 of the 300 voltages lie below 1.0 V, all on the P detector in the 1.8 V mode: every 1.62 V point of tt, ss and sf, ff at 1.62 V up to 50 °C, and sf at 1.8 V at 0 °C and 25 °C. Every N voltage and every 3.3 V-mode voltage is inside the assumed range. The closest approach to the supply is 0.175 V (P, fs, 0 °C, 1.98 V). Note that a capacitor far below its reference still gives a clear decision as long as the reference tap is inside the range, so what the comparator needs is taps in range at every point and both inputs in range near the decision.

## Mismatch

The combined models add mismatch when `MC_MM_SWITCH` is 1, which is what their `tt_mm` section sets: every thick-oxide device gets `sw_mm_vth0_*·AGAUSS(0,1,1)/√(W·L·mult)` on its `delvto` (8.2 mV·µm NMOS, 12.0 mV·µm PMOS), and every MIM gets `sw_mm_cmim·AGAUSS/√(area)` (0.47 %·µm) on its capacitance. The `mc` section sets `MC_PR_SWITCH` instead, which is global process variation and not mismatch. The older library under `libs.tech/ngspice` was not run, because the architecture's figures come from the combined models. Its `tt_mm` section sets the same switch, but its thick-oxide models (under `libs.ref`) spread `toxe`, `vth0`, `voff` and `nfactor` with slopes of their own instead of one threshold term, so its samples would not match the figures here.

`charge_mismatch.sp` builds 30 samples in one circuit (seed 24), each with its own counter and detector pair, at tt, 25 °C. The hand σ of the stack is the sum over its devices of the kit's σVth times the current sensitivity to that device's threshold. The sensitivity of the whole stack and of the switch alone come from `charge_drive.sp` (the other fifteen devices share the rest equally), and dV/d ln I is the tt slope against the CLK period from `charge_corners.sp`, times 40 ns.

| detector, mode | dV/d ln I (mV) | stack σ by hand (mV) | sample σ (mV) | ratio | sample mean against tt (mV) |
|---|---|---|---|---|---|
| P, 1.8 V | 1069 | 2.73 | 3.44 | 1.26 | +0.3 |
| N, 1.8 V | 484 | 2.30 | 3.11 | 1.35 | +0.7 |
| P, 3.3 V | 1617 | 1.75 | 2.18 | 1.25 | +0.2 |
| N, 3.3 V | 1230 | 2.04 | 3.66 | 1.79 | −0.2 |

Every pair agrees within a factor of 2. The samples also carry the counter's own mismatch, which moves the window edges. With equal weights for all sixteen devices the hand figures are 2.32, 1.95, 1.57 and 1.85 mV, and the N detector in the 3.3 V mode then sits at a ratio of 1.98, at the edge of the limit. A sample σ from 30 samples is itself uncertain by about 13 %.

The total hand σ adds the comparator (3 mV, assumed), the capacitor (0.10 to 0.34 mV) and the string (0.46 mV at 1.8 V, 0.84 mV at 3.3 V, for the present string of 60 kΩ of 2.85 µm `res_high_po` and `sw_mm` of 2.06 %·µm).

| detector, mode | total σ, hand (mV) | smaller margin (mV) | margin in hand σ | margin in σ with the sample σ |
|---|---|---|---|---|
| P, 1.8 V | 4.09 | 79.5 | 19.4 | 17.3 |
| N, 1.8 V | 3.81 | 44.9 | 11.8 | 10.3 |
| P, 3.3 V | 3.58 | 58.4 | 16.3 | 15.3 |
| N, 3.3 V | 3.72 | 63.0 | 16.9 | 13.1 |

Every margin is above the 6σ target.

## MIM corners

The MIM corners move the capacitor voltage by more than the references allow (`charge_corners.sp`, 25 °C, nominal supply, references placed at the nominal MIM).

| detector, mode | tt at low C (mV) | tt at high C (mV) | process gap to the nearer corner (mV) | margin (mV) |
|---|---|---|---|---|
| P, 1.8 V | +136 | −129 | −173 (ss), +159 (ff) | 79.5 |
| N, 1.8 V | −64 | +53 | +90 (ss), −104 (ff) | 44.9 |
| P, 3.3 V | +195 | −196 | −124 (ss), +117 (ff) | 58.4 |
| N, 3.3 V | −161 | +135 | +126 (fs), −129 (sf) | 63.0 |

At a MIM corner tt reads one step wrong in both detectors and both modes. In the 3.3 V mode the P detector reads two steps wrong at ss with low C, ff with high C, sf with low C and fs with high C, because the MIM shift is 1.6 times the process gap. In the 1.8 V mode every process reads at most one step wrong. So finding 17 holds for this design, and the capacitor corner has to be taken out of the code (for example by a ratio of two matched integrations), or the legs must absorb two code steps. This study does neither.

## Reset, residue and static current

`charge_reset.sp` starts both capacitors at the far rail in the hold phase, as after CLK stopped in a window, at the high MIM corner and 1.62 V. After one reset period the largest residue is 0.061 mV (N detector, sf, 0 °C), against the 1 mV limit. The P residue is below 0.1 µV. After a normal measurement, the capacitors and the inner node next to every switch are within 0.05 mV of their start level at the end of the next reset 1 (`charge_timing.sp`, at ss, sf and fs, 0 °C and 100 °C, 1.62 V). As far as the residue goes, one reset period is enough, so a measurement of three periods is possible (with a counter that counts to three).

With CLK stopped low in each phase for 2 µs, the supply current of the charging side, the counter and the clock load is as follows (`charge_reset.sp`). Nothing but leakage flows, because every stack has its switch off or its capacitor at the rail.

| corner | reset 1 (nA) | reset 2 (nA) | window (nA) | hold (nA) |
|---|---|---|---|---|
| tt, 25 °C, 1.8 V | 0.21 | 0.21 | 0.28 | 0.40 |
| tt, 25 °C, 3.3 V | 0.19 | 0.24 | 0.25 | 0.23 |
| ff, 100 °C, 1.98 V | 3.77 | 3.73 | 3.72 | 3.92 |
| ff, 100 °C, 3.63 V | 5.91 | 5.35 | 5.85 | 5.60 |

## Gate delays after the CLK edges

`charge_timing.sp` measures from CLK_Q at half supply to each gate at half supply, in the 1.8 V mode at 1.62 V and the high MIM corner. The limit is 4 ns (a fifth of a half period).

| edge | ss, 0 °C (ns) | ss, 100 °C (ns) | largest at sf and fs (ns) |
|---|---|---|---|
| window opens: P stack gates | 2.39, 2.47 | 2.29, 2.38 | 2.25 |
| window opens: N stack gates | 2.70, 2.83 | 2.56, 2.69 | 2.60 |
| window opens: reset released (P, N) | 2.37, 2.76 | 2.26, 2.63 | 2.58 |
| window closes: P stack gates | 1.92, 2.13 | 1.93, 2.12 | 1.97 |
| window closes: N stack gates | 2.16, 2.42 | 2.14, 2.37 | 2.15 |
| comparator clock rises after the CLK fall | 1.61 | 1.58 | 1.54 |
| comparator clock falls after the CLK rise | 1.72 | 1.68 | 1.61 |
| reset asserted (P, N) | 1.99, 2.25 | 2.02, 2.27 | 2.10 |

The longest delay is 2.83 ns (N stack B on, ss, 0 °C), so ss at 0 °C is the slower of the two temperatures. Every delay meets the limit on the schematic. The architecture applies the limit on the extracted layout, where the delays will grow. The window closes faster than it opens, so the windows measure 39.42 to 39.73 ns at these corners instead of 40 ns. At tt and nominal supply this shortening is part of every figure above.

## CLK frequency tolerance

A slow CLK lengthens the window and moves tt toward the fast reference. At tt, 25 °C and nominal supply the capacitor moves by 26.7 mV/ns (P, 1.8 V), −12.1 mV/ns (N, 1.8 V), 40.4 mV/ns (P, 3.3 V) and −30.8 mV/ns (N, 3.3 V) of period (`charge_corners.sp`, periods of 38 and 42 ns).

| detector, mode | CLK slow by (%) | CLK fast by (%) |
|---|---|---|
| P, 1.8 V | 7.4 | 8.1 |
| N, 1.8 V | 10.7 | 9.3 |
| P, 3.3 V | 3.6 | 3.8 |
| N, 3.3 V | 5.2 | 5.1 |

These are the changes that put tt exactly on a reference, with no mismatch margin left. The references therefore hold a CLK within ±3.6 % of 25 MHz, set by the P detector in the 3.3 V mode.

## CPU cost

`charge_cpu.sp` runs one transient of 20 periods (810 ns) of the charging side, the counter and the clock load at tt, 1.8 V, first with the codes bench's step (200 ps, largest step 20 ns) and then with a largest step of 1 ns. Alone on one core (`taskset -c 3 /usr/bin/time ngspice -b benches/pvt_detector/study/charge_cpu.sp`), each transient took 1.8 s of analysis, and the whole process took 4.6 s of CPU for both, of which about 1 s is model loading. One run of this part therefore costs about 2.8 s of the 10 s budget of a codes run, before the comparators, the strings and the agreement logic are added.

With the largest step of 20 ns the five measurements of the run scatter by 2.0 mV (P detector), while with 1 ns they agree within 0.5 mV at the same cost. The codes bench should therefore limit the step to 1 ns. The figures of the other decks (step 100 ps, default largest step of 2.2 ns) lie within 1.2 mV of the 1 ns run at tt.

## Running the decks

Run each deck from the worktree root with `ngspice -b benches/pvt_detector/study/DECK`. The decks load the combined models file by file from `/opt/pdk/sky130A/libs.tech/combined/continuous`, so that each circuit can choose its process and MIM corner. ngspice's `circbyline` lower-cases its line, so the paths are passed through `setcs` variables, and a PDK elsewhere needs the `cont` line of each deck changed. `set ngbehavior=hsa` is set inside each deck, so no `.spiceinit` is needed.

| deck | runs | CPU (s) |
|---|---|---|
| `charge_drive.sp` | DC drive and sensitivity, five processes | 2 |
| `charge_corners.sp` | five processes × three MIM corners × four supplies, periods of 38 and 42 ns at tt | 85 |
| `charge_grid.sp` | 300 grid points | 180 |
| `charge_mismatch.sp` | 30 samples, 1.8 V and 3.3 V | 520 |
| `charge_reset.sp` | residue at ss, sf and fs, static current at tt and ff | 28 |
| `charge_timing.sp` | delays at ss, sf and fs, 0 °C and 100 °C, 1.62 V | 49 |
| `charge_placement.sp` | P detector, stack B of W 6 to 30 | 46 |
| `charge_cpu.sp` | 20 periods at tt, twice | 5 |

## Open points

- The MIM corner moves tt across a reference in every detector and mode, and moves the P detector in the 3.3 V mode by two code steps at four process and MIM pairs. The detector must be made insensitive to the capacitor, or the legs must absorb two steps. This is the largest open point.
- The P detector in the 1.8 V mode sits below the assumed comparator range at 1.62 V (0.807 V at tt) and at 20 grid points. Either the comparator accepts inputs down to about 0.55 V, or the references stay in range and only the capacitor leaves it, or stack B grows toward W 26 at the cost of the gap (−100/+63 mV).
- The comparator range (from 1.0 V) and its 3 mV offset are assumptions. The kick of the latches on the capacitor (finding 54) is not in these decks.
- The delays are from the schematic. The limit applies on the extracted layout.
- The N detector in the 3.3 V mode has the weakest agreement of hand and sample σ (1.79, or 1.98 with equal weights).
- The stack gates of the fifteen always-on devices are tied straight to a rail. If the layout or ESD rules want a tie cell there, the gates go through one.
- The CLK tolerance of ±3.6 % leaves no mismatch margin. The README figure should be smaller by the mismatch share that the next step keeps.
