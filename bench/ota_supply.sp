supply current of the OTA and of its bias network
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vreference reference 0 {vdd}
iref reference ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd_core 0 inp inn out vgp ibias cbp cbn ota
vinp inp 0 0.55
cload out 0 2p
lservo out inn 1g
cservo inn 0 1

.control
set num_threads=1
op
let idd_ua = -i(vdd_core) * 1e6
let idd_bias_ua = -i(vdd) * 1e6
print idd_ua idd_bias_ua
.endc
.end
