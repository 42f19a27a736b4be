.subckt pair TOP BOT BIT
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2 TOP BIT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

.subckt sc_biquad VLP VOUT
xa vga VLP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xb vgb VOUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
+ mult=3
xk0 tb bottom_k0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk1 ta bottom_k1 bottom_k1_0 pair
xk1b ta bottom_k1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk1c ta bottom_k1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk1d ta bottom_k1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk1e ta bottom_k1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2 tb bottom_k2 bottom_k2_0 pair
xk2b tb bottom_k2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2c tb bottom_k2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2d tb bottom_k2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2e tb bottom_k2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2f tb bottom_k2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3 vcm bottom_k3 bottom_k3_0 pair
xk3b vcm bottom_k3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3c vcm bottom_k3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3d vcm bottom_k3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
