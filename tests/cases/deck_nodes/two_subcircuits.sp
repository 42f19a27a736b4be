a probe into a merged netlist that holds two subcircuits
vdd vdd 0 1.8
xdut vdd 0 twice
.ic v(xdut.a)=0.5
.end
