.subckt sc_biquad VDD VSS
C0 ta tb 2x
.ends
