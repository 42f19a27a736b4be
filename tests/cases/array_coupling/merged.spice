* a merged line counts its M, and the larger pair is the smaller value
* times three
.subckt array AA_TOP AA_BOT BB_TOP BB_BOT BB_B0 DUMMY
X0 AA_TOP AA_BOT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 M=4 mult=4
C0 AA_TOP BB_B0 0.3f $ **FLOATING
C1 BB_TOP AA_BOT 0.2f M=3
.ends
