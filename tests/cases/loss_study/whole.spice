* a flat block of each kind of parasitic capacitor
.subckt sc_biquad VDD VSS VCM VOUT VLP VIN P1 P2 K1T0
X0 ta bottom_k1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 vgb VOUT sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 tb VSS 10f
C1 ta tb 2f
C2 vgb ta 3f
C3 vga tb 0.005p
C4 vga vgb 7f
C5 vga ta 1f
C6 ta bottom_k1_2 4f
C7 tb bottom_k1 5f
C8 VOUT VLP 6f
C9 bottom_k2 bottom_k3_1 8f
C10 P1 bottom_k0 9f
C11 xota_a.tail VLP 11f
C12 K1T0 bottom_k1 12f
.ends
