Design review
=============

The plan of the front end and the pump was reviewed twice before design work, by reading and hand calculation. The first review had three passes, on ordinary operation, on limits and mode changes, and on budgets. The second review added four cases. The tables keep each finding, the fix that the plan or the project made, and the test or run that covers it. Where that test does not exist yet, the table names the row of signoff/pending that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With the input common mode set only through Rf, the inputs settle with a time constant of about 0.5 us and still move at the read instant. The reset edge pulls them below the range of an nmos pair. The nonlinearity comes to 1.0 to 1.2 %, full scale is 7 to 9 % low, and the block can power up with inputs and outputs at 0 V.
     - high
     - A pmos input pair, an input common-mode loop of at least 10 uS per input that trims a sink at each input, and a preset of both inputs to the reference during reset.
     - The sizing tool refuses a loop under 10 uS per input in any case and gives 20.1 uS at mos_tt (test size-loop). The sweep bench on the schematic gives 0.621, 0.496 and 0.620 % at mos_tt, mos_ss and mos_ff, within 0.042 % of the Cl bend, with the input common mode moving 11 mV or less over the sweep. The start-up bench settles at its first sample with rst held low and held high at all three corners. Both are runs of the front-end schematic note, Results. Pending: cocap:study:crossings, and the extracted rows of the front end
   * - 2
     - The full-scale budget left out the capacitor corner. Cl is 89 % of the drive-node capacitance, so cap_cmim at wcs costs 8 %, and the fast, hot crossing with capacitors at wcs gives 98.7 mV against the 100 mV row.
     - high
     - Rf times Ib raised to 4.5 V, and the bias device placed near its zero-temperature-coefficient point. The tool holds at least 115 mV at that crossing.
     - The sizing tool predicts 121.2 mV at that crossing (case fast_hot_low of the front-end sizing note, test size-fast-hot). The sweep bench on the schematic gives 158.3, 146.2 and 171.1 mV at mos_tt, mos_ss and mos_ff (front-end schematic note, Results). The crossing itself is not simulated yet. Pending: cocap:study:crossings
   * - 3
     - At slow and cold with passives at bcs and Cm of 0.8 pF, V1 ends the ramp at 2.1 to 2.3 V. The charging cascode is left with 0.64 to 0.88 V and an nmos bank switch would not close.
     - medium
     - V1 at the end of the ramp held 1.0 V below vdd there, a wide-swing cascode, and transmission-gate bank switches.
     - The sizing tool refuses V1 above vdd - 1.0 V in any case (test limit-v1) and predicts 1.717 V against 1.97 V at ss, -40 C, bcs (case high_v1_cold). Sweep at that crossing. Pending: cocap:study:crossings. The transmission gate is the leaf cocap_switch.
   * - 4
     - At power-up the pump's output and pmos wells start at 0 V while a top plate is driven to twice vin, so a pmos gate sees up to 3.96 V.
     - medium
     - A pre-charge device from vin to vout, and a binding stress row of 3.63 V on every pump device, power-up included.
     - The pump's load bench gives the largest voltage between any two terminals of any device over a loaded and an unloaded run, each with vin ramping up from 0 V. On the schematic it is 1.984, 1.789 and 2.114 V at mos_tt, mos_ss and mos_ff, with the pre-charge diode in place (pump note, Results, run at commit c7218e4). Pending: pump:spec:stress, until the pump is extracted
   * - 5
     - The gm/ID tables had Vsb = 0, one Vds and one temperature, and the range guard looked at gm/ID alone. The pump's refresh nmos at Vsb = vin has about 1.6 times the table's on-resistance at the slow corner.
     - medium
     - Tables over Vsb and at -40, 27 and 85 C, triode on-resistance tables for switches, and a guard on every axis.
     - make tables sweeps Vsb from 0 to 2.0 V at -40, 27 and 85 C and writes triode tables. The tool's tests step just past each end of each axis (tests ``table-*``). The pump's refresh nmos now sits in a p-well on vin, so each pump switch is looked up at its real Vsb of zero. droop_prediction on the schematic is 2.26, 3.44 and 2.88 % at mos_tt, mos_ss and mos_ff (pump note, Results, run at commit c7218e4). Pending: pump:spec:droop_prediction, until the pump is extracted
   * - 6
     - The pump droop equation added the slow- and fast-switching limits and missed a correctly working pump by 16 to 29 %, past the 15 % row.
     - high
     - The two-phase coth form with the flying-capacitor term, corrected for a finite Cout, and droop measured from the settled mean of vout.
     - ``cocap::size pump`` takes the coth form with the refresh and transfer paths apart and corrects it for a finite Cout (pump note, Sizing). Its tests hold the form to a hand calculation (pump-model-hand), the plan's ideal-switch table (pump-model-plan) and our own ideal-switch deck (pump-model-ideal-deck). droop_prediction on the schematic is 2.26, 3.44 and 2.88 % at mos_tt, mos_ss and mos_ff, and the droop_term fault moves it to 16.6 to 90.2 % (pump note, Results and Fault, run at commit c7218e4). Pending: pump:spec:droop_prediction, until the pump is extracted
   * - 7
     - rst returns the output to zero every 2 us, so settling within 1 % of the final swing is reached only at the last reset edge, and the start-up row fails for any circuit.
     - medium
     - outp minus outm sampled at the end of each measurement phase at a dC of 0.75 pF, the figure being the first sample after which all stay within 1 %.
     - The start-up bench samples the output at the end of each measurement phase for 40 us and gives 3.1 us at all three corners on the schematic (front-end schematic note, Results). tests/measure.test holds the measurement to a settling, a late-settling and a never-settling case.
   * - 8
     - With V1 held by an ideal source in the noise testbench, no signal current flows and the slope dVout/dC is zero there.
     - low
     - The slope comes from a short transient in the same deck.
     - The noise bench's slope at mos_tt is 0.2115 mV/fF against the sweep's fitted 0.2113 mV/fF, 0.1 % apart, and the noise is 0.67 fF rms there (front-end schematic note, Results).
   * - 9
     - The CI time was not budgeted. A full binary trim search on extracted netlists is about 455 transients, which does not fit in 60 minutes.
     - medium
     - The trim walk starts at the tool's predicted code and stops at the first sign change, about two transients per Cm, and one extracted transient is timed at the first block run.
     - CI duration recorded in the CI time table below at each landing that changes the benches. The trim bench walks to the first sign change from the tool's code, and each later Cm of a run from the first Cm's code plus the tool's step. It took 17 or 18 transients a run on the schematic, 567 for the three corners and 30 samples (trim note, Results, and third-review case 15). On the tiled block each extracted transient starts its operating point from nodesets of the named nets, the codes are set by alter and every front-end bench runs at a print step of 40 ns. .ci/run at 91b18f5 took 35 min 23 s on two cores of an otherwise idle machine, at 4.2 s a trim transient, and .ci/run at b502c6c, on the block of 45,340 um2, 45 min 36 s. The front end's faults msb_open and ports_swapped re-run the trim and full-scale rows on a patched copy. With them .ci/run at edbbe94 took 49 min 45 s, 8 min 41 s of it in the faults check. The CI time section below has the figures.

The first review also found these to hold: the Cl bend (0.57 %, 0.65 % at bcs with a Cm of 0.8 pF), the trim range at both capacitor corners, the supply current (about 150 uA at the worst crossing), the area (25,000 to 33,000 um2), the noise (about 0.4 fF) and the damping of the differential loop.

Second review
-------------

Each case holds for the plan as written, and keeps the review's number. Its rule is written into the part that must meet it, or into the reason of the pending row of a part not built yet. Case 10 is met by the pump's load bench, case 11 by the start-up bench and case 12 by the trim bench, all on the schematic. The part of case 13 is not built yet, so it has not been simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Failing case
     - Rule for the part
     - Covering run or pending row
   * - 10
     - The refresh nmos pair has its bulk at vss while its drain rises to twice vin, which is 3.96 V at 1.98 V without load, and an output capacitor to vss sees the same. A bench that leaves out bulks and capacitors, or runs only with load, passes this.
     - The stress figure covers every terminal pair of every pump device, bulks and capacitors included, with and without load. Devices and capacitors on vout are placed so that none sees more than 3.63 V, for example in isolated p-wells tied to vin, with Cout returned to vin.
     - The refresh pair sits in an isolbox whose p-well and nwell ring are on vin, and Cout returns to vin. The load bench reads every M, D, Q, J and X device from the netlist that signoff hands it, isolboxes and kit capacitors included, and measures every pair of their terminals over a loaded and an unloaded run (tests/stress.test). On the schematic the worst pair stands 1.984, 1.789 and 2.114 V at mos_tt, mos_ss and mos_ff, and unloaded vout reaches 3.946 V at mos_ff while no pair stands more than 0.19 V above vin (pump note, Results, run at commit c7218e4). Pending: pump:spec:stress, until the pump is extracted
   * - 11
     - A front end that never starts gives the same wrong output in every sample, which settles at once against the last sample and passes the 20 us row. A run that ends at 20 us passes an output that still drifts.
     - The start-up figure settles against the sweep's output at a dC of 0.75 pF for the same corner and trim code, the run lasts well past 20 us, and a last sample outside 1 % fails.
     - The start-up bench runs the sweep's trim search and takes the sweep's last step as its target. Its runs last 40 us, and a run whose last sample lies outside 1 % gives no figure (tests/measure.test).
   * - 12
     - Layout stray can make the MSB of the bank larger than 16 LSB, so the gap between codes 15 and 16 cannot be trimmed closed. A Cm in that gap misses the 2 % row, while the five tested values of Cm all fall elsewhere.
     - In every corner and sample the trim bench also measures the output at codes 7, 8, 15, 16, 23 and 24 at a fixed Cm, and half of the largest adjacent step counts in trim.residual_pct.
     - The trim bench measures the carries at 1 pF in every corner and sample, and they set the figure in every run on the schematic. At mos_tt the three steps are 4.98, 4.92 and 4.88 mV, and one LSB from Rf Ib / a is 4.97 mV (trim note, Results). On the first extraction of the tiled block the carry from 15 to 16 was 1.24 LSB at mos_tt, as cr_half, the floating middle of Cr0's half unit, ran beside the MSB's plate net. With cr_half kept clear of other nets the trim residual was 1.60 % at mos_tt and at most 1.87 % over the 30 mismatch samples. On the block of 45,340 um2 at b502c6c it is 1.40 % at mos_tt and at most 1.993 % over the samples, at mos_ss sample 5 (tiled front-end note, Results).
   * - 13
     - The crossings (highest V1 at ss, 85 C, passives bcs, lowest full scale at ff, 85 C, wcs, start-up at slow and cold) were to be run with the shortest bench, the supply bench, which cannot see a cascode leaving saturation or a low full scale.
     - The crossings study runs the sweep, trim and start-up benches besides supply, judges every binding row, and is repeated on the final extracted layout before release.
     - cocap:study:crossings

Third review: offset and the trim range
---------------------------------------

A sign-off run on the schematic with the trim row's mismatch at all three locked corners found case 14. One more reviewer then read the plan's fix by hand, and cases 15 to 19 are that reading's (Design review of the architecture, Third review). Each fix is in the plan's Trim and CI time sections, and the rows below say how the project built it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 14
     - The specification holds the trim residual over corners and Monte Carlo, but the lock ran mismatch at mos_tt only. At mos_ss 4 of 10 samples put the null of 0.8 pF below code 0, and the bench exited with an error, so the row had no value. The first budget assumed 30 fF of offset and left out the input sinks.
     - high
     - Mismatch at every locked corner, an offset budget in the tool from the kit's mismatch models, the offset-critical pairs sized for three sigma inside the bank, and a null outside the bank measured as a figure.
     - The tool's offset budget (size note, Offset budget) gives 12 to 15 fF of sigma at the locked corners and keeps three sigma inside the bank at every case, the least room being 2.8 fF at fast_hot_low (test offset-room). The trim bench at commit a3d36c6 ran ten samples at each locked corner on the schematic, with every residual at most 1.746 % and every null inside the bank (trim note, Results). The bench measures a null outside the bank (tests trim-bench-outside, trim-log-below, trim-log-above). Pending: frontend:spec:trim_residual_mismatch, until the block is extracted
   * - 15
     - The CI budget counted 260 trim transients where 33 runs of five walks of about four transients are 660, plus the carries. The old walk took 22 to 44 transients a run.
     - high
     - A walk of about two transients per Cm, proved by the sign change between adjacent codes, each later Cm of a sample starting from the first Cm's code plus the predicted step.
     - The sign-change walk took 17 or 18 transients a run, 567 for the 33 runs, at commit a3d36c6 (trim note, Results). The bench's walk and cocap::trim's take the same codes on a stand-in deck (test trim-ngspice-same-walks), and a sample's offset is walked at the first Cm only (test trim-bench-offset-once). The CI time table below has the two-core figure.
   * - 16
     - With Cr0 of whole units the best centring leaves 35 fF at mos_ff, so a sigma of 15 fF still puts a three-sigma null outside the bank at mos_ss or at mos_ff.
     - medium
     - The room is computed from the Cr0 that the tool writes, which may end in a half unit of two units in series, at each end's own Cm.
     - The tool centres Cr0 in half units and computes the room from the Cr0 that it writes, 30.5 units in the nominal run (tests centre-half-unit, room-inside, room-past, room-past-reversed, room-top, netlist-half-unit). The half unit's middle node is reset to vss, which the netlist test netlist-dc-path holds.
   * - 17
     - Nothing checked the tool's sigma. A bench that judges the residual alone passes with a true sigma twice the prediction.
     - medium
     - The bench writes each sample's null in fF, and the spread of the 30 samples' nulls over the tool's sigma must lie within 0.6 to 1.5.
     - The bench writes each null to nulls.txt, and scripts/null_spread.tcl, run by .ci/run, gives a spread of 1.364 on the run at commit a3d36c6 (trim note, Results). Its tests step just inside and outside each bound (tests ``null-spread-*``). The offset study note compares each pair's share with a forced imbalance in the block.
   * - 18
     - A null up to about 0.6 LSB outside the bank still trims within 2 % at the end code, which the bench passed and `cocap::trim` refused. A sizing tool that refuses a design whose sigma misses the room by a little leaves nothing built.
     - medium
     - `cocap::trim` returns the end code with a warning while the residual is within 2 %, and `cocap::size frontend` writes its best design and prints the shortfall.
     - ``cocap::trim`` returns code 0 or 31 with a warning within 2 % and fails beyond, in the model and in the walk, each against a hand calculation (tests trim-model-below, trim-model-above, trim-walk-below, trim-walk-above and their -far cases). ``cocap::size frontend`` writes its best design and prints the shortfall where none fits (tests room-past, room-past-reversed, room-top).
   * - 19
     - Lower gm/ID or rppd degeneration cuts a sink's mismatch and the input common-mode loop by the same factor, which can leave the loop under 10 uS per input.
     - medium
     - The loop's 10 uS per input stays a constraint at every case, and the cut comes from device area.
     - In our loop the sinks mirror a diode of the same stack one to one, so the stack leaves the loop's 20.1 uS per input as it was (test size-loop). What a longer stack costs is the mirror pole, which the tool holds at half the loop's unity gain or more. The sweep on the schematic gives 0.621, 0.496 and 0.620 % of nonlinearity at mos_tt, mos_ss and mos_ff (front-end schematic note, Results).

Fifth review: the bank's bit weights after extraction
-----------------------------------------------------

The first block within the area limit passed every row, its trim row with 0.005 % FS to spare. Case 20 comes from the walk lines and carries of the 33 trim runs of a clean-clone CI run beside the extracted couplings of the reference input (Design review of the architecture, Fifth review).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 20
     - Every step that only adds bit 0 was 1.28 to 1.35 times any other step in all 33 runs. The reference input coupled 3.32 fF to bit 0's net, 14.8 % of its unit, and 2.0 to 2.3 % of their units to the other bits' nets. The carries never see it, and mismatch sample 5 at mos_ss read 1.995 % FS.
     - high
     - vss shield tracks two places from every quiet channel track on either side, which took bank0's track off the reference input's. A bit-weight bench on the extracted block at the locked corners with our rows code_step_max and code_step_min at 1.05 and 0.95, and a check of every walk step and carry of every trim run within 0.92 to 1.08 of its run's mean.
     - The run is .ci/run at 2bd3d27. The reference input couples 0.70 fF to bank0, from 3.32 (tiled front-end note, Coupling to the trim bank). The bench gives the five kinds of step within 0.967 to 1.022 mean steps at the three corners, and bit 0 at 1.0200 against 1.0096 from the couplings (trim note, Results of the bit weights). Every walk step and carry lies within 0.933 to 1.053 of its run's mean (scripts/trim_steps.tcl). The tests weights-bench-heavy, weights-curved, weights-worst-order, weights-garbled, weights-sensor, ``hand-weight-*``, ``walk-steps-*``, tile-plan-reference-shields and tile-shield-tracks-tie hold the checks and the rule. The worst of the 30 samples was 1.925 % FS at mos_ss sample 2, past the issue's aim of 1.8 %, as the carry residual is now half a full step. With the reset switch of the first stage (offset note, Reset of the first stage) it is 1.778 % FS at mos_ss sample 5 in .ci/run at 278c574, and cocap:trim:residual_margin has left signoff/pending.

Findings in the notes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 44 8 30 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 21
     - The trim note gave 2 % to a part trimmed once and kept over temperature and supply, and the Ports table gave rst and the trim bits no logic level.
     - medium
     - Each note states its condition.
     - documents only

CI time
-------

CI must end within 60 minutes on a two-core machine (finding 9 and third-review case 15). Our own target was 45 minutes, to leave room for the layout faults, the pump's extracted bench and our own layout checks, and the trim bank repair asked for 50 minutes at most for its layout, which took 46 min 33 s. CI now ends in 45 min 2 s, with our own layout checks, the fault guard_ring and the verification command's tests. The estimates are the plan's. The measured column comes from one run of .ci/run at commit 080dab9, an earlier commit of the trim bank repair that did not land and whose layout, benches and checks 2bd3d27 holds unchanged, on a clean clone, with an empty HOME, a copy of shared/ beside it and held to two cores of this machine with taskset, while no other simulation ran on the machine. It passed, with SIGNOFF PASS for the front end, SIGNOFF OPEN for the pump on its unbuilt layout rows, a null spread of 1.351 and every walk step within 0.933 to 1.053 of its run's mean. We took each step's time from the times of the files that it wrote and from signoff's own report of each check.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Step
     - Estimate
     - Measured
   * - tables, sizing, netlists, tiling, GDS
     - 5 min
     - 3 min 50 s, the tables, the tests, the sizing of the front end and the pump and the GDS of the leaves and the tiled block, by the times of their files.
   * - DRC, LVS, RC extraction of leaves and block
     - 10 min
     - 63 s for the front end's block and seven leaves (drc 17 s, lvs 7 s, pex 39 s), and 22 s for the pump's one leaf.
   * - front-end benches at 3 corners and 10 samples at each
     - 25 min
     - 33 min 18 s on the extracted block, two runs at a time, by signoff's report of the spec check. Summed over the runs, the trim bench took 2,568 s in 33 runs, 78 s a run, the start-up 612 s, the sweep 271 s, the bit weights 248 s in three runs, the noise 136 s and the supply 33 s, 3,868 s in all.
   * - pump benches at 3 corners
     - 5 min
     - 52 s on the schematic, six runs of the load bench: the three corners and each at 1.8 V for the stretch rows.
   * - faults
     - 10 min
     - 7 min 59 s for the front end's msb_open and ports_swapped, run side by side, and 27 s for the pump's droop_term.
   * - free
     - 5 min
     - 13 min 27 s under 60 minutes

A run's summed time is the time from its header to its last file. With two runs at a time on two cores it is close to the run's processor time.

.ci/run at a08d55c took 45 min 2 s on two cores of an otherwise idle machine, on a clean clone with an empty HOME, and passed with SIGNOFF PASS for the front end, 601 tests and a null spread of 0.736. Its spec check took 1,921 s and its faults check 441 s. The block and the samples are those of 225c86e, and the trim bench now also prints each Cm's residual. The tests of the verification command, which CI runs without its 120-sample run, add 53 to the count.

.ci/run at 225c86e took 41 min 20 s on two cores of an otherwise idle machine, on a clean clone with an empty HOME, and passed with SIGNOFF PASS for the front end, 548 tests and every line of `make check`. Its faults check took 417 s for the front end's three faults, guard_ring among them, and its spec check 1,740 s. The block, the benches and the samples are those of 278c574, whose spec check took 2,114 s and whose two faults took 566 s, and the null spread is the same 0.736. We did not find why the spec check took less time.

.ci/run at 278c574 took 50 min 4 s on two cores of an otherwise idle machine, on a clean clone with an empty HOME, and passed with SIGNOFF PASS for the front end. Its block has the reset switch of the first stage at the end of its row and 9,590 resistors on vss. Its spec check took 2,114 s, 84 s for a trim run, and the front end's two faults 566 s. The run at 3c2c924, with the switch beside the output's switch and 10,710 resistors on vss, took 52 min 27 s, with 2,294 s for the spec check and 90 s for a trim run. The table keeps the steps of the run at 080dab9.

.ci/run at 080dab9 took 46 min 33 s, with the bit-weight bench's 248 s in it. A clean-clone .ci/run at 2bd3d27 on eight cores gave the same figures in 21 min 22 s. Its extracted block holds 13,733 resistors, 9,910 of them on vss, and its trim runs took 78 s each against 90 s at edbbe94. We did not find why the trim runs took less time.

.ci/run at edbbe94 took 49 min 45 s. Its front-end benches took 35 min 44 s, where those of b502c6c took 39 min 26 s, and its extracted block holds 13,712 resistors, 9,880 of them on vss. The two layouts differ only in the labels of the inner nets, and the benches only in where the trim code check runs. We did not find why the benches took less time, and the two-core run before it, at 6e1c23e, gave 32 min 48 s for the same step.

.ci/run at b502c6c took 45 min 36 s on two cores of an otherwise idle machine, with 87 min 17 s of user time, on a clean clone with an empty HOME. Its extracted block holds 13,665 resistors, 9,834 of them on vss, where the block of 91b18f5 held 11,842 and 8,134, and a trim run took 1.34 times as long. The floorplan's band order comes from the probes in the tiled front-end note's section on the extracted vss network. With the first floorplan of the smaller block a trim run took about 1.8 times as long as at 91b18f5. The run at 91b18f5 took 35 min 23 s.

The run before, .ci/run at fa6f4f8, took 87 min 42 s on two cores while probes ran on the other six, with 170 min 16 s of processor time. Summed over its runs, the trim bench took 6,669 s for 576 transients in 33 runs, 11.6 s a transient, the start-up 1,037 s, the sweep 802 s, the noise 718 s and the supply 191 s, 9,417 s in all. The run at 58d1ff9, on the schematic before the block was tiled, took 57 min 7 s on two cores. The .ci/run at e0c8070, the tiled block's first, took on eight cores 42 min 52 s with 308 min 40 s of processor time.

The tiled block's first issue made each extracted transient cheaper in three steps: the operating point from nodesets of one solved point per run, one via from each ground-plane strip to vss, and a print step of 20 ns. The next issue cut it in these steps, each its own commit with paired runs before and after (trim note, Cheaper extracted benches):

- The trim sources and the sensor set by alter, with no reset and no new parse of the extracted netlist between transients (6d876d7).
- The supply and noise decks as bench commands with nodesets, the supply at 20 ns in place of 2 ns (a0a7e2b).
- Nodesets only on the nets that the deck and the block name, 53 in place of 759, which cut an operating point from 1.59 s to 0.47 s (fa5d34e).
- Only the measured vectors saved (979b2b5).
- A print step of 40 ns in every front-end deck (64c8a43).
- Nodesets of the held state for the noise analysis, whose operating point under the sparse solver had taken 186 s of gmin stepping (91b18f5).

The carries as one transient of 12 us, which the plan names, moved the trim residual at mos_ss by more than a tenth of its margin, and we left them out. In one trim run at mos_tt the steps together cut 128.3 s to 69.6 s. Of a transient's time, KLU's factorisation of the extracted network is now the largest part, 1.23 s of 2.10 s in a probe, and 8,134 of the extracted netlist's 11,842 resistors lie on vss.
