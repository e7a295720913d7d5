* Small driver for the sizing transient test: one shifter, two inverter stages, one leg a side
.subckt driver DOUT OE MODE PCODE1 PCODE0 NCODE1 NCODE0 PAD VDD VSS VDDIO_Q VDDIO VSSIO

* DOUT and its inverse in the core domain
XMin_n dout_b DOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMin_p dout_b DOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5

* shifter core to VDDIO_Q
XMsh_n0 yb DOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
XMsh_n1 y dout_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
XMsh_p0 yb y VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMsh_p1 y yb VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

* two inverter stages from YB to both leg gates
XMb1_n mid yb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
XMb1_p mid yb VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XMb2_n gate mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 m=8
XMb2_p gate mid VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=8

* output legs
XMpu PAD gate VDDIO VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=60
XMpd PAD gate VSSIO VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 m=24
.ends driver
