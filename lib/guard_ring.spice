.subckt ring_p_w6_h4_p0p5 VSS
.ends

.subckt ring_n_w6_h4_p0p5 VDD
.ends
