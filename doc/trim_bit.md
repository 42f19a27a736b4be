# Trim bit

## Design

One bit of a trim bank of the biquad. A transmission gate of an nfet_01v8 and a pfet_01v8, one finger each, joins the bit's bottom plates BIT to the branch bottom node SIG while EN is high and ENB low. An nfet_01v8 holds BIT at VCM while ENB is high. The code and its complement come in on two pins, so the bit holds three devices, each 0.15 um long, as in lib/trim_bit.spice. The hold nfet is 0.42 um wide in the bits of groups up to 16 Ct and 1.2 um wide in the 4 um bit, whose groups are 32 and 64 Ct.

The generator is lib/trim_bit.tcl. It draws the gate with the procedures of lib/transmission_gate.tcl, without the inverter, and adds the hold nfet in a column right of the gate's clock column, its tap ring level with the gate nfet's at the bottom, so that one VSS rail along the bottom and one VDD rail along the top serve the cell. The cell is 6.045 um wide at every size, so fifteen bits stand in a row in the biquad. The hold nfet's drain joins the BIT port on metal 2, its source leaves on metal 1 to the VCM port at the cell's right side, and its gate takes ENB on metal 2 from the lower end of the pfet's gate column.

The heights differ by size (see below), so the rails of a row of mixed sizes line up only at the bottom unless the row pads them.

## Ports

| port | layer | meaning |
|---|---|---|
| SIG | metal 3 | the branch bottom node, the gate's signal side |
| BIT | metal 3 | the bottom plates of the bit's group of trim units |
| VCM | metal 3 | analog ground, 0.55 V, which holds BIT while the bit is off |
| EN | metal 1 | the bit's static code, high to join BIT to SIG |
| ENB | metal 1 | the complement of EN |
| VDD | metal 1 | pfet bodies, the top rail |
| VSS | metal 1 | nfet bodies, the bottom rail |

## Parameters

The table is printed by `tclsh doc/parameters.tcl trim_bit` from the generator's defaults. The signal-side widths run from 1 um (a single finger carries two straps) to 8 um, the hold nfet's width from 0.42 um to 2 um, and the length from 0.15 um to 0.5 um, all on the 5 nm grid.

| parameter | default | meaning |
|---|---|---|
| wn | 1 | signal-side nfet width in um, one finger |
| wp | 1 | signal-side pfet width in um, one finger |
| wh | 0.42 | hold nfet width in um, one finger |
| l | 0.15 | gate length of every device in um |

## Generated cells

| cell | use in blocks/sc_biquad/sc_biquad.spice | largest group, high cap corner | size |
|---|---|---|---|
| trim_n1_p1_h0p42_l0p15 | K1 bits 0 to 3, K2 bits 0 to 2, K3 bits 0 to 3, groups of 1 to 8 Ct | 8 Ct, 27.7 fF | 6.045 um by 6.235 um |
| trim_n2_p2_h0p42_l0p15 | K1 bit 4, K2 bit 3, groups of 16 Ct | 16 Ct, 55.3 fF | 6.045 um by 8.235 um |
| trim_n4_p4_h1p2_l0p15 | K2 bits 4 and 5, groups of 32 and 64 Ct | 64 Ct, 221.2 fF | 6.045 um by 12.235 um |

A Ct is 2.23 fF/um2 times (1.245 um)^2, 3.457 fF, at the high cap corner.

## Characterisation

`signoff run signoff/primitives.toml` at commit aecc70a finds each cell clean on the full DRC deck and matched to lib/trim_bit.spice in LVS (3 devices and 7 ports). The figures below are from the spec check of that run, on the extracted layout (build/merged), at each of the five corners of the locked limits. The benches bench/trim_resistance_n1.sp, _n2.sp and _n4.sp hold SIG at the node voltage and BIT 5 mV below it with EN high and ENB low, and then, with EN low and ENB at VDD, VCM at 0.55 V and BIT 5 mV below it. The time constants take the size's largest group at the high cap corner at every corner.

| row | figure | limit | worst | corner | met |
|---|---|---|---|---|---|
| trim_n1_resistance | on-resistance at 0.70 V, enabled | at most 54200 Ohm | 24744 Ohm | ss_cold | yes |
| trim_n1_hold_tau | hold nfet, BIT to VCM at 0.55 V, with 8 Ct | at most 1.5 ns | 0.409 ns | ss_cold | yes |
| trim_n2_resistance | on-resistance at 0.70 V, enabled | at most 27100 Ohm | 7552 Ohm | ss_cold | yes |
| trim_n2_hold_tau | hold nfet with 16 Ct | at most 1.5 ns | 0.817 ns | ss_cold | yes |
| trim_n4_resistance | on-resistance at 0.70 V, enabled | at most 6780 Ohm | 2881 Ohm | ss_cold | yes |
| trim_n4_hold_tau | hold nfet with 64 Ct | at most 1.5 ns | 0.679 ns | ss_hot | yes |

Each row's bound is 1.5 ns, half of the K2 pair's settling budget, over the size's largest group at the high cap corner. The 1.2 um hold nfet has 5.5 times less resistance than the 0.42 um one at ss_cold, where the width alone gives 2.9 times, because the narrowest device also has the highest threshold.

| cell | corner | r at 0.40 V | r at 0.55 V | r at 0.70 V | tau at 0.70 V | hold r at 0.55 V | hold tau |
|---|---|---|---|---|---|---|---|
| trim_n1_p1_h0p42_l0p15 | tt | 1218 Ohm | 1614 Ohm | 2594 Ohm | 0.072 ns | 4518 Ohm | 0.125 ns |
| trim_n1_p1_h0p42_l0p15 | ss_cold | 1684 Ohm | 3466 Ohm | 24744 Ohm | 0.684 ns | 14774 Ohm | 0.409 ns |
| trim_n1_p1_h0p42_l0p15 | ss_hot | 2457 Ohm | 3891 Ohm | 9164 Ohm | 0.253 ns | 12983 Ohm | 0.359 ns |
| trim_n1_p1_h0p42_l0p15 | ff_cold | 694 Ohm | 822 Ohm | 1056 Ohm | 0.029 ns | 2304 Ohm | 0.064 ns |
| trim_n1_p1_h0p42_l0p15 | ff_hot | 1115 Ohm | 1293 Ohm | 1562 Ohm | 0.043 ns | 3283 Ohm | 0.091 ns |
| trim_n2_p2_h0p42_l0p15 | tt | 573 Ohm | 745 Ohm | 1146 Ohm | 0.063 ns | 4518 Ohm | 0.250 ns |
| trim_n2_p2_h0p42_l0p15 | ss_cold | 752 Ohm | 1418 Ohm | 7552 Ohm | 0.418 ns | 14774 Ohm | 0.817 ns |
| trim_n2_p2_h0p42_l0p15 | ss_hot | 1088 Ohm | 1658 Ohm | 3685 Ohm | 0.204 ns | 12983 Ohm | 0.718 ns |
| trim_n2_p2_h0p42_l0p15 | ff_cold | 338 Ohm | 398 Ohm | 506 Ohm | 0.028 ns | 2304 Ohm | 0.127 ns |
| trim_n2_p2_h0p42_l0p15 | ff_hot | 539 Ohm | 620 Ohm | 741 Ohm | 0.041 ns | 3283 Ohm | 0.182 ns |
| trim_n4_p4_h1p2_l0p15 | tt | 275 Ohm | 354 Ohm | 535 Ohm | 0.118 ns | 1307 Ohm | 0.289 ns |
| trim_n4_p4_h1p2_l0p15 | ss_cold | 358 Ohm | 641 Ohm | 2881 Ohm | 0.637 ns | 2678 Ohm | 0.592 ns |
| trim_n4_p4_h1p2_l0p15 | ss_hot | 498 Ohm | 749 Ohm | 1662 Ohm | 0.368 ns | 3068 Ohm | 0.679 ns |
| trim_n4_p4_h1p2_l0p15 | ff_cold | 153 Ohm | 177 Ohm | 223 Ohm | 0.049 ns | 677 Ohm | 0.150 ns |
| trim_n4_p4_h1p2_l0p15 | ff_hot | 262 Ohm | 300 Ohm | 358 Ohm | 0.079 ns | 1067 Ohm | 0.236 ns |

As for the transmission gate, the on-resistance rises steeply above 0.55 V at the slow cold corner, most for the narrowest gate.
