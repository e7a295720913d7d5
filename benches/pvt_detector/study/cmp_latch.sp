* Detector comparator cells

* StrongARM latch, NMOS pair
* set_b falls when inp is above inm, reset_b when it is below; both rest high while fire is low
.subckt cmp_strongarm_n inp inm fire set_b reset_b vdd vss
+ pair_w=16 pair_l=1 tail_w=2 tail_l=1 cross_n_w=4 cross_n_l=0.5 cross_p_w=8 cross_p_l=0.5
+ reset_w=2 reset_l=0.5
Xtail tail fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w={tail_w} l={tail_l}
Xinp dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
Xinm dm inm tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
Xcnp set_b reset_b dp vss sky130_fd_pr__nfet_g5v0d10v5 w={cross_n_w} l={cross_n_l}
Xcnm reset_b set_b dm vss sky130_fd_pr__nfet_g5v0d10v5 w={cross_n_w} l={cross_n_l}
Xcpp set_b reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={cross_p_w} l={cross_p_l}
Xcpm reset_b set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={cross_p_w} l={cross_p_l}
Xrop set_b fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrom reset_b fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrdp dp fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrdm dm fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={reset_w} l={reset_l}
.ends cmp_strongarm_n

* StrongARM latch, PMOS pair
* set rises when inp is above inm, reset when it is below; both rest low while fire_b is high
.subckt cmp_strongarm_p inp inm fire_b set reset vdd vss
+ pair_w=32 pair_l=1 tail_w=16 tail_l=0.5 cross_n_w=4 cross_n_l=1 cross_p_w=4 cross_p_l=1
+ reset_w=1 reset_l=0.5
Xtail tail fire_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={tail_w} l={tail_l}
Xinp dp inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={pair_w} l={pair_l}
Xinm dm inm tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={pair_w} l={pair_l}
Xcpp set reset dm vdd sky130_fd_pr__pfet_g5v0d10v5 w={cross_p_w} l={cross_p_l}
Xcpm reset set dp vdd sky130_fd_pr__pfet_g5v0d10v5 w={cross_p_w} l={cross_p_l}
Xcnp set reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w={cross_n_w} l={cross_n_l}
Xcnm reset set vss vss sky130_fd_pr__nfet_g5v0d10v5 w={cross_n_w} l={cross_n_l}
Xrop set fire_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrom reset fire_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrdp dp fire_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={reset_w} l={reset_l}
Xrdm dm fire_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={reset_w} l={reset_l}
.ends cmp_strongarm_p

* two-input NAND and NOR
.subckt cmp_nand a b y vdd vss logic_n=1 logic_p=2
Xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p} l=0.5
Xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p} l=0.5
Xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n} l=0.5
Xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n} l=0.5
.ends cmp_nand

.subckt cmp_nor a b y vdd vss logic_n=1 logic_p=2
Xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p} l=0.5
Xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p} l=0.5
Xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n} l=0.5
Xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n} l=0.5
.ends cmp_nor

.subckt cmp_inv a y vdd vss logic_n=1 logic_p=2
Xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p} l=0.5
Xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n} l=0.5
.ends cmp_inv

* NMOS comparator with its SR latch: q is high from a decision with inp above inm until the next
* decision, and fire is CLK inverted, so the latch fires at the CLK fall
* Buffer both latch outputs before the SR latch, because a gate of the SR latch loads its input
* differently in each state and would add hysteresis.
.subckt cmp_compare_n inp inm clk q vdd vss
Xfire clk fire vdd vss cmp_inv logic_n=2 logic_p=4
Xlatch inp inm fire set_b reset_b vdd vss cmp_strongarm_n
Xbset set_b set vdd vss cmp_inv
Xbreset reset_b reset vdd vss cmp_inv
Xset set q qb vdd vss cmp_nor
Xreset reset qb q vdd vss cmp_nor
.ends cmp_compare_n

* PMOS comparator with its SR latch, fired straight from CLK
.subckt cmp_compare_p inp inm clk q vdd vss
Xlatch inp inm clk set reset vdd vss cmp_strongarm_p
Xbset set set_b vdd vss cmp_inv
Xbreset reset reset_b vdd vss cmp_inv
Xset set_b qb q vdd vss cmp_nand
Xreset reset_b q qb vdd vss cmp_nand
.ends cmp_compare_p
