# Calibration of the biquad

## Design

The calibration follows the compensation method of the paper "Switched-Capacitor Circuits with Reduced Influences of Parasitic Capacitances, Switch Resistances and Amplifier Non-Idealities" (section "Optimization Method for Compensation of Non-Idealities"), with the capacitor values replaced by the three trim codes. It runs as the command bench bench/calibrate.tcl of signoff/sc_biquad.toml, once for each corner and mismatch sample. The block is simulated on the merged extraction of its layout, build/merged/sc_biquad.spice.

For each corner or sample the bench writes one deck around the header and netlist that signoff gives, starts one ngspice process in pipe mode, and changes only the trim sources between transients, each code together with its complement. The first transient runs at the untrimmed codes (K1 16, K2 32, K3 4). A Gauss-Newton step chooses new codes, a second transient runs at them, and a third runs only when the second moves the best code. The untrimmed figures come from the first transient and the trimmed figures from the last.

| file | content |
|---|---|
| bench/calibrate.tcl | the bench, its ngspice session and the figures it prints |
| bench/biquad_deck.tcl | clocks, input, trim sources and starting state of the deck |
| bench/biquad_netlist.tcl | capacitance of each branch and trim bit from the netlist, and the nets of the top cell |
| bench/fit.tcl | the order-2 and order-4 fits and the stimulus |
| bench/trim_solver.tcl | residual, Jacobian and the Gauss-Newton step |
| check/trim_scipy.py | the same problem solved with scipy.optimize.least_squares |

### Stimulus and samples

The clock runs at 10 MHz. Phase 1 is high from 1.875 ns to 48.125 ns of each period and phase 2 from 51.875 ns to 98.125 ns, with edges of 0.625 ns (0.5 ns from 10% to 90%) and 2.5 ns between the phases. Each early phase falls 1 ns before its phase. IBIAS is the corner's `{ibias}`, VCM is 0.55 V, and VOUT and VLP carry 0.25 pF each.

The input rests at VCM for 8 periods, then follows a sine of 0.15 V peak at the ideal f0 of 833.29 kHz for 16 periods, and rests again for 16. It is held for a whole period and steps at 75 ns, while phase 2 is high and the K0 bottom plate sits at VCM, so the block samples a settled input. VIN, VOUT and VLP are read at 48.0 ns of each period, after early phase 1 has fallen and just before phase 1 starts to fall. In the middle of that edge the K1 sampling gate is opening, and its charge pulls VOUT down by about 10 mV for a few nanoseconds.

Neither virtual ground has a DC path, so every transient starts from `.ic` at VCM, without `uic`, on VOUT, VLP, VGA, VGB, TA, TB, the four branch bottom plates and the fifteen bit bottom plates. Before it starts ngspice the bench checks that each of these nodes is a net of the netlist's top cell, and it fails on ngspice's warning for an `.ic` on a node that does not exist.

### Simulator settings

The transient uses gear integration, reltol 1e-4, chgtol 1e-16 and a largest step of 0.5 ns, on one thread. The charge tolerance matters most. At its default of 1e-14 C the charge on each integrating capacitor is held only to about 10 fC a step, and the untrimmed Q moved by 2.4% against the reference run. The settings study is in the design review (section "Calibration on the schematic").

### Fit

One linear least-squares fit of order 2 is made to VOUT and VLP together, with a shared denominator and one constant term for each output, over every period from four periods before the burst to the end. It gives b1 and b2, the numerator a0, a1, a2 of VOUT, and the numerator c0, c1, c2 of VLP. The measured K1 is c2 over a1. A second fit of order 4 with a ridge term of weight 0.1 on a3, a4, b3, b4, c3 and c4 gives the excess coefficients. Both fits scale each column of the design matrix to unit norm and report the ratio of its smallest to largest singular value, and a ratio under 1e-9 fails the run. f0, Q and the peak gain follow from the fitted order-2 coefficients as the architecture defines them.

### Trim solver

The residual holds a0, the deviations of a1, a2, b1 and b2 from their ideal values, the measured K1 less 0.5204, and a3, a4, b3 and b4. The ideal values are recomputed from K0 to K3 at run time by `filter::coefficients` in bench/filter.tcl, which the behavioural check calls as well.

The Jacobian with respect to the three codes comes from the ideal transfer function and the bank weights. The bench takes every MIM of the netlist through its subcircuits, sums ca (W + dw)(L + dw) by branch and by trim bit, each known by its bottom net, with the ca and dw of the MIM parameters that the corner's header loads, and forms each ratio from those sums. A code's step is the mean LSB of its bank.

The solver finds the least-squares optimum of the linear model inside the code ranges by trying each bank free or held at either bound, rounds it, and compares the 27 neighbouring codes by the linear model. check/trim_scipy.py solves the same residual, Jacobian and bounds with scipy.optimize.least_squares and rounds its answer. The largest difference between the two over the three banks and over every step of the run is printed as solver_gap_lsb.

## Figures

| figure | meaning |
|---|---|
| f0_raw_pct, q_raw_pct, gain_raw_db | f0 and Q errors in percent and the peak gain error in dB at the untrimmed codes |
| f0_pct, q_pct, gain_db | the same at the chosen codes |
| k1_code, k2_code, k3_code | the chosen codes |
| headroom_lsb | least distance in LSB of any chosen code from either end of its bank, judged by the rows trim_headroom, trim_headroom_ibias_high and trim_headroom_mismatch (at least 2) |
| k1_raw, k1_measured | the measured K1 at the untrimmed and the chosen codes |
| solver_gap_lsb | largest difference between the Gauss-Newton and the scipy codes |
| simulations | transients run, two or three |
| offset_out_mv, offset_lp_mv | resting level of VOUT and VLP against VCM, from the fit's constant terms at the untrimmed codes |
| ringing_out_mv, ringing_lp_mv | peak-to-peak of VOUT and VLP over the 8 periods before the burst |
| fit2_ratio, fit4_ratio | smallest singular-value ratio of the order-2 and order-4 fits over the run |
| condition | condition number of the Jacobian at the untrimmed codes |
| transient_s | time of the first transient, printed for the CI budget and never judged |

## Results

The figures are from `signoff run signoff/sc_biquad.toml` on the schematic, at commit ce3218d, before the layout was drawn. The same figures on the merged extraction of the layout are on the page "Switched-capacitor bandpass biquad". The slow corners run at 1.62 V with 9 uA of IBIAS, the typical at 1.8 V with 10 uA and the fast at 1.98 V with 11 uA. The last two columns are the slow corners at 11 uA.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold 11 uA | ss_hot 11 uA |
|---|---|---|---|---|---|---|---|
| f0_raw_pct | -0.35 | +0.70 | +0.14 | -1.39 | -1.51 | +0.82 | +0.55 |
| q_raw_pct | -3.69 | -4.86 | -7.61 | -0.10 | -3.13 | -4.53 | -6.13 |
| gain_raw_db | -0.51 | -0.57 | -0.80 | -0.25 | -0.52 | -0.54 | -0.68 |
| codes K1, K2, K3 | 16, 34, 3 | 15, 30, 3 | 15, 32, 3 | 18, 37, 4 | 20, 35, 4 | 14, 31, 3 | 16, 30, 3 |
| f0_pct | +0.12 | -0.06 | -0.12 | +0.08 | +0.03 | +0.02 | +0.08 |
| q_pct | +1.61 | -0.29 | -2.58 | +0.41 | -1.69 | +0.55 | -0.88 |
| gain_db | -0.07 | -0.09 | -0.32 | -0.32 | -0.51 | -0.03 | -0.17 |
| solver_gap_lsb | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| simulations | 2 | 2 | 3 | 2 | 2 | 3 | 3 |
| offset_out_mv | -4.0 | -4.9 | -5.3 | +0.4 | -3.0 | -4.6 | -5.1 |
| ringing_out_mv | 8.2 | 5.6 | 6.0 | 15.8 | 12.1 | 5.6 | 6.1 |

Every trimmed row of the specification is met on the schematic at every corner. The stretch row f0_untrimmed misses at both fast corners, where the low cap corner makes a trim unit 0.119 Cu against 0.133 Cu typical.

The 40 mismatch samples at tt, each trimmed on its own, gave these figures.

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| f0_pct | +0.03 | 0.08 | -0.14 | +0.16 |
| q_pct | +0.54 | 1.83 | -2.96 | +2.54 |
| gain_db | -0.17 | 0.15 | -0.47 | +0.01 |
| q_raw_pct | -3.57 | 0.66 | -4.89 | -1.70 |
| ringing_out_mv | 29.0 | 15.8 | 3.3 | 63.7 |

solver_gap_lsb was 1 in 33 samples and 0 in 7, and 31 samples took a third transient. One LSB of K3 moves Q by about 5%, which sets the spread of the trimmed Q. The mismatch offsets of the two OTAs make the start-up ringing of a sample several times that of the typical corner, which the constant terms and the pre-burst periods of the fit take up.

## Tests

| test | what it holds |
|---|---|
| tests/tcl/fit.test | the order-2 fit against the ideal sequence within 1e-6, the refused plain order-4 fit, the ridge fit, the Q error under injected sample error, ngspice samples read at the phase-2 edge, and a missing, NaN or garbled samples file |
| tests/tcl/filter.test | the ideal coefficients against the architecture's figures, f0, Q and peak gain against the pole-angle hand calculation, the coefficients command that the behavioural check calls, and the paper's numerator printed beside the recomputed one, never judged |
| tests/python/test_fit_numpy.py | the Tcl fit against numpy's lstsq on a synthetic sequence and on one ngspice run at tt, and the bench's f0, Q and gain against a 1 Hz grid |
| tests/tcl/trim_solver.test, tests/python/test_trim_scipy.py | the Jacobian against finite differences, the Tcl and scipy codes on pure f0 and pure K1 errors and at both bounds of K3, the condition number, and broken problem files |
| tests/tcl/biquad_netlist.test | branch and bit capacitances against hand figures, the starting nodes, the clock and input timing, and broken netlists |
| tests/tcl/calibrate.test | the bench's ngspice session against a stand-in that answers as ngspice does, with a deck that does not load, a missing sample, a failed transient, an ignored node, a NaN and an early end |
| tests/tcl/calibrate_offset.test | a 2 mV offset at OTA A in a test copy, at the bench's settings and at the reference settings |
