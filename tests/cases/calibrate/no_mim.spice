.subckt sc_biquad VLP VOUT
r1 VLP VOUT 1k
.ends
