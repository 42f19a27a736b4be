.subckt parallel D D2 G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM4 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
