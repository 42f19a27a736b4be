supplies loaded by resistors, 120 uA on the OTA's and 30 uA on the bias network's
vdd vdd 0 1.8
vdd_core vdd_core 0 1.8
rcore vdd_core 0 15k
rbias vdd 0 60k
.end
