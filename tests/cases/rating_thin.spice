* rating bench case: a 1.8 V device, which has no rating
.subckt stack A B C D
XMn A B C D sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMthin A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stack
