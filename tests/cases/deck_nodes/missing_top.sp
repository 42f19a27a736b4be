an .ic on a top-level node that no element joins
vdd vdd 0 1.8
vin in 0 0.6
xdut vdd 0 in out amp
.ic v(gone)=0.1
.end
