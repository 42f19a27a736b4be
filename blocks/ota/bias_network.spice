.include ../../lib/cascode_mirror.spice
.include ../../lib/transistor.spice

.subckt bias_network VDD VSS IBIAS VGP CBP CBN
* n reference, to the p reference and the CBP diode
xreference_n IBIAS VGP CBP CBN VSS mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2

* p reference, to the CBN diode
xreference_p VGP CBN CBP VDD mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2

* cascode bias diodes
xdiode_cbn CBN VSS mos_n_w7_l6_u1_diode_d2
xdiode_cbp CBP VDD mos_p_w7_l4_u1_diode_d2

* The loop of the cascode lines has a state with no current, in which IBIAS
* rises towards VDD. The follower then lifts CBN until the mirrors conduct,
* and it is off in operation, where CBN sits above IBIAS.
xstart VDD IBIAS CBN VSS mos_n_w1_l1_u1_d2

* line decoupling
xdecouple_vgn IBIAS VSS mos_n_w7_l4_u2_capacitor_d0
xdecouple_cbn CBN VSS mos_n_w7_l4_u2_capacitor_d0
xdecouple_vgp VGP VDD mos_p_w7_l4_u2_capacitor_d0
xdecouple_cbp CBP VDD mos_p_w7_l4_u2_capacitor_d0
.ends
