# Transmission gate

## Design

The gate is an nfet_01v8 and a pfet_01v8 in parallel between A and B, each drawn by the kit's device generator with its own tap ring. Both devices have the same number of fingers. Their source and drain columns alternate between an A strap and a B strap on metal 2, and each strap ends on a metal 3 port column. A clocked gate takes its two gate signals from CK and CKB. A static gate, drawn with `inverter 1`, carries its own inverter, so that one enable pin EN drives both gates.

The generator is lib/transmission_gate.tcl and the subcircuits are in lib/transmission_gate.spice.

## Ports

| port | layer | meaning |
|---|---|---|
| A, B | metal 3 | the two switched terminals |
| CK | metal 1 | nfet gate of a clocked gate |
| CKB | metal 1 | pfet gate of a clocked gate |
| EN | metal 1 | enable of a static gate, in place of CK and CKB |
| VDD | metal 1 | pfet body, and the inverter's supply |
| VSS | metal 1 | nfet body, and the inverter's ground |

## Parameters

The table is printed by `tclsh doc/parameters.tcl transmission_gate` from the generator's defaults.

| parameter | default | meaning |
|---|---|---|
| wn | 10 | nfet width in um, summed over its fingers |
| wp | 10 | pfet width in um, summed over its fingers |
| l | 0.15 | gate length of both devices in um |
| nf | 4 | fingers of each device |
| inverter | 0 | 1 draws an inverter, so that one static enable EN drives both gates |

## Generated cells

| cell | use | size |
|---|---|---|
| tg_n20_p20_l0p15_f4 | K2 branch switch | 4.93 um by 14.29 um |
| tg_n10_p10_l0p15_f2 | switch of the K1, K0 and K3 branches | 3.97 um by 14.29 um |
| tg_n5_p5_l0p15_f1_inv | static switch with its own inverter, not used in the biquad | 6.02 um by 14.29 um |

## Characterisation

Each figure is the worst over the five corners of the locked limits, simulated by `signoff run signoff/primitives.toml` on the extracted layout at the commit that last changed this page. The benches hold A at the node voltage and B 5 mV below it, with the gate fully on.

| row | bench | figure | limit | worst | corner |
|---|---|---|---|---|---|
| tg_k2_tau | bench/tg_resistance_k2.sp | two gates in series with the K2 branch's 1.2 pF, at 0.70 V | at most 3 ns | 1.29 ns | ss_cold |
| tg_k1_resistance | bench/tg_resistance_k1.sp | on-resistance at 0.70 V | at most 2880 Ohm | 1073 Ohm | ss_cold |
| tg_trim_resistance | bench/tg_resistance_trim.sp | on-resistance at 0.70 V, enabled | at most 6800 Ohm | 2146 Ohm | ss_cold |

At the slow cold corner the on-resistance rises steeply above 0.70 V, which is why every switched node of the biquad is kept between 0.40 V and 0.70 V.
