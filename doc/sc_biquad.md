# Switched-capacitor bandpass biquad

## Design

The biquad is the two-integrator loop of the architecture, built from the library's cells alone. Its schematic is blocks/sc_biquad/sc_biquad.spice, hand-written, and its layout is drawn by blocks/sc_biquad/sc_biquad.tcl. The calibration that sets its trim codes is described in "Calibration of the biquad".

| instance | cell | use |
|---|---|---|
| xarray | capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3 | C_A, C_B, K0 to K3 and the trim banks, with a ring of dummies on VSS |
| xota_a, xota_b | ota | integrators A and B |
| xbias | bias_network | VGP, CBP and CBN of both OTAs from IBIAS |
| xk1_sample, xk1_release, xk3_ground, xk3_transfer, xk0_sample, xk0_release, xta_ground, xta_transfer | tg_n10_p10_l0p15_f2 | clocked switches of K1, K3, K0 and the top node TA |
| xk2_ground, xk2_transfer, xtb_ground, xtb_transfer | tg_n20_p20_l0p15_f4 | clocked switches of K2 and the shared top node TB |
| xk1_bit0 to xk1_bit3, xk2_bit0 to xk2_bit2, xk3_bit0 to xk3_bit3 | trim_n1_p1_h0p42_l0p15 | trim bits of up to 8 Ct |
| xk1_bit4, xk2_bit3 | trim_n2_p2_h0p42_l0p15 | trim bits of 16 Ct |
| xk2_bit4, xk2_bit5 | trim_n4_p4_h1p2_l0p15 | trim bits of 32 and 64 Ct |

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal |
| VCM | input | analog ground, 0.55 V |
| IBIAS | input | reference current into the block |
| VIN | input | filter input |
| VOUT | output | bandpass output |
| VLP | output | lowpass output of integrator A |
| P1, P1B, P1E, P1EB, P2, P2B, P2E, P2EB | input | two-phase clock with early copies |
| K1T0 to K1T4, K2T0 to K2T5, K3T0 to K3T3 | input | static trim codes |
| K1T0B to K1T4B, K2T0B to K2T5B, K3T0B to K3T3B | input | complements of the trim codes |

Every pin is labelled on metal 3 at the block's left edge. The trim bits hold no inverter, so each code comes with its complement, which the system drives from the same register. The pin list of the architecture has the codes alone. Its CI time section calls for the complement pins when the extracted transient takes more than 25 s, which it did.

## Layout

The capacitor array sits at the right of the block. Its top nets leave it on metal 5 at its left side and its bottom nets on metal 1 at its right side. The two OTAs stand mirrored in a column at the left of the array, with their inputs facing it, and the bias network stands below them. The switches and the trim bits stand in one row below the array, with VDD on top and VSS at the bottom.

A channel of metal 3 tracks runs below the array and the amplifier column, one track a net, with the virtual grounds VGA and VGB each between VSS or VCM and a top-plate net. Every terminal reaches its track by a metal 4 column of its own, so no two nets meet on one layer. The clock, code and complement lines run on a second channel below the switch row, on the side away from the array, and the switches' clock pins fall to it on metal 2. Each trim bit's EN and ENB pins step right on metal 2 and drop to their tracks on a metal 4 column. No clock line runs beside a virtual ground.

Every net that a bench sets at the start of a transient or probes is labelled in the top cell, so the merged extraction keeps the schematic's names.

## Results

The figures below are from `signoff run signoff/sc_biquad.toml` within `.ci/run` on a clean clone of commit 80fd288, on the merged extraction of the layout, with the trimmed figures after the calibrate bench's own trim at each corner. `signoff sim signoff/sc_biquad.toml calibrate --corner tt --samples 0` at commit aecc70a, whose layout is the same, gave the same tt figures to every printed digit but the transient's time.

| corner | f0 untrimmed | Q untrimmed | gain untrimmed | codes K1, K2, K3 | f0 trimmed | Q trimmed | gain trimmed | solver gap |
|---|---|---|---|---|---|---|---|---|
| tt | -1.03% | -10.19% | -1.04 dB | 24, 27, 2 | -0.05% | +1.11% | -0.08 dB | 0 |
| ss_cold | -0.18% | -12.23% | -1.20 dB | 20, 28, 2 | +0.09% | -1.07% | -0.17 dB | 1 |
| ss_hot | -2.10% | -22.23% | -2.17 dB | 31, 23, 1 | +0.02% | -1.19% | -0.23 dB | 0 |
| ff_cold | -1.40% | -4.41% | -0.57 dB | 18, 37, 3 | +0.10% | +0.47% | -0.26 dB | 0 |
| ff_hot | -2.14% | -9.58% | -1.00 dB | 31, 25, 3 | -0.07% | -1.91% | -0.46 dB | 0 |
| ss_cold at 11 uA | +0.45% | -8.24% | -0.83 dB | 16, 30, 2 | +0.03% | +2.04% | +0.14 dB | 1 |
| ss_hot at 11 uA | -0.82% | -15.60% | -1.51 dB | 26, 23, 2 | -0.12% | -3.02% | -0.34 dB | 1 |

Over the 40 mismatch samples at tt, each trimmed on its own, the trimmed f0 has a mean of +0.02%, a sigma of 0.07% and a worst of +0.19%, the trimmed Q a mean of +0.61%, a sigma of 1.15% and a worst of +2.41%, and the trimmed peak gain a worst of -0.35 dB. The codes lay between 22 and 26 for K1, 25 and 29 for K2 and 2 and 3 for K3, and the solver gap was 1 LSB in 23 samples and 0 in 17.

| figure | value |
|---|---|
| supply current, VDD and IBIAS, 0.15 V peak input at f0 | 250.5 uA at ss_cold to 306.6 uA at ff_cold |
| bounding box | 102,356 um2 |

The supply current is that of the two OTAs, the bias network and IBIAS. At tt, `signoff sim signoff/sc_biquad.toml supply --corner tt --schematic` gave 278.65 uA at commit 3fa3124, against 278.72 uA summed from the OTA configuration's supply bench (two OTAs of 119.36 uA, the bias network's 30.01 uA and 10 uA of IBIAS). The switches' gate charge and the trim codes come from the sources of the testbench and are not counted.

The untrimmed figures miss the stretch rows at most corners (see the pending list), and the trim takes every corner and sample inside the binding rows. K1 lands on 31, the top of its bank, at both hot corners, and K3 on 1 at ss_hot, so the trim has little headroom left there (see "Extracted loss and trim headroom" in the architecture).
