# Trim

The reference capacitor Cr is a fixed part Cr0 of 31 unit caps and a bank of 31 more, switched in binary groups of 16, 8, 4, 2 and 1 units by trim[4:0]. One unit is the LSB, 22.5 fF at cap_typ. A part is trimmed once, with the sensor at rest, to the code whose output at dC = 0 is nearest zero. The specification holds the output that is left, the trim residual, to 2 % of full scale for a sensor baseline Cm from 0.8 to 1.2 pF (row trim_residual), also over mismatch (row trim_residual_mismatch).

## Model

The output at dC = 0 is Rf Ib (Cm - Cr) / a, where a is the whole capacitance on the drive node: Cm, Cr, Cl and the drive node's stray. The tool's model takes this ratio with the unit and large cap of the case's capacitor corner from the passive table and the counts from size.tcl. Rf and Ib cancel in the residual, which is the output at the code over the full scale, the output at dC = 0.75 pF for the nominal Cm of 1 pF at its own code. The model has no offset, so its null lies where Cr equals Cm.

The quantisation alone leaves up to LSB/2, which the model puts at 1.54 % of full scale at cap_typ, 1.73 % at cap_wcs and 1.40 % at cap_bcs. The tool's sizing already refuses a design whose nominal code lies at either end of the bank.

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

Without -simulate the command evaluates the model at all 32 codes and returns the one with the smallest output. With -simulate it walks instead. It starts at the model's code and measures both neighbours. While one neighbour has a smaller output it moves there and measures the next code in the same direction. It stops where both neighbours are worse. A tie does not move, and of two better neighbours the one with the smaller output is taken, the lower code on a tie.

A walk or a model that ends at code 0 or 31 has found the null inside the bank only if the output changes sign between that code and its one neighbour. Otherwise the command stops with an error that names the end, because no code of the bank reaches the null.

The result is a dict of cm, corner, code, predicted (the model's code), residual_pct, source (model or simulation) and, after a walk, the output at every code measured. The command prints one line and writes the same dict as `trim(NAME)` to build/trim/CASE_CM.tcl, for example build/trim/mos_tt_1.15p.tcl.

## Testbench

The trim bench runs the same walk in an ngspice control loop on the block, for Cm = 0.8, 0.9, 1.0, 1.1 and 1.2 pF. Each walk starts at the tool's predicted code for that Cm and for the run's corner. A deck cannot see the corner's name, so the bench is a command, scripts/trim.tcl. For each corner and sample it writes the five predicted codes into the run folder as trim_start.ngspice, puts benches/trim.sp behind signoff's header and netlist, and runs ngspice once. A mismatch sample therefore keeps its draw for every transient of the run.

| File | Part |
|---|---|
| benches/trim.sp | supplies, block and loads as in the sweep, and the control section |
| benches/trim_walk.ngspice | the walk for one Cm |
| benches/trim_point.ngspice | one code: one reset and measurement period, output read at 1.998 us, also used by the sweep's trim search |
| benches/trim_code.ngspice | the bits of a code, for the point script and the trim search |
| scripts/trim.tcl | the command that signoff runs, through `cocap::trim::bench` |

Every code is its own 2 us transient from the operating point. After the five walks the bench runs the full scale at 1 pF and dC = 0.75 pF with the code that the 1 pF walk found. It then runs codes 7, 8, 15, 16, 23 and 24 at 1 pF, the carries of the bank. A carry whose upper code steps further than one LSB leaves a gap that no Cm in it can be trimmed across, and half of that step is the residual that such a Cm would keep.

| Figure | Meaning |
|---|---|
| residual_pct | the row's figure, the larger of walk_residual_pct and carry_residual_pct |
| walk_residual_pct | the largest output after the five walks, in % of fs_mv |
| carry_residual_pct | half of the largest step between 7 and 8, 15 and 16, or 23 and 24, in % of fs_mv |
| fs_mv | the full scale at 1 pF |
| code_0p8 to code_1p2 | the code that each walk found |
| predicted_0p8 to predicted_1p2 | the tool's code that each walk started from |
| code_error_lsb | the largest difference between the two |

At mos_tt, outside the mismatch samples, a code_error_lsb above one fails the run, as the plan requires the tool's code to be within one LSB of the bench's there. A line of the walk that reports a null outside the bank, an ngspice error, a missing line or a full scale that is not above zero also fails the run. The bench has no may_fail list. Each measure finds the output at a fixed instant, so none is expected to fail.

The plan runs the six carry codes as one transient of 12 us that changes the code at each reset. We run them as six short transients through the same point script as the walk, which keeps the deck's trim sources static. A probe at mos_tt on the schematic ran both ways. The six outputs agreed within 1.5 uV, and the one long transient took 13.7 s against about 15.6 s for the six short ones.

tests/trim.test holds the command, the bench's walk and the bench's figures to their rules. The walk of the bench runs on a stand-in deck against the same cases as the command's walk and must measure the same codes and end on the same one. The whole bench runs on a stand-in block whose nulls lie on chosen codes.

## Results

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

## Cost

One transient of the trim bench at mos_tt on the schematic took 2.24 s of analysis, and 3.7 s with loading the netlist, in a probe run on this machine. Within the bench, a run of 22 transients took 57 s, 2.6 s each with the reset that reloads the circuit. With a print step of 20 ns in place of 10 ns the analysis took 1.63 s and the output moved by 0.6 uV. We keep 10 ns, as the sweep uses, until the extracted transient has been timed. The design review's CI time table gives the whole run.

## What was not run

- Anything after extraction, as the block has no layout yet.
- Mismatch at mos_ss and mos_ff. The specification's samples run at mos_tt only.
- The crossings outside the locked corners, which wait for the study cocap:study:crossings.

## Known weaknesses

- Mismatch moves the null by up to five codes, about 112 fF, in these ten samples, where the plan budgeted about 30 fF of offset. The samples still trim within 1.65 %, but at 0.8 pF samples 1, 3 and 6 end at code 1. At mos_ss the 0.8 pF baseline already trims to code 1 without mismatch, so a sample with the offset of sample 1 would need a code below 0 there, and the bench would fail it. No row runs mismatch away from mos_tt, so no row sees this. We have not isolated the cause. A difference of about 70 nA between the two input sinks, flowing through Rf, would give the 20 mV of output that five codes are, and the plan's offset budget did not count the sinks.
- The full scale that the residual is divided by is the one at 1 pF. At 0.8 and 1.2 pF the block's own full scale differs from it by about 2 %, which moves the walk's figure there by the same fraction.
