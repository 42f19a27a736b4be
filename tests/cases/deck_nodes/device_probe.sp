a device probe inside the merged netlist, whose device names are Magic's
vdd vdd 0 1.8
xdut vdd 0 in out amp
.control
op
print @m.xdut.xm1[id]
.endc
.end
