tail source of the OTA, from the bias network's p reference mirror
xbias vgp to_cbn cbp vdd mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2
xtail vgp tail cbp vdd mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2
xcbp cbp cbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 m=2
vdd vdd 0 {vdd}
iref vgp 0 10u
icbp cbp 0 10u
vto_cbn to_cbn 0 0.6
vtail tail shift {vdd - 0.45}
vshift shift 0 0

.control
set num_threads=1
dc vshift -0.025 0.025 0.025
let tail_error_pct = 100 * (i(vtail)[1] / 90u - 1)
let bias_cbn_error_pct = 100 * (i(vto_cbn)[1] / 10u - 1)
print tail_error_pct bias_cbn_error_pct

let tail_rout_mohm = 0.05 / (i(vtail)[0] - i(vtail)[2]) / 1e6
print tail_rout_mohm
.endc
.end
