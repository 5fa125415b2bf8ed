# Trim

The reference capacitor Cr is a fixed part Cr0 of 31 unit caps and a bank of 31 more, switched in binary groups of 16, 8, 4, 2 and 1 units by trim[4:0]. One unit is the LSB, 22.5 fF at cap_typ. A part is trimmed once, with the sensor at rest, to the code whose output at dC = 0 is nearest zero. The specification holds the output that is left, the trim residual, to 2 % of full scale for a sensor baseline Cm from 0.8 to 1.2 pF (row trim_residual), also over mismatch (row trim_residual_mismatch). The 2 % holds at the temperature and supply at which the part is trimmed. A code trimmed at 27 C and 3.3 V and kept over temperature and supply also carries the drift of the null, and fails 2 % at some baselines, for example with ss transistors and wcs passives at 85 C and 2.97 V.

## Model

The output at dC = 0 is Rf Ib (Cm - Cr) / a, where a is the whole capacitance on the drive node: Cm, Cr, Cl and the drive node's stray. The tool's model takes this ratio with the unit and large cap of the case's capacitor corner from the passive table and the counts from size.tcl. Rf and Ib cancel in the residual, which is the output at the code over the full scale, the output at dC = 0.75 pF for the nominal Cm of 1 pF at its own code. The model has no offset, so its null lies where Cr equals Cm.

The quantisation alone leaves up to LSB/2, which the model puts at 1.54 % of full scale at cap_typ, 1.73 % at cap_wcs and 1.40 % at cap_bcs. The tool's sizing already refuses a design whose nominal code lies at either end of the bank.

The tool reads the fixed part's count from size.tcl as a number, not an integer, so a Cr0 with one half-size unit, two units in series, counts as for example 30.5 units.

## Command

`cocap::trim` gives the code and the residual for one Cm. It reads build/frontend/size.tcl, so `make size` comes first.

    cocap::trim -cm 1.15p
    cocap::trim -cm 1.15p -corner mos_ss
    cocap::trim -cm 1.15p -simulate {my_bench output} -full_scale 0.16

| Option | Default | Meaning |
|---|---|---|
| -cm | none, required | the sensor baseline |
| -corner | mos_tt | a case of the sizing tool, which sets the capacitor corner |
| -size | build/frontend/size.tcl | the sizes |
| -tables | build/gmid | the passive table |
| -out | build/trim | where the result is written |
| -simulate | none | a command prefix that is called with a code and returns the output in volts |
| -full_scale | none | the measured full scale in volts, needed with -simulate |

Without -simulate the command evaluates the model at all 32 codes and returns the one with the smallest output, the lower code on a tie. With -simulate it walks instead, as the plan's Trim section describes. The output falls as the code rises, because Cr grows, and it is positive for Cm above Cr. The walk measures the model's code, then the neighbour towards the null: the next code up while the output is at least zero, the next code down while it is below. It steps on while the sign holds. The first sign change between two adjacent codes proves the best code, which is the one of the two with the smaller output, the lower code on a tie. A walk that starts on the null costs two transients. At code 0 or 31 with the sign still pointing out of the bank the walk stops there. It measures that end's one neighbour as well if it started on the end, as the bench needs both codes to place the null.

The walk trusts the sign alone. On an output that is not monotonic in the code it follows the sign from its start and can miss a smaller output elsewhere: test trim-walk-non-monotonic runs it on an output that crosses zero on both sides of code 13, and the walk ends on the side its start points to. The block's output is monotonic, so this does not arise on it.

A null outside the bank is a result, not a failure. When the model's code or the walk ends at code 0 or 31 and the output there has the same sign as at its one neighbour, the null lies below code 0 or above code 31, and the end code leaves its output as the residual. While that residual is within 2 % of full scale the command returns the end code with a warning, which it prints after the result line and puts in the result's `warning` key. Beyond 2 % it stops with an error, errorcode COCAP TRIM. The full scale is the model's without -simulate and -full_scale with it. With the stand-in sizes of the tests, a null about half an LSB outside the bank still trims within 2 %: 0.685 pF leaves 1.759 % at code 0 and 1.41 pF leaves 1.969 % at code 31.

The result is a dict of cm, corner, code, predicted (the model's code), residual_pct, source (model or simulation), after a walk the output at every code measured, and warning for a null outside the bank. The command prints one line and writes the same dict as `trim(NAME)` to build/trim/CASE_CM.tcl, for example build/trim/mos_tt_1.15p.tcl.

## Testbench

The trim bench runs the same walk in an ngspice control loop on the block, for Cm = 0.8, 0.9, 1.0, 1.1 and 1.2 pF. The walk at 0.8 pF, the first of the list, starts at the tool's predicted code for that Cm and the run's corner. Each later walk starts at the code found at 0.8 pF plus the tool's step, its predicted code for that Cm less its predicted code for 0.8 pF, clamped to 0 to 31. A sample's offset is then walked once, at 0.8 pF, and the later walks cost about two transients each. A deck cannot see the corner's name, so the bench is a command, `tclsh scripts/bench.tcl trim`. For each corner and sample it writes the five predicted codes and the top code into the run folder as trim_start.ngspice, puts benches/trim.sp behind signoff's header and netlist, and runs ngspice twice in the run folder. The first run solves the operating point of the deck's circuit alone, and the second runs the deck, whose every transient starts its operating point from the first one's node voltages (see Operating point start below). A mismatch sample keeps its draw for every transient of the second run.

| File | Part |
|---|---|
| benches/trim.sp | supplies, block and loads as in the sweep, and the control section |
| benches/trim_walk.ngspice | the walk for one Cm, the same as cocap::trim's |
| benches/trim_point.ngspice | one code: one reset and measurement period, output read at 1.998 us, also used by the sweep's trim search |
| benches/trim_code.ngspice | the bits of a code, for the point script and the trim search |
| scripts/bench.tcl | the command that signoff runs, `cocap::trim::bench` for the argument trim |
| operating_point.sp, nodeset.spice | in the run folder, the operating point run and its nodesets |

Every code is its own 2 us transient from the operating point. The deck sets a code by altering the five trim sources to 0 V or vdd, which it reads through a `.csparam`, and a sensor value by altering csensor. An alter takes effect at the next analysis, so the extracted netlist is parsed once for the whole run, where alterparam needed a reset and a new parse for every code. Each walk prints a line `walk SENSOR FIRST CODE OUTPUT PAIR PAIR_OUTPUT`: the code it started at, the code it found with its output, and the other code of the two it ended on with its output. That other code is the far side of the sign change, or for a null outside the bank the end code's one neighbour. After the five walks the bench runs the full scale at 1 pF and dC = 0.75 pF with the code that the 1 pF walk found. It then runs codes 7, 8, 15, 16, 23 and 24 at 1 pF, the carries of the bank. A carry whose upper code steps further than one LSB leaves a gap that no Cm in it can be trimmed across, and half of that step is the residual that such a Cm would keep.

The bench places each Cm's null on the line through the two outputs of its walk line: interpolated at the sign change, or extrapolated beyond the end code for a null outside the bank. It gives the null as an offset in fF, Cr at the null less Cm, with Cr = (fixed units + code) times the unit cap at the run's capacitor corner, both from cocap::trim::model. It writes the five nulls to nulls.txt in the run folder, one line `null SENSOR OFFSET_FF` for each Cm with SENSOR as in the list (0.8p, 0.9p, 1p, 1.1p, 1.2p), and prints them as the figures null_0p8_ff to null_1p2_ff, which no row uses and signoff only lists.

| Figure | Meaning |
|---|---|
| residual_pct | the row's figure, the larger of walk_residual_pct and carry_residual_pct |
| walk_residual_pct | the largest output after the five walks, in % of fs_mv, the end code's output for a null outside the bank included |
| carry_residual_pct | half of the largest step between 7 and 8, 15 and 16, or 23 and 24, in % of fs_mv |
| fs_mv | the full scale at 1 pF |
| code_0p8 to code_1p2 | the code that each walk found |
| predicted_0p8 to predicted_1p2 | the tool's code that each walk started from |
| code_error_lsb | the largest difference between the two |
| null_0p8_ff to null_1p2_ff | each walk's null, as the offset of Cr at the null from Cm, in fF |
| reset_split_mv | first_p and first_m apart in the run's operating point, the reset state, in mV, for our row reset_split (offset note, Reset split) |

The bench also writes each walk's code and the tool's to codes.txt in the run folder, one line `code SENSOR BENCH TOOL` for each Cm, and the code check after signoff reads them (see Code check below). A null outside the bank does not fail the run: its end code's output enters walk_residual_pct, and the row judges it. A walk that does not stop, an ngspice error, a missing or garbled line, a walk that did not start by the start rule, a walk line whose two codes are not adjacent or whose code is not the one the walk's rules give, two adjacent codes with the same output, or a full scale that is not above zero fails the run. The bench has no may_fail list. Each measure finds the output at a fixed instant, so none is expected to fail.

The plan runs the six carry codes as one transient of 12 us that changes the code at each reset. We run them as six short transients through the same point script as the walk, each from the operating point. On the schematic at mos_tt a probe ran both ways, and the six outputs agreed within 1.5 uV. On the extracted block at mos_ss they do not. We built the long transient with a pwl on each trim source that sets the next code 0.1 us into each reset, and ran the paired runs of the cheaper benches (see Cost). Every period after the first one of the long transient reads higher than a period from the operating point, by 0.89 mV at code 8, so the step from 7 to 8 shrank from 4.81 to 3.92 mV and the step from 15 to 16 grew from 4.98 to 5.11 mV. residual_pct moved from 1.721 to 1.763 % FS at mos_ss and from 1.870 to 1.899 % FS in sample 1 there, more than a tenth of the margin to 2 % at both. We left this step out. It would have saved five operating points a run, about 10 s.

## Operating point start

On the extracted block, ngspice's direct Newton iteration fails from its default start at every operating point, and the gmin stepping after it finds the point. In a probe of one 2 us period of the extracted block at mos_ss, the operating point took 21 s of 29 s, 9 s of them in the 500 failed Newton iterations. The trim walk runs 17 or 18 such periods, each from its own operating point, and the sweep and the start-up run their trim search first.

The bench commands of every front-end bench therefore solve the operating point once, with the deck's circuit and signoff's header in a deck of their own in the run folder (operating_point.sp), which goes straight to gmin stepping. `cocap::nodesets` reads its ASCII raw file and writes one `.nodeset` line to nodeset.spice for each net that the deck and the block name at their own level: the deck's nodes and the block's nets such as xdut.reference_input. It leaves out the nodes inside devices, the pieces of extracted nets, and the nets inside the leaves, which the extraction names net_ with coordinates and the schematic two levels down. ngspice works through every nodeset at each load of an operating point's first iterations, so each one costs time. All 3,583 nodes took 7.5 s of loading in an earlier probe, against 1.1 s for 762 nodes without the net pieces. Of the 759 nodesets of a run at mos_ss, 300 were net_ nets and 406 nodes inside the leaves' devices, such as xdut.x12.dt. In a probe at mos_ss, code 10 and 1 pF, the operating point took 14 Newton iterations from 759 nodesets in 1.85 s, 1.60 s of it loading, and 14 iterations from the 53 named nets in 0.47 s, with the same voltages at outp, outm, sense, reference_input, nbias and cmfb to the seven digits printed. The trim pins and the inverters' outputs get no nodeset either, as they follow each transient's code. A two-core .ci/run at commit 659132f, stopped before its end, seeded them too: the sweep fell back to gmin stepping at 21 of its 23 operating points at mos_tt and at 20 at mos_ff. In a probe at mos_tt, code 12 seeded from code 0 took 968 iterations and gmin stepping with them and 13 iterations without them, and at mos_ff 21 iterations without them. The deck runs behind an `.include` of that file. A nodeset only seeds Newton, and every operating point of the deck is still solved to ngspice's tolerances at its own code and sensor. In the paired runs of the cheaper benches no operating point of the trim, sweep or start-up decks fell back to gmin stepping.

The supply, sweep, start-up and noise benches run as `tclsh scripts/bench.tcl BENCH`, which does the same with benches/BENCH.sp and then prints the figures that `cocap::measure` works out from the files of the run.

tests/nodeset.test holds `cocap::nodesets` to a hand-written raw file and refuses a missing, garbled, short or reordered one, one of a sweep and one without a circuit node. It runs the operating point of a resistor divider, whose middle is 2.2 V by hand, and checks that the deck's own control section is left out. tests/trim.test and tests/measure.test check that the bench's deck includes the nodesets of its own operating point.

tests/trim.test holds the command, the bench's walk and the bench's figures to their rules. The walk of the bench runs on a stand-in deck against the same cases as the command's walk, the non-monotonic one and a start on code 0 included, and must measure the same codes and end on the same one. The whole bench runs on a stand-in block whose nulls lie on chosen codes or 0.4 codes above them, and its figures, nulls and transient count are checked against hand calculations.

## Null spread

The plan holds the spread of the sample nulls to the tool's predicted offset sigma. scripts/null_spread.tcl reads the nulls.txt of every run folder under a spec folder, by default build/signoff/frontend/spec/trim, and the sigmas from build/frontend/offset.tcl, which `cocap::size frontend` writes as `set sigma(CASE,SENSOR) VALUE` in farads. The logic is cocap::trim::spread, and the script only calls it.

    tclsh scripts/null_spread.tcl
    tclsh scripts/null_spread.tcl -spec build/signoff/frontend.sim.trim/spec/trim -offset build/frontend/offset.tcl

A folder CORNER_sample_N is a mismatch sample at CORNER, and the folder CORNER the run there without mismatch. For each sample and each Cm, z is the sample's null less the null of its corner's run, over sigma(CORNER,SENSOR). The spread is the root mean square of every z of every sample at every corner, 30 samples of 5 Cm each in CI. The script prints a table of corner, sensor, rms of z and count, then `null spread = X of the prediction (N samples)` with N the number of sample runs. It exits 1 when X lies outside 0.6 to 1.5, which catches a prediction wrong by a factor of 2 either way, and when the spec folder, a nulls.txt, the offset file or a sigma that a sample needs is missing or garbled, a sample's corner has no run without mismatch, or there is no sample at all. tests/trim.test runs it on the stand-in runs under tests/cases/null_spread, whose spread is 1 by hand, and on copies changed for each case.

## Code check

The plan requires the tool's code to be within one LSB of the bench's at mos_tt. scripts/trim_code.tcl reads codes.txt of the run at mos_tt without mismatch, by default under build/signoff/frontend/spec/trim, and prints the largest difference with its Cm and both codes. It exits 1 when that difference is above one LSB, and when codes.txt is missing, holds a line other than `code SENSOR BENCH TOOL` with two codes of digits, gives a sensor twice or leaves one out. .ci/run calls it after the null spread. The logic is cocap::trim::code_check.

    tclsh scripts/trim_code.tcl
    tclsh scripts/trim_code.tcl -run build/signoff/frontend.sim.trim/spec/trim/mos_tt

The check used to be part of the bench, which then stopped without figures. A layout with the MSB cut off then gave signoff no residual at mos_tt, and a run without a value is an error and no failed row, so the msb_open fault counted as not caught. Since the check moved, the bench gives its figures at every code, and the same runs still fail CI when the code strays. tests/trim.test steps the check from one LSB to two, above and below the tool's code, finds the largest difference first or last, and fails a missing file, a garbled line, a negative code, a sensor given twice and one left out.

## Walk steps

The plan holds every code step of a whole trim run to 0.92 to 1.08 of that run's mean step (Trim, Bit weights). A code step is the output at the lower of two adjacent codes less the output at the higher, at one Cm, and it is above zero in a working bank. scripts/trim_steps.tcl reads run.log, the bench's ngspice log, of every run folder under a spec folder, by default build/signoff/frontend/spec/trim, through the same reader as the bench's figures. Each of the five walk lines gives the step between its two codes at its Cm, and the carries at 1 pF give the steps from 7 to 8, 15 to 16 and 23 to 24, so a run has eight steps. The logic is cocap::trim::walk_steps, and the script only calls it.

    tclsh scripts/trim_steps.tcl
    tclsh scripts/trim_steps.tcl -spec build/signoff/frontend.sim.trim/spec/trim

The plan holds the five kinds of step at one Cm to 0.95 to 1.05 of the bank's mean, on a bench of their own. The steps of one run are taken at five values of Cm, and the step shrinks by about 4 % from 0.8 to 1.2 pF at mos_ss, as the drive node's capacitance grows with Cm. In a mismatch sample the cap units' mismatch moves the steps by a few % more. The band about the run's mean is therefore wider. It still catches a stray on one bit's net, such as the reference input's coupling to bit 0's net that the plan describes.

The script prints one line for each run with its step count, its mean step in mV, and the largest and smallest step over the mean with their codes and Cm, or carry. The last line gives the smallest and largest ratio over all runs with their runs, and how many runs lie outside the band. A step at or below zero is read like any other and lies outside the band. The script exits 1 when a run lies outside the band, and when the spec folder is missing or holds no run folder, a run has no log, a line is garbled, a walk is missing for one of the five Cm or a carry is missing, a Cm has two walks, a walk ends on codes that are not adjacent, or a run's mean step is not above zero. .ci/run calls it after the null spread.

tests/trim.test runs it on copies of the stand-in runs under tests/cases/trim_steps, each walks.txt there taken as the run's run.log, whose steps give ratios of 1.079 and 0.921 and of 1.081 and 0.919 to their run's mean, at the walk at 0.8 pF and at the carry from 23 to 24 in both orders, and on copies changed for each failing input.

## Bit weights

The plan holds each of the five kinds of code step to 0.95 to 1.05 of the bank's mean step after extraction, at one Cm (Trim, Bit weights). The step of kind K adds bit K and drops the bits below it, from code 2^K - 1 to 2^K. A bit's weight is its units plus every stray between its net and the reference input, which switches with it.

benches/weights.sp measures them on the extracted block at the three locked corners without mismatch. It runs as a deck command, `tclsh scripts/bench.tcl weights`, like the supply and sweep benches, and each code is one transient through the trim bench's point script.

1. Centring. It runs codes 15 and 16 at Cm = 1 pF and code 15 at 1.01 pF, and moves Cm to where the null lies halfway from code 15 to code 16, the middle of the bank.
2. Codes. At that Cm it runs codes 0 and 31 and each kind of step twice, from 2^K - 1 to 2^K and from its mirror 31 - 2^K to 32 - 2^K. Kind 4 has one pair, 15 to 16. That is 16 codes, 19 transients with the centring.
3. Figures. cocap::measure::weights reads the run's log.

| Figure | Meaning |
|---|---|
| sensor_ff | the Cm of the codes, in fF |
| mean_step_mv | the output at code 0 less that at code 31, over 31 |
| step_bit0 to step_bit4 | each kind of step, the mean of its two steps, over the mean step |
| weight_bit0 to weight_bit4 | each bit's weight in mean steps, its step plus the weights of the bits below it |
| step_max, step_min | the largest and smallest kind of step |

The rows code_step_max and code_step_min of signoff/frontend.toml hold step_max to at most 1.05 and step_min to at least 0.95. They are our rows, written beside the specification's, as the plan's rule has no row in the specification. A log without its sensor line, a point line that is garbled, a code given twice or not in the list, a missing code, or an output that does not fall from code 0 to code 31 fails the run.

We did not take the weights from code 0 alone, as first planned (outputs for codes 0, 1, 2, 4, 8, 16 and 31, each weight the output step from code 0). The output's step changes along the bank. A probe of all 32 codes at mos_tt and 1 pF on the extracted block of 4e482c0 gave the steps that add bit 0 as 5.77 mV from code 0 to 1 and 5.23 mV from 30 to 31, 9 % less, and the other steps alike. From code 0 alone, each weight then carries the gain's change over its own span, and `signoff sim` of that form of the bench on the same block gave bit 4's step as 0.61 mean steps at mos_tt, where the steps around code 15 gave about 0.86. A step and its mirror lie equally far from the middle, so their mean cancels a change that is linear in the code.

The centring came from the first runs of the mirrored bench on the block with the shield tracks (tiled front-end note, Quiet nets). At Cm = 1 pF it gave bit 4's step as 0.948 at mos_ff, 0.983 at mos_tt and 1.010 at mos_ss, where the null lies near code 18, 13 and 9. With Cm set so that the null lay at code 15.5, probes gave 0.970 at mos_ff and 0.973 at mos_ss. We read this as each set bit's load on the drive node. A step taken where the output is not zero also carries the change of the drive's swing times Cm - Cr, and that part depends on how many bits the step sets and clears. It cancels between a step and its mirror only when the null lies in the middle. The walk takes its steps at the null, so its steps do not carry it.

### Results of the bit weights

The run is .ci/run at 2bd3d27, on the block with the shield tracks (tiled front-end note, Coupling to the trim bank). The column from the couplings takes each kind of step from the extracted couplings of that run and the unit of 22.4998 fF at cap_typ, as the next section gives for bit 0.

| Kind of step | From the couplings, mos_tt | mos_tt | mos_ss | mos_ff |
|---|---|---|---|---|
| adds bit 0 | 1.0097 | 1.0200 | 1.0187 | 1.0221 |
| adds bit 1, drops bit 0 | 0.9905 | 0.9887 | 0.9903 | 0.9877 |
| adds bit 2, drops bits 0 and 1 | 0.9897 | 0.9893 | 0.9907 | 0.9886 |
| adds bit 3, drops bits 0 to 2 | 0.9949 | 0.9926 | 0.9934 | 0.9937 |
| adds bit 4, drops bits 0 to 3 | 0.9723 | 0.9671 | 0.9694 | 0.9680 |

The bench centres Cm at 1050.3, 1153.3 and 948.6 fF at mos_tt, mos_ss and mos_ff, and its mean step is 4.86 mV at each. Every kind agrees with the couplings within 0.011. A least-squares line through the couplings of 0.70, 0.96, 1.90, 3.92 and 7.32 fF against the bits' units gives 0.45 fF a unit and 0.17 fF that every island has. That fixed part lengthens the step that adds bit 0 and shortens the one that drops four bits to add bit 4.

In the same run every walk step and carry of the 33 trim runs lies within 0.933 to 1.053 of its run's mean step (Walk steps), the smallest at the carry from 15 to 16 of mos_ff sample 9 and the largest from 8 to 9 at 0.8 pF in mos_ff sample 8.

### Bit 0 against the couplings

scripts/bit_weight.tcl compares bit 0's weight from the bench at mos_tt with the weight that the extracted couplings give. Bit K's weight is 2^K units plus the coupling of bankK to the reference input, and bit 0's weight from the couplings is its weight over the mean of all five, (u + c0) 31 / (31 u + c0 + c1 + c2 + c3 + c4), with u the unit of size.tcl at cap_typ and each c from cocap::tile::coupling on the extracted netlist. The script exits 1 when the two differ by more than 0.02, and when the log, the netlist or size.tcl is missing, size.tcl does not read, a bank net has no capacitor to the reference input, or size.tcl gives no unit. .ci/run calls it after the walk steps.

    tclsh scripts/bit_weight.tcl
    tclsh scripts/bit_weight.tcl -log build/signoff/frontend.sim.weights/spec/weights/mos_tt/run.log -netlist NETLIST -size build/frontend/size.tcl

tests/measure.test runs the bench on a stand-in bank whose bit 0 holds 1.04 and 1.06 units, which gives bit 0's step as 1.0387 and 1.0580 mean steps and bit 1's as 0.9588 and 0.9382 by the formulas in the test's comment, the first inside the rows and the second outside. It also holds a step that shrinks 9 % along an exact bank, where every kind reads 1.000000, the largest and smallest kind first and last, the garbled logs, and the weight from the couplings just inside and past 0.02 above and below.

## Results

These come from `signoff run signoff/frontend.toml --only spec` on the schematic at commit a3d36c6, the design of the offset budget, in build/signoff/frontend/spec/values.csv and the run folders under build/signoff/frontend/spec/trim. The mismatch samples run with seeds 1 to 10 at each locked corner. Nulls are in fF, Cr at the null less Cm.

| Run | Codes at 0.8 to 1.2 pF | Walk (% FS) | Carry (% FS) | residual_pct | Nulls at 0.8 to 1.2 pF (fF) | Transients |
|---|---|---|---|---|---|---|
| mos_tt | 5 10 14 18 23 | 1.451 | 1.578 | 1.578 | 1.4 0.9 0.7 0.7 0.7 | 17 |
| mos_tt sample 1 | 3 8 12 17 21 | 1.554 | 1.570 | 1.570 | -35.3 -36.9 -38.3 -39.8 -41.0 | 18 |
| mos_tt sample 2 | 5 10 14 19 23 | 1.340 | 1.554 | 1.554 | 8.2 8.3 8.4 8.4 8.8 | 17 |
| mos_tt sample 3 | 5 9 14 18 23 | 1.171 | 1.586 | 1.586 | -3.8 -4.2 -4.5 -4.8 -4.8 | 17 |
| mos_tt sample 4 | 5 9 14 18 23 | 1.522 | 1.608 | 1.608 | -6.1 -6.9 -7.1 -7.4 -7.3 | 17 |
| mos_tt sample 5 | 5 10 14 18 23 | 1.455 | 1.597 | 1.597 | 3.2 2.8 2.4 1.9 1.7 | 17 |
| mos_tt sample 6 | 4 8 13 17 22 | 1.393 | 1.587 | 1.587 | -22.5 -24.3 -26.1 -27.5 -28.8 | 17 |
| mos_tt sample 7 | 6 10 14 19 23 | 1.526 | 1.566 | 1.566 | 10.3 10.3 10.5 10.3 10.5 | 18 |
| mos_tt sample 8 | 4 9 13 18 22 | 1.463 | 1.570 | 1.570 | -13.4 -14.3 -14.9 -15.6 -15.9 | 17 |
| mos_tt sample 9 | 6 10 14 19 23 | 1.457 | 1.563 | 1.563 | 11.4 11.6 12.0 12.5 13.0 | 17 |
| mos_tt sample 10 | 5 10 14 18 23 | 1.366 | 1.583 | 1.583 | 2.7 2.1 1.7 1.2 1.1 | 17 |
| mos_ss | 2 6 10 14 18 | 0.574 | 1.699 | 1.699 | 1.4 2.0 2.1 1.9 1.6 | 17 |
| mos_ss sample 1 | 0 4 8 12 16 | 1.038 | 1.744 | 1.744 | -39.8 -41.2 -42.8 -45.1 -47.8 | 18 |
| mos_ss sample 2 | 2 6 10 15 19 | 1.600 | 1.675 | 1.675 | 10.1 10.8 11.3 11.4 11.0 | 17 |
| mos_ss sample 3 | 2 6 10 14 18 | 1.486 | 1.728 | 1.728 | -8.2 -7.3 -6.8 -6.9 -7.5 | 17 |
| mos_ss sample 4 | 2 6 10 14 18 | 1.632 | 1.746 | 1.746 | -9.1 -8.4 -8.5 -8.7 -9.3 | 17 |
| mos_ss sample 5 | 2 6 10 14 18 | 1.377 | 1.707 | 1.707 | 8.6 8.6 8.6 8.4 7.7 | 17 |
| mos_ss sample 6 | 1 5 9 13 17 | 0.610 | 1.709 | 1.709 | -26.6 -26.9 -27.5 -28.7 -30.1 | 18 |
| mos_ss sample 7 | 3 7 11 15 19 | 0.769 | 1.722 | 1.722 | 21.6 21.5 21.4 21.6 21.5 | 17 |
| mos_ss sample 8 | 1 5 9 13 17 | 0.992 | 1.718 | 1.718 | -18.1 -17.8 -18.1 -18.8 -20.1 | 17 |
| mos_ss sample 9 | 2 6 11 15 19 | 1.706 | 1.739 | 1.739 | 12.4 13.4 14.0 14.3 14.5 | 17 |
| mos_ss sample 10 | 2 6 10 14 18 | 1.329 | 1.693 | 1.693 | 9.3 9.0 8.5 8.1 7.4 | 17 |
| mos_ff | 9 14 19 24 29 | 1.026 | 1.427 | 1.427 | 1.2 1.1 1.1 1.0 1.0 | 17 |
| mos_ff sample 1 | 7 12 17 22 27 | 1.015 | 1.437 | 1.437 | -33.5 -34.9 -36.6 -38.1 -39.5 | 18 |
| mos_ff sample 2 | 9 14 19 24 29 | 0.850 | 1.410 | 1.410 | 8.3 8.5 8.5 9.0 9.3 | 17 |
| mos_ff sample 3 | 9 14 19 23 28 | 1.317 | 1.437 | 1.437 | -3.9 -3.8 -4.0 -3.9 -3.9 | 17 |
| mos_ff sample 4 | 9 13 18 23 28 | 1.400 | 1.413 | 1.413 | -6.4 -6.4 -6.6 -6.7 -6.8 | 17 |
| mos_ff sample 5 | 9 14 19 24 29 | 1.095 | 1.453 | 1.453 | 2.1 1.8 1.1 0.8 0.5 | 17 |
| mos_ff sample 6 | 8 13 17 22 27 | 1.278 | 1.402 | 1.402 | -24.2 -25.5 -26.9 -28.4 -29.7 | 18 |
| mos_ff sample 7 | 9 14 19 24 29 | 1.005 | 1.427 | 1.427 | 9.4 9.2 8.8 8.5 8.5 | 17 |
| mos_ff sample 8 | 8 13 18 23 28 | 0.636 | 1.428 | 1.428 | -13.6 -14.0 -14.6 -15.0 -15.4 | 17 |
| mos_ff sample 9 | 9 14 19 24 29 | 1.252 | 1.412 | 1.412 | 11.3 12.0 12.5 12.9 13.5 | 17 |
| mos_ff sample 10 | 9 14 19 24 29 | 1.187 | 1.440 | 1.440 | 2.0 1.4 0.6 0.2 -0.2 | 17 |

- Both rows' schematic items pass at every corner and in all 30 samples. The worst is 1.746 % at mos_ss sample 4. Every null lies inside the bank. The lowest is that of sample 1 at mos_ss and 0.8 pF, 39.8 fF below Cm, which lies 0.2 codes above code 0. The rows stay open until the block is tiled and extracted.
- Without mismatch the bench's codes equal the tool's at every Cm and corner, and code_error_lsb is 0.
- The runs took 17 or 18 transients each, 567 for the 33 runs. Seven a run are the full scale and the carries.
- The nulls of one seed move together across the corners, as signoff gives a sample the same seed at each corner. The 30 samples are therefore ten draws seen three times, and sample 1 is the largest at every corner.

`tclsh scripts/null_spread.tcl` on that run gives a null spread of 1.364 of the tool's sigma over the 30 samples, within 0.6 to 1.5. By corner the root mean square of z is 1.26 to 1.28 at mos_tt, 1.51 to 1.54 at mos_ss and 1.26 to 1.29 at mos_ff. Sample 1 alone lies at 2.85 to 3.42 sigma below its corner's null. Without it the root mean square of z would be 0.92 at mos_tt, 1.16 at mos_ss and 0.94 at mos_ff, so we read the spread as the draw of ten seeds more than a bias of the model, but ten draws cannot tell a bias of 20 % from none. A whole-block Monte Carlo of 24 samples at mos_tt and 1 pF, on a design with one load unit where this one has two, gave 2.78 mV rms, 12.6 fF, against 13.3 fF that the tool predicted for that design from the same leaves. That probe was not kept as a bench.

### The design before the offset budget

These come from `signoff run signoff/frontend.toml` on the schematic at commit 18c59c4, in build/signoff/frontend/spec/values.csv and the run folders under build/signoff/frontend/spec/trim. The mismatch samples run at mos_tt with seeds 1 to 10.

| Run | Codes at 0.8 to 1.2 pF | Tool's codes | Walk (% FS) | Carry (% FS) | residual_pct | fs_mv | Transients |
|---|---|---|---|---|---|---|---|
| mos_tt | 5 9 13 18 22 | 5 9 13 18 22 | 1.392 | 1.548 | 1.548 | 160.8 | 22 |
| mos_ss | 1 5 9 14 18 | 1 5 10 14 18 | 1.591 | 1.679 | 1.679 | 148.6 | 23 |
| mos_ff | 8 13 18 23 28 | 8 13 18 23 28 | 1.135 | 1.408 | 1.408 | 173.5 | 22 |
| sample 1 | 1 5 9 13 17 | 5 9 13 18 22 | 1.560 | 1.625 | 1.625 | 155.6 | 44 |
| sample 2 | 5 9 13 18 22 | 5 9 13 18 22 | 1.458 | 1.534 | 1.534 | 161.9 | 22 |
| sample 3 | 1 5 9 13 17 | 5 9 13 18 22 | 1.642 | 1.648 | 1.648 | 156.1 | 44 |
| sample 4 | 5 9 14 18 23 | 5 9 13 18 22 | 1.341 | 1.620 | 1.620 | 157.6 | 24 |
| sample 5 | 4 8 12 17 21 | 5 9 13 18 22 | 1.183 | 1.591 | 1.591 | 158.9 | 27 |
| sample 6 | 1 5 10 14 18 | 5 9 13 18 22 | 1.380 | 1.638 | 1.638 | 149.9 | 41 |
| sample 7 | 2 6 10 14 19 | 5 9 13 18 22 | 1.621 | 1.626 | 1.626 | 157.5 | 38 |
| sample 8 | 5 9 14 18 23 | 5 9 13 18 22 | 0.964 | 1.568 | 1.568 | 156.9 | 24 |
| sample 9 | 4 9 13 18 22 | 5 9 13 18 22 | 1.547 | 1.555 | 1.555 | 159.2 | 23 |
| sample 10 | 5 9 14 18 23 | 5 9 13 18 22 | 1.124 | 1.591 | 1.591 | 157.6 | 24 |

- Both rows' schematic items pass at every corner and in every sample. The worst is 1.679 % at mos_ss, where the LSB is largest against full scale. The rows stay open until the block is tiled and extracted.
- At mos_tt the tool's code equals the bench's for every Cm. At mos_ss it is one code higher at 1 pF, the same offset that the sweep's search found.
- The carries set the figure in every run. The three steps at mos_tt are 4.98, 4.92 and 4.88 mV, so the MSB is not larger than 16 LSB on the schematic.
- A run took 22 to 44 transients, 378 in all, of which seven a run are the full scale and the carries. A sample whose null lies four or five codes from the prediction costs twice as much as a run that starts on it.

We compared each kind of figure once with a hand calculation or a second simulation.

- One LSB is 22.5 fF times Rf Ib / a. With the sizes at mos_tt, 276 kOhm times 15.96 uA over 19.95 pF, that is 4.97 mV. The bench's steps at the carries are 4.88 to 4.98 mV.
- The walk's output at 1 pF and code 13 at mos_tt is 2.206 mV. The sweep's first point of the same run, at the same code and corner in its own deck, is 2.206 mV too. The sweep's full scale there is 160.8 mV, and the trim bench's is 160.815 mV.
- The model predicts 1.391 % at 0.8 pF and mos_tt, and the bench measures 1.392 % there.
- The stand-in test trim-bench-figures checks the figures of a whole bench run against a hand calculation of 1.667 %.

### The sign-change walk

The table above is the walk before this change. The sign-change walk of commit 6f20808 was timed against it on the same sizes and schematic, those of commit 0292705 before the offset budget of bce2957, with `signoff sim -j 2 signoff/frontend.toml trim --corner mos_tt --schematic`. That runs mos_tt and its ten mismatch samples, two at a time. Other ngspice runs shared the machine through both runs.

| Walk | Transients a run | Transients in all, 11 runs | Wall time | Processor time |
|---|---|---|---|---|
| before, 0292705 | 22 to 44 | 333 | 8 min 8 s | 15 min 9 s |
| sign change, 6f20808 | 17 to 21 | 204 | 5 min 24 s | 10 min 0 s |

Both walks found the same code for every Cm in all eleven runs, and residual_pct, walk_residual_pct, carry_residual_pct and fs_mv are the same. A run that starts on its nulls costs 17 transients: two for each Cm, the full scale and the six carries. Samples 1 and 3 cost 21: their walk at 0.8 pF goes from code 5 down to the sign change between 1 and 0, six transients, and the later walks take two each, as the offset is walked at 0.8 pF only. Without mismatch the five nulls lie 0.01 to 0.09 fF above Cm. In the ten samples they lie 52 fF rms from those at 0.8 pF and 65 fF rms at 1.2 pF, from -112.4 to 9.5 fF.

At mos_ss, `signoff sim -j 2 signoff/frontend.toml trim --corner mos_ss --samples 2 --schematic` ran the corner and samples 1 and 2 in 1 min 26 s, with 17, 28 and 17 transients (signoff sim takes no single sample, only 0 or at least 2). The walk before this change took 2 min 18 s with 23, 40 and 22 transients for the same command, and its sample 1 failed with "the null of Cm = 8E-13 lies outside the bank, the walk ends at code 0", so the row had no value. With the sign-change walk, sample 1's null at 0.8 pF lies 2.28 codes below code 0, at -90.8 fF, code 0 leaves 8.21 % FS, and trim_residual_mismatch is missed on that value. Sample 1 costs 28 transients because its first walk ends at code 0, short of its null, so each later walk starts two or more codes from its own null and walks that offset again. Without mismatch at mos_ss the nulls lie 0.72 to 0.89 fF below Cm.

## Cost

One transient of the trim bench at mos_tt on the schematic took 2.24 s of analysis, and 3.7 s with loading the netlist, in a probe run on this machine. Within the bench, a run of 22 transients took 57 s, 2.6 s each with the reset that reloads the circuit. With a print step of 20 ns in place of 10 ns the analysis took 1.63 s and the output moved by 0.6 uV. On the extracted block at mos_ss, code 10 and 1 pF, with the operating point started from nodesets, one period took 6.3 s of analysis against 9.1 s with 10 ns, and the output moved by 6 uV at dC = 0 and by 12 uV at 0.75 pF, in probes on this machine while a .ci/run ran beside them. The design review's CI time table gives the whole run.

### Cheaper extracted benches

Summed over their runs, the extracted benches took 9,417 s in .ci/run at commit fa6f4f8, 6,669 s of it the trim bench at 11.6 s a transient. We cut each transient in steps, each its own commit, and left the corners, the samples, the five values of Cm, the carries, the sweep's 16 points, the 40 us of start-up and the simulator's options as they were.

Where the time of one period went, in probes of the extracted block at mos_ss, code 10 and 1 pF on this machine:

| Part | Before | After |
|---|---|---|
| netlist read and expanded | 2.2 s at the start of the run, and a reset of 1.59 s before every code | 2.2 s at the start of the run only |
| operating point, 14 Newton iterations | 1.59 s from 759 nodesets, 1.40 s of it loading | 0.47 s from 53 nodesets, 0.20 s of it loading |
| transient | 3.89 s, 128 time points and 289 iterations, of which 2.26 s KLU factorisation and 1.28 s loading | 2.10 s, 81 time points and 194 iterations, of which 1.23 s factorisation and 0.69 s loading |

The reset's time comes from a probe with nothing else running, the rest from probes run two at a time. The output at the read instant moved by 0.4 uV between the two columns.

| Step | Commit | Change | One trim run at mos_tt |
|---|---|---|---|
| before | 77a00bd | | 128.3 s |
| codes by alter | 6d876d7 | the trim sources and the sensor set by alter, with no reset and no new parse between transients | 115.8 s |
| supply and noise as commands | a0a7e2b | the supply and noise decks behind the bench command and its nodesets, the supply at 20 ns in place of 2 ns | trim unchanged |
| named nets | fa5d34e | nodesets only for the nets that the deck and the block name, 53 in place of 759 | 95.5 s |
| saved vectors | 979b2b5 | each deck saves only the vectors that its measures read | 94.2 s |
| print step | 64c8a43 | 40 ns in place of 20 ns in every front-end deck | 69.6 s |
| noise state | 91b18f5 | the noise analysis seeded with nodesets of its own held state | trim unchanged |

For the last column the bench command of each commit ran once at mos_tt on the same extracted netlist, as no step changed the layout. Each run took 17 transients and its operating point run, and the five ran at once, each held to its own core. Together the steps cut a trim run by 46 %. The noise bench ran 146 to 164 s a corner before its last step and 31 to 35 s after it, in runs of `signoff sim`. Its .noise analysis had taken 215 s in a probe at mos_ss, 186 s of it the sparse solver's factorisation in 1,029 iterations of gmin stepping towards the held state from the nodesets of the reset state. With nodesets of the held state it took 23 s and 13 iterations, and the noise came out the same to six digits. The supply bench as a command took 66 s of processor time for its two corners in `signoff sim`, extraction included, against 141 s as a plain deck at 2 ns.

The carries as one transient were a step of their own, which we left out (see Testbench). A print step of 40 ns was the last step, as it costs accuracy. It moved the output of one period by tens of microvolts, which the paired runs below bound.

### Paired runs

For each step we ran `signoff sim` on the extracted block before and after, with the trim bench at mos_ss and its samples 1 and 2 and at mos_tt without mismatch, and the other benches at mos_ss and mos_tt. A figure may move by less than a tenth of its row's margin to the limit. These are the margins of the first column: trim residual 0.28 % FS at mos_ss, 0.12 % FS in sample 1 and 0.40 % FS at mos_tt, nonlinearity 0.35 and 0.38 % FS, full scale 45 and 56 mV, supply current 121 and 112 uA, noise 2.07 and 2.28 fF.

| Figure | Case | 77a00bd | 6d876d7 | a0a7e2b | fa5d34e | 979b2b5 | 64c8a43 | 91b18f5 |
|---|---|---|---|---|---|---|---|---|
| trim residual (% FS) | mos_ss | 1.7245 | 1.7210 | | 1.7182 | 1.7211 | 1.7243 | |
| | mos_ss sample 1 | 1.8753 | 1.8703 | | 1.8689 | 1.8703 | 1.8781 | |
| | mos_tt | 1.6019 | 1.6019 | | 1.6019 | 1.6019 | 1.6016 | |
| trim full scale (mV) | mos_ss sample 1 | 136.50 | 136.49 | | 136.49 | 136.49 | 136.29 | |
| full scale (mV) | mos_ss | 144.79 | 144.79 | | 144.79 | 144.79 | 144.77 | |
| | mos_tt | 155.84 | 155.84 | | 155.84 | 155.84 | 155.83 | |
| nonlinearity (% FS) | mos_ss | 0.6537 | 0.6538 | | 0.6538 | 0.6537 | 0.6552 | |
| | mos_tt | 0.6213 | 0.6212 | | 0.6209 | 0.6212 | 0.6239 | |
| prediction (%) | mos_ss | -0.286 | -0.286 | | -0.286 | -0.284 | -0.299 | |
| | mos_tt | -1.670 | -1.669 | | -1.669 | -1.670 | -1.670 | |
| start-up (us) | mos_ss, mos_tt | 3.098 | 3.098 | | 3.098 | 3.098 | 3.098 | |
| supply current (uA) | mos_ss | 78.994 | | 79.000 | 79.000 | 78.993 | 79.000 | |
| | mos_tt | 87.561 | | 87.564 | 87.564 | 87.564 | 87.564 | |
| noise (fF rms) | mos_ss | 0.92587 | | 0.92587 | 0.92587 | 0.92585 | 0.92596 | 0.92596 |
| | mos_tt | 0.71594 | | 0.71594 | 0.71595 | 0.71594 | 0.71586 | 0.71586 |

An empty cell is a bench that the step does not touch, and it keeps the figure to its left. The largest move of a step is that of the print step in sample 1, 0.008 % FS against a tenth of the margin of 0.012 % FS. The codes that the walks found stayed the same in every run. The nulls moved by at most 0.36 fF, at 0.8 pF in sample 1 with the print step, and walk_residual_pct by at most 0.030 % FS, at mos_tt with the print step, against a tenth of its own margin of 0.063 % FS there. The noise of the first column comes from the noise.dat of its runs through `cocap::measure::noise`, as their post step's script had left the tree by the time they ended. The runs of one step ran side by side with those of others, so their times are not the step's cost, which the table above gives.

## What was not run

- Anything after extraction, as the block has no layout yet.
- The crossings outside the locked corners, which wait for the study cocap:study:crossings.

## Known weaknesses

- The least room of the design is 2.8 fF at fast_hot_low, a crossing that no row runs with mismatch. Ten samples leave the null of 0.8 pF inside the bank at the locked corners, but a sample like sample 1 at that crossing would sit near code 0.
- The full scale that the residual is divided by is the one at 1 pF. At 0.8 and 1.2 pF the block's own full scale differs from it by about 2 %, which moves the walk's figure there by the same fraction.
- The start rule takes the code found at 0.8 pF. When that walk ends at code 0 or 31 short of its null, the later walks of the sample start that far from their own nulls and walk the offset again, as sample 1 at mos_ss did in 28 transients. Starting them from the 0.8 pF null in codes, rounded, would avoid it, which the plan's rule does not say.
