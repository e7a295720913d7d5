* rating bench case: one device of every rated kind, one resistor inside a subcircuit
.subckt divider TOP MID BOT
Xr1 TOP MID BOT sky130_fd_pr__res_high_po w=0.35 l=10
.ends divider

.subckt stack A B C D
XMn A B C D sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMp C B A D sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xr2 A C D sky130_fd_pr__res_xhigh_po_0p35 l=5
Xd1 A inner D divider
C1 A inner 1.2f
R1 inner D 10
.ends stack
