every node that the deck sets or probes exists
vdd vdd 0 1.8
vin in 0 0.6
xdut vdd 0 in out amp
.ic v(xdut.mid)=0.5 v(out)=0.9
.nodeset v(xdut.xload.in)=1.2
.control
op
print v(out) v(xdut.mid, in)
meas dc swing find vdb(xdut.xload.in) at=0
.endc
.end
