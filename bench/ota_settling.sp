settling of the OTA as the integrator of the biquad in phase 2
vdd vdd 0 {vdd}
vcm vcm 0 0.55

* input capacitance, measured on a copy with its own bias network
iref_probe vdd ibias_probe {ibias}
xbias_probe vdd 0 ibias_probe vgp_probe cbp_probe cbn_probe bias_network
xprobe vdd 0 vcm inn_probe out_probe vgp_probe ibias_probe cbp_probe cbn_probe ota
cload_probe out_probe 0 2p
lservo_probe out_probe servo_probe 1g
cservo_probe servo_probe 0 1
vprobe inn_probe servo_probe dc 0 ac 1

* integrator, 1 pF of feedback and a source capacitor that the control
* section sets to 0.818 pF less the input capacitance, so that the feedback
* factor is 0.55 with the OTA's own input counted. With the 1.95 pF load the
* output sees 2.4 pF in all.
iref vdd ibias {ibias}
xbias vdd 0 ibias vgp cbp cbn bias_network
xdut vdd 0 vcm inn out vgp ibias cbp cbn ota
cfeedback out inn 1p
csource inn in 0.5p
cload out 0 1.95p

* The resistors set the DC point through the same ratio as the capacitors
* and are far too large to move the step.
rfeedback out inn 1g
rsource inn in 2g

* The input steps by 0.1 V times the capacitor ratio, so the output steps
* 0.1 V down from 0.60 V and back.
vstep step 0 pwl(0 0 10n 0 10.5n 1 260n 1 260.5n 0)
ein in base step 0 0.2
vbase base 0 0.45
.options method=gear reltol=1e-5

.control
set num_threads=1
ac lin 1 1meg 1meg
let input_pf = abs(imag(i(vprobe))) / (2 * pi * 1e6) * 1e12
let source_f = 0.8181818e-12 - input_pf * 1e-12
let step_gain = 0.1e-12 / source_f
let source_ohm = 1e9 * 1e-12 / source_f
let base_v = 0.55 - 0.05 * 1e-12 / source_f
print input_pf
alter csource = $&source_f
alter rsource = $&source_ohm
alter ein gain = $&step_gain
alter vbase dc = $&base_v

tran 0.05n 510n 0 0.05n
meas tran start_down find v(out) at=10n
meas tran early_down find v(out) at=54n
meas tran final_down find v(out) at=255n
meas tran start_up find v(out) at=260n
meas tran early_up find v(out) at=304n
meas tran final_up find v(out) at=505n
let down_pct = 100 * abs((early_down - final_down) / (final_down - start_down))
let up_pct = 100 * abs((early_up - final_up) / (final_up - start_up))
let error_pct = down_pct
if up_pct > down_pct
  let error_pct = up_pct
end
print down_pct up_pct error_pct
.endc
.end
