a probe into a cell that has no merged netlist
vdd vdd 0 1.8
xdut vdd 0 in out nokit_amp
.ic v(xdut.mid)=0.5
.end
