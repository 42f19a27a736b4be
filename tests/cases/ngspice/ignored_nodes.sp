an .ic and a .nodeset on nodes that do not exist, beside one that does
.subckt rc a b
r1 a mid 1k
c1 mid b 1p
.ends
v1 in 0 1
x1 in 0 rc
.ic v(x1.mid)=0.2 v(x1.gone)=0.1
.nodeset v(nowhere)=0.4
.tran 1n 10n
.print tran v(x1.mid)
.end
