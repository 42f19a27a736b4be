* One trim bit: a transmission gate that joins the bit's bottom plates BIT
* to the branch bottom node SIG when EN is high and ENB low, and an nfet
* that holds them at VCM when ENB is high. The signal side swings up to
* 0.70 V and needs both devices, while VCM at 0.55 V leaves the nfet 0.2 V
* of overdrive at the slow cold corner. The hold nfet of the 4 um bit is
* wider, for its group of 64 Ct.
.subckt trim_n1_p1_h0p42_l0p15 SIG BIT VCM EN ENB VDD VSS
xn SIG EN BIT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp SIG ENB BIT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xhold BIT ENB VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt trim_n2_p2_h0p42_l0p15 SIG BIT VCM EN ENB VDD VSS
xn SIG EN BIT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp SIG ENB BIT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xhold BIT ENB VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt trim_n4_p4_h1p2_l0p15 SIG BIT VCM EN ENB VDD VSS
xn SIG EN BIT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
xp SIG ENB BIT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
xhold BIT ENB VCM VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
.ends
