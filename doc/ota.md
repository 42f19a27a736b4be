# Folded-cascode OTA

## Design

The OTA is the amplifier of both integrators of the biquad. It is a single-ended folded cascode with a low-threshold PMOS input pair, NMOS folding sinks with low-threshold folding cascodes, and a cascoded PMOS load whose left branch is the input of its own mirror. A cascoded PMOS source feeds the tail. The pair's body is its own n-well on the common source, because at the slow cold corner a body at VDD would raise the pair's threshold and take the tail source's headroom.

Every current and cascode voltage comes from IBIAS through the bias network, a cell of its own that the biquad shares between its two OTAs. Each OTA bench gives the OTA a bias network of its own. The n reference mirror takes IBIAS and feeds the p reference mirror and the CBP diode. The p reference feeds the CBN diode. The gate line of the n reference is IBIAS itself, and it is the OTA's VGN.

The netlists are blocks/ota/ota.spice and blocks/ota/bias_network.spice, and the layouts are drawn by blocks/ota/ota.tcl and blocks/ota/bias_network.tcl from the library's cells alone. The currents below are those of the typical corner at 10 uA of IBIAS.

| instance | cell | devices | current |
|---|---|---|---|
| xpair | pair_plvt_w7_l0p6_f56_abba_d2 | pfet_01v8_lvt, 56 fingers of 7 um by 0.6 um a side | 45 uA a side |
| xtail | mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2 | pfet_01v8, 18 units and 18 cascode units | 90 uA |
| xsink | mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2 | nfet_01v8 sinks of 6 units, nfet_01v8_lvt cascodes of 2 units a side | 60 uA a sink, 15 uA a cascode |
| xload | mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2 | pfet_01v8, 1 unit and 3 cascode units a side | 15 uA a side |

| instance of the bias network | cell | use |
|---|---|---|
| xreference_n | mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2 | IBIAS in, 10 uA to the p reference and 10 uA to the CBP diode |
| xreference_p | mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2 | VGP, 10 uA to the CBN diode |
| xdiode_cbn | mos_n_w7_l6_u1_diode_d2 | CBN |
| xdiode_cbp | mos_p_w7_l4_u1_diode_d2 | CBP |
| xstart | mos_n_w1_l1_u1_d2 | start-up follower from VDD to CBN, gate on IBIAS |
| xdecouple_vgn, xdecouple_cbn | mos_n_w7_l4_u2_capacitor_d0 | about 0.9 pF of gate on IBIAS and CBN to VSS |
| xdecouple_vgp, xdecouple_cbp | mos_p_w7_l4_u2_capacitor_d0 | about 0.9 pF of gate on VGP and CBP to VDD |

The tail takes six times the current of each output branch, which raises the pair's gm for the settling row. The folding cascodes and the load's mirror devices are kept small, two units and one unit a side. Their gates load the folding nodes and the load mirror's input, whose poles set the phase margin, and with three units each the extracted OTA had 56.3 degrees at ss_hot_ibias_high. The bias lines carry MOS decoupling because a step at the output kicks them through the tail and cascode overlaps.

The layout has the tail and load mirrors hanging from the VDD rail, the pair in the middle and the sinks standing on the VSS rail, inside an outer p-tap ring to VSS. Each drain line of the pair is tapped beside its middle and falls in metal 4 onto its folding line in the sink, the two taps mirroring each other. The OTA is 141.1 um by 56.2 um (7,973 um2), set by the pair's row, and the bias network 90.2 um by 51.7 um (4,696 um2).

## Ports

| port of ota | layer | meaning |
|---|---|---|
| VDD, VSS | metal 3 | supply rails across the top and bottom |
| INP | metal 3, left | non-inverting input |
| INN | metal 3, left | inverting input |
| OUT | metal 3, right | output |
| VGP | metal 3, left | gate line of the tail source |
| VGN | metal 3, left | gate line of the folding sinks, IBIAS of the bias network |
| CBP | metal 3, right | cascode bias of the tail and the load |
| CBN | metal 3, right | cascode bias of the folding cascodes |

| port of bias_network | layer | meaning |
|---|---|---|
| VDD, VSS | metal 3 | supply rails across the top and bottom |
| IBIAS | metal 3, right | reference current in, 10 uA nominal, and the VGN line |
| VGP, CBP, CBN | metal 3, right | bias lines to the OTAs |

## Benches

Each bench feeds IBIAS with the corner's `{ibias}` and gives the OTA a bias network of its own.

| bench | deck | arrangement | figures |
|---|---|---|---|
| ac | bench/ota_ac.sp | a servo of 1 GH and 1 F closes the loop at DC only, 2 pF load, AC on INP | gain at 10 Hz, unity-gain frequency, phase margin |
| range | bench/ota_range.sp | the same with a shift source in the servo, output swept from 0.30 V to 0.80 V and input common mode from 0.35 V to 0.75 V in 10 mV steps | lowest and highest output and common mode within 1 dB of the sweep's peak gain, interpolated |
| slew | bench/ota_slew.sp | unity-gain follower, 2 pF, input steps between 0.40 V and 0.70 V | mean slope between 20% and 60% of each step, the smaller kept |
| settling | bench/ota_settling.sp | 1 pF of feedback, a source capacitor of 0.818 pF less the input capacitance measured at 1 MHz on a copy, 1.95 pF of load, a 0.1 V output step down from 0.60 V and back | error 44 ns after the start of each edge against the value 245 ns after, the larger kept |
| supply | bench/ota_supply.sp | the OTA at its operating point with its own supply source | OTA current, bias network current |
| startup | bench/ota_startup.sp | a copy powered from a 2 us ramp from 0 V, its reference limited by its supply | difference of its supply current 8 us after the ramp against a copy held at its operating point |

tests/python/test_ota_benches.py runs each bench's control section on circuits in tests/cases/ota_benches whose figures follow in closed form from their elements, with the worse or smaller edge in both orders.

## Results

Each figure is from `signoff run signoff/ota.toml` on the extracted layouts at the commit that last changed this page. The slow corners run at 1.62 V, the typical at 1.8 V and the fast at 1.98 V, with 9 uA, 10 uA and 11 uA of IBIAS. The two last columns are the slow corners at 11 uA.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold 11 uA | ss_hot 11 uA |
|---|---|---|---|---|---|---|---|---|
| dc_gain (dB) | at least 60 | 62.4 | 62.8 | 61.4 | 62.9 | 61.3 | 63.0 | 61.5 |
| unity_gain_frequency (MHz) | at least 30 | 46.8 | 48.8 | 36.8 | 58.4 | 43.8 | 58.5 | 43.9 |
| phase_margin (deg) | at least 60 | 63.5 | 63.8 | 61.5 | 64.5 | 62.2 | 63.1 | 61.0 |
| slew_rate (V/us) | at least 12 | 19.1 | 20.4 | 15.0 | 23.2 | 16.8 | 24.4 | 18.1 |
| output_low (V) | at most 0.40 | 0.556 | 0.524 | 0.585 | 0.535 | 0.610 | 0.529 | 0.598 |
| output_high (V) | at least 0.70 | 0.80 | 0.80 | 0.80 | 0.80 | 0.80 | 0.80 | 0.80 |
| input_common_mode_low (V) | at most 0.55 | 0.35 | 0.35 | 0.35 | 0.35 | 0.436 | 0.35 | 0.35 |
| input_common_mode_high (V) | at least 0.55 | 0.75 | 0.75 | 0.75 | 0.75 | 0.75 | 0.75 | 0.75 |
| settling (%) | at most 0.3 | 0.134 | 0.130 | 0.213 | 0.078 | 0.153 | 0.075 | 0.129 |
| supply_current (uA) | at most 135 | 119.4 | 107.3 | 107.3 | 131.4 | 131.4 | 131.2 | 131.2 |
| startup (%) | at most 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

A figure of 0.80 V, 0.35 V or 0.75 V is the end of its sweep, where the gain is still within 1 dB. The same run prints these figures, which no row judges.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold 11 uA | ss_hot 11 uA |
|---|---|---|---|---|---|---|---|
| rising slew rate (V/us) | 24.7 | 23.1 | 20.6 | 28.7 | 24.9 | 28.0 | 24.9 |
| bias network current, IBIAS apart (uA) | 30.0 | 27.0 | 27.0 | 33.0 | 33.0 | 32.9 | 33.0 |
| input capacitance (pF) | 0.371 | 0.341 | 0.398 | 0.356 | 0.423 | 0.346 | 0.406 |

The dc_gain_aim stretch row of 70 dB is missed by 8.7 dB at ff_hot.

The ac, range, settling and supply benches were also run on the extracted layout at four crossings outside the specification's corners, with `signoff sim` on a copy of the project whose configuration added them. At ff, 125 C and 1.62 V, at ss, -40 C and 1.98 V, and at each process with the opposite passives, every row of those benches held except output_low, which reached 0.628 V at ss, -40 C and 1.98 V. The worst other figures there were 61.1 dB of gain, 61.5 degrees of phase margin, 0.213% of settling and 131.4 uA.

The schematic alone, run by `signoff sim` with `--schematic`, has 70 to 73 degrees of phase margin and 0.43% of settling error at ss_hot, against 61.5 degrees and 0.21% on the extracted layout. The layout's capacitance on the folding nodes and the tail leaves the step response less damped, and at 44 ns the less damped response is nearer its final value. The settling row therefore holds on the extracted netlist, which signoff judges, and its margin at ss_hot depends on that damping.

## Output range

The output_low row is not met at any corner and stays in signoff/pending. The folding cascode sets the output resistance, since the load's side is more than ten times higher, and the cascode's drain resistance grows with its drain-source voltage over the whole sweep. The gain therefore peaks at the top of the sweep and falls 1 dB below that peak between 0.52 V and 0.61 V. Three trials on the schematic at ff_hot all missed, each on the earlier sizing with three-unit folding cascodes and load mirror devices, whose figure was 0.604 V.

| trial | output_low at ff_hot | cost |
|---|---|---|
| folding cascodes 2 um long | 0.607 V | phase margin 55.7 degrees |
| CBN diode 3 um long, which lowers the folding node | 0.586 V | gain 59.6 dB |
| ideal gain boost of 20 on both folding cascodes | 0.458 V, and 0.434 V at ss_hot | not a circuit |

Even an ideal booster leaves the row unmet, so the cure would be a different output stage.

## Start-up

The loop through the cascode lines has a state with no current. There IBIAS rises towards VDD, and the follower xstart lifts CBN until the mirrors conduct. In operation CBN sits 0.06 V to 0.11 V above IBIAS and the follower is off. Without it the startup bench gives 100% at tt, ss_cold and ff_hot, and the fault startup_off of signoff/ota.toml, which ties the follower's gate to its source in the schematic and the layout alike, must fail the startup row.

## Faults

| fault | patch | must fail |
|---|---|---|
| ring_gap_ota | the left side of the OTA's outer ring erased | the ring-continuity check, `make rings` |
| startup_off | the start-up follower's gate tied to its source | the startup row |
