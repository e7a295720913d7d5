# Detector comparator study

This is the first design step of the comparator for the redesigned corner detectors. It gives the sizes of a thick-oxide StrongARM latch with an SR latch, and the figures that the decks under `benches/pvt_detector/study/` print. Nothing in the product code, the benches or the sign-off files was changed.

## Circuit

Each comparator is a StrongARM latch with an NMOS input pair, clocked by CLK inverted, so it fires at the CLK fall and precharges while CLK is high. Both latch outputs are buffered by inverters before a NOR SR latch, because an SR gate loads its input differently in each state and gave the latch a hysteresis larger than 2 mV when it was connected directly. The output q is high from a decision with the plus input above the minus input until the next decision. Every device is `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, and the cells are in `cmp_latch.sp` (`cmp_compare_n`).

Widths and lengths in µm, capacitors as W × L of `cap_mim_m3_1`:

```python
# comparator
pair_w: float = 16.0        # NMOS input pair, W*L = 16 um^2 per device
pair_l: float = 1.0
tail_w: float = 2.0         # NMOS tail, gate on CLK inverted
tail_l: float = 1.0
cross_n_w: float = 4.0      # cross-coupled NMOS
cross_n_l: float = 0.5
cross_p_w: float = 8.0      # cross-coupled PMOS
cross_p_l: float = 0.5
reset_w: float = 2.0        # four precharge PMOS (both outputs, both pair drains)
reset_l: float = 0.5
fire_n: float = 2.0         # CLK inverter, L 0.5
fire_p: float = 4.0
# output buffers and NOR SR latch use logic_n 1.0 / logic_p 2.0 at L 0.5
# held capacitor and tap capacitors
cap_hold: tuple = (14.8, 14.8)   # 0.449 pF, two comparators on it
cap_tap: tuple = (10.4, 10.4)    # 0.224 pF on every tap input
string_ohm: float = 60e3         # per detector and mode, as assumed in the kick runs
```

The tail is weak and long on purpose. With a tail of 8/0.5 and cross-coupled devices of 4/1, the latch did not resolve 2 mV within 20 ns at ss, 0 °C, 1.62 V with the inputs at 1.215 V, because both outputs fell to 0.6 to 0.8 V together and stalled there (Vtn + |Vtp| is near 2 V at that corner). The weaker tail and the wider PMOS of this table resolve it in about 9 ns.

## Figures

Every deck runs from the worktree root with `ngspice -b benches/pvt_detector/study/<deck>` and uses the kit library `libs.tech/ngspice/sky130.lib.spice`. A deck reloads itself for each process corner (through a copy in /tmp), so one command covers every corner. To rerun a deck with the combined models, copy it with `libs.tech/ngspice/` replaced by `libs.tech/combined/` and pass `-D deck=<copy> -D run=<scratch file>`.

### Input range (`cmp_range.sp`)

The range is the input common mode over which a 2 mV difference, both ways round, flips an SR latch preset the wrong way within 20 ns of the CLK fall. Each edge is bisected to about 3 mV.

| process | temperature | VDDIO_Q | NMOS pair | PMOS pair |
|---|---|---|---|---|
| tt | 0 °C | 1.62 V | 0.852 V to VDDIO_Q | 0.403 V to 0.488 V |
| tt | 100 °C | 1.62 V | 0.709 V to VDDIO_Q | 0 to 0.723 V |
| tt | 0 °C | 3.63 V | 0.858 V to VDDIO_Q | 0 to 2.539 V |
| tt | 100 °C | 3.63 V | 0.740 V to VDDIO_Q | 0 to 2.720 V |
| ss | 0 °C | 1.62 V | 0.947 V to VDDIO_Q | none |
| ss | 100 °C | 1.62 V | 0.781 V to VDDIO_Q | 0 to 0.628 V |
| ss | 0 °C | 3.63 V | 0.906 V to VDDIO_Q | 0 to 2.476 V |
| ss | 100 °C | 3.63 V | 0.792 V to VDDIO_Q | 0 to 2.651 V |
| ff | 0 °C | 1.62 V | 0.790 V to VDDIO_Q | 0.194 V to 0.597 V |
| ff | 100 °C | 1.62 V | 0.656 V to VDDIO_Q | 0 to 0.803 V |
| ff | 0 °C | 3.63 V | 0.816 V to VDDIO_Q | 0 to 2.608 V |
| ff | 100 °C | 3.63 V | 0.693 V to VDDIO_Q | 0 to 2.789 V |
| sf | 0 °C | 1.62 V | 0.800 V to VDDIO_Q | none |
| sf | 100 °C | 1.62 V | 0.659 V to VDDIO_Q | 0 to 0.623 V |
| sf | 0 °C | 3.63 V | 0.811 V to VDDIO_Q | 0 to 2.454 V |
| sf | 100 °C | 3.63 V | 0.697 V to VDDIO_Q | 0 to 2.635 V |
| fs | 0 °C | 1.62 V | 0.908 V to VDDIO_Q | 0.398 V to 0.597 V |
| fs | 100 °C | 1.62 V | 0.763 V to VDDIO_Q | 0 to 0.815 V |
| fs | 0 °C | 3.63 V | 0.906 V to VDDIO_Q | 0 to 2.624 V |
| fs | 100 °C | 3.63 V | 0.783 V to VDDIO_Q | 0 to 2.800 V |

The NMOS pair covers every capacitor voltage from about 0.95 V up to VDDIO_Q at every corner of the run. At 1.62 V this is 0.58 of VDDIO_Q, so the present P taps of the 1.8 V mode (0.5976 and 0.6787 of VDDIO_Q, 0.97 and 1.10 V at 1.62 V) sit at the lower edge at ss, 0 °C, and the P detector's tt capacitor voltage should be placed near 0.8 of VDDIO_Q (1.3 V at 1.62 V) to sit in the middle of the range. A PMOS-input StrongARM (`cmp_compare_p`, pair 32/1 for equal offset) is not an alternative: at 1.62 V, 0 °C it resolves nowhere at ss and sf, and only from 0.40 to 0.49 V at tt. The P detector therefore keeps the NMOS pair, and its charging window must end with the capacitor in the upper half of the supply.

### Kick from the held capacitor (`cmp_kick.sp`)

Two comparators share one held capacitor of 0.449 pF, released by an ideal switch 3 ns before the CLK fall. The taps are the present P taps of each mode on a 60 kΩ string of ideal resistors. The deck bisects every trip point to 0.015 mV and prints it against a comparator on ideal inputs, whose trip point is 0.01 mV. Runs at tt, 25 °C.

| VDDIO_Q | tap | ideal taps, no tap capacitor | 60 kΩ string, no tap capacitor | 60 kΩ string, 0.224 pF per tap |
|---|---|---|---|---|
| 1.8 V | 0.5976 | +50.4 mV | −80.5 mV | −7.0 mV |
| 1.8 V | 0.6787 | +64.8 mV | −92.9 mV | +15.9 mV |
| 3.3 V | 0.4136 | +79.3 mV | below −249 mV | −0.6 mV |
| 3.3 V | 0.4415 | +84.0 mV | −250 mV (end of the search) | +7.9 mV |

The ideal-tap column reproduces the shift of finding 54. On a real string the tap has only the gate capacitance of one comparator, so it is kicked further than the held node and the shift changes sign. The matched tap capacitor removes most of the shift, but not to a few mV: the residue is −7 to +16 mV in the 1.8 V mode. With the first sizes (tail 8/0.5, which decided about three times faster) the same deck gave −4.1 and +6.8 mV at 1.8 V and −0.8 and +4.1 mV at 3.3 V, which suggests that the tap recovers through the string (about 14 kΩ and 0.224 pF, 3 ns) while the held node cannot. This explanation was not tested.

### Random offset (`cmp_offset.sp`)

The deck places 30 comparators in one netlist at `tt_mm`, draws them from `setseed 24`, and bisects each trip point at a common mode of 0.6 of VDDIO_Q, tt, 25 °C. The hand figure is the input pair alone, √2 · 8.2 mV·µm / √16 µm² = 2.90 mV.

| VDDIO_Q | library | mean | σ over 30 samples | σ / hand σ |
|---|---|---|---|---|
| 1.8 V | ngspice | +0.65 mV | 2.40 mV | 0.83 |
| 3.3 V | ngspice | +0.70 mV | 2.89 mV | 1.00 |
| 1.8 V | combined | −0.05 mV | 2.68 mV | 0.92 |
| 3.3 V | combined | −0.02 mV | 2.89 mV | 1.00 |

Every pair agrees within a factor of 2. The first sizes (cross-coupled devices 4/1) gave 2.44 and 4.72 mV (ngspice) and 2.82 and 4.76 mV (combined), so the latch devices, not only the pair, set the offset at 3.3 V.

The kit's two libraries model this mismatch differently. In `libs.tech/ngspice` the mismatch of `nfet_g5v0d10v5` sits in the model card inside the device subcircuit, so every instance draws its own, but it acts on toxe, voff and nfactor, and the mismatch corner file sets the vth0 slope to zero. In `libs.tech/combined` it is a per-instance `delvto` of 8.2 mV·µm / √(W·L·mult), the figure that the architecture's mismatch budget uses. `tt_mm` sets `mc_mm_switch` to 1 with `mc_pr_switch` 0, and `mc` sets the process switch instead. The draws are made when the netlist is parsed, so the deck sets the seed and then sources its netlist again. The codes rows of the sign-off limits run 30 samples at the five process corners at nominal temperature and supply; how signoff draws them was not studied.

### Decision time and static current (`cmp_timing.sp`)

Each figure is the later of the two polarities, 2 mV at 0.6 and at 0.75 of VDDIO_Q, from the CLK fall to the SR latch output. The current is per comparator, averaged with CLK held high (precharged) and held low (decided).

| process | temperature | VDDIO_Q | decision at 0.6 | decision at 0.75 | current, CLK high | current, CLK low |
|---|---|---|---|---|---|---|
| ss | 0 °C | 1.62 V | 17.4 ns | 9.1 ns | 22 pA | 20 pA |
| ss | 100 °C | 1.62 V | 10.3 ns | 8.0 ns | 59 pA | 129 pA |
| ff | 0 °C | 3.63 V | 0.78 ns | 0.74 ns | 67 pA | 134 pA |
| ff | 100 °C | 3.63 V | 1.05 ns | 0.97 ns | 2.6 nA | 6.2 nA |

The comparator draws no static current beyond leakage. At ss, 0 °C, 1.62 V a decision at 0.6 of VDDIO_Q (0.97 V, near the range floor) takes 17.4 ns of the 20 ns, so the plan's bound of a fifth of a half period (4 ns) for gate delays after a CLK edge does not hold for the comparator at that corner. It holds at 0.75 of VDDIO_Q only if 9 ns is accepted as the comparator's own time.

### Cost (`cmp_cost.sp`)

One decision transient of one comparator (25.1 ns, 20 ps step, tt, 25 °C, 1.8 V) took 0.21 s of transient CPU time with `taskset -c 7` and one thread (2903 iterations, 1269 time points). The whole run took 18.5 s, of which loading the `libs.tech/ngspice` library is about 17 s (the combined library loads in about 5 s).

## Open points

- The kick residue with matched tap capacitors is −7 to +16 mV in the 1.8 V mode, above the target of a few mV. Two remedies are untested: a resistor between the string and each tap capacitor (so that the tap recovers no faster than the held node during the decision), or a switch that parts the taps from the string while the comparators fire. A static preamplifier was not tried.
- The range floor at ss, 0 °C, 1.62 V is about 0.95 V. The P detector's capacitor voltage must be moved up before it can sit in the middle of the range, which changes the charging design.
- The decks use ideal resistors for the string and an ideal switch for the hold, and no layout parasitics. The ranges were not rerun with the combined models at the final sizes (with the first sizes, tt agreed within the bisection step and the corners of the ngspice library were 10 to 35 mV wider).
- The offset samples were drawn once per library. A rerun with the same seed was not made to confirm that the draws repeat.
- The decision time at ss, 0 °C, 1.62 V is 9 to 17 ns, against the plan's 4 ns for delays after a CLK edge. The plan should say whether the comparator falls under that bound.
- The CI temperatures 25, 50 and 75 °C were not run; the range edges move monotonically between 0 and 100 °C in every row above, which was not checked in between.
