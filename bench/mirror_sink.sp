folding sinks of the OTA, with the input pair on their folding nodes
xbias vgn to_pmos to_cbp cbn 0 mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2
xsink vgn out1 out2 mid1 mid2 cbn 0 mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2
xpair fold1 fold2 vcm vcm tail tail pair_plvt_w7_l0p6_f56_abba_d2
xcbn cbn cbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=6 m=2
vdd vdd 0 {vdd}
iref vdd vgn 10u
icbn vdd cbn 10u
itail vdd tail 90u
vcm vcm 0 0.55
vsense1 fold1 mid1 0
vsense2 fold2 mid2 0
vto_pmos to_pmos 0 {vdd - 0.8}
vto_cbp to_cbp 0 0.25
vout1 out1 0 0.4
vout2 out2 shift 0.4
vshift shift 0 0

.control
set num_threads=1
dc vshift -0.025 0.025 0.025
let sink = i(vsense2) - i(vout2)
let sink_error_pct = 100 * (sink[1] / 60u - 1)
let bias_pmos_error_pct = 100 * (-i(vto_pmos)[1] / 10u - 1)
let bias_cbp_error_pct = 100 * (-i(vto_cbp)[1] / 10u - 1)
print sink_error_pct bias_pmos_error_pct bias_cbp_error_pct

let sink_rout_mohm = 0.05 / (i(vout2)[0] - i(vout2)[2]) / 1e6
print sink_rout_mohm
.endc
.end
