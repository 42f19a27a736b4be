# Differential pair

## Design

The pair is two matched transistors A and B with a common source, drawn as one row of two-finger units inside a guard ring. Each unit shares its drain column between its two fingers and has its sources at both ends, so every source column of the row belongs to the common source. The units follow the interdigitation pattern, ABBA by default, repeated until each device has its fingers, and a dummy unit stands at each end of the row. The dummies' sources and drains join S and their gates join the body B, so they are off.

Three metal 2 straps cross the contact columns, S in the middle, D1 below it and D2 above it, a quarter of the column apart rather than at the least metal 2 spacing. On the OTA's pair this took 10 fF off the 60 fF that the extraction gives between each drain and the common source, most of which lies between the contact columns. The gate pads of A face up and those of B face down, and each row of pads is joined by a metal 1 rail with a metal 2 line of its own. Every line runs out through the ring on both sides. A p-channel pair sits in an n-tap ring whose well covers the whole pair, and an n-channel pair in a p-tap ring. The ring is the body B.

The generator is lib/differential_pair.tcl and the subcircuits are in lib/differential_pair.spice. The row of units is drawn with the helpers in lib/units.tcl and the ring with the guard ring's procedure.

## Ports

| port | layer | meaning |
|---|---|---|
| D1, D2 | metal 2 | drains of A and B |
| G1, G2 | metal 2 | gates of A and B |
| S | metal 2 | common source |
| B | metal 1 | body, the guard ring |

## Parameters

The table is printed by `tclsh doc/parameters.tcl differential_pair` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| type | pfet_01v8_lvt | kit device, one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt |
| w | 4 | finger width in um |
| l | 0.5 | gate length in um |
| fingers | 8 | fingers of each device |
| pattern | ABBA | order of the two-finger units of devices A and B, repeated until each has its fingers |
| dummies | 2 | dummy fingers at each end of the row |

The finger is at least 1.4 um wide, so that the three straps cross every contact column, and the pattern holds as many units of A as of B.

## Generated cells

| cell | use | size |
|---|---|---|
| pair_plvt_w7_l0p6_f56_abba_d2 | the OTA's input pair, 56 fingers of 7 um by 0.6 um a device | 137.63 um by 10.15 um |
| pair_n_w4_l1_f8_abba_d2 | an n-channel pair of the library, 8 fingers of 4 um by 1 um a device | 32.95 um by 6.70 um |

The OTA's pair has its body on its common source, because a body at VDD would raise the threshold and take the tail source's headroom at the slow cold corner. Its fingers are 7 um wide, so that one finger and a group of fingers fall in the same model bin of the kit, which picks the bin from an instance's whole width.

## Sizing of the OTA's pair

The OTA's settling row asks for an error of 0.3% 44 ns after a step, with a feedback factor of 0.55 and 2.4 pF in all. A single pole meets it with gm = ln(1/0.003) 2.4 pF / (0.55 44 ns) = 576 uS. At the slow corners' 9 uA of IBIAS the OTA's tail carries 81 uA, 40.5 uA a device. At the slow hot corner the device then works close to its weak-inversion limit, where gm follows the current and hardly the size, so the pair is wide and the tail takes 90 uA of the OTA's 120 uA at 10 uA of IBIAS.

At 7.5 uA of IBIAS, the slow corners' figure before the IBIAS window narrowed, the tail carries 67.5 uA and the pair reaches only 494 uS at the fast hot corner. No size meets 576 uS there, and that row is printed only.

## Offset budget

The biquad's signal nodes swing 0.15 V about VCM up to 0.40 V and 0.70 V, where the switches and the OTA's output range end. At DC an offset Vos of OTA A moves V2 by -Vos, and one of OTA B moves V1 by about 1.08 Vos, so an offset takes range from one end. The OTA may move the nodes by 10 mV at three sigma, a sigma of 3.1 mV. The pair takes 2.0 mV of it, and the folding sinks and the load the remaining 2.4 mV.

## Characterisation

Each figure is from `signoff run signoff/primitives.toml` on the merged extraction of the layout at the commit that last changed this page. bench/pair_offset.sp holds both drains at 0.2 V, the folding node's level, and feeds the common source from an ideal tail current. The offset is the gate difference at which the drain currents are equal, and gm is the change of the drain current difference over a 1 mV step of the input. bench/pair_n_offset.sp does the same for the n-channel pair with 20 uA of tail, drains at 1.2 V and gates at 0.9 V.

| row | figure | limit | worst | where |
|---|---|---|---|---|
| pair_offset | input offset, sigma of 40 mismatch samples | at most 2.0 mV | 1.08 mV | tt |
| pair_gm | gm at 81 uA of tail | at least 576 uS | 580 uS | ff_hot (589 uS at ss_hot) |
| pair_gm_low_ibias (printed only) | gm at 67.5 uA of tail | at least 576 uS | 494 uS | ff_hot (501 uS at ss_hot) |
| pair_n_offset (printed only) | input offset of the n-channel pair, sigma of 40 samples | at most 2.0 mV | 1.12 mV | tt |

The kit's mismatch figure for the standard pfet, 4.2 mV of threshold at 4 um by 0.5 um, scales by the square root of the area to 0.55 mV of pair offset for 392 um by 0.6 um a device. The low-threshold device's own figure is not among the project's measured kit facts, and the simulated 1.08 mV is 2.0 times that estimate. A 40-sample sigma has a sampling error of about 11%. Runs of 300 samples with `signoff sim signoff/primitives.toml pair_offset --samples 300` gave 1.03 mV on the merged netlist and 0.93 mV on signoff's own extraction (see the design review, T3).
