* a merged netlist with the inner nodes mid and xload.in
.subckt amp VDD VSS IN OUT
X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 M=2 mult=2
X1 OUT mid xload.in VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 mid VSS 1f $ **FLOATING
.ends
