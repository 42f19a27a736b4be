# Cascoded current mirror

## Design

The mirror is of the wide-swing kind. Every mirror device has its gate on the gate line IN, which in a mirror with an input branch is the drain of the input branch's cascode. Every cascode has its gate on CB, a bias voltage that the bias network makes. Each branch is a number of two-finger units of the mirror device with a number of two-finger units of the cascode above them, and the ratio of each output to the input is the ratio of their mirror units.

The mirror devices form the lower row and the cascodes the upper row, each row interleaved on its own so that every branch's centroid lies as near the middle as whole units allow, with a dummy unit at each end. Each row is interleaved apart because a folded branch has fewer cascode units than mirror units. The mirror devices' sources run down to the guard ring, which is the rail. The middle columns of both rows meet their branch's metal 3 line between the rows, which joins the branch's middle node. The cascodes' drains rise to a metal 2 strap for each branch above the upper row. A bank of outputs without an input branch takes its gate line IN from a mirror elsewhere, and a folded bank brings out each output's middle node as MID, where the input pair's drain joins it.

The generator is lib/cascode_mirror.tcl and the subcircuits are in lib/cascode_mirror.spice. The rows are drawn with the helpers in lib/units.tcl and the ring with the guard ring's procedure.

## Ports

| port | layer | meaning |
|---|---|---|
| IN | metal 2, or metal 3 for a bank without an input branch | input branch and gate line of the mirror devices |
| OUT, or OUT1 to OUT4 | metal 2 | drains of the output cascodes |
| MID, or MID1 to MID4 | metal 3 | middle node of each output, with taps only |
| CB | metal 3 | gate line of the cascodes |
| VSS or VDD | metal 1 | rail and body, the guard ring |

## Parameters

The table is printed by `tclsh doc/parameters.tcl cascode_mirror` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| type | nfet_01v8 | kit device of the mirror, nfet_01v8 or pfet_01v8 |
| w | 2 | finger width of the mirror devices in um |
| l | 1 | gate length of the mirror devices in um |
| ctype | nfet_01v8 | kit device of the cascodes, of the mirror's polarity, standard or low threshold |
| cw | 2 | finger width of the cascodes in um |
| cl | 0.5 | gate length of the cascodes in um |
| input | 1 1 | two-finger units of the input branch, mirror and cascode, or 0 0 for a bank of outputs whose gate line IN comes from a mirror elsewhere |
| outputs | {1 1} | two-finger units of each output branch, mirror and cascode, so the ratio of each to the input |
| taps | 0 | 1 brings out the node between each output's mirror device and its cascode, for a folded branch |
| dummies | 2 | dummy fingers at each end of each row |

Both gate lengths are at least 0.35 um, because the gate vias at the row ends keep clear of the middle links only on gate pads of that length or longer.

## Generated cells

The cells are those of the OTA and of the bias network that feeds it. The OTA is planned at 120 uA at 10 uA of IBIAS, with 90 uA in the tail and 15 uA in each output branch, and every finger is 7 um wide.

| cell | use | units, mirror and cascode | size |
|---|---|---|---|
| mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2 | the OTA's folding sinks, 60 uA each, with their low-threshold folding cascodes | 6 and 2 a side | 46.11 um by 19.21 um |
| mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2 | the OTA's tail source, 90 uA | 18 and 18 | 45.31 um by 18.57 um |
| mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2 | the OTA's load, 15 uA a side | 1 and 3 a branch | 19.63 um by 19.66 um |
| mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2 | the bias network's n reference, from IBIAS to the p reference and the CBP diode | 1 and 2 a branch | 27.27 um by 20.30 um |
| mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2 | the bias network's p reference, to the CBN diode | 2 and 2 a branch | 15.35 um by 19.66 um |

The folding cascodes carry only the branch's 15 uA in two units, 7.5 uA a unit against the reference cascode's 5 uA. Their gate capacitance sits on the folding node, whose pole sets the OTA's phase margin, and the higher density costs about 0.7% of sink current. The load's mirror devices are one unit a side for the same reason, since their gates load the mirror's input node, and its cascodes keep three units at the tail's density of 5 uA a unit. In the n reference mirror each branch has a single mirror unit, so its three branches' centroids lie one pitch apart, as the build report gives.

## Budgets behind the rows

The OTA's core at 120 uA scales to 132 uA at the fast corners' 11 uA of IBIAS, 2.3% under the OTA's 135 uA supply row, so each mirror's ratio error is held within 2%. At 0.40 V and 0.70 V the OTA's gain must stay within 1 dB of a peak of at least 60 dB. With the input pair's least gm of 576 uS that needs 1.55 MOhm at the output, 3.1 MOhm from each side. The tail node follows the input common mode, and over the 0.30 V between the ends of the input common-mode rows a 1% change of the 90 uA tail needs 0.33 MOhm.

## Characterisation

Each figure is from `signoff run signoff/primitives.toml` on the extracted layouts at the commit that last changed this page, the worst over the five corners. The benches feed the input branches from ideal currents and make the cascode biases with kit diodes (nfet 7 um by 6 um twice for CBN, pfet 7 um by 4 um twice for CBP, each at 10 uA) in place of the bias network's own diodes. The output resistance is the change of voltage over the change of current between 25 mV below and above the output voltage.

| row | bench | output at | limit | worst | corner |
|---|---|---|---|---|---|
| sink_ratio_error | bench/mirror_sink.sp, with the OTA's input pair on the folding nodes and 90 uA of tail | 0.40 V | within 2% | -0.74% | ss_hot |
| sink_rout | the same | 0.40 V | at least 3.1 MOhm | 1.65 MOhm (not met) | ff_hot |
| bias_pmos_ratio_error | the same, n reference mirror | 0.8 V below the supply | within 2% | 0.16% | ff_cold |
| bias_cbp_ratio_error | the same, n reference mirror | 0.25 V | within 2% | -0.69% | ff_hot |
| tail_ratio_error | bench/mirror_tail.sp | 0.45 V below the supply | within 2% | -0.12% | ss_cold |
| tail_rout | the same | 0.45 V below the supply | at least 0.33 MOhm | 1.17 MOhm | ff_hot |
| bias_cbn_ratio_error | the same, p reference mirror | 0.6 V | within 2% | 0.07% | ff_hot |
| load_ratio_error | bench/mirror_load.sp | 0.70 V | within 2% | 0.09% | ff_hot |
| load_rout | the same | 0.70 V | at least 3.1 MOhm | 28.6 MOhm | ss_cold |

The folding sink misses its output resistance at every corner, from 1.65 MOhm to 2.23 MOhm. At 0.40 V its low-threshold cascode keeps only about 0.2 V across it, where its output conductance rises. The row stays in signoff/pending, and the OTA misses its output range for the same cause (see the OTA's datasheet).
