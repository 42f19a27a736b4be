on-resistance of the trim bit trim_n1_p1_h0p42_l0p15, its signal gate enabled and its hold nfet on a disabled bit
* The bit's largest group in the biquad schematic is 8 Ct, 27.653 fF at the high cap corner
* (2.23 fF/um2 times (1.245 um)^2 a Ct), which the time constants use.
xdut sig bit vcm en enb vdd 0 trim_n1_p1_h0p42_l0p15
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vcm vcm 0 0.55
vsig sig 0 0.7
vbit bit 0 0.695

.control
set num_threads=1
* enabled: SIG at the node voltage and BIT 5 mV below it
alter vsig dc=0.40
alter vbit dc=0.395
op
let r040_ohm = (v(sig) - v(bit)) / i(vbit)
print r040_ohm

alter vsig dc=0.55
alter vbit dc=0.545
op
let r055_ohm = (v(sig) - v(bit)) / i(vbit)
print r055_ohm

alter vsig dc=0.70
alter vbit dc=0.695
op
let r070_ohm = (v(sig) - v(bit)) / i(vbit)
print r070_ohm
let tau070_ns = r070_ohm * 27.653e-15 * 1e9
print tau070_ns

* disabled: EN low and ENB high, the hold nfet joins BIT to VCM at 0.55 V, and SIG
* sits at VCM too, so the open gate adds no current
let supply = v(vdd)
alter ven dc=0
alter venb dc=$&supply
alter vsig dc=0.55
alter vbit dc=0.545
op
let hold_r055_ohm = (v(vcm) - v(bit)) / i(vbit)
print hold_r055_ohm
let hold_tau_ns = hold_r055_ohm * 27.653e-15 * 1e9
print hold_tau_ns
.endc
.end
