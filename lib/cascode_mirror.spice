.subckt mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2 IN OUT1 OUT2 MID1 MID2 CB VSS
xmirror_out1 MID1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=12
xcascode_out1 OUT1 CB MID1 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=4
xmirror_out2 MID2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=12
xcascode_out2 OUT2 CB MID2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=4
xdummy_mirror_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xdummy_mirror_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xdummy_cascode_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=2
xdummy_cascode_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=2
.ends

.subckt mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2 IN OUT CB VDD
xmirror_out out_middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=36
xcascode_out OUT CB out_middle VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=36
xdummy_mirror_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_mirror_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_cascode_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_cascode_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
.ends

.subckt mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2 IN OUT CB VDD
xmirror_in in_middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=2
xcascode_in IN CB in_middle VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=6
xmirror_out out_middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=2
xcascode_out OUT CB out_middle VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=6
xdummy_mirror_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=2
xdummy_mirror_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=2
xdummy_cascode_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_cascode_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
.ends

.subckt mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2 IN OUT1 OUT2 CB VSS
xmirror_in in_middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xcascode_in IN CB in_middle VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=4
xmirror_out1 out1_middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xcascode_out1 OUT1 CB out1_middle VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=4
xmirror_out2 out2_middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xcascode_out2 OUT2 CB out2_middle VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=4
xdummy_mirror_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xdummy_mirror_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
xdummy_cascode_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=2
xdummy_cascode_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 m=2
.ends

.subckt mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2 IN OUT CB VDD
xmirror_in in_middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=4
xcascode_in IN CB in_middle VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=4
xmirror_out out_middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=4
xcascode_out OUT CB out_middle VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=4
xdummy_mirror_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_mirror_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_cascode_left VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
xdummy_cascode_right VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2
.ends
