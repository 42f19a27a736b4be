* the architecture's counts, 3 um units and 1 um trim units, with one
* stray capacitor between K1's top and bottom and one to VSS
.subckt sc_biquad VDD VSS VCM IBIAS VIN VOUT VLP
X0 vga VLP sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=50
X1 vgb VOUT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=117
X2 ta bottom_k1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=24
X3 ta bottom_k1_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 ta bottom_k1_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2
X5 ta bottom_k1_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4
X6 ta bottom_k1_3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=8
X7 ta bottom_k1_4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=16
X8 tb bottom_k2 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=52
X9 tb bottom_k2_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2
X10 tb bottom_k2_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4
X11 tb bottom_k2_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=8
X12 tb bottom_k2_3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=16
X13 tb bottom_k2_4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=32
X14 tb bottom_k2_5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=64
X15 tb bottom_k3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X16 tb bottom_k3_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X17 tb bottom_k3_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2
X18 tb bottom_k3_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4
X19 tb bottom_k3_3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=8
X20 tb bottom_k0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2
X21 tb bottom_k0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=3
X22 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=40
X23 VOUT bottom_k1 VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 ta bottom_k1 1.5f
C1 ta VSS 20f
C2 tb VSS 1.13842f $ **FLOATING
.ends
