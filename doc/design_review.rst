Design review
=============

This table tracks the cases of the design review of the architecture, its second review, a later reading of the plan and the specification, the review of the K3 bank change, the review of the simulation netlist, views and bandgap parts and the review of the extracted loss, trim headroom and the restored k3_halved, together with the matters that the second review left to the designers. Each row names the test or run that covers it. Where that part is not built yet, the row names the part of the plan that will cover it and the pending row that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An order-4 fit of a second-order response has no unique answer and drives every trim code to zero.
     - fatal
     - The residual comes from one order-2 fit with a constant term and a shared denominator for VOUT and VLP. The excess coefficients come from an order-4 fit with a ridge term. A singular-value ratio under 1e-9 fails the run.
     - tests/tcl/fit.test holds the order-2 fit to the ideal coefficients within 1e-6 on a noiseless sequence, refuses the plain order-4 fit (ratio 1.06e-15) and holds the ridge fit to the ideal denominator. tests/python/test_fit_numpy.py matches numpy's lstsq within 1e-9 on a synthetic sequence and on one ngspice run at tt. In ``signoff run signoff/sc_biquad.toml`` on the schematic the smallest ratios of all runs were 0.109 for order 2 and 0.0133 for order 4.
   * - R2
     - VOUT depends on K1 and K2 only through their product, so the Jacobian has rank 2 and two solvers land 18 LSBs apart.
     - fatal
     - The measured K1 joins the residual with its target 0.5204.
     - tests/tcl/trim_solver.test and tests/python/test_trim_scipy.py. With K2 3% high both solvers give K1 15, K2 27 and K3 4, and with the measured K1 2% low both give 19, 29 and 4. The Jacobian's condition number is 4.02 at tt. A step clamped only after it was taken missed scipy by 2 LSB of K2 with K3 held at code 0, so the Tcl solver searches the box-bounded optimum, and that case now agrees. In ``signoff run signoff/sc_biquad.toml`` on the schematic solver_gap_lsb was 0 at the seven corner runs and at most 1 in the 40 mismatch samples.
   * - R3
     - VLP was written as a one-period delay where the sampling gives two, so the clean design would miss model agreement and a K1 phase exchange would pass.
     - serious
     - VLP is K0 K1 z^-2 / D(z) everywhere. The complex VLP/VOUT ratio catches a K1 phase exchange and the sign of the fitted a1 catches a K0 phase exchange.
     - The faults ``k1_phase``, ``inverted_phase`` and ``swapped_k1_k2`` of signoff/sc_biquad.toml, each failing the row ``model_agreement`` in the faults check of every ``signoff run``. In the CI run of 91cf30f the clean block gave a gap of 0.97%, the exchanged names 57.11% on the VLP/VOUT ratio, the K1 phase exchange 51.26% on the same ratio, and the K0 phase exchange -198.53% on a1 (the biquad's reference page, section Behavioural check).
   * - R4
     - Neither virtual ground has a DC path, so the operating point parks both OTAs at a rail, and start-up ringing exceeds the impulse response.
     - serious
     - Every transient starts from ``.ic`` at VCM without ``uic``. The fit takes samples from four periods before the burst with a constant term, and the bench prints the ringing.
     - The calibrate bench checks its 25 ``.ic`` nodes against the netlist and fails on ngspice's warning. tests/tcl/calibrate_offset.test puts a 2 mV source at OTA A in a test copy. At the bench's settings the trimmed Q moved by 0.17% and the peak gain by 0.15% with the same codes, against 0.1%, a listed miss (pending ``unmet:run:offset_start``). At reltol 1e-5 and a 0.1 ns step the same shifts were 0.06% and 0.05%. The pre-burst ringing reached 15.8 mV at ff_cold and 63.7 mV in the mismatch samples, and the fit took it up.
   * - R5
     - The bias current follows the poly resistor of the bandgap and ngspice drops its temperature coefficient, so the fast hot corner draws far more than simulated.
     - serious
     - The specification gives each corner its own IBIAS, every bench feeds ``{ibias}``, and the bandgap trims its output current into the window.
     - The locked corners carry ``ibias``, and every OTA bench feeds IBIAS with it. The OTA's ``supply_current`` row is met at every corner of ``signoff run signoff/ota.toml``, at most 131.4 uA at ff_cold against 135 uA. The biquad's supply row and the bandgap's ``bias_current`` row are pending until those blocks exist.
   * - R6
     - The response of a 0.15 V impulse is about 3 mV, where 30 uV of sample error moves Q by 12%.
     - serious
     - The stimulus is a burst of the sine at f0 followed by a ring-down, fitted with the known input.
     - tests/tcl/fit.test injects sample error with 20 fixed seed pairs on the 16-period burst. 3 uV rms moves Q by 0.17% rms, and 10 uV by 0.56% rms, over the 0.5% of the plan, a listed miss. The comparison with a direct impulse run at tt is not built (pending ``unbuilt:run:impulse_comparison``).
   * - R7
     - The CI time was undercounted.
     - serious
     - Two transients a sample, one ngspice process a corner in pipe mode, and a recount of every configuration and fault.
     - tests/run prints the time of each ``signoff run`` and of the whole CI. ``taskset -c 0,1 bash .ci/run`` on a clean clone of 313de7c with an empty HOME took 2419 s, of which ``signoff run signoff/sc_biquad.toml`` took 2198 s on the schematic. With the biquad extracted and its trim codes on complement pins, the same command on a clean clone of 80fd288 took 2896 s and passed (T3 below).
   * - R8
     - At the low cap corner the K1 and K2 banks reached only +3.96% of f0.
     - minor
     - K2 has a sixth bit in steps of 2 Ct, and the trim rules are checked at all three cap corners.
     - bench/trim_spans.tcl and its test, which compare the architecture's counts with the architecture's figures at the three cap corners and judge the project's counts by the same rules.
   * - R9
     - The halved K3 reached 80% of the ideal at the high cap corner, not 78%.
     - minor
     - Numbers corrected in the plan.
     - The fault ``k3_halved``, which the wide K3 bank of L2 now trims back, so it is caught before trim on the row ``q_untrimmed_tt`` at the typical corner and no longer at every corner. It runs in CI. In the two-core CI run of 80fd288 the halved copy gave an untrimmed Q of +40.10% at tt against the row's +30%, and the faults check caught it.
   * - R10
     - A 45 MHz OTA left about 2.1% of settling error in the phase-2 cascade.
     - serious
     - The whole phase is held to 0.5% and the OTA alone to 0.3%, with more OTA current.
     - The ``settling`` row of signoff/ota.toml, met at every corner on the extracted OTA, at most 0.213% at ss_hot. The whole phase with the K2 switches has no bench of its own yet. The biquad's trimmed rows, met on its extracted layout, are its only measure so far.
   * - R11
     - Switched-capacitor noise alone is about 79% of the output noise row.
     - minor
     - Kept as a stretch row. The noise bench names the K1 branch's share.
     - The noise bench (pending ``unbuilt:bench:noise``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - One transient of the transistor-level biquad took 64 s against a budget of 15 s.
     - fatal
     - The budget is 30 s a transient, the trim switches are cut to one inverter a bit, and the stimulus to 16 and 16 periods if Q stays within 0.2%.
     - One transient of the schematic with five-device trim bits took 21 s at tt on an idle core, and the burst stays at 16 periods (section "Calibration on the schematic" below). On the merged extraction of the layout it took 31.6 s with five-device bits and one other run beside it. With complement trim pins and three-device bits it took 28.5 s to 35.4 s on an idle core under signoff's ngspice start-up file, over the 25 s of the architecture's CI table (T3 below, pending ``unmet:run:transient_time``). The calibrate bench prints transient_s for every run.
   * - S2
     - With IBIAS at 7.5 uA the slow hot corner missed the settling row, and enough current there broke the supply row at the fast corners.
     - serious
     - The bandgap trims its output current, and the window narrows to 9 uA to 11 uA.
     - The OTA's ``settling`` row at ss_hot, 0.213% at 9 uA of IBIAS, and its ``supply_current`` row at the fast corners, 131.4 uA at 11 uA, both met in ``signoff run signoff/ota.toml`` on the extracted layout. The biquad's ``supply_current`` row is met on its extracted layout, at most 307.2 uA at ff_hot.
   * - S3
     - The bandgap and its VCM buffer were missing from the current budget.
     - minor
     - They are budgeted at 40 uA.
     - The bandgap's ``supply_current`` row (pending ``bandgap:spec:run``).
   * - S4
     - The 0.5% settling budget was given to the OTA alone and to the whole phase at once.
     - minor
     - The OTA alone is held to 0.3%, the whole phase to 0.5%.
     - The ``settling`` row of signoff/ota.toml, which reproduces the integrator with the OTA alone and is met at every corner, at most 0.213%.
   * - S5
     - At the low cap corner the K3 bank's full code reached only +11.7% of the ideal K3.
     - minor
     - The plan states the reach at every cap corner.
     - The ``k3-reach`` case of the trim-span test, for the three-bit bank of the second review. The project's counts now reach further (see L2).

Later reading of the plan
-------------------------

These cases came from reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The bandgap's emitter currents follow the absolute resistance, whose temperature coefficient ngspice drops. VBE is then off by about +9.6 mV at 125 C and -3.1 mV at -40 C, so a reference that is flat in ngspice has about 64 ppm/C in silicon.
     - serious
     - The bandgap benches scale every resistor by the kit's stated coefficient at each temperature, and the ladder ratio is chosen from those runs.
     - The bandgap benches (pending ``unbuilt:bench:bandgap_resistor_tc``).
   * - L2
     - The K3 bank was kept to 7 Ct so that a halved fixed K3 could not be trimmed back. That made the design weaker so that a planted fault is caught, and moved the cost into the OTA's settling budget.
     - serious
     - K3 keeps its 2 Cu and gets a fourth bit of Ct. Its untrimmed code stays at 4, where it is within 0.3% of the ideal K3 at the typical cap corner, so the new reach lies above it. The full code reaches 49%, 58% and 66% above the ideal K3 at the low, typical and high cap corners. The trim pins become K3T[3:0]. The wide bank trims a halved K3 back within the ``q`` row, so the fault ``k3_halved`` stays and is caught before trim, on the project's row ``q_untrimmed_tt``. The fault ``k3_open`` disconnects the whole K3 branch and is a second fault, on the trimmed ``q`` row, run at a release only (``release = true``).
     - The ``design-counts`` and ``k3-design-span`` cases of the trim-span test judge the project's counts at the three cap corners. The row ``q_untrimmed_tt`` is met on the extracted biquad. ``k3_halved`` runs in CI and is caught there, and ``k3_open`` runs at a release only. ``signoff run signoff/sc_biquad.toml --release`` at 80fd288 did not catch ``k3_open``, because the calibrate bench stopped on the K3 capacitors whose top plates the fault moves to VCM. The bench now finds each branch by its bottom net, and the release run of 28ad5fd caught the fault on the q row at all five corners, with a trimmed Q of +366% to +1632%.
   * - L3
     - Each process corner carries one IBIAS, 9 uA at the slow ones, while the bandgap may hand a slow die up to 11 uA, where its stacked devices have less headroom.
     - serious
     - signoff/ota.toml adds the corners ``ss_cold_ibias_high`` and ``ss_hot_ibias_high`` at 11 uA, and signoff/sc_biquad.toml adds rows for f0, peak gain and Q after trim at the slow corners with IBIAS at 11 uA, under the same limits.
     - The two corners run every row of signoff/ota.toml, and the OTA meets each row there that it meets at the other corners. The biquad's rows are pending until it is built.

Review of the K3 bank change
----------------------------

These cases came from a hand calculation and a linear model of the biquad.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The OTA's 0.3% settling row at the slow hot corner needs 130 uA to 160 uA an OTA by scaling the feasibility design, which puts the fast corners over the 400 uA supply row once the bandgap is counted.
     - serious
     - No row is eased. The supply row is binding, so where both cannot be met the supply row is met and the settling row stays listed with its best figure and three attempts.
     - The ``settling`` and ``supply_current`` rows of signoff/ota.toml, both met at every corner on the extracted OTA (0.213% at ss_hot, 131.4 uA at ff_cold), with 90 uA of tail and 15 uA a branch at 10 uA of IBIAS. The ``supply_current`` row of signoff/sc_biquad.toml is pending (``sc_biquad:spec:supply_current``).
   * - T2
     - A window of 10% on untrimmed Q has no margin on the clean design, whose reference deck gave +10%. A clean design failing it would leave the halved-K3 fault unjudged.
     - serious
     - The project's row ``q_untrimmed_tt`` holds untrimmed Q at the typical corner within -15% to +30% of the ideal, inside the K3 bank's correction range and at least 30% from the Q of a halved K3.
     - The row ``q_untrimmed_tt``, met on the extracted block at -10.19%, and the fault ``k3_halved``, which fails it in CI at +40.10%. That is 10.1 points outside the window rather than the 30 of the fix, because the clean extracted block starts 10.19% low (V2 below).
   * - T3
     - The CI recount of 59 min on two cores leaves no margin, and its 30 s a transient is not measured with fifteen trim bits.
     - serious
     - ``k3_open`` runs at a release only, the model load is counted apart, and the transient is timed again on the first extraction.
     - tests/run prints the time of each ``signoff run`` and of the whole CI. ``taskset -c 0,1 bash .ci/run`` on a clean clone of 313de7c with an empty HOME took 2419 s, of which ``signoff run signoff/sc_biquad.toml`` took 2198 s on the schematic. The transient counts are in the section "Calibration on the schematic" below. On two cores CI took 575 s on signoff's own extraction and 127 s on the merged simulation netlists (see below). The extracted biquad's transient and two-core CI times are in the subsection below.
   * - T4
     - The middle code 8 of the four-bit K3 bank puts K3 21% high and Q about 17% low at the typical corner, so a bench run there would fail ``q_untrimmed_tt`` on a clean design.
     - minor
     - One set of untrimmed codes, K1 16, K2 32 and K3 4, is used by every bench that runs untrimmed, and the locked rows' descriptions name them.
     - bench/trim_spans.tcl takes K3 4 as its untrimmed code, and its ``design-counts`` case judges the project's counts there. The calibrate bench runs untrimmed at the same codes. The copied limits now name K3 16, the middle code of a five-bit bank that is not built, so the untrimmed rows are measured at K3 4 (pending ``unbuilt:cell:k3_five_bit_bank``).
   * - T5
     - Code 0 of K3 lies 21.2% below the ideal K3 at every cap corner, and the plan had given the distance from the untrimmed code, 19% to 23%, in its place.
     - minor
     - Both figures are stated.
     - The ``k3-design-span`` case of the trim-span test, which compares code 0 with the hand calculation 2/117 over 0.0217 at the three cap corners and the distance from the untrimmed code with 19%, 21% and 23%.

Merged simulation netlists and CI time (T3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since commit d30ea52 every cell that a bench simulates names build/merged/CELL.spice as its extracted netlist. lib/extract_merged.tcl writes it from a flat Magic extraction with parallel devices of equal size merged, with mult set to Magic's M on every kit device. Magic merges transistors only, so each MIM unit of an array stays a device. The times below are from ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME at each commit, and from ``signoff run signoff/ota.toml --only spec`` on two cores of its own while other runs used the other cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - run on two cores
     - db1fb1c, signoff's own extraction
     - d30ea52, merged netlists
   * - ``.ci/run``, whole
     - 575 s
     - 127 s
   * - ``signoff run signoff/primitives.toml`` within it
     - 122 s
     - 80 s
   * - ``signoff run signoff/ota.toml`` within it
     - 548 s
     - 102 s
   * - ``signoff run signoff/ota.toml --only spec`` on its own two cores
     - 434 s
     - 45 s

The figures of both netlists were compared by ``signoff run signoff/primitives.toml --only spec`` and ``signoff run signoff/ota.toml --only spec``, once with the configurations of db1fb1c and once with those of d30ea52, row by row in spec/values.csv.

* All 84 figures of the OTA agree within 2.1e-9 relative. The largest difference is output_low at ss_hot, 0.5849449414 V against 0.5849449426 V.
* Of the 82 figures of the primitives, the transmission gates, the pairs' gm and the two array coupling rows agree within 1e-6. The coupling rows are unchanged, 0.0361 fF and 0.1362 fF at every corner.
* The two 40-sample sigmas differ, 0.944 mV against 1.081 mV for pair_offset and 0.978 mV against 1.119 mV for pair_n_offset. A merged device draws one mismatch sample for all its fingers, with its sigma divided by the square root of mult, where signoff's extraction draws one a finger. The distribution is the same and the samples are not, so the 300-sample runs below compare the two.
* The mirrors' ratio errors differ by at most 3.4e-5 of a percentage point. Their output resistances differ most at tt, 33.69 MOhm against 36.33 MOhm for load_rout and 2.181 MOhm against 2.184 MOhm for sink_rout. Each is 50 mV over a change of about 1.5 nA in a branch of 15 uA or more, and ngspice's default DC tolerances leave that change uncertain by several percent. The decks of the three mirror benches at all five corners were run again on both netlists with reltol 1e-7, abstol 1e-16 and vntol 1e-12. Their 45 figures then agreed within 1.5e-4 relative, at most 33.259 MOhm against 33.264 MOhm for load_rout at ss_hot, and the two tt resistances within 3e-6.

``signoff sim signoff/primitives.toml pair_offset --samples 300`` gave a sigma of 0.933 mV with the configuration of db1fb1c and 1.027 mV with that of d30ea52. The sampling error of a 300-sample sigma is about sigma over the square root of 598, 0.038 mV and 0.042 mV, and the difference of 0.094 mV is 1.65 times the 0.057 mV standard error of a difference of two such sigmas, within twice it. Both faults of the OTA's configuration, ``startup_off`` and ``ring_gap_ota``, are caught with the merged netlists, and their builds write the merged netlist again.

The extracted biquad
^^^^^^^^^^^^^^^^^^^^

Commit aecc70a gave the trim codes complement pins, as the architecture's CI time section calls for when the extracted transient takes more than 25 s. Each trim bit lost its inverter, the block's merged netlist went from 149 to 119 transistors, and ngspice's count of equations from 861 to 726. One transient of the calibrate bench at tt at the untrimmed codes was timed by the bench's transient_s, with the model load apart, on an otherwise idle machine with one ngspice pinned to one core (``taskset -c 3``).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - runs
     - transient
   * - five-device bits (layout of 3fa3124), driver outside the repository, no signoff start-up file
     - 1
     - 33.9 s
   * - three-device bits (layout of aecc70a), the same driver
     - 1
     - 24.9 s
   * - three-device bits, the bench alone, no start-up file
     - 3
     - 23.9 s to 24.7 s
   * - three-device bits, the bench with signoff's start-up file
     - 6
     - 28.5 s to 35.4 s, median 31.3 s
   * - three-device bits, signoff's start-up file less its ``ngbehavior=hsa`` line
     - 2
     - 23.8 s and 28.6 s

signoff starts every ngspice with its own start-up file, which sets the HSPICE compatibility mode among other things, and with that file the transient takes about 30% longer. Repeated runs on one idle core spread by about a fifth. So a CI transient takes about 31 s against the 25 s of the table, and ``unmet:run:transient_time`` stays with that figure. The parasitic capacitors are not a lever, and the stimulus, already 16 and 16 periods, is the only lever of the CI time section left.

``taskset -c 0,1 bash .ci/run`` on a clean clone of 80fd288 with an empty HOME took 2896 s and passed 339 tests with two listed misses. The release run of the same commit ran on four of the other cores for its first 22 minutes, and calibrate runs on signoff's own extractions on two more throughout. The same command on b5def3c, which adds one unit test, took 2876 s with two other cores busy and the rest idle, and wrote the same spec/values.csv. The four configurations run side by side.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - part of the two-core run
     - 80fd288
     - b5def3c
     - 4f014b5
     - 57f2abc
   * - ``signoff run signoff/primitives.toml``
     - 156 s
     - 154 s
     - 151 s
     - 121 s
   * - ``signoff run signoff/ota.toml``
     - 227 s
     - 223 s
     - 212 s
     - 175 s
   * - ``signoff run signoff/sc_biquad.toml``, whole
     - 2629 s
     - 2646 s
     - 2484 s
     - 2408 s
   * - of which the spec check, seven corner runs and 40 samples, and from 57f2abc the behaviour bench
     - 2500 s
     - 2518 s
     - 2401 s
     - 2277 s
   * - of which the faults check, ``switch_open`` and ``k3_halved``, and from 57f2abc the three model faults
     - 127 s
     - 126 s
     - 82 s
     - 130 s
   * - ``signoff run signoff/bandgap.toml``
     - 2 s
     - 2 s
     - 2 s
     - 1 s
   * - ``.ci/run``, whole
     - 2896 s
     - 2876 s
     - 2746 s
     - 2626 s

In each run the 40 samples took 103 transients, 23 of them with a third. transient_s lay between 28.8 s and 116.7 s in the first and between 29.3 s and 118.0 s in the second, the longest at the corner runs while the other three configurations shared the two cores. The pending row ``unmet:run:ci_time`` is removed. The architecture's CI table gave 27 minutes to the biquad and 3 to ``k3_halved``, and the biquad took 44 minutes with it. With the table's estimates for the parts still to come (behaviour bench and model faults 4 minutes, noise bench 3, bandgap 6, views 2), two-core CI would take about 63 minutes, over its 60. The next issue that adds a bench measures it again.

The run of 4f014b5, after the mend of the extracted loss, passed 373 tests with two listed misses and shared the machine with the two 40-sample runs at ss_hot and ff_hot on cores 2 to 7 for its first 22 minutes. The headroom rows share the calibrate runs of the other rows and add no simulation. With the same estimates for the parts still to come, two-core CI would take about 61 minutes, still over its 60.

The run of 57f2abc adds the behaviour bench at tt and the faults ``swapped_k1_k2``, ``k1_phase`` and ``inverted_phase``, and passed 413 tests with two listed misses. A calibrate run of one core, outside CI, shared the machine for about three minutes, and the other cores were idle. The behaviour transient took 28.4 s, and the faults check grew by 48 s over the run of 4f014b5. The spec check took less than in that run, which shared the machine with the 40-sample runs. With the architecture's estimates for the parts still to come (noise bench 3 minutes, bandgap 6, views 2), two-core CI would take about 55 minutes.

Review of the simulation netlist, views and bandgap parts
---------------------------------------------------------

These cases came from reading the plan, small Magic extractions and short ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A merged flat extraction keeps Magic's net names, and an unlabelled inner net takes the name of a subcell's port. ngspice answers an ``.ic`` on a missing node with a warning and runs on, so the calibrate transient would start from the undefined operating point and still pass.
     - serious
     - Every net that a bench sets or probes is labelled in the top cell, every command bench fails on ngspice's warning, and a test checks each such node of the decks against the merged netlists.
     - The OTA's inner nets tail, fold_left, fold_right and top_left are labelled in its top cell, and a unit test checks that the merged OTA keeps those names. No bench of the OTA or the bias network sets or probes an inner net. check/deck_nodes.py checks every ``.ic``, ``.nodeset`` and probed node of the decks in bench/ against the merged netlists, and its tests include a planted missing inner node, which fails. ``ngspice::refuse_ignored_nodes`` in bench/ngspice.tcl fails on the warning, tested on a real ngspice run. The calibrate bench fails on that warning and also checks each of its ``.ic`` nodes against the nets of the netlist it is given, which is the merged extraction of the biquad's layout. The behaviour bench, check/behaviour.py, fails on the same warning, and its unit test checks each of its ``.ic`` nodes against the merged extraction.
   * - U2
     - Merging brings an extraction back to the schematic's device count at best, so fifteen trim bits of five devices make the transient about 24 s, and bursts of 32 periods do not fit in CI.
     - serious
     - The transient may take at most 25 s, the CI table is redone with the model loads counted, 32-period bursts are withdrawn, and complement trim pins are the first lever if the first extracted transient is over.
     - CI on two cores, 127 s at d30ea52 (T3 above). With the merged extractions of the array, switches, OTAs and bias network in place of their schematics the transient took as long as the schematic's, 22.5 s against 22.3 s. The first transient of the extracted block took 31.6 s. Complement trim pins cut the block's merged netlist from 149 to 119 transistors, and the transient to 28.5 s to 35.4 s on an idle core under signoff's start-up file, still over the 25 s (T3 below, pending ``unmet:run:transient_time``).
   * - U3
     - The bandgap's VBE is taken at a current set by an absolute res_xhigh_po resistor, whose temperature coefficient ngspice drops, so a reference tuned flat in ngspice is about 0.7% high at 125 C.
     - serious
     - Every bandgap bench scales each res_xhigh_po resistor by the kit's tc1 and tc2 at its temperature.
     - Pending with the bandgap (``unbuilt:bench:bandgap_resistor_tc``, ``unbuilt:cell:bandgap``, ``bandgap:spec:run``).
   * - U4
     - K1 and K2 are nearly equal after trim, so a Verilog-A model with the two exchanged passes a 2% comparison, and a model started at rest lacks the block's offset and start-up ringing.
     - serious
     - The K1 and K2 wiring is tested with K1 = 0.35 and K2 = 0.7738, and the model takes the fit's constant terms and the block's state at the start of the fit window.
     - Pending with the Verilog-A model (``unbuilt:view:verilog_a``).
   * - U5
     - A lower folding node was named as the fourth attempt at the OTA's output range, but a longer CBN diode, which lowers that node, was already one of the three recorded attempts.
     - minor
     - The fourth attempt uses a lever not yet tried, on the drawn OTA, and the miss is costed on the biquad by peak gain and Q at a 0.15 V input.
     - The fourth attempt is not made yet. The row stays pending with its three attempts (``ota:spec:output_low``), and its cost on the biquad, peak gain and Q at a 0.15 V input against a small one, is not measured yet.

Review of the extracted loss, trim headroom and the restored k3_halved
-----------------------------------------------------------------------

These cases came from reading the plan as changed after the first extraction of the whole biquad, against the specification and the figures of commit 3fa3124. The study, the mend and the headroom row that answer V2, V4 and V5 are described in the biquad's reference page, section "Extracted loss study".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The CI table estimated 52 minutes from 2.2 transients a condition and 25 s a transient, while the extracted block needs 2.6, and ``k3_halved`` comes back into CI with a rebuild and a calibrate run of its own.
     - serious
     - The table is redone from the measured two-core run, with the parts still to come estimated and ``k3_halved`` priced with its build and calibrate run.
     - The two-core run of 80fd288 with ``k3_halved`` in CI, 2896 s, and its parts (T3 above). The faults check took 127 s. With the table's estimates for the parts still to come, two-core CI would take about 63 minutes, so the figure is measured again at every issue that adds a bench.
   * - V2
     - Re-centring the K3 bank by shrinking its fixed part would shrink what ``k3_halved`` halves, and the halved copy sits only about 10 points outside the ``q_untrimmed_tt`` window.
     - serious
     - Every change to the loss or to the K3 bank measures the halved copy again, which must stay at least 10 points outside. If the fixed part must shrink, the patch halves every K3 unit at the untrimmed code.
     - The halved copy gave +40.10% at tt in the two-core CI run of 80fd288, before the mend. After it, the faults check of the two-core CI run of 4f014b5 gave +45.38%, 15.4 points outside, as did `signoff sim signoff/sc_biquad.toml calibrate --corner tt` on a copy of the layout of commit 98959e7 with the patch applied. The K3 bank was not changed, so the patch was not.
   * - V3
     - Settling the parasitics setting to save CI time could drop the coupling capacitors that carry most of the loss, and the agreement with signoff's own extraction was shown on the OTA only.
     - serious
     - The parasitic capacitors are no lever for CI time, the merged netlist keeps every capacitor that Magic extracts, and the biquad's calibrate figures at tt are compared once with signoff's own extraction.
     - The comparison at tt in the section "Biquad layout and extraction" below, on the layout of aecc70a.
   * - V4
     - K1 sits on its top code at both hot corners, but the study ran at tt and ss_hot only, and a mend sized at ss_hot need not move ff_hot.
     - serious
     - The study runs at tt, ss_hot and ff_hot and names the cause at each. The 40-sample runs at ss_hot and ff_hot are made once the banks are final and before every release, and the datasheet gives their least headroom.
     - The study ran at tt, ss_hot and ff_hot (``make loss-study``), and the calibrate bench prints headroom_lsb, judged by the rows ``trim_headroom``, ``trim_headroom_ibias_high`` and ``trim_headroom_mismatch``. The 40-sample runs at commit 4f014b5, after the mend, gave a least headroom of 3 LSB in every sample at ff_hot and 0 LSB in two samples and 1 LSB in 35 at ss_hot, where K3 reaches the bottom of its bank. K1 left its top code at both hot corners (21 to 23 at ss_hot, 23 to 26 at ff_hot). The misses at ss_hot stay open in the pending list.
   * - V5
     - More amplifier bandwidth at the same second pole breaks the OTA's 60-degree row, and the current is bounded by the supply row.
     - serious
     - The amplifiers' speed is the last lever, with the measured margins stated, and wiring, shielding and the phase split come first.
     - The mend changed only the order of the array's top buses, the channel tracks and the amplifier lane, so the amplifiers and their current did not change. The supply row gives 306.6 uA at ff_cold after the mend as before it, and the OTA's phase margin row is judged on the unchanged OTA. What is left at ss_hot, a leak of integrator A of 0.94% a period, is the amplifiers' settling, and the amplifiers' speed is the lever left (pending row ``sc_biquad:spec:trim_headroom``).

Calibration on the schematic
----------------------------

The biquad's schematic runs the calibrate bench at every corner and mismatch sample, as the reference page "Calibration of the biquad" describes. The runs of this section were made outside CI at tt on the schematic, each one transient at the untrimmed codes with the bench's deck, and fitted by the bench's own fit (``calibrate::evaluate``). A short driver outside the repository made them.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 10 12 12 14 16

   * - reltol
     - chgtol
     - largest step
     - burst
     - f0 error
     - Q error
     - gain error
     - measured K1
   * - 1e-5
     - 1e-16
     - 0.1 ns
     - 16
     - -0.346%
     - -3.62%
     - -0.508 dB
     - 0.5208
   * - 1e-5
     - 1e-16
     - 0.1 ns
     - 32
     - -0.346%
     - -3.62%
     - -0.507 dB
     - 0.5213
   * - 1e-4
     - 1e-16
     - 0.5 ns
     - 16
     - -0.344%
     - -3.78%
     - -0.515 dB
     - 0.5210
   * - 1e-4
     - 1e-16
     - 0.5 ns
     - 32
     - -0.346%
     - -3.64%
     - -0.509 dB
     - 0.5207
   * - 1e-4
     - 1e-14, the default
     - 0.5 ns
     - 16
     - -0.406%
     - -1.26%
     - -0.389 dB
     - 0.5325
   * - 1e-4
     - 1e-16
     - 1 ns
     - 16
     - -0.337%
     - -3.97%
     - -0.537 dB
     - 0.5204

The first two rows are the reference. reltol 1e-6, and a 0.05 ns step with chgtol 1e-16, both stopped on a time step too small. The bench uses the third row. At its settings the 16-period burst gives Q within 0.14% of the 32-period burst, inside the 0.2% of the plan, so the burst stays at 16 periods. The default charge tolerance moves Q by 2.4%, because it holds the charge of each integrating capacitor only to about 10 fC a step.

An earlier set of these runs read the samples in the middle of the falling edge of phase 1. There the K1 sampling gate is opening and pulls VOUT down by 10.3 mV on average for a few nanoseconds, and the measured K1 came out 2.3% low and the peak gain 0.19 dB high. The bench reads the samples at 48.0 ns of each period, just before that edge.

One transient at the bench's settings took 21.2 s at tt on an otherwise idle core, and the model load of the deck 1.1 s. With the merged extractions of the capacitor array, the clocked switches, the OTAs and the bias network in place of their schematics, and the trim bits and the top-level wiring still from the schematic, the same transient took 22.5 s with the load against 22.3 s, and the untrimmed figures moved to -0.582% for f0, -7.21% for Q and -0.80 dB for the gain. In ``signoff run signoff/sc_biquad.toml``, with eight runs side by side on eight cores, the printed transient_s lay between 24.7 s and 44.3 s. That run made 128 transients, 17 at the seven corner runs and 111 for the 40 mismatch samples, where 31 samples took a third transient against the 2.2 a sample of the plan's CI table.

Biquad layout and extraction
----------------------------

The biquad is laid out whole by blocks/sc_biquad/sc_biquad.tcl (its reference page is "Switched-capacitor bandpass biquad"). It passes drc, lvs and pex in ``signoff run signoff/sc_biquad.toml``, and every row of the configuration runs on the merged extraction of the layout. The bounding box is 102,356 um2 since the complement trim pins of aecc70a, and was 96,485 um2 before, against the plan's estimate of 30,000 um2 and the limit of 150,000 um2. The channel router gives every net a track, and the amplifier column, which is as wide as an OTA, stands beside the array rather than beside the switch row, so the area is about three times the estimate. The fifteen complement lines added the second channel's fifteen tracks.

At 3fa3124, with five-device trim bits, the first transient of the calibrate bench on the extracted block took 31.6 s at tt with one other transient beside it on eight cores, against 21.2 s for the schematic and the 25 s that the CI table allows. In the whole ``signoff run signoff/sc_biquad.toml``, with eight runs side by side, the printed transient_s lay between 34.6 s and 41.3 s at the seven corner runs and between 34.9 s and 51.3 s over the 40 samples, of which 27 took a third transient. The run took 731 s of spec on eight cores. The complement trim pins came next, and their times are in T3 above. The merged netlist is extracted with the "c" setting and keeps every capacitor that Magic extracts. Its comparison with signoff's own extractions is below.

The merged netlist was compared with signoff's own "c" extraction of the layout of aecc70a by ``signoff sim CONFIG calibrate --corner tt --samples 0``, once with signoff/sc_biquad.toml and once with a copy outside the repository that names ``parasitics = "c"`` in place of the merged netlist. Each run also makes the tt condition at 11 uA of the ``ibias_high`` rows.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - netlist at tt
     - f0 untrimmed
     - Q untrimmed
     - codes
     - f0 trimmed
     - Q trimmed
     - transient
   * - merged, 10 uA
     - -1.0304%
     - -10.189%
     - 24, 27, 2
     - -0.0484%
     - +1.112%
     - 27.7 s
   * - signoff's "c", 10 uA
     - -1.0286%
     - -10.190%
     - 24, 27, 2
     - -0.0439%
     - +1.130%
     - 198.2 s
   * - merged, 11 uA
     - -0.761%
     - -8.335%
     - 21, 29, 3
     - -0.101%
     - -2.893%
     - 27.5 s
   * - signoff's "c", 11 uA
     - -0.756%
     - -8.353%
     - 22, 28, 3
     - -0.028%
     - -2.480%
     - 196.9 s

The untrimmed peak gain was -1.0416 dB on the merged netlist and -1.0418 dB on signoff's, and the trimmed one -0.0802 dB and -0.0796 dB, both at 10 uA. The untrimmed figures agree within 0.02 points, so the merged netlist keeps the loss. At 11 uA the two runs chose codes one LSB of K1 and K2 apart, and the trimmed Q differs by 0.41 points, well inside the row's 10%. Signoff's extraction keeps every finger as a device, and its transient took about seven times as long with two runs side by side.

The "rc" extraction was compared with "c" at tt on the layout of aecc70a. ``signoff sim`` on a copy with ``parasitics = "rc"`` timed out after 30 minutes in its first transient, and the calibrate bench cannot read the capacitors of that netlist, whose net names carry suffixes such as ``bottom_k1__label7xt3``. A driver outside the repository therefore ran the bench's own deck, transient and fit on each netlist at the untrimmed codes and at 24, 27, 2, the codes that the trim chose on both "c" netlists. On the merged and "c" netlists it gave signoff sim's figures to every printed digit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - at tt
     - f0
     - Q
     - peak gain
   * - "c", untrimmed
     - -1.0286%
     - -10.190%
     - -1.0418 dB
   * - "rc", untrimmed
     - -1.2033%
     - -11.540%
     - -1.1698 dB
   * - "c", codes 24, 27, 2
     - -0.0439%
     - +1.130%
     - -0.0796 dB
   * - "rc", codes 24, 27, 2
     - -0.2225%
     - -0.462%
     - -0.2114 dB

Wire resistance lowers f0 by about 0.18 points, Q by 1.4 to 1.6 points and the peak gain by 0.13 dB, at both code sets. At the codes chosen on "c" every trimmed row still holds on "rc", and the trim on "rc" was not run. Each "rc" transient took about 2.9 hours on one core, so "rc" stays out of CI and the merged "c" netlist under-states the loss by that much.

On the extracted block the untrimmed Q lies 10.3% below the ideal at tt, against 3.7% on the schematic, and 22.2% below at ss_hot. The trim takes every corner and sample back within 3.1% of Q. The probe of the architecture's section "Extracted loss and trim headroom" places most of the loss in coupling capacitors of the array and the top cell's wiring. The project's own study at tt, ss_hot and ff_hot is not made yet.

Left to the designers
---------------------

The second review named five matters that no reviewer covered and left them to the designers and to the faults themselves. This table keeps them with what covers each so far.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - matter
     - covered by
   * - Phase margin at transistor level with layout parasitics
     - The OTA's ``phase_margin`` row on its extracted layout, met at every corner, at least 61.0 degrees at ss_hot_ibias_high. The first drawn OTA had 56.3 degrees there against 65 to 68 on its schematic, and the folding cascodes and load mirror devices were cut to two units and one unit a side to meet it.
   * - Size of the charge injection
     - The calibrate bench prints the resting levels of VOUT and VLP from the fit's constant terms. On the schematic VOUT rests between -5.3 mV and +0.4 mV from VCM at the corners. The K1 sampling gate pulls VOUT down by about 10 mV for a few nanoseconds as phase 1 falls, so the samples are read before that edge.
   * - Bandgap start-up and the headroom of its OTA
     - Not covered yet (pending ``bandgap:spec:run`` and ``unbuilt:cell:bandgap``).
   * - The VCM buffer driving the switched load
     - Not covered yet (pending ``unbuilt:cell:bandgap``).
   * - Whether the DRC, LVS and ring fault patches fail their checks
     - ``mim_spacing`` fails drc and ``ring_gap`` fails the ring-continuity check in ``signoff run signoff/primitives.toml``, whose faults check plants each in a copy and requires the named failure. ``ring_gap`` leaves the left side out of every ring of the pair, mirror and ring cells. ``ring_gap_ota`` erases the left side of the OTA's outer ring and fails the ring-continuity check in ``signoff run signoff/ota.toml``. The LVS fault ``switch_open`` leaves one terminal of the K1 sampling switch unjoined in the biquad's layout and fails lvs in ``signoff run signoff/sc_biquad.toml`` within the two-core CI run of 80fd288.
