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
| K1T0 to K1T4, K2T0 to K2T5, K3T0 to K3T3 | input | trim codes, chosen at the operating temperature and supply (see Results) |
| K1T0B to K1T4B, K2T0B to K2T5B, K3T0B to K3T3B | input | complements of the trim codes |

Every pin is labelled on metal 3 at the block's left edge. The trim bits hold no inverter, so each code comes with its complement, which the system drives from the same register. The pin list of the architecture has the codes alone. Its CI time section calls for the complement pins when the extracted transient takes more than 25 s, which it did.

## Layout

The capacitor array sits at the right of the block. Its top nets leave it on metal 5 at its left side and its bottom nets on metal 1 at its right side. The two OTAs stand mirrored in a column at the left of the array, with their inputs facing it, and the bias network stands below them. The switches and the trim bits stand in one row below the array, with VDD on top and VSS at the bottom.

A channel of metal 3 tracks runs below the array and the amplifier column, one track a net. Each integrator's virtual ground lies beside its own top-plate net, VGA and TA between VSS and VCM and VGB and TB between VCM and the bias lines, and VDD lies between IBIAS and the input VIN. In the amplifier column's left lane each output falls between its amplifier's supply columns, clear of the cascode bias lines. Every terminal reaches its track by a metal 4 column of its own, so no two nets meet on one layer. The clock, code and complement lines run on a second channel below the switch row, on the side away from the array, and the switches' clock pins fall to it on metal 2. Each trim bit's EN and ENB pins step right on metal 2 and drop to their tracks on a metal 4 column. No clock line runs beside a virtual ground.

Every net that a bench sets at the start of a transient or probes is labelled in the top cell, so the merged extraction keeps the schematic's names.

## Results

The figures below are from `signoff run signoff/sc_biquad.toml` within `.ci/run` on two cores on a clean clone of commit 4f014b5, on the merged extraction, and `signoff run signoff/sc_biquad.toml --only spec` on the same layout gave the same spec/values.csv, with the trimmed figures after the calibrate bench's own trim at each corner. The headroom is the least distance of a chosen code from either end of its bank.

| corner | f0 untrimmed | Q untrimmed | gain untrimmed | codes K1, K2, K3 | headroom | f0 trimmed | Q trimmed | gain trimmed | solver gap |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.87% | -7.86% | -0.80 dB | 22, 29, 3 | 3 LSB | +0.05% | -1.88% | -0.32 dB | 1 |
| ss_cold | -0.02% | -9.92% | -0.95 dB | 19, 28, 2 | 2 LSB | -0.03% | +1.62% | +0.11 dB | 0 |
| ss_hot | -1.78% | -17.71% | -1.70 dB | 21, 33, 1 | 1 LSB | -0.12% | -0.71% | -0.19 dB | 1 |
| ff_cold | -1.34% | -3.99% | -0.49 dB | 25, 28, 3 | 3 LSB | -0.00% | +2.70% | -0.01 dB | 1 |
| ff_hot | -1.96% | -7.10% | -0.76 dB | 25, 31, 3 | 3 LSB | +0.05% | +0.65% | -0.22 dB | 1 |
| ss_cold at 11 uA | +0.54% | -6.95% | -0.68 dB | 18, 27, 3 | 3 LSB | -0.07% | -2.15% | -0.19 dB | 0 |
| ss_hot at 11 uA | -0.59% | -12.50% | -1.19 dB | 20, 29, 2 | 2 LSB | -0.16% | -1.20% | -0.16 dB | 1 |

Over the 40 mismatch samples at tt, each trimmed on its own, the trimmed f0 has a mean of -0.03%, a standard deviation of 0.08% and a worst of -0.20%, the trimmed Q a mean of -1.13%, a standard deviation of 1.68% and a worst of +3.39%, and the trimmed peak gain a worst of -0.40 dB. The codes lay between 21 and 23 for K1, 28 and 31 for K2 and 2 and 3 for K3, so the least headroom was 2 LSB (6 samples), and the solver gap was 1 LSB in 28 samples and 0 in 12.

| figure | value |
|---|---|
| supply current, VDD and IBIAS, 0.15 V peak input at f0 | 250.5 uA at ss_cold to 306.6 uA at ff_cold |
| bounding box | 102,356 um2 |

The supply current is that of the two OTAs, the bias network and IBIAS. At tt, `signoff sim signoff/sc_biquad.toml supply --corner tt --schematic` gave 278.65 uA at commit 3fa3124, against 278.72 uA summed from the OTA configuration's supply bench (two OTAs of 119.36 uA, the bias network's 30.01 uA and 10 uA of IBIAS). The switches' gate charge and the trim codes come from the sources of the testbench and are not counted.

The trim takes every corner and sample inside the binding rows. These figures hold for codes chosen at the corner's own temperature and supply. Codes chosen at 27 C and held over temperature fail the f0 row at ss_hot. The untrimmed figures miss the stretch rows at most corners, and at ss_hot K3 lands on 1, one LSB short of the project's trim_headroom row (see the pending list and the next section).

## Behavioural check

### Method

check/behaviour.py is the command bench `behaviour` of signoff/sc_biquad.toml, and the row model_agreement (at most 10%) is judged on it at the typical corner. It forms the ideal switched-capacitor model of the drawn block and compares it with a transient of the same netlist.

The model takes every MIM of the netlist that signoff gives, through its subcircuits if it has any, and gives it ca (W + dw)(L + dw) with the ca and dw of the MIM parameters file that the corner's header loads. To each branch it adds the extracted capacitors between the branch's own two nets. A trim bit counts with its MIMs and those capacitors when its code bit is set. An unselected bit's bottom plate is held at VCM and does not count.

| ratio | branch nets | integrating capacitor |
|---|---|---|
| K0 | TB and the K0 bottom plate | C_B, VGB to VOUT |
| K1 | TA and the K1 bottom plates | C_A, VGA to VLP |
| K2 | TB and the K2 bottom plates | C_B |
| K3 | TB and the K3 bottom plates | C_B |

The ratios are formed at the untrimmed codes (K1 16, K2 32, K3 4), and the normalised coefficients come from `tclsh bench/filter.tcl coefficients`, the procedure that the calibration uses. The model's responses are K0 z^-1 (1 - z^-1) / D(z) for VOUT and K0 K1 z^-2 / D(z) for VLP. A netlist with no MIM, a MIM without a size, a MIM that belongs to no branch, a missing trim bit and any line the script cannot parse fail the run.

The bench writes its own deck with the calibrate bench's clocks, loads, simulator settings and starting state. The input rests at VCM for 8 periods, follows a 0.15 V sine at the model's f0 for 16 periods and rests for 16. Each input sample is held from 25 ns of its period to 25 ns of the next, while phase 1 is high, so the K0 bottom plate reads the same sample at the end of either phase. An input that steps in phase 2, as the calibrate bench's does, reaches a K0 that samples in phase 2 one period early, and the exchange of K0's phases then keeps the sign of a1. The calibrate bench's first transient of the inverted_phase copy at tt, run outside CI with `signoff sim`, fitted a0 = -0.0191 and a1 = +0.0184 against the model's a1 of +0.0202. The samples are read at 48.0 ns of each period and fitted with numpy in the calibration's form, order 2 with a shared denominator and one constant an output, from four periods before the burst. The run fails on ngspice's warning for an `.ic` on a node that does not exist, on a failed transient and on a fit whose smallest to largest singular value is under 1e-9.

| figure | meaning |
|---|---|
| k0, k1, k2, k3 | the model's ratios |
| f0_model_hz, f0_fit_hz | peak of the model's and of the fitted VOUT response, on a 0.1 Hz grid |
| f0_diff_pct | relative difference of the fitted f0 from the model's |
| ratio_diff_pct | magnitude of the relative difference of the fitted VLP/VOUT from K1 z^-1 / (1 - z^-1), at the model's f0 |
| a1_diff_pct | relative difference of the fitted a1 of VOUT from the model's, with its sign |
| gap_pct | the largest magnitude of the three differences, judged by model_agreement |
| transient_s | time of the transient, never judged |

The VLP/VOUT ratio holds K1 alone and no resonance. It moves by the ratio of the two branches when the model takes the K2 branch for K1, and by 2 sin(pi f0 / fs) when VLP arrives one period early. The sign of a1 inverts when K0 passes the input with the opposite sign.

### Results

The figures below are from `signoff run signoff/sc_biquad.toml` within `.ci/run` on a clean clone of commit 91cf30f, on six cores, with the clean block in the spec check and each fault in the faults check. At the untrimmed codes the extracted capacitors give K0 0.02061, K1 0.5232, K2 0.5186 and K3 0.02182, and a model f0 of 834,116 Hz.

| case | f0 difference | VLP/VOUT difference | a1 difference | gap_pct |
|---|---|---|---|---|
| clean block | -0.97% | 0.71% | +0.25% | 0.97% |
| swapped_k1_k2 | -0.97% | 57.11% | +0.25% | 57.11% |
| k1_phase | -0.85% | 51.26% | +0.20% | 51.26% |
| inverted_phase | -0.97% | 0.73% | -198.53% | 198.53% |

The clean block meets model_agreement, and each fault fails it by more than five times the limit. The f0 difference of the clean block is the extracted loss of the next section, which the model of ideal amplifiers does not hold. The model's K1 with the names exchanged is 1.214, 2.32 times the clean one. The early VLP of k1_phase moves the ratio by 51.3% against the 51.8% of 2 sin(pi f0 / fs) at the model's f0, and VOUT keeps its f0 within 0.13 points. On the schematic, `signoff sim signoff/sc_biquad.toml behaviour --corner tt --schematic` at commit 83c273b, outside CI, gave the ratios of the hand calculation of the drawn counts (K0 0.02051, K1 0.5227, K2 0.5174, K3 0.02165) and a gap_pct of 0.37%, from an f0 difference of -0.27%, a VLP/VOUT difference of 0.37% and an a1 difference of +0.01%. The two-core CI run of 57f2abc gave the same figures to the printed digits, with a transient of 28.4 s, and its faults check took 130 s for the five faults of the configuration (the design review, under row T3).

### Faults

| fault | change | difference that moves |
|---|---|---|
| swapped_k1_k2 | the names K1 and K2 exchanged on the branches of the model, each still over the integrating capacitor of its name | VLP/VOUT |
| k1_phase | phase 1 and phase 2 exchanged on the four switches of the K1 branch, in the schematic and the layout | VLP/VOUT |
| inverted_phase | phase 1 and phase 2 exchanged on the two bottom-plate switches of K0, in the schematic and the layout | a1 |

Each is a patch in tests/faults/ that signoff's faults check applies to a copy, and each must fail model_agreement. The two circuit faults are rebuilt with `make sc_biquad`. On each patched copy of commit eae342d, `signoff run signoff/sc_biquad.toml --only drc,lvs` passed both checks outside CI, and the faults check of CI runs only model_agreement on them.

### Tests

tests/python/test_behaviour.py holds the ratios and coefficients of a case netlist with the architecture's counts against the hand calculation at the nominal cap corner, the same with C_A drawn in a subcircuit, the ca and dw of the three cap corners, and the model's peak against the Tcl peak search. It takes the largest of three unequal differences in every order, puts a gap 0.05 points either side of the row's limit, and compares the VLP/VOUT ratio with the closed form K1 / (z - 1), one period early and with the input inverted. The numpy fit is held against a noiseless sequence and against the calibrate bench's Tcl fit on one ngspice run, and every starting node of the deck against the merged extraction. A netlist with no MIM, a MIM of unknown or garbled size, a garbled capacitor or line, a MIM of no branch, a missing trim bit, a header without MIM parameters, a missing setting, a missing tclsh, a missing or garbled sample, a failed transient and ngspice's warning for a missing node each fail. tests/tcl/filter.test prints the paper's numerator figure beside the recomputed one and judges only the recomputed one.

## Extracted loss study

### Method

`make loss-study` runs bench/loss_study.tcl on as many cores as JOBS gives. The script writes each study netlist into build/loss_study and runs `signoff sim` with the calibrate bench on it at tt, ss_hot and ff_hot, untrimmed and trimmed. It then repeats one untrimmed transient of the whole extraction at each corner, read just before the top-plate switches open in phase 2, for the calculations of the next subsection. A study netlist is either the schematic's top cell over the merged extraction of some of its parts, or the whole block's merged extraction with the parasitic capacitors of one kind kept or removed. Copies with ideal amplifiers, whose output follows VCM plus 10^4 times the input difference at once, exist only in build/loss_study and are never part of the block.

| kind | a parasitic capacitor between |
|---|---|
| static | any net and VSS, VDD, VCM, IBIAS or a trim code pin |
| own | a top net and a bottom net of its own branch (VGA and VLP, VGB and VOUT, TA and the K1 bottoms, TB and the K0, K2 and K3 bottoms) |
| across, switched | TA and TB, TA and VGB, or TB and VGA |
| across, direct | VGA and VGB |
| within | VGA and TA, or VGB and TB |
| top to driven | a top net and another branch's bottom or a clock |
| driven | two of the outputs, the input, the bottoms and the clocks |
| inner | an inner net of an amplifier, the bias network or a switch and any net but a static one |

### Results

The Q errors below are untrimmed, as `make loss-study` printed them for the layout of commit 98959e7 ("after") and for that of commit f2cc9be ("before", the same script on the earlier layout). The last column is the untrimmed f0 error at ss_hot after the mend. `make loss-study` also prints each kind kept alone, and the untrimmed gain and the trimmed codes of every netlist.

| netlist | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after | f0 at ss_hot after |
|---|---|---|---|---|---|---|---|
| schematic, ideal amplifiers | | -0.4% | -1.3% | -1.3% | | +0.0% | +0.98% |
| array and switches extracted, ideal amplifiers | | -0.1% | -1.0% | -1.1% | | +0.1% | +1.20% |
| schematic | -3.7% | -3.7% | -7.4% | -7.4% | -3.5% | -3.5% | +0.15% |
| amplifiers and bias network extracted | -3.6% | -3.6% | -6.8% | -6.8% | -3.2% | -3.2% | +0.18% |
| switches and trim bits extracted | -4.3% | -4.3% | -8.5% | -8.5% | -3.2% | -3.2% | +0.05% |
| capacitor array extracted | -7.2% | -6.0% | -16.7% | -13.7% | -6.7% | -5.5% | -0.75% |
| every part extracted, the top cell's wiring not | -7.4% | -6.1% | -17.3% | -14.1% | -6.8% | -5.3% | -0.96% |
| whole block, devices only | -4.0% | -4.0% | -7.7% | -7.7% | -3.6% | -3.6% | +0.14% |
| whole block without static | -6.8% | -5.4% | -17.3% | -13.6% | -6.0% | -4.3% | -0.82% |
| whole block without own | -9.0% | -7.1% | -21.0% | -16.5% | -8.2% | -5.8% | -1.70% |
| whole block without across | -6.5% | -6.8% | -15.3% | -15.6% | -5.4% | -5.5% | -1.51% |
| whole block without within | -10.2% | -7.7% | -22.2% | -17.6% | -9.4% | -6.7% | -1.79% |
| whole block without top to driven | -11.0% | -8.8% | -22.7% | -18.2% | -10.6% | -8.0% | -1.75% |
| whole block without driven | -6.3% | -5.2% | -14.5% | -11.1% | -5.7% | -4.5% | -0.83% |
| whole block without inner | -10.5% | -8.2% | -23.0% | -18.6% | -10.1% | -7.7% | -1.68% |
| whole block extracted | -10.2% | -7.9% | -22.2% | -17.7% | -9.6% | -7.1% | -1.78% |

At ss_hot the kinds were split further, each removed from the whole block alone.

| removed from the whole block | capacitance before | Q at ss_hot before | Q at ss_hot after |
|---|---|---|---|
| nothing | | -22.2% | -17.7% |
| across, switched | 68 fF | -15.7% | -16.0% |
| across, switched, taken to VSS at both ends instead | | -18.3% | -16.7% |
| across, direct | 24 fF | -21.7% | -17.3% |
| static to top nets | 409 fF | -20.3% | -15.6% |
| static to bottoms and clocks | 680 fF | -18.8% | -14.9% |
| driven among the bottoms | 880 fF | -15.2% | -11.4% |
| driven among the bottoms, taken to VSS at both ends instead | | -21.4% | -16.8% |
| driven between VOUT and VLP | 62 fF | -21.5% | -17.2% |

### Mechanism

With ideal amplifiers the extracted array and switches move Q by 0.2 points or less at ss_hot, so the loss acts through the amplifiers and not through the capacitor ratios. The amplifiers have not settled when the top-plate switches open at the end of phase 2. A transient of the whole extraction at ss_hot, read at ten times of two periods by a probe outside the study script on the layout with the new bus order, showed VGA still decaying with a time constant of about 20 ns at 97 ns into the period, 0.1 mV to 0.5 mV off VCM and following V1. Stray insensitivity assumes that the virtual grounds are at VCM when TA and TB are released. Every capacitor on TA or TB, the branch capacitors included, keeps a charge set by the residual at that moment and loses it when TA and TB return to VCM in phase 1.

Two terms follow, and the study script calculates each from the residuals that it reads and compares it with the simulation.

- The residual of VGA is proportional to V1, so the K1 branch and the other capacitors of TA take a fraction of V1 out of integrator A every period. Integrator A leaks, which damps the loop like a larger K3. The leak fitted to the samples of the whole block is 0.26% a period at tt, 0.94% at ss_hot and 0.26% at ff_hot, against 0.29% at ss_hot on the schematic and 0.01% with ideal amplifiers. The calculation from VGA's residual (-1.41% of V1 at ss_hot) times K1 plus TA's other capacitance over C_A gives 0.28%, 0.87% and 0.28%. Before the mend the same pair was 1.16% fitted and 1.00% calculated at ss_hot.
- A capacitor between a top plate of one integrator and the other integrator keeps the difference of the two residuals. Before the mend these were 36 fF from TA to TB, 27 fF from TA to VGB and 6 fF from TB to VGA, most of it between neighbouring top buses of the array. The calculation fits the residual difference against y and V1 and adds the charges to the loop equations. On the saved run of commit f2cc9be it gave -7.8% of Q at ss_hot, against -7.8% between the whole block and the whole block without these capacitors. After the mend it gives -0.8%, -2.1% and -0.9% at tt, ss_hot and ff_hot, against -0.8%, -2.0% and -1.3% simulated.

Both terms grow with the amplifiers' load and with their time constant, which is why the slow hot corner loses most and why the capacitance among the bottom nets, which loads both amplifiers through the switches, costs as much as it does whether it couples two bottoms or goes to VSS. At 11 uA the same corner loses 5 points less.

### Mend

Three changes were made, each at a path that the study named, and every binding row stays met.

| change | effect at ss_hot on the whole extraction |
|---|---|
| the array's top buses in the order K1, CA, CB, K2, K3, K0, so that TA and TB face only their own integrator's nets and only CA and CB, which are never switched, face each other | TA to TB from 36 fF to 11 fF, TA to VGB from 27 fF to 6 fF, Q from -22.2% to -18.0% |
| the channel in the order VSS, VGA, TA, VCM, VGB, TB, bias lines, IBIAS, VDD, VIN, with each amplifier's output between its own supply columns in the lane | IBIAS to VIN from 24 fF to 0, VLP and VOUT to CBP from 14 fF and 9 fF to 3 fF each, K1 from 31 to 21 |
| together | Q untrimmed -17.7% against -22.2%, at tt -7.9% against -10.2% and at ff_hot -7.1% against -9.6% |

The measured K1 that the calibration drives to its ideal value fell by 10% at the hot corners, because the input's steps and the outputs reached the shared bias lines. With the bias lines held by 1 nF in a study copy, or with the tracks reordered, it returned and K1 left the top of its bank. Grounded metal 5 shields between every two top buses were tried in place of the order and gave -19.6%, because the shields' capacitance to ground keeps the residual as well.

What is left at ss_hot is the leak of integrator A, 0.94% a period, and the halved K3 still lies far outside its window (+45.4% at tt against +30%). The four-bit K3 bank cannot reach lower, so trim_headroom stays one LSB short at ss_hot. The lever left is the amplifiers' speed, bounded by the OTA's phase margin row and the supply budget.

### Hot corners over mismatch

`signoff sim signoff/sc_biquad.toml calibrate --corner ss_hot --samples 40` and the same at ff_hot were run outside CI at commit 4f014b5, after the mend, each sample trimmed on its own.

| figure over 40 samples | ss_hot | ff_hot |
|---|---|---|
| untrimmed Q, least and greatest | -20.41% to -14.54% | -8.70% to -5.46% |
| trimmed f0, worst | -0.25% | +0.16% |
| trimmed Q, worst | -5.51% | -1.49% |
| trimmed peak gain, worst | -0.63 dB | -0.40 dB |
| codes K1, K2, K3 | 21 to 23, 30 to 34, 0 to 2 | 23 to 26, 30 to 33, 3 |
| least headroom | 0 LSB (2 samples), 1 LSB in 35 | 3 LSB in every sample |

Every sample meets the binding rows at both corners. At ss_hot K3 lands on 1 in 35 samples and on 0 in two, so 37 samples miss trim_headroom there, and they are listed in the pending list with their figures.

