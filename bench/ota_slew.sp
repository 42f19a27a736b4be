slew rate of the OTA as a unity-gain follower with 2 pF of load
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd 0 in out out vgp ibias cbp cbn ota
cload out 0 2p
vin in 0 pwl(0 0.4 10n 0.4 10.5n 0.7 510n 0.7 510.5n 0.4)
.options method=gear

.control
set num_threads=1
tran 0.1n 1000n 0 0.1n

* mean slope between 20% and 60% of each step
meas tran rise_20 when v(out)=0.46 rise=1
meas tran rise_60 when v(out)=0.58 rise=1
meas tran fall_20 when v(out)=0.64 fall=1
meas tran fall_60 when v(out)=0.52 fall=1
let rising_v_per_us = 0.12 / (rise_60 - rise_20) / 1e6
let falling_v_per_us = 0.12 / (fall_60 - fall_20) / 1e6
let slew_v_per_us = rising_v_per_us
if falling_v_per_us < rising_v_per_us
  let slew_v_per_us = falling_v_per_us
end
print rising_v_per_us falling_v_per_us slew_v_per_us
.endc
.end
