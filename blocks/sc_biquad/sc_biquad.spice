.include ../../lib/capacitor_array_full.spice
.include ../../lib/transmission_gate.spice
.include ../../lib/trim_bit.spice
.include ../ota/ota.spice
.include ../ota/bias_network.spice

.subckt sc_biquad VDD VSS VCM IBIAS VIN VOUT VLP P1 P1B P1E P1EB P2 P2B P2E P2EB
+ K1T0 K1T1 K1T2 K1T3 K1T4 K2T0 K2T1 K2T2 K2T3 K2T4 K2T5 K3T0 K3T1 K3T2 K3T3
+ K1T0B K1T1B K1T2B K1T3B K1T4B K2T0B K2T1B K2T2B K2T3B K2T4B K2T5B K3T0B K3T1B K3T2B K3T3B
* capacitors, C_A from VGA to VLP and C_B from VGB to VOUT
xarray vga VLP vgb VOUT ta bottom_k1 bottom_k1_0 bottom_k1_1 bottom_k1_2 bottom_k1_3 bottom_k1_4
+ tb bottom_k2 bottom_k2_0 bottom_k2_1 bottom_k2_2 bottom_k2_3 bottom_k2_4 bottom_k2_5
+ tb bottom_k3 bottom_k3_0 bottom_k3_1 bottom_k3_2 bottom_k3_3 tb bottom_k0 VSS
+ capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3

* integrators A and B
xota_a VDD VSS VCM vga VLP vgp IBIAS cbp cbn ota
xota_b VDD VSS VCM vgb VOUT vgp IBIAS cbp cbn ota
xbias VDD VSS IBIAS vgp cbp cbn bias_network

* K1 from VOUT into VGA, sampled in phase 1
xk1_sample VOUT bottom_k1 P1 P1B VDD VSS tg_n10_p10_l0p15_f2
xk1_release bottom_k1 VCM P2 P2B VDD VSS tg_n10_p10_l0p15_f2
xta_ground ta VCM P1E P1EB VDD VSS tg_n10_p10_l0p15_f2
xta_transfer ta vga P2E P2EB VDD VSS tg_n10_p10_l0p15_f2

* K2 from VLP into VGB in phase 2
xk2_ground bottom_k2 VCM P1 P1B VDD VSS tg_n20_p20_l0p15_f4
xk2_transfer VLP bottom_k2 P2 P2B VDD VSS tg_n20_p20_l0p15_f4

* K3 from VOUT into VGB in phase 2
xk3_ground bottom_k3 VCM P1 P1B VDD VSS tg_n10_p10_l0p15_f2
xk3_transfer VOUT bottom_k3 P2 P2B VDD VSS tg_n10_p10_l0p15_f2

* K0 from VIN into VGB, sampled in phase 1
xk0_sample VIN bottom_k0 P1 P1B VDD VSS tg_n10_p10_l0p15_f2
xk0_release bottom_k0 VCM P2 P2B VDD VSS tg_n10_p10_l0p15_f2

* shared top plate of K0, K2 and K3
xtb_ground tb VCM P1E P1EB VDD VSS tg_n20_p20_l0p15_f4
xtb_transfer tb vgb P2E P2EB VDD VSS tg_n20_p20_l0p15_f4

* K1 trim bank
xk1_bit0 bottom_k1 bottom_k1_0 VCM K1T0 K1T0B VDD VSS trim_n1_p1_h0p42_l0p15
xk1_bit1 bottom_k1 bottom_k1_1 VCM K1T1 K1T1B VDD VSS trim_n1_p1_h0p42_l0p15
xk1_bit2 bottom_k1 bottom_k1_2 VCM K1T2 K1T2B VDD VSS trim_n1_p1_h0p42_l0p15
xk1_bit3 bottom_k1 bottom_k1_3 VCM K1T3 K1T3B VDD VSS trim_n1_p1_h0p42_l0p15
xk1_bit4 bottom_k1 bottom_k1_4 VCM K1T4 K1T4B VDD VSS trim_n2_p2_h0p42_l0p15

* K2 trim bank, two trim units a step
xk2_bit0 bottom_k2 bottom_k2_0 VCM K2T0 K2T0B VDD VSS trim_n1_p1_h0p42_l0p15
xk2_bit1 bottom_k2 bottom_k2_1 VCM K2T1 K2T1B VDD VSS trim_n1_p1_h0p42_l0p15
xk2_bit2 bottom_k2 bottom_k2_2 VCM K2T2 K2T2B VDD VSS trim_n1_p1_h0p42_l0p15
xk2_bit3 bottom_k2 bottom_k2_3 VCM K2T3 K2T3B VDD VSS trim_n2_p2_h0p42_l0p15
xk2_bit4 bottom_k2 bottom_k2_4 VCM K2T4 K2T4B VDD VSS trim_n4_p4_h1p2_l0p15
xk2_bit5 bottom_k2 bottom_k2_5 VCM K2T5 K2T5B VDD VSS trim_n4_p4_h1p2_l0p15

* K3 trim bank
xk3_bit0 bottom_k3 bottom_k3_0 VCM K3T0 K3T0B VDD VSS trim_n1_p1_h0p42_l0p15
xk3_bit1 bottom_k3 bottom_k3_1 VCM K3T1 K3T1B VDD VSS trim_n1_p1_h0p42_l0p15
xk3_bit2 bottom_k3 bottom_k3_2 VCM K3T2 K3T2B VDD VSS trim_n1_p1_h0p42_l0p15
xk3_bit3 bottom_k3 bottom_k3_3 VCM K3T3 K3T3B VDD VSS trim_n1_p1_h0p42_l0p15
.ends
