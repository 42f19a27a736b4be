.subckt mos_n_w7_l6_u1_diode_d2 D VSS
xdevice D D VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=6 m=2
xdummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=6 m=2
xdummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=6 m=2
.ends

.subckt mos_p_w7_l4_u1_diode_d2 D VDD
xdevice D D VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 m=2
xdummy_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 m=2
xdummy_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 m=2
.ends

.subckt mos_n_w7_l4_u2_capacitor_d0 G VSS
xdevice VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 m=4
.ends

.subckt mos_p_w7_l4_u2_capacitor_d0 G VDD
xdevice VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 m=4
.ends

.subckt mos_n_w1_l1_u1_d2 D G S VSS
xdevice D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xdummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xdummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
.ends
