* Detector charging side and phase counter

.subckt charge_inv a y vdd vss wn=1 wp=2
Xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
.ends

.subckt charge_nand2 a b y vdd vss wn=2 wp=2
Xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
.ends

.subckt charge_nand3 a b c y vdd vss wn=3 wp=2
Xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
.ends

* static master-slave flip-flop, takes d on the rise of ck
.subckt charge_flop d ck ckb q qb vdd vss wn=1 wp=2
* input switch, open while ck is low
Xtin m ckb d vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xtip m ck d vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xma mb m vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xmb mb m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
* master keeper, on while ck is high
Xkp1 kp mb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xkp2 m ckb kp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xkn2 m ck kn vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xkn1 kn mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
* slave switch, open while ck is high
Xtsn s ck mb vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xtsp s ckb mb vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xqa q s vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xqb q s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
* slave keeper, on while ck is low
Xlp1 lp q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xlp2 s ck lp vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
Xln2 s ckb ln vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xln1 ln q vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xqbn qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
Xqbp qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
.ends

* Two-bit Johnson counter on CLK_Q and the phase decode. The states run 00 (reset 1),
* 01 (reset 2), 11 (window), 10 (hold), so one bit changes per edge and no decode glitches.
.subckt charge_phases clk mode q1 q0 rst rstb gpa gpb gna gnb cmp vdd vss
* clock and mode buffers
Xc0 clk ckb vdd vss charge_inv wn=3 wp=6
Xc1 ckb ck vdd vss charge_inv wn=3 wp=6
Xm0 mode mode_lo vdd vss charge_inv

* counter
Xf0 q1b ck ckb q0 q0b vdd vss charge_flop
Xf1 q0 ck ckb q1 q1b vdd vss charge_flop

* reset of both capacitors while q1 is low
Xr0 q1 rst vdd vss charge_inv wn=2 wp=4
Xr1 rst rstb vdd vss charge_inv wn=2 wp=4

* charging gates in the window, stack B in the 1.8 V mode only
Xga q1 q0 gpa vdd vss charge_nand2
Xgb q1 q0 mode_lo gpb vdd vss charge_nand3
Xna gpa gna vdd vss charge_inv
Xnb gpb gnb vdd vss charge_inv

* comparator clock, high while CLK_Q is low in the hold phase
Xk0 q1 q0b ckb cmp_b vdd vss charge_nand3
Xk1 cmp_b cmp vdd vss charge_inv wn=4 wp=8
.ends

* Assumed clock load of four StrongARM latches, a tail of W 8 and a precharge gate of W 4 each
.subckt charge_clock_load cmp vdd vss
Xt1 vss cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xt2 vss cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xt3 vss cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xt4 vss cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xp1 vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
Xp2 vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
Xp3 vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
Xp4 vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends

* Series stacks of sixteen devices at L 0.5. The device at d is the switch, the others are
* always on, so the inner nodes sit at the source rail whenever the switch is off.
.subckt charge_nstack d g on s b w=1
X1 d g i1 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X2 i1 on i2 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X3 i2 on i3 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X4 i3 on i4 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X5 i4 on i5 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X6 i5 on i6 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X7 i6 on i7 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X8 i7 on i8 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X9 i8 on i9 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X10 i9 on i10 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X11 i10 on i11 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X12 i11 on i12 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X13 i12 on i13 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X14 i13 on i14 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X15 i14 on i15 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X16 i15 on s b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
.ends

.subckt charge_pstack d g on s b w=1
X1 d g i1 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X2 i1 on i2 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X3 i2 on i3 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X4 i3 on i4 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X5 i4 on i5 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X6 i5 on i6 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X7 i6 on i7 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X8 i7 on i8 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X9 i8 on i9 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X10 i9 on i10 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X11 i10 on i11 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X12 i11 on i12 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X13 i12 on i13 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X14 i13 on i14 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X15 i14 on i15 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X16 i15 on s b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
.ends

* the architecture's reference stack, eight devices
.subckt charge_nstack8 d g on s b w=4
X1 d g i1 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X2 i1 on i2 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X3 i2 on i3 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X4 i3 on i4 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X5 i4 on i5 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X6 i5 on i6 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X7 i6 on i7 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
X8 i7 on s b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
.ends
.subckt charge_pstack8 d g on s b w=4
X1 d g i1 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X2 i1 on i2 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X3 i2 on i3 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X4 i3 on i4 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X5 i4 on i5 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X6 i5 on i6 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X7 i6 on i7 b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
X8 i7 on s b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
.ends

* P detector charges cap_p from VSS, N detector discharges cap_n from VDDIO_Q
.subckt charge_detectors cap_p cap_n rst rstb gpa gpb gna gnb vdd vss
+ wpa=6.5 wpb=12 wna=0.9 wnb=0.9 wrn=4 wrp=8 cpw=22 cpl=22 cnw=22 cnl=22
Xpa cap_p gpa vss vdd vdd charge_pstack w={wpa}
Xpb cap_p gpb vss vdd vdd charge_pstack w={wpb}
Xrp cap_p rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wrn} l=0.5
Xcp cap_p vss sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpl}
Xna cap_n gna vdd vss vss charge_nstack w={wna}
Xnb cap_n gnb vdd vss vss charge_nstack w={wnb}
Xrn cap_n rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wrp} l=0.5
Xcn cap_n vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnl}
.ends
