a probe through an instance that the deck does not hold
vdd vdd 0 1.8
vin in 0 0.6
xdut vdd 0 in out amp
.control
op
print v(xother.mid)
.endc
.end
