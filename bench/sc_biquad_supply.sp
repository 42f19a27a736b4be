supply current of the biquad, clock running, 0.15 V peak input at f0
* The supply and a reference source at the same voltage that feeds IBIAS,
* as the OTA benches do, so that the two currents are read apart.
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
iref reference ibias {ibias}

* analog ground from the testbench until the bandgap is joined
vcm vcm 0 0.55

* two-phase clock with early copies, 0.5 ns edges from 10% to 90%, as
* bench/biquad_deck.tcl writes it
vp1 p1 0 pulse(0 {vdd} 1.25n 0.625n 0.625n 46.25n 100n)
vp1b p1b 0 pulse({vdd} 0 1.25n 0.625n 0.625n 46.25n 100n)
vp1e p1e 0 pulse(0 {vdd} 1.25n 0.625n 0.625n 45.25n 100n)
vp1eb p1eb 0 pulse({vdd} 0 1.25n 0.625n 0.625n 45.25n 100n)
vp2 p2 0 pulse(0 {vdd} 51.25n 0.625n 0.625n 46.25n 100n)
vp2b p2b 0 pulse({vdd} 0 51.25n 0.625n 0.625n 46.25n 100n)
vp2e p2e 0 pulse(0 {vdd} 51.25n 0.625n 0.625n 45.25n 100n)
vp2eb p2eb 0 pulse({vdd} 0 51.25n 0.625n 0.625n 45.25n 100n)

* untrimmed codes K1 16, K2 32, K3 4
vk1t0 k1t0 0 dc 0
vk1t1 k1t1 0 dc 0
vk1t2 k1t2 0 dc 0
vk1t3 k1t3 0 dc 0
vk1t4 k1t4 0 dc {vdd}
vk2t0 k2t0 0 dc 0
vk2t1 k2t1 0 dc 0
vk2t2 k2t2 0 dc 0
vk2t3 k2t3 0 dc 0
vk2t4 k2t4 0 dc 0
vk2t5 k2t5 0 dc {vdd}
vk3t0 k3t0 0 dc 0
vk3t1 k3t1 0 dc 0
vk3t2 k3t2 0 dc {vdd}
vk3t3 k3t3 0 dc 0

* their complements
vk1t0b k1t0b 0 dc {vdd}
vk1t1b k1t1b 0 dc {vdd}
vk1t2b k1t2b 0 dc {vdd}
vk1t3b k1t3b 0 dc {vdd}
vk1t4b k1t4b 0 dc 0
vk2t0b k2t0b 0 dc {vdd}
vk2t1b k2t1b 0 dc {vdd}
vk2t2b k2t2b 0 dc {vdd}
vk2t3b k2t3b 0 dc {vdd}
vk2t4b k2t4b 0 dc {vdd}
vk2t5b k2t5b 0 dc 0
vk3t0b k3t0b 0 dc {vdd}
vk3t1b k3t1b 0 dc {vdd}
vk3t2b k3t2b 0 dc 0
vk3t3b k3t3b 0 dc {vdd}

* 0.15 V peak about the analog ground at the ideal f0 (bench/filter.tcl)
vin vin 0 sin(0.55 0.15 833294.48)

xdut vdd 0 vcm ibias vin vout vlp p1 p1b p1e p1eb p2 p2b p2e p2eb
+ k1t0 k1t1 k1t2 k1t3 k1t4 k2t0 k2t1 k2t2 k2t3 k2t4 k2t5 k3t0 k3t1 k3t2 k3t3
+ k1t0b k1t1b k1t2b k1t3b k1t4b k2t0b k2t1b k2t2b k2t3b k2t4b k2t5b k3t0b k3t1b k3t2b k3t3b
+ sc_biquad
cout vout 0 0.25p
clp vlp 0 0.25p

* The virtual grounds have no DC path, so the operating point is taken with
* every charge node held at VCM and then released, without uic. The nodes
* are those of biquad_deck::start_nodes.
.ic v(vout)=0.55 v(vlp)=0.55 v(xdut.vga)=0.55 v(xdut.vgb)=0.55
+ v(xdut.ta)=0.55 v(xdut.tb)=0.55
+ v(xdut.bottom_k0)=0.55 v(xdut.bottom_k1)=0.55 v(xdut.bottom_k2)=0.55 v(xdut.bottom_k3)=0.55
+ v(xdut.bottom_k1_0)=0.55 v(xdut.bottom_k1_1)=0.55 v(xdut.bottom_k1_2)=0.55
+ v(xdut.bottom_k1_3)=0.55 v(xdut.bottom_k1_4)=0.55
+ v(xdut.bottom_k2_0)=0.55 v(xdut.bottom_k2_1)=0.55 v(xdut.bottom_k2_2)=0.55
+ v(xdut.bottom_k2_3)=0.55 v(xdut.bottom_k2_4)=0.55 v(xdut.bottom_k2_5)=0.55
+ v(xdut.bottom_k3_0)=0.55 v(xdut.bottom_k3_1)=0.55 v(xdut.bottom_k3_2)=0.55
+ v(xdut.bottom_k3_3)=0.55
.options method=gear reltol=1e-4 chgtol=1e-16

* 20 periods for the filter state to build up, then the average over exactly
* 20 periods, 2 us to the stop time of 4 us. The filter's own time constant
* is about 94 periods, so the state is still growing in the window, but at
* tt a 300-period run gave the VDD current within 0.2 uA of this window over
* periods 280 to 300, and a run with VIN held at VCM within 0.01 uA.
.control
set num_threads=1
tran 0.1n 4u 0 0.5n
meas tran vdd_avg avg i(vdd) from=2u to=4u
meas tran reference_avg avg i(vreference) from=2u to=4u
let idd_vdd_ua = -vdd_avg * 1e6
let idd_ibias_ua = -reference_avg * 1e6
let idd_ua = idd_vdd_ua + idd_ibias_ua
print idd_ua idd_vdd_ua idd_ibias_ua
.endc
.end
