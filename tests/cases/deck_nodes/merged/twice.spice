* two subcircuits in one merged netlist
.subckt twice A B
C0 A B 1f
.ends
.subckt twice_copy A B
C0 A B 1f
.ends
