input offset and transconductance of the OTA's input pair
xdut d1 d2 g1 g2 tail tail pair_plvt_w7_l0p6_f56_abba_d2
vdd vdd 0 {vdd}
itail vdd tail 81u
vd1 d1 0 0.2
vd2 d2 0 0.2
vg1 g1 0 0.55
vg2 g2 0 0.55

.control
set num_threads=1
dc vg2 0.53 0.57 0.0002
let unbalance = i(vd1) - i(vd2)
meas dc balance find v(g2) when unbalance=0
let offset_mv = (balance - 0.55) * 1000
print offset_mv

dc vg2 0.5495 0.5505 0.001
let unbalance = i(vd1) - i(vd2)
let gm_us = abs(unbalance[1] - unbalance[0]) / 0.001 * 1e6
print gm_us

alter itail dc=67.5u
dc vg2 0.5495 0.5505 0.001
let unbalance = i(vd1) - i(vd2)
let gm_low_us = abs(unbalance[1] - unbalance[0]) / 0.001 * 1e6
print gm_low_us
.endc
.end
