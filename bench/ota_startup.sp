start-up of the bias network and the OTA from a supply ramp
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd 0 inp inn out vgp ibias cbp cbn ota
einp inp 0 vdd 0 {0.55 / vdd}
cload out 0 2p
rfollow out inn 1k

* The held copy stays at its operating point. The ramped copy starts with
* its supply at 0 V, so every node starts from zero and the bias loop must
* find its own way out. Its reference stops at its supply, as a transistor
* source would, where an ideal source would drive IBIAS far above it.
vdd_ramp vdd_ramp 0 pwl(0 0 2u {vdd})
bref_ramp vdd_ramp ibias_ramp i = {ibias} * tanh(v(vdd_ramp, ibias_ramp) / 0.05)
xbias_ramp vdd_ramp 0 ibias_ramp vgp_ramp cbp_ramp cbn_ramp bias_network
xdut_ramp vdd_ramp 0 inp_ramp inn_ramp out_ramp vgp_ramp ibias_ramp cbp_ramp cbn_ramp ota
einp_ramp inp_ramp 0 vdd_ramp 0 {0.55 / vdd}
cload_ramp out_ramp 0 2p
rfollow_ramp out_ramp inn_ramp 1k
.options method=gear

.control
set num_threads=1
tran 10n 10u 0 10n
meas tran held_a find i(vdd) at=10u
meas tran ramp_a find i(vdd_ramp) at=10u
let startup_error_pct = 100 * abs(ramp_a / held_a - 1)
print startup_error_pct
.endc
.end
