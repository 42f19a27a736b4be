.subckt pair_plvt_w7_l0p6_f56_abba_d2 D1 D2 G1 G2 S B
xa D1 G1 S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6 m=56
xb D2 G2 S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6 m=56
xdummy_left S B S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6 m=2
xdummy_right S B S B sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6 m=2
.ends

.subckt pair_n_w4_l1_f8_abba_d2 D1 D2 G1 G2 S B
xa D1 G1 S B sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
xb D2 G2 S B sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
xdummy_left S B S B sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xdummy_right S B S B sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
.ends
