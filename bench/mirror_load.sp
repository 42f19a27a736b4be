cascoded PMOS load of the OTA
xload in out cbp vdd mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2
xcbp cbp cbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 m=2
vdd vdd 0 {vdd}
iin in 0 15u
icbp cbp 0 10u
vout out 0 0.7

.control
set num_threads=1
dc vout 0.675 0.725 0.025
let load_error_pct = 100 * (i(vout)[1] / 15u - 1)
print load_error_pct

let load_rout_mohm = 0.05 / (i(vout)[0] - i(vout)[2]) / 1e6
print load_rout_mohm
.endc
.end
