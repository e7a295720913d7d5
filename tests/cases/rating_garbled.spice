* rating bench case: a line that is no element
.subckt stack A B C D
XMn A B C D sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
%%% 12 A B
.ends stack
