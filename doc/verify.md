# Verification

`cocap::verify frontend` holds every figure that the benches measure on the extracted block against the tool's prediction and the specification's limit, with 40 mismatch samples at each locked corner. It is the fifth command of the plan. CI runs its tests and not its run, which takes hours.

## Design

The command runs in tclsh and in Magic. It reads build/frontend/size.tcl, prediction.tcl and offset.tcl, which `make size` writes, and the locked limits file through Python's TOML reader (scripts/limits.py, with PYTHON_EXE).

| Option | Default | Meaning |
|---|---|---|
| -corners | mos_tt mos_ss mos_ff | locked corners to run |
| -mc | 40 | mismatch samples a corner, 0 or at least 2 |
| -seed | 0 | another draw of samples, as signoff's --seed |
| -jobs | 2 | ngspice runs at once |
| -schematic | 0 | 1 runs the schematic netlist in place of the extracted block |
| -benches | trim sweep startup supply noise | a subset of the benches |
| -simulate | 1 | 0 tabulates the runs of an earlier call again, or its values.csv alone where the runs are gone |
| -tables | build/gmid | the tables of the trim model |
| -out | build/frontend/verify | the runs, values.csv, table.md and table.csv |

It makes two calls of `signoff sim signoff/frontend.toml`. The trim, sweep, start-up and supply benches, whose figures mismatch moves, run at each corner without mismatch and with the samples. The noise bench runs at each corner without mismatch. signoff prints only when a call ends, so the command looks at the run folders every 10 s and prints one line for each finished run with the count left. Each call's output goes to runs/mismatch.log and runs/nominal.log, and runs/calls.txt keeps the calls and their time.

A run's figures are the "name = number" lines of its command.log. Any other line fails, as does a run without a figure. With seed 0 signoff draws sample K with seed K, so the first ten samples are CI's. With -seed S it draws sample K with seed 10000 S + K and names the run folder after that seed. The area is the bounding box of build/gds/cocap_frontend.gds, read by KLayout (scripts/area.py).

### The table

Each row is one figure at one corner.

| Column | Meaning |
|---|---|
| nominal | the run without mismatch |
| mean, sigma | over the samples, the sigma about their mean |
| worst | the run with the least margin to the row's limit, the run without mismatch included |
| prediction | the tool's figure for the same corner |
| limit | the specification's row, from the locked limits file |
| margin | from the worst run to the limit |
| verdict | pass, or fail with the count of runs outside |
| thesis | the reference thesis's figure (*Capacitive Sensor Interface Circuits*, Table 7.1 and section 7.4) |

| Figure | Bench figure | Row | Prediction |
|---|---|---|---|
| supply current | supply.idd_ua | supply_current | the bias sides' currents, pmos sides and follower units times the bias current |
| full scale | sweep.fs_mv | full_scale | the model's full scale |
| nonlinearity | sweep.inl_pct | nonlinearity | the Cl bend and the loop's residue |
| prediction error | sweep.fs_error_pct | prediction | itself a comparison |
| trim residual | trim.residual_pct | trim_residual | the trim model's largest over the five Cm |
| trim residual at each Cm | trim.residual_CM_pct | trim_residual | the trim model's at that Cm |
| trim code at each Cm | trim.code_CM | none | the trim model's code |
| null at each Cm | trim.null_CM_ff | the sigma band | the tool's offset sigma |
| start-up | startup.settle_us | startup | none |
| noise | noise.cnoise_ff | noise, a stretch row | none |
| area | the GDS's bounding box | area | the tiler's outline |

The trim bench prints each Cm's walked output as residual_CM_pct beside the residual of the row, which is the largest of them and of the carry at 1 pF. The start-up bench gives two figures, with rst held low and high, and the table keeps the later one of each run.

### Nulls against the tool's sigma

A sample's offset is its null less the null of the run without mismatch, in fF of Cm, as in CI's null spread check. Its sigma over the samples, about their mean, stands against the tool's sigma for the corner and Cm. The row gives the ratio of measured to predicted and its 90 % interval from the sample count. With N samples, (N - 1) s^2 / sigma^2 is chi-square with N - 1 degrees of freedom, so the true ratio lies within the ratio times sqrt((N - 1) / q) for the chi-square quantiles q of the two tails. For 40 samples that is 0.845 to 1.232 times the ratio. A row is within when the ratio lies within 0.75 to 1.33, the band of the verification issue. One more row a corner takes the root mean square of the five ratios, with the interval of the fewest samples, as the five nulls of one sample are close to fully correlated.

### Failures

A sample that misses a row is a result. The table lists it with its seed, value and limit, and the command still ends normally. A figure that is missing for a run, given twice where no row picks the worst, a prediction or an offset sigma that is missing, or a row that the limits file does not hold is a problem. The command writes the table, lists the problems and then fails.

## Tests

tests/verify.test holds the command to:

- each binding row's figure just inside and just past its limit, supply current, full scale, nonlinearity, the prediction error at both ends, start-up and area, where the sample just past is listed as a miss with its seed, value and limit;
- the worst picked from two unequal samples in both orders, for a row with a maximum, one with a minimum and one with both;
- the samples' mean and sigma, and the start-up run's later figure of its two;
- a corner without runs, a sample without a figure, a figure given twice, a missing prediction and a missing offset sigma, each a problem;
- a command log with a line that is not NAME = NUMBER, a run without a figure, a folder without runs, a run of another seed's draw and a values file with a garbled line, each of which fails;
- the locked limits through the TOML reader, and a garbled and a missing limits file, which fail;
- the area of a GDS of one box of 12.5 um by 40 um against the hand figure of 500 um2, and a garbled and a missing GDS, which fail;
- the sigma ratio's 90 % interval for 40 and 10 samples against the chi-square table, 0.8454 to 1.2320 and 0.729 to 1.645 at a ratio of 1;
- a null sigma of 15.01 fF from four samples against the tool's 11.6 fF, a ratio of 1.294 within the band, and against 11.2 fF, a ratio of 1.340 outside it, and the farthest offset picked in both orders;
- the trim rows of each Cm and the ratio over the five Cm, with its interval from the hand calculation for 2 degrees of freedom;
- the options that must fail: one sample, an unknown bench and a corner that is not locked.

tests/trim.test holds each Cm's residual of the trim bench to a hand figure. The run folders of the tests are written at test time.

No test runs `signoff sim` through the command, as CI does not run it. The runs below and one call in Magic, three supply runs and one noise run at mos_tt, ran the runner.

## Runs

Both runs used a copy of the tree of 8400b37 after `make size` and `make gds`, with the benches, cells, layout and signoff configuration of that commit, on the extracted block. They ran side by side on the eight cores of this machine.

| Run | Command | Benches | Time |
|---|---|---|---|
| default draw | `cocap::verify frontend -corners {mos_tt mos_ss mos_ff} -mc 40 -jobs 7` | trim, sweep, start-up and supply with 40 samples a corner, noise at the corners | 148.9 min |
| seed 2 | `cocap::verify frontend -corners {mos_tt mos_ss mos_ff} -mc 40 -seed 2 -benches trim -jobs 2` | trim with 40 samples a corner | 99.0 min |

The second draw ran the trim bench alone, as its other benches would have taken about four more hours, and the nulls are what the two draws are compared on. The copies held verify's runner without its final table code, so their own tables failed after the runs. `cocap::verify frontend` with the same options and `-simulate 0` at 3f4358b tabulated the same run folders, and the tables below are its table.md.

## Results of the default draw

- Every binding row holds in every run, without mismatch and in the 40 samples at each corner. No sample misses a row, so none stands in signoff/pending.
- The least margins are the trim residual's and the full scale's, both in the worst sample at mos_ss. The trim residual is 1.778 % FS against the row's 2 %, with the sample trimmed and read at that corner, and the full scale is 138.5 mV against 100 mV.
- The samples' full scale lies 0.5 to 2.0 mV below the run without mismatch on average. The prediction error's worst is -6.7 %, at mos_tt, against the row's 15 %.
- The trim residual without mismatch is the carry's at 1 pF at every corner, as each Cm's walked output lies below it. The tool's residual is its model's, which leaves out the carry and the null's place, so it predicts 0.35 % FS at mos_ss where the bench gives 1.70 %.
- The bench's code lies one below the tool's at most Cm. The nulls without mismatch lie 10 to 21 fF below Cm, where the tool's model puts them on Cm (Not done).
- Start-up settles at the first sample after the ramp, 3.098 us, in every run.
- Noise is 0.53 to 0.93 fF rms, against the reference thesis's simulated 1.13 fF. The supply current lies within 0.6 % of the tool's prediction without mismatch at each corner.
- The area is 47,848 um2, the tool's outline to the square micron. signoff's area row gave the same figure in CI at 278c574, whose layout is the same (tiled front-end note, Results).

| figure | corner | nominal | mean | sigma | worst | prediction | limit | margin | verdict | thesis |
|---|---|---|---|---|---|---|---|---|---|---|
| supply current (uA) | mos_tt | 88.3 | 87.89 | 0.921 | 89.73 | 87.79 | at most 200 | 110.3 | pass | 145, at 5 V without buffers |
| supply current (uA) | mos_ss | 79.6 | 79.24 | 0.7854 | 80.84 | 79.19 | at most 200 | 119.2 | pass | 145, at 5 V without buffers |
| supply current (uA) | mos_ff | 98.07 | 97.59 | 1.108 | 99.78 | 97.57 | at most 200 | 100.2 | pass | 145, at 5 V without buffers |
| full scale (mV) | mos_tt | 155.4 | 153.6 | 2.429 | 147.8 | 158.5 | at least 100 | 47.8 | pass | 136.4 |
| full scale (mV) | mos_ss | 145.4 | 143.4 | 2.279 | 138.5 | 145.2 | at least 100 | 38.49 | pass | 136.4 |
| full scale (mV) | mos_ff | 167.3 | 166.8 | 2.756 | 160.7 | 171.6 | at least 100 | 60.69 | pass | 136.4 |
| nonlinearity (% FS) | mos_tt | 0.5839 | 0.5845 | 0.004462 | 0.5966 | 0.5792 | at most 1 | 0.4034 | pass | 0.17 without stray, 0.67 with 0.25 pF |
| nonlinearity (% FS) | mos_ss | 0.5557 | 0.5543 | 0.004421 | 0.562 | 0.5328 | at most 1 | 0.438 | pass | 0.17 without stray, 0.67 with 0.25 pF |
| nonlinearity (% FS) | mos_ff | 0.6195 | 0.6191 | 0.002777 | 0.6229 | 0.6344 | at most 1 | 0.3771 | pass | 0.17 without stray, 0.67 with 0.25 pF |
| prediction error (%) | mos_tt | -1.926 | -3.103 | 1.533 | -6.738 |  | -15 to 15 | 8.262 | pass |  |
| prediction error (%) | mos_ss | 0.107 | -1.222 | 1.57 | -4.622 |  | -15 to 15 | 10.38 | pass |  |
| prediction error (%) | mos_ff | -2.555 | -2.82 | 1.606 | -6.378 |  | -15 to 15 | 8.622 | pass |  |
| trim residual (% FS) | mos_tt | 1.587 | 1.599 | 0.02242 | 1.643 | 1.573 | at most 2 | 0.357 | pass |  |
| trim residual (% FS) | mos_ss | 1.7 | 1.72 | 0.02488 | 1.778 | 0.3519 | at most 2 | 0.2224 | pass |  |
| trim residual (% FS) | mos_ff | 1.444 | 1.442 | 0.02005 | 1.49 | 1.163 | at most 2 | 0.5098 | pass |  |
| trim residual at 0.8 pF (% FS) | mos_tt | 1.286 | 1.018 | 0.4132 | 1.578 | 0.1778 | at most 2 | 0.4217 | pass |  |
| trim code at 0.8 pF | mos_tt | 5 | 4.65 | 0.5796 |  | 5 |  |  |  |  |
| null at 0.8 pF (fF) | mos_tt | -10.22 | 1.79 | 7.452 | 21.76 | sigma 12.21 | sigma ratio 0.75 to 1.33 | ratio 0.610, 90 % 0.516 to 0.752 | outside |  |
| trim residual at 0.9 pF (% FS) | mos_tt | 0.06284 | 0.637 | 0.425 | 1.507 | 1.573 | at most 2 | 0.4931 | pass |  |
| trim code at 0.9 pF | mos_tt | 9 | 9.125 | 0.3349 |  | 10 |  |  |  |  |
| null at 0.9 pF (fF) | mos_tt | -11.7 | 1.994 | 7.79 | 22.85 | sigma 12.72 | sigma ratio 0.75 to 1.33 | ratio 0.612, 90 % 0.518 to 0.754 | outside |  |
| trim residual at 1.0 pF (% FS) | mos_tt | 1.092 | 0.7877 | 0.4691 | 1.549 | 0.172 | at most 2 | 0.4513 | pass |  |
| trim code at 1.0 pF | mos_tt | 13 | 13.35 | 0.483 |  | 14 |  |  |  |  |
| null at 1.0 pF (fF) | mos_tt | -13.35 | 2.06 | 8.1 | 23.49 | sigma 13.23 | sigma ratio 0.75 to 1.33 | ratio 0.612, 90 % 0.518 to 0.754 | outside |  |
| trim residual at 1.1 pF (% FS) | mos_tt | 0.8345 | 0.8874 | 0.4731 | 1.509 | 1.202 | at most 2 | 0.491 | pass |  |
| trim code at 1.1 pF | mos_tt | 18 | 17.88 | 0.4634 |  | 18 |  |  |  |  |
| null at 1.1 pF (fF) | mos_tt | -14.83 | 2.149 | 8.393 | 24.48 | sigma 13.73 | sigma ratio 0.75 to 1.33 | ratio 0.612, 90 % 0.517 to 0.753 | outside |  |
| trim residual at 1.2 pF (% FS) | mos_tt | 0.2457 | 0.6429 | 0.408 | 1.409 | 0.5079 | at most 2 | 0.5912 | pass |  |
| trim code at 1.2 pF | mos_tt | 22 | 22.18 | 0.3848 |  | 23 |  |  |  |  |
| null at 1.2 pF (fF) | mos_tt | -16.98 | 2.215 | 8.649 | 25.15 | sigma 14.21 | sigma ratio 0.75 to 1.33 | ratio 0.609, 90 % 0.514 to 0.750 | outside |  |
| null sigma over the five Cm | mos_tt |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 0.611, 90 % 0.517 to 0.753 | outside |  |
| trim residual at 0.8 pF (% FS) | mos_ss | 1.234 | 0.8945 | 0.5209 | 1.708 | 0.3348 | at most 2 | 0.2918 | pass |  |
| trim code at 0.8 pF | mos_ss | 1 | 1.325 | 0.4743 |  | 2 |  |  |  |  |
| null at 0.8 pF (fF) | mos_ss | -13.44 | 1.927 | 7.945 | 22.77 | sigma 12.65 | sigma ratio 0.75 to 1.33 | ratio 0.628, 90 % 0.531 to 0.774 | outside |  |
| trim residual at 0.9 pF (% FS) | mos_ss | 1.274 | 0.9013 | 0.5087 | 1.704 | 0.1583 | at most 2 | 0.2959 | pass |  |
| trim code at 0.9 pF | mos_ss | 5 | 5.325 | 0.4743 |  | 6 |  |  |  |  |
| null at 0.9 pF (fF) | mos_ss | -14.27 | 1.979 | 8.144 | 23.39 | sigma 13.11 | sigma ratio 0.75 to 1.33 | ratio 0.621, 90 % 0.525 to 0.766 | outside |  |
| trim residual at 1.0 pF (% FS) | mos_ss | 1.328 | 0.919 | 0.5129 | 1.715 | 0.01485 | at most 2 | 0.2848 | pass |  |
| trim code at 1.0 pF | mos_ss | 9 | 9.375 | 0.4903 |  | 10 |  |  |  |  |
| null at 1.0 pF (fF) | mos_ss | -15.03 | 2.06 | 8.374 | 24.13 | sigma 13.56 | sigma ratio 0.75 to 1.33 | ratio 0.618, 90 % 0.522 to 0.761 | outside |  |
| trim residual at 1.1 pF (% FS) | mos_ss | 1.391 | 0.9336 | 0.4822 | 1.647 | 0.1849 | at most 2 | 0.3533 | pass |  |
| trim code at 1.1 pF | mos_ss | 13 | 13.43 | 0.5006 |  | 14 |  |  |  |  |
| null at 1.1 pF (fF) | mos_ss | -15.69 | 2.135 | 8.59 | 24.75 | sigma 14.01 | sigma ratio 0.75 to 1.33 | ratio 0.613, 90 % 0.519 to 0.756 | outside |  |
| trim residual at 1.2 pF (% FS) | mos_ss | 1.523 | 0.9639 | 0.4571 | 1.643 | 0.3519 | at most 2 | 0.3569 | pass |  |
| trim code at 1.2 pF | mos_ss | 17 | 17.5 | 0.5547 |  | 18 |  |  |  |  |
| null at 1.2 pF (fF) | mos_ss | -15.89 | 2.224 | 8.854 | 25.8 | sigma 14.45 | sigma ratio 0.75 to 1.33 | ratio 0.613, 90 % 0.518 to 0.755 | outside |  |
| null sigma over the five Cm | mos_ss |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 0.619, 90 % 0.523 to 0.762 | outside |  |
| trim residual at 0.8 pF (% FS) | mos_ff | 0.886 | 0.6956 | 0.4656 | 1.478 | 0.3261 | at most 2 | 0.5222 | pass |  |
| trim code at 0.8 pF | mos_ff | 8 | 8.3 | 0.4641 |  | 9 |  |  |  |  |
| null at 0.8 pF (fF) | mos_ff | -12.01 | 1.82 | 7.421 | 21.29 | sigma 11.88 | sigma ratio 0.75 to 1.33 | ratio 0.625, 90 % 0.528 to 0.769 | outside |  |
| trim residual at 0.9 pF (% FS) | mos_ff | 0.2566 | 0.5953 | 0.3764 | 1.297 | 0.5423 | at most 2 | 0.7029 | pass |  |
| trim code at 0.9 pF | mos_ff | 13 | 13.18 | 0.3848 |  | 14 |  |  |  |  |
| null at 0.9 pF (fF) | mos_ff | -14.66 | 1.967 | 7.893 | 22.46 | sigma 12.46 | sigma ratio 0.75 to 1.33 | ratio 0.633, 90 % 0.535 to 0.780 | outside |  |
| trim residual at 1.0 pF (% FS) | mos_ff | 0.1986 | 0.6885 | 0.3959 | 1.39 | 0.7536 | at most 2 | 0.6104 | pass |  |
| trim code at 1.0 pF | mos_ff | 18 | 18.05 | 0.3889 |  | 19 |  |  |  |  |
| null at 1.0 pF (fF) | mos_ff | -16.33 | 1.974 | 8.247 | 23.36 | sigma 13.02 | sigma ratio 0.75 to 1.33 | ratio 0.633, 90 % 0.535 to 0.780 | outside |  |
| trim residual at 1.1 pF (% FS) | mos_ff | 0.7437 | 0.7506 | 0.4671 | 1.424 | 0.9604 | at most 2 | 0.5759 | pass |  |
| trim code at 1.1 pF | mos_ff | 23 | 22.9 | 0.5454 |  | 24 |  |  |  |  |
| null at 1.1 pF (fF) | mos_ff | -18.62 | 2.13 | 8.634 | 24.5 | sigma 13.61 | sigma ratio 0.75 to 1.33 | ratio 0.634, 90 % 0.536 to 0.782 | outside |  |
| trim residual at 1.2 pF (% FS) | mos_ff | 1.223 | 0.7343 | 0.3943 | 1.396 | 1.163 | at most 2 | 0.6036 | pass |  |
| trim code at 1.2 pF | mos_ff | 28 | 27.62 | 0.6279 |  | 29 |  |  |  |  |
| null at 1.2 pF (fF) | mos_ff | -20.74 | 2.225 | 9.077 | 25.28 | sigma 14.2 | sigma ratio 0.75 to 1.33 | ratio 0.639, 90 % 0.540 to 0.788 | outside |  |
| null sigma over the five Cm | mos_ff |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 0.633, 90 % 0.535 to 0.780 | outside |  |
| start-up (us) | mos_tt | 3.098 | 3.098 | 0 | 3.098 |  | at most 20 | 16.9 | pass |  |
| start-up (us) | mos_ss | 3.098 | 3.098 | 0 | 3.098 |  | at most 20 | 16.9 | pass |  |
| start-up (us) | mos_ff | 3.098 | 3.098 | 0 | 3.098 |  | at most 20 | 16.9 | pass |  |
| noise (fF rms) | mos_tt | 0.7267 |  |  | 0.7267 |  | at most 3 | 2.273 | pass, stretch | 1.13, simulated |
| noise (fF rms) | mos_ss | 0.9324 |  |  | 0.9324 |  | at most 3 | 2.068 | pass, stretch | 1.13, simulated |
| noise (fF rms) | mos_ff | 0.5293 |  |  | 0.5293 |  | at most 3 | 2.471 | pass, stretch | 1.13, simulated |
| area (um2) | - | 47848 |  |  | 47848 | 47848 | at most 50000 | 2152 | pass |  |

Samples that miss a row: 0

## Results of seed 2

| figure | corner | nominal | mean | sigma | worst | prediction | limit | margin | verdict | thesis |
|---|---|---|---|---|---|---|---|---|---|---|
| trim residual (% FS) | mos_tt | 1.587 | 1.61 | 0.0206 | 1.652 | 1.573 | at most 2 | 0.3477 | pass |  |
| trim residual (% FS) | mos_ss | 1.701 | 1.731 | 0.02401 | 1.776 | 0.3519 | at most 2 | 0.2239 | pass |  |
| trim residual (% FS) | mos_ff | 1.444 | 1.444 | 0.02089 | 1.503 | 1.163 | at most 2 | 0.4969 | pass |  |
| trim residual at 0.8 pF (% FS) | mos_tt | 1.287 | 0.7766 | 0.5051 | 1.594 | 0.1778 | at most 2 | 0.4065 | pass |  |
| trim code at 0.8 pF | mos_tt | 5 | 4.425 | 0.7121 |  | 5 |  |  |  |  |
| null at 0.8 pF (fF) | mos_tt | -10.22 | -4.116 | 13.77 | 32.81 | sigma 12.21 | sigma ratio 0.75 to 1.33 | ratio 1.128, 90 % 0.953 to 1.389 | within |  |
| trim residual at 0.9 pF (% FS) | mos_tt | 0.06284 | 0.7903 | 0.4906 | 1.561 | 1.573 | at most 2 | 0.4394 | pass |  |
| trim code at 0.9 pF | mos_tt | 9 | 8.725 | 0.64 |  | 10 |  |  |  |  |
| null at 0.9 pF (fF) | mos_tt | -11.7 | -4.165 | 14.14 | 33.71 | sigma 12.72 | sigma ratio 0.75 to 1.33 | ratio 1.111, 90 % 0.939 to 1.369 | within |  |
| trim residual at 1.0 pF (% FS) | mos_tt | 1.092 | 0.8229 | 0.4084 | 1.567 | 0.172 | at most 2 | 0.4335 | pass |  |
| trim code at 1.0 pF | mos_tt | 13 | 13.18 | 0.7808 |  | 14 |  |  |  |  |
| null at 1.0 pF (fF) | mos_tt | -13.35 | -4.359 | 14.65 | 34.55 | sigma 13.23 | sigma ratio 0.75 to 1.33 | ratio 1.107, 90 % 0.936 to 1.364 | within |  |
| trim residual at 1.1 pF (% FS) | mos_tt | 0.8343 | 0.7298 | 0.4582 | 1.51 | 1.202 | at most 2 | 0.4902 | pass |  |
| trim code at 1.1 pF | mos_tt | 18 | 17.55 | 0.7494 |  | 18 |  |  |  |  |
| null at 1.1 pF (fF) | mos_tt | -14.83 | -4.541 | 15.05 | 34.55 | sigma 13.73 | sigma ratio 0.75 to 1.33 | ratio 1.096, 90 % 0.927 to 1.351 | within |  |
| trim residual at 1.2 pF (% FS) | mos_tt | 0.246 | 0.8041 | 0.5142 | 1.549 | 0.5079 | at most 2 | 0.4513 | pass |  |
| trim code at 1.2 pF | mos_tt | 22 | 21.8 | 0.7232 |  | 23 |  |  |  |  |
| null at 1.2 pF (fF) | mos_tt | -16.98 | -4.676 | 15.53 | 35.45 | sigma 14.21 | sigma ratio 0.75 to 1.33 | ratio 1.093, 90 % 0.924 to 1.346 | within |  |
| null sigma over the five Cm | mos_tt |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 1.107, 90 % 0.936 to 1.364 | within |  |
| trim residual at 0.8 pF (% FS) | mos_ss | 1.219 | 0.9524 | 0.482 | 1.702 | 0.3348 | at most 2 | 0.2978 | pass |  |
| trim code at 0.8 pF | mos_ss | 1 | 1.2 | 0.6076 |  | 2 |  |  |  |  |
| null at 0.8 pF (fF) | mos_ss | -13.55 | -4.279 | 14.06 | 33.43 | sigma 12.65 | sigma ratio 0.75 to 1.33 | ratio 1.111, 90 % 0.939 to 1.369 | within |  |
| trim residual at 0.9 pF (% FS) | mos_ss | 1.26 | 0.9389 | 0.485 | 1.712 | 0.1583 | at most 2 | 0.2877 | pass |  |
| trim code at 0.9 pF | mos_ss | 5 | 5.2 | 0.6076 |  | 6 |  |  |  |  |
| null at 0.9 pF (fF) | mos_ss | -14.37 | -4.427 | 14.62 | 34.68 | sigma 13.11 | sigma ratio 0.75 to 1.33 | ratio 1.115, 90 % 0.943 to 1.374 | within |  |
| trim residual at 1.0 pF (% FS) | mos_ss | 1.314 | 0.922 | 0.4809 | 1.653 | 0.01485 | at most 2 | 0.3467 | pass |  |
| trim code at 1.0 pF | mos_ss | 9 | 9.2 | 0.6869 |  | 10 |  |  |  |  |
| null at 1.0 pF (fF) | mos_ss | -15.13 | -4.593 | 15.04 | 35.72 | sigma 13.56 | sigma ratio 0.75 to 1.33 | ratio 1.109, 90 % 0.938 to 1.366 | within |  |
| trim residual at 1.1 pF (% FS) | mos_ss | 1.378 | 0.8954 | 0.4819 | 1.698 | 0.1849 | at most 2 | 0.3022 | pass |  |
| trim code at 1.1 pF | mos_ss | 13 | 13.22 | 0.7334 |  | 14 |  |  |  |  |
| null at 1.1 pF (fF) | mos_ss | -15.78 | -4.707 | 15.54 | 36.84 | sigma 14.01 | sigma ratio 0.75 to 1.33 | ratio 1.110, 90 % 0.938 to 1.367 | within |  |
| trim residual at 1.2 pF (% FS) | mos_ss | 1.51 | 0.8806 | 0.5021 | 1.712 | 0.3519 | at most 2 | 0.2882 | pass |  |
| trim code at 1.2 pF | mos_ss | 17 | 17.27 | 0.7506 |  | 18 |  |  |  |  |
| null at 1.2 pF (fF) | mos_ss | -15.98 | -4.822 | 15.89 | 36.84 | sigma 14.45 | sigma ratio 0.75 to 1.33 | ratio 1.100, 90 % 0.930 to 1.355 | within |  |
| null sigma over the five Cm | mos_ss |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 1.109, 90 % 0.938 to 1.366 | within |  |
| trim residual at 0.8 pF (% FS) | mos_ff | 0.8832 | 0.7727 | 0.399 | 1.406 | 0.3261 | at most 2 | 0.5938 | pass |  |
| trim code at 0.8 pF | mos_ff | 8 | 8.125 | 0.7228 |  | 9 |  |  |  |  |
| null at 0.8 pF (fF) | mos_ff | -12.03 | -3.845 | 12.97 | 30.23 | sigma 11.88 | sigma ratio 0.75 to 1.33 | ratio 1.091, 90 % 0.922 to 1.344 | within |  |
| trim residual at 0.9 pF (% FS) | mos_ff | 0.2536 | 0.7487 | 0.4655 | 1.421 | 0.5423 | at most 2 | 0.5794 | pass |  |
| trim code at 0.9 pF | mos_ff | 13 | 12.85 | 0.6998 |  | 14 |  |  |  |  |
| null at 0.9 pF (fF) | mos_ff | -14.68 | -3.885 | 13.63 | 31.6 | sigma 12.46 | sigma ratio 0.75 to 1.33 | ratio 1.094, 90 % 0.925 to 1.348 | within |  |
| trim residual at 1.0 pF (% FS) | mos_ff | 0.2018 | 0.7393 | 0.3949 | 1.384 | 0.7536 | at most 2 | 0.6158 | pass |  |
| trim code at 1.0 pF | mos_ff | 18 | 17.68 | 0.6558 |  | 19 |  |  |  |  |
| null at 1.0 pF (fF) | mos_ff | -16.35 | -4.201 | 14.22 | 31.85 | sigma 13.02 | sigma ratio 0.75 to 1.33 | ratio 1.092, 90 % 0.923 to 1.345 | within |  |
| trim residual at 1.1 pF (% FS) | mos_ff | 0.7469 | 0.6789 | 0.415 | 1.374 | 0.9604 | at most 2 | 0.6263 | pass |  |
| trim code at 1.1 pF | mos_ff | 23 | 22.5 | 0.7845 |  | 24 |  |  |  |  |
| null at 1.1 pF (fF) | mos_ff | -18.64 | -4.231 | 14.78 | 33.07 | sigma 13.61 | sigma ratio 0.75 to 1.33 | ratio 1.086, 90 % 0.918 to 1.338 | within |  |
| trim residual at 1.2 pF (% FS) | mos_ff | 1.226 | 0.6223 | 0.4052 | 1.358 | 1.163 | at most 2 | 0.6424 | pass |  |
| trim code at 1.2 pF | mos_ff | 28 | 27.32 | 0.859 |  | 29 |  |  |  |  |
| null at 1.2 pF (fF) | mos_ff | -20.77 | -4.434 | 15.42 | 34.24 | sigma 14.2 | sigma ratio 0.75 to 1.33 | ratio 1.086, 90 % 0.918 to 1.338 | within |  |
| null sigma over the five Cm | mos_ff |  |  |  |  |  | sigma ratio 0.75 to 1.33 | ratio 1.090, 90 % 0.921 to 1.343 | within |  |
| area (um2) | - | 47848 |  |  | 47848 | 47848 | at most 50000 | 2152 | pass |  |

Samples that miss a row: 0

## Offset sigma

The nulls' sigma against the tool's, as the ratio of measured to predicted over the five Cm, with its 90 % interval:

| Corner | Tool's sigma at 1 pF (fF) | Default draw, seeds 1 to 40 | Seed 2, seeds 20001 to 20040 | Both draws, pooled |
|---|---|---|---|---|
| mos_tt | 13.23 | 0.611 (0.517 to 0.753) | 1.107 (0.936 to 1.364) | 0.894 (0.791 to 1.031) |
| mos_ss | 13.56 | 0.619 (0.523 to 0.762) | 1.109 (0.938 to 1.366) | 0.898 (0.795 to 1.036) |
| mos_ff | 13.02 | 0.633 (0.535 to 0.780) | 1.090 (0.921 to 1.343) | 0.891 (0.788 to 1.027) |

- Seed 2 puts the tool's sigma within 0.75 to 1.33 of the measured at every corner. The default draw puts it outside at every corner, where the upper end of each interval just reaches the band's 0.75.
- The two draws disagree beyond their intervals. The log of their variance ratio lies 3.4 to 3.7 of its standard errors from zero, which two independent draws of 40 would give in fewer than one case in a thousand. The ratio of a draw moves alike at the three corners, as one seed draws the same values at each corner, so the corners are not three separate tests.
- The means of the offsets differ too, +1.8 to +2.2 fF at every corner and Cm in the default draw and -3.8 to -4.8 fF in seed 2, about 2.4 of their combined standard errors apart.
- Seeds 1 to 10, CI's samples, give 9.6 fF rms at mos_tt and 10.0 fF at mos_ss at 1 pF, about nominal. Seeds 11 to 40 lie lower, 6.9 to 8.8 fF in each ten.
- The pooled 80 samples give 0.89 at each corner, within the band, with an interval that reaches 1.03. The sensitivities of the offset note (Sampling error at mos_ss) put the block at 14.41 fF at mos_ss and 1 pF, 1.06 times the tool's 13.56 fF.

So the tool's sigma meets the band in one draw and misses it in the other, and the miss is listed in signoff/pending with its figures. We read the disagreement as a property of the simulator's draws over consecutive seeds rather than of the block, as the forced sensitivities agree with the tool within 8 %. We did not find its cause in the simulator, and the interval of a single draw is narrower than the spread between draws.

The seed-2 nulls at mos_ss reproduce the offset note's run of the same seeds on the same layout: `tclsh scripts/null_spread.tcl` on the run's trim folder gives a root mean square of z of 1.136 to 1.152 over the five Cm, where the offset note gives 1.147. verify's sigma about the samples' mean, 15.04 fF at 1 pF with a mean offset of -4.59 fF, gives 15.54 fF about the nominal null, 1.146 times the tool's, the same figure by a second calculation.

## Not done

- The tool's model still puts the null on Cm. The verification issue asks for the extracted inputs' strays in the null's place. The extracted netlist of the default draw's trim run at mos_tt (`tclsh scripts/coupling.tcl` on its cells.spice) couples drive to reference_input by 14.16 fF and to sense by 0.40 fF, and reference_input to the bank's plates by 0.48 fF a unit. Counting the drive coupling and the set units' plate couplings as part of Cr gives a null 16 to 24 fF below Cm over 0.8 to 1.2 pF at mos_tt, where the bench gives 10 to 17 fF. So those strays are not yet the whole mechanism, and the budget's room does not take the shift.
- The second draw ran the trim bench alone.
- The runner ran in the two runs above and in one short call in Magic. No test runs it.

## Known weaknesses

- The sigma ratio's interval assumes that the samples are independent draws. The two draws above disagree beyond it, so a single draw's interval understates the spread between draws of this simulator.
- The ratio over the five Cm takes the interval of one Cm, as the five nulls of a sample move together.
- The table judges the start-up run by the later of its two figures, with rst held low and high.
- The tool's trim residual is its model's and leaves out the carry, so its prediction sits far below the bench at mos_tt and mos_ss.

