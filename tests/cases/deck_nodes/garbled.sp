an .ic without a node voltage
vdd vdd 0 1.8
xdut vdd 0 in out amp
.ic xdut.mid=0.5
.end
