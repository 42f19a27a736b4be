open-loop gain and loop response of the OTA with 2 pF as its whole load
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd 0 inp inn out vgp ibias cbp cbn ota
vinp inp 0 dc 0.55 ac 1
cload out 0 2p

* The servo closes the loop at DC only, so the output sits at the input's
* 0.55 V and the AC response is the open loop's.
lservo out inn 1g
cservo inn 0 1

.control
set num_threads=1
ac dec 50 1 1g
meas ac gain_db find vdb(out) at=10
meas ac ugf when vdb(out)=0
meas ac phase_ugf find vp(out) when vdb(out)=0
let ugf_mhz = ugf / 1e6
let phase_margin_deg = 180 + phase_ugf * 180 / pi
print ugf_mhz phase_margin_deg
.endc
.end
