output steps whose fall is left 0.4% short and whose rise 0.1%
* 0.3 pF on the probed input, which the bench reads as input_pf
vprobe inn_probe servo_probe dc 0 ac 1
cinput inn_probe 0 0.3p
cservo servo_probe 0 1

* the elements that the bench sets, here on a node of their own
csource inn in 0.5p
rsource inn in 2g
vstep step 0 pwl(0 0 10n 0 10.5n 1 260n 1 260.5n 0)
ein in base step 0 0.2
vbase base 0 0.45
rinn inn 0 1g

vout out 0 pwl(0 0.6 10n 0.6 54n 0.5004 255n 0.5 260n 0.5 304n 0.5999 505n 0.6 510n 0.6)
.end
