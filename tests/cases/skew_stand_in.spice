* Stand-in driver for the skew bench tests

* A leg gate of the old level leaves its off rail while the late OE is high and the late
* DOUT still holds the old level, so the tolerated lag is t_oe less the delay of that
* DOUT edge.
.subckt driver DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO
.func high(v) {0.5*(1 + tanh((v - vdd/2)/0.02))}

* Delay OE and DOUT in lines that are matched at the source and loaded by a small
* capacitor. The line sets no breakpoints at its output, and the capacitor keeps the
* time step from jumping a late edge. Its reflection dies in the source resistor.
Roe OE OE_LINE 50
Toe OE_LINE VSS OE_LATE VSS z0=50 td={t_oe}
Coe OE_LATE VSS 20f
Rfall DOUT FALL_LINE 50
Tfall FALL_LINE VSS FALL_LATE VSS z0=50 td={t_dout_fall}
Cfall FALL_LATE VSS 20f
Rrise DOUT RISE_LINE 50
Trise RISE_LINE VSS RISE_LATE VSS z0=50 td={t_dout_rise}
Crise RISE_LATE VSS 20f

* Drive one pull-up and one pull-down swing. The capacitors keep a short overlap of OE
* and the old DOUT level from falling between time points.
Bup PULL_UP VSS v = v(VDDIO_Q)*(1 - high(v(OE_LATE))*high(v(FALL_LATE)))
Cup PULL_UP VSS 10f
Bdown PULL_DOWN VSS v = v(VDDIO_Q)*high(v(OE_LATE))*(1 - high(v(RISE_LATE)))
Cdown PULL_DOWN VSS 10f

* swing the gates of leg number leg and hold the others off
Egp0 gp0 VDDIO_Q PULL_UP VDDIO_Q {leg == 0 ? 1 : 0}
Egp1 gp1 VDDIO_Q PULL_UP VDDIO_Q {leg == 1 ? 1 : 0}
Egp2 gp2 VDDIO_Q PULL_UP VDDIO_Q {leg == 2 ? 1 : 0}
Egp3 gp3 VDDIO_Q PULL_UP VDDIO_Q {leg == 3 ? 1 : 0}
Egp4 gp4 VDDIO_Q PULL_UP VDDIO_Q {leg == 4 ? 1 : 0}
Egp5 gp5 VDDIO_Q PULL_UP VDDIO_Q {leg == 5 ? 1 : 0}
Egn0 gn0 VSS PULL_DOWN VSS {leg == 0 ? 1 : 0}
Egn1 gn1 VSS PULL_DOWN VSS {leg == 1 ? 1 : 0}
Egn2 gn2 VSS PULL_DOWN VSS {leg == 2 ? 1 : 0}
Egn3 gn3 VSS PULL_DOWN VSS {leg == 3 ? 1 : 0}
Egn4 gn4 VSS PULL_DOWN VSS {leg == 4 ? 1 : 0}
Egn5 gn5 VSS PULL_DOWN VSS {leg == 5 ? 1 : 0}

* hold PAD near VSSIO
Rpad PAD VSSIO 10k
.ends
