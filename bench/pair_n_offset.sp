input offset of the n-channel library pair
xdut d1 d2 g1 g2 tail 0 pair_n_w4_l1_f8_abba_d2
vdd vdd 0 {vdd}
itail tail 0 20u
vd1 d1 0 1.2
vd2 d2 0 1.2
vg1 g1 0 0.9
vg2 g2 0 0.9

.control
set num_threads=1
dc vg2 0.87 0.93 0.0002
let unbalance = i(vd1) - i(vd2)
meas dc balance find v(g2) when unbalance=0
let offset_mv = (balance - 0.9) * 1000
print offset_mv
.endc
.end
