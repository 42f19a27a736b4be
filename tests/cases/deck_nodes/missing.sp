a planted .ic on an inner node that the merged netlist does not hold
vdd vdd 0 1.8
vin in 0 0.6
xdut vdd 0 in out amp
.ic v(xdut.nothere)=0.55
.end
