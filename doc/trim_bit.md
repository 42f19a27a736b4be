# Trim bit

## Design

One bit of a trim bank of the biquad. A transmission gate of an nfet_01v8 and a pfet_01v8, one finger each, joins the bit's bottom plates BIT to the branch bottom node SIG while EN is high. An nfet_01v8 of 0.42 um holds BIT at VCM while EN is low. The cell carries its own inverter (nfet 0.5 um, pfet 1 um), so the bit is one pin EN, and its output ENB drives the gate's pfet and the hold nfet. Every device is 0.15 um long, as in lib/trim_bit.spice.

The generator is lib/trim_bit.tcl. It draws the gate and its inverter with the procedures of lib/transmission_gate.tcl (the cell tg_n5_p5_l0p15_f1_inv is drawn the same way), and adds the hold nfet under the inverter nfet in the inverter's column, with their tap rings joined on metal 1. The cell is therefore as narrow as the gate, 6.04 um, whatever the size: fifteen bits stand in a row in the biquad. VDD runs along the top on metal 1 and VSS along the bottom. The hold nfet's drain joins the BIT port on metal 2, its source leaves on metal 1 to the VCM port, and its gate takes ENB down on metal 2 from the inverter's output.

The heights differ by size (see below), so the rails of a row of mixed sizes line up only at the bottom unless the row pads them.

## Ports

| port | layer | meaning |
|---|---|---|
| SIG | metal 3 | the branch bottom node, the gate's signal side |
| BIT | metal 3 | the bottom plates of the bit's group of trim units |
| VCM | metal 3 | analog ground, 0.55 V, which holds BIT while the bit is off |
| EN | metal 1 | the bit's static code, high to join BIT to SIG |
| VDD | metal 1 | pfet bodies and the inverter's supply, the top rail |
| VSS | metal 1 | nfet bodies and the inverter's ground, the bottom rail |

## Parameters

The table is printed by `tclsh doc/parameters.tcl trim_bit` from the generator's defaults. Widths run from 1 um (a single finger carries two straps) to 8 um, and the length from 0.15 um to 0.5 um, all on the 5 nm grid. The hold nfet and the inverter are fixed at the sizes of lib/trim_bit.spice.

| parameter | default | meaning |
|---|---|---|
| wn | 1 | signal-side nfet width in um, one finger |
| wp | 1 | signal-side pfet width in um, one finger |
| l | 0.15 | gate length of every device in um |

## Generated cells

| cell | use in blocks/sc_biquad/sc_biquad.spice | largest group, high cap corner | size |
|---|---|---|---|
| trim_n1_p1_l0p15 | K1 bits 0 to 3, K2 bits 0 to 2, K3 bits 0 to 3: groups of 1 to 8 Ct | 8 Ct, 27.7 fF | 6.04 um by 7.70 um |
| trim_n2_p2_l0p15 | K1 bit 4, K2 bit 3: groups of 16 Ct | 16 Ct, 55.3 fF | 6.04 um by 8.70 um |
| trim_n4_p4_l0p15 | K2 bits 4 and 5: groups of 32 and 64 Ct | 64 Ct, 221.2 fF | 6.04 um by 12.29 um |

A Ct is 2.23 fF/um2 times (1.245 um)^2, 3.457 fF, at the high cap corner.

## Characterisation

`signoff run signoff/primitives.toml --only drc,lvs` finds each cell clean on the full DRC deck and matched to lib/trim_bit.spice in LVS (5 devices and 6 ports). The figures below are from `signoff sim signoff/primitives.toml trim_resistance_nN --corner C` at each of the five corners of the locked limits, on the extracted layout (build/merged). The benches bench/trim_resistance_n1.sp, _n2.sp and _n4.sp hold SIG at the node voltage and BIT 5 mV below it with EN high, and then, with EN low, VCM at 0.55 V and BIT 5 mV below it. The time constants take the size's largest group at the high cap corner at every corner.

| row | figure | limit | worst | corner | met |
|---|---|---|---|---|---|
| trim_n1_resistance | on-resistance at 0.70 V, enabled | at most 54200 Ohm | 24744 Ohm | ss_cold | yes |
| trim_n1_hold_tau | hold nfet, BIT to VCM at 0.55 V, with 8 Ct | at most 1.5 ns | 0.409 ns | ss_cold | yes |
| trim_n2_resistance | on-resistance at 0.70 V, enabled | at most 27100 Ohm | 7552 Ohm | ss_cold | yes |
| trim_n2_hold_tau | hold nfet with 16 Ct | at most 1.5 ns | 0.817 ns | ss_cold | yes |
| trim_n4_resistance | on-resistance at 0.70 V, enabled | at most 6780 Ohm | 2881 Ohm | ss_cold | yes |
| trim_n4_hold_tau | hold nfet with 64 Ct | at most 1.5 ns | 3.268 ns | ss_cold | no |

Each signal row's bound is 1.5 ns, half of the K2 pair's settling budget, over the size's largest group at the high cap corner. The hold nfet of the 4 um bit misses its row at the slow corners, because the 0.42 um device of lib/trim_bit.spice is sized for the small groups. The miss is listed in signoff/pending.

| cell | corner | r at 0.40 V | r at 0.55 V | r at 0.70 V | tau at 0.70 V | hold r at 0.55 V | hold tau |
|---|---|---|---|---|---|---|---|
| trim_n1_p1_l0p15 | tt | 1218 Ohm | 1614 Ohm | 2594 Ohm | 0.072 ns | 4518 Ohm | 0.125 ns |
| trim_n1_p1_l0p15 | ss_cold | 1684 Ohm | 3466 Ohm | 24744 Ohm | 0.684 ns | 14774 Ohm | 0.409 ns |
| trim_n1_p1_l0p15 | ss_hot | 2457 Ohm | 3891 Ohm | 9164 Ohm | 0.253 ns | 12983 Ohm | 0.359 ns |
| trim_n1_p1_l0p15 | ff_cold | 694 Ohm | 822 Ohm | 1056 Ohm | 0.029 ns | 2304 Ohm | 0.064 ns |
| trim_n1_p1_l0p15 | ff_hot | 1115 Ohm | 1293 Ohm | 1562 Ohm | 0.043 ns | 3283 Ohm | 0.091 ns |
| trim_n2_p2_l0p15 | tt | 573 Ohm | 745 Ohm | 1146 Ohm | 0.063 ns | 4518 Ohm | 0.250 ns |
| trim_n2_p2_l0p15 | ss_cold | 752 Ohm | 1418 Ohm | 7552 Ohm | 0.418 ns | 14774 Ohm | 0.817 ns |
| trim_n2_p2_l0p15 | ss_hot | 1088 Ohm | 1658 Ohm | 3685 Ohm | 0.204 ns | 12983 Ohm | 0.718 ns |
| trim_n2_p2_l0p15 | ff_cold | 338 Ohm | 398 Ohm | 506 Ohm | 0.028 ns | 2304 Ohm | 0.127 ns |
| trim_n2_p2_l0p15 | ff_hot | 539 Ohm | 620 Ohm | 741 Ohm | 0.041 ns | 3283 Ohm | 0.182 ns |
| trim_n4_p4_l0p15 | tt | 275 Ohm | 354 Ohm | 535 Ohm | 0.118 ns | 4518 Ohm | 0.999 ns |
| trim_n4_p4_l0p15 | ss_cold | 358 Ohm | 641 Ohm | 2881 Ohm | 0.637 ns | 14774 Ohm | 3.268 ns |
| trim_n4_p4_l0p15 | ss_hot | 498 Ohm | 749 Ohm | 1662 Ohm | 0.368 ns | 12983 Ohm | 2.872 ns |
| trim_n4_p4_l0p15 | ff_cold | 153 Ohm | 177 Ohm | 223 Ohm | 0.049 ns | 2304 Ohm | 0.510 ns |
| trim_n4_p4_l0p15 | ff_hot | 262 Ohm | 300 Ohm | 358 Ohm | 0.079 ns | 3283 Ohm | 0.726 ns |

As for the transmission gate, the on-resistance rises steeply above 0.55 V at the slow cold corner, most for the narrowest gate.
