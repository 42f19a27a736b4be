.include ../../lib/differential_pair.spice
.include ../../lib/cascode_mirror.spice

.subckt ota VDD VSS INP INN OUT VGP VGN CBP CBN
* input pair, its well on the common source
xpair fold_left fold_right INP INN tail tail pair_plvt_w7_l0p6_f56_abba_d2

* tail source
xtail VGP tail CBP VDD mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2

* folding sinks with their cascodes
xsink VGN top_left OUT fold_left fold_right CBN VSS mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2

* cascoded load
xload top_left OUT CBP VDD mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2
.ends
