# Offset

Mismatch of the matched pairs moves the front end's zero-signal output. Referred to the sensor, that offset moves the null of the trim, and the bank leaves about 45 fF of room each side of a centred null, so the offset's standard deviation must be at most about 15 fF (the plan, section Trim). This note describes the leaves' mismatch tables, which the sizing tool's offset budget reads, and a study that finds each pair's share of the offset by simulation of the block.

## Mismatch tables

`make tables` runs benches/gmid/mismatch.sp once for each MOS corner, each in its own run folder, and writes build/gmid/mismatch_CORNER.tbl. The deck takes the corner's `_mismatch` section of cornerMOShv.lib and the `_mismatch` section of cornerRES.lib at the resistor corner that signoff pairs with it: wcs at mos_ss, bcs at mos_ff and typ at the others. Every device instance draws its own threshold, mobility and size from the kit's formulas, and each circuit of samples has its own fixed seed.

| Column | Meaning |
|---|---|
| temp | -40, 27 or 85 C |
| leaf | mirror, sink, mirror_p, pair, switch or rppd |
| stack | units in series per side, 1 except for the sink |
| current | current per side in A, the value that the samples' mean current is set to |
| sigma_i | standard deviation of (I_A - I_B) / mean(I_A, I_B) |
| gm_id | mean gm/ID of one side |
| sigma_v | standard deviation of each sample's I_A - I_B over its own differential transconductance, in V |

| Leaf | Samples | Bias | Currents per side |
|---|---|---|---|
| mirror | 100 cocap_mirror units, side A against side B | drains at 1.0 V | 0.25, 0.5, 1, 2 and 4 uA |
| sink | 51 stacks of 1, 2, 4, 8, 12 or 16 cocap_mirror units, both sides of each unit in parallel | drains at 1.2 V | 0.25, 0.5, 1 and 2 uA |
| mirror_p | 100 cocap_mirror_p units, side A against side B | sources on 3.3 V, drains at 2.0 V | 0.25, 0.5, 1, 2 and 4 uA |
| pair | 100 cocap_hv_pair leaves, tail of twice the current | gates at 1.2 V, drains at 0.8 V, vdd 3.3 V | 0.25, 0.5, 1, 2 and 4 uA |
| switch | 100 pairs of cocap_switch, nmos only | enb at vdd, a at 0.1 V, b at 0 | 0.25, 1, 4, 16 and 64 uA |
| rppd | 100 pairs of cocap_rppd_segment | 1 V across each | none, current and gm_id 0 |

The samples of a leaf share one gate. A sweep of that gate in 25 mV steps on a separate circuit of eight samples finds the gate of each current, where the log of their mean current crosses the log of the value. A diode replica in each sample would set each sample's own gate, but it needed gmin stepping at every point and made one corner take about 30 minutes. A shared gate moves the currents of both sides of a sample together, so it changes the spread of their difference only through the small change of gm/ID. The deck prints an error, which fails the table, where the mean current of all samples is more than 10 % from the value. The pair's tail current source sets its current, and the rppd segments need no gate.

Each side's current is the mean of two points 1 mV either side of the gate, and its transconductance their difference over 2 mV. For the pair the 1 mV moves the two gates apart, so the differential transconductance is that of one side. A sink sample is one stack. The spread of the difference of two stacks is the square root of 2 times the spread of one stack about the mean of all, and 51 stacks give it with 50 degrees of freedom, as 50 pairs would with twice the stacks. A standard deviation from 50 degrees of freedom is known within 10 % and from 99 within 7 %, one standard deviation each.

The dummies of the mirror and pair leaves are left out of the copies in the run folder. All four of their pins sit on one net, so they carry no current and their draws reach no other device, but they would be a third of the devices that ngspice sets up. Each circuit has an rshunt of 1 Tohm, which lets Newton converge from the start at most points without gmin stepping, and a reltol of 1e-5, as the default would leave about 4 % of error in the 2 mV difference.

### Check and tests

The make rule holds each table to its header, exactly 135 rows, numbers where numbers belong, the known leaves and sink stacks, no row given twice, every value above zero except the current, gm_id and sigma_v of rppd, which must be zero, and no error in the ngspice log. tests/tables.test gives the rule a full table, which is kept, and a short one, a row given twice, a garbled value, an unknown leaf, a sink stack off the list, a zero sigma, a negative offset, an rppd row with an offset, a header with two columns swapped and a log with an error, which all fail. A corner that the kit does not have fails with real ngspice.

The test tables-mismatch-hand compares the offsets at mos_tt, 27 C and 2 uA with the kit's threshold draw, whose sigma is 7 mV for the hv nmos and 4.5 mV for the hv pmos over the square root of W L in um2. A mirror side is two nmos of 2 um by 2 um, so two sides differ by 3.5 mV. The pmos unit gives 2.25 mV the same way, and the pair, two pmos of 10 um by 1 um a side, 1.42 mV. The table of the run at commit 514244f holds 3.75, 2.32 and 1.32 mV. The test holds each within 25 %, which the sampling error of 100 samples keeps and a factor of 2 or of the square root of 2 breaks.

### Time

One corner took 57 s on one core. `taskset -c 0,1 make tables` from an empty table folder took 3 min 1 s, with 4 min 47 s of processor time, in a run on this machine while other users' load was about one core. That is above the two minutes we aimed at. The sink stacks of 8, 12 and 16 units take about 38 s of each corner, most of it in ngspice setting up the kit's per-instance model cards of their 8,500 devices and in the first operating point of each temperature. The five mismatch runs start first in the sub-make so that the short runs fill the cores around them.

## Study

The study forces one matched pair at a time out of balance in the block and measures the zero-signal output. The output's change over the forcing is that pair's sensitivity. Times the pair's sigma from the mismatch table at its operating point, and over the slope of the output against Cm, it is the pair's sigma of offset in fF of Cm.

    tclsh scripts/offset_study.tcl
    tclsh scripts/offset_study.tcl -root TREE -label COMMIT -out build/offset/COMMIT

| Option | Default | Meaning |
|---|---|---|
| -root | the repository | the tree whose tool gives the trim codes |
| -netlist | ROOT/build/frontend/cocap_frontend.spice | the block, from `make size` |
| -size | ROOT/build/frontend/size.tcl | the sizes for the tool's trim codes |
| -trim_tables | ROOT/build/gmid | the tables for the tool's trim codes |
| -tables | the repository's build/gmid | the mismatch and passive tables |
| -cells | the repository's cells | the leaf subcircuits |
| -corners | mos_tt mos_ss mos_ff | the locked corners |
| -sensors | 0.8p 1p 1.2p | the sensor values |
| -samples | 40 | whole-block mismatch samples at mos_tt and the middle sensor |
| -jobs | 3 | ngspice runs at once, each on one thread |
| -out | build/offset | the run folders, report.md and results.tcl |
| -label | the root's commit | the name of the tree in the report |
| -contributors | all | a subset of the contributors by name |
| -run | 1 | 0 reads the folders of an earlier run with the same options again |

The logic is in benches/offset/study.tcl, with the deck benches/offset/study.sp. The deck is the trim bench's: the block from {vdd}, 1 pF on each output, 0.25 pF on the drive node and the sensor from drive to sense. Each point is one reset of 0.5 us from the operating point and one measurement phase, with outp - outm read at 1.998 us. The transient stops at 1.999 us, before the reset edge, on which one run at mos_ff stopped with a time step too small, and the operating point goes straight to gmin stepping, as the plain start failed for one forcing at mos_ff. Each run has signoff's header for its corner: mos_tt at tt, typ, 27 C and 3.3 V, mos_ss at ss, wcs, 85 C and 2.97 V, mos_ff at ff, bcs, -40 C and 3.63 V.

### Contributors

The study finds the pairs by instance name and net, so the sizing may change their counts. The sinks are either one instance xsink or the stacks xsink_sense_1 to K and xsink_reference_1 to K, the loads xload or xload1 to P and the pair xpair or xpair1 to P.

| Contributor | Instances | Forcing element | Forcing | Table row |
|---|---|---|---|---|
| input sinks | xsink, or the stacks xsink_sense_N and xsink_reference_N | a current source of half the imbalance from sense to reference_input | ±20 nA of imbalance | mirror, or sink of the stack's height, at the sense side's current |
| OTA loads | xload, xload1 to P | a current source of half the imbalance from first_p to first_m | ±20 nA | mirror at one unit's current, over the square root of P |
| OTA pair | xpair, xpair1 to P | a voltage source in series with the inp pin of every pair leaf | ±1 mV | pair at one leaf's side current, over the square root of P |
| CMFB pairs | xcmfb_p | a voltage source in series with its inp pin | ±20 mV | pair at its side current, counted twice for xcmfb_m |
| loop sensing pair | xloop_sense | a voltage source in series with its inp pin | ±20 mV | pair at its side current |
| preset switches | xpreset_sense | a voltage source in series with its en pin | ±20 mV | switch at its nmos current at the end of reset |
| Rf sides | xrf_p1 to N | one more resistor at the input end of the chain of one side | ±0.2 % of Rf | rppd, over the square root of N |

A mismatch ΔI between the two sinks is the sinks without mismatch plus a source of ΔI / 2 from one input to the other, so the forcing is the imbalance and the source carries half of it. The run without forcing gives, at each sensor, the output at the tool's code, the output with 20 fF more sensor for the slope, and the currents of one side of each pair at 1.998 us, the switch's at 0.49 us. Each forced run gives the output at plus and minus the forcing.

A forced run whose operating point fails runs again with its forcing 1.05 and then 0.95 times as large, and the sensitivity is taken over the forcing that the run used. At the sizes of 514244f the block's operating point failed at mos_tt for exactly 20 mV on the preset switch's gate and converged at 19 and 21 mV, and none of the ngspice options that we tried (gmin, gmin steps, itl1 and itl6, rshunt, a plain Newton start) helped. A whole-block sample runs again the same way with its sensor steps scaled. A run without forcing that fails ends the study with its first error.

The sensitivity is the difference of the two outputs over twice the forcing. The half-steps to the output without forcing show the curvature, which the difference cancels. For the sinks, loads, pair and Rf the half-steps must agree within 10 % where the output changes by more than 10 uV, and a change below 0.1 uV fails. The CMFB pairs, the loop's sensing pair and the preset switches reach the output only through the common modes. Their half-steps are shown and not judged. At mos_ss those of the CMFB pairs differed by 5 to 15 % from 1 to 20 mV, and those of the loop's sensing pair by up to 100 % at 20 mV, so the loop's sensitivity there is the odd part of a curved response. Its sigma stays below 0.005 fF either way. A change of theirs below 0.1 uV gives the bound that the resolution sets, marked <, and the root sum of squares takes that bound. The resolution is twice the scatter of 50 nV about a straight line that outputs of one run at 5 and 20 mV showed in a probe at mos_ff. The forcings of these three are larger than their sigma, as 1 mV moved the output by under 0.1 uV at mos_tt, and no larger, as 0.2 V left their half-steps unequal at mos_ss. Rf takes 0.2 %, as 2 % gave twice the slope of 0.2 % at mos_ff and 1.2 pF.

### Results at d7de83e

These come from `tclsh scripts/offset_study.tcl -root TREE -label d7de83e -out build/offset/d7de83e`, where TREE is an export of commit d7de83e after `make tables size` in it, with the mismatch tables of commit 514244f. The run took 3 min 59 s with three jobs. Sigmas are in fF of Cm, shares of the variance.

mos_tt, codes 5, 13 and 22, slope 0.224, 0.219 and 0.215 mV/fF:

| Contributor | Forcing | Sensitivity at 1 pF | Side current | Sigma of the pair | 0.8 pF | 1.0 pF | 1.2 pF | Share at 0.8 pF | Share at 1.2 pF |
|---|---|---|---|---|---|---|---|---|---|
| input sinks | ±20 nA | -276.0 kOhm | 0.820 uA | 46.6 nA | 51.6 | 58.6 | 65.6 | 94.2 % | 96.0 % |
| OTA loads | ±20 nA | 30.4 kOhm | 1.984 uA | 83.4 nA | 11.3 | 11.6 | 11.8 | 4.5 % | 3.1 % |
| OTA pair | ±1 mV | 1.02 V/V | 1.984 uA | 1.32 mV | 6.01 | 6.14 | 6.26 | 1.3 % | 0.9 % |
| CMFB pairs | ±20 mV | 8.5e-6 V/V | 1.970 uA | 1.32 mV | 3e-5 | 7e-5 | 9e-5 | 0.0 % | 0.0 % |
| loop sensing pair | ±20 mV | 2.9e-5 V/V | 1.093 uA | 1.32 mV | 1.3e-4 | 1.7e-4 | 1.6e-4 | 0.0 % | 0.0 % |
| preset switches | ±20 mV | < 2.5e-6 V/V | 0.980 uA | 11.4 mV | < 1.3e-4 | < 1.3e-4 | < 1.3e-4 | 0.0 % | 0.0 % |
| Rf sides | ±0.2 % | -0.068 mV per % | | 0.068 % | 0.045 | 0.021 | 0.004 | 0.0 % | 0.0 % |
| root sum of squares | | | | | 53.2 | 60.1 | 66.9 | | |

mos_ss, codes 1, 10 and 18, slope 0.206, 0.202 and 0.198 mV/fF:

| Contributor | Forcing | Sensitivity at 1 pF | Side current | Sigma of the pair | 0.8 pF | 1.0 pF | 1.2 pF | Share at 0.8 pF | Share at 1.2 pF |
|---|---|---|---|---|---|---|---|---|---|
| input sinks | ±20 nA | -306.7 kOhm | 0.700 uA | 36.1 nA | 47.9 | 54.9 | 61.2 | 90.3 % | 92.1 % |
| OTA loads | ±20 nA | 43.8 kOhm | 1.789 uA | 68.3 nA | 13.9 | 14.8 | 15.9 | 7.7 % | 6.2 % |
| OTA pair | ±1 mV | 1.17 V/V | 1.789 uA | 1.32 mV | 7.23 | 7.70 | 8.28 | 2.1 % | 1.7 % |
| CMFB pairs | ±20 mV | -2.4e-4 V/V | 1.811 uA | 1.32 mV | 0.003 | 0.002 | 0.002 | 0.0 % | 0.0 % |
| loop sensing pair | ±20 mV | 3.0e-4 V/V | 1.002 uA | 1.32 mV | 0.004 | 0.002 | 0.0005 | 0.0 % | 0.0 % |
| preset switches | ±20 mV | 2.2e-4 V/V | 0.875 uA | 11.2 mV | 0.008 | 0.012 | 0.017 | 0.0 % | 0.0 % |
| Rf sides | ±0.2 % | -0.133 mV per % | | 0.069 % | 0.059 | 0.045 | 0.024 | 0.0 % | 0.0 % |
| root sum of squares | | | | | 50.4 | 57.4 | 63.8 | | |

mos_ff, codes 8, 18 and 28, slope 0.245, 0.239 and 0.234 mV/fF:

| Contributor | Forcing | Sensitivity at 1 pF | Side current | Sigma of the pair | 0.8 pF | 1.0 pF | 1.2 pF | Share at 0.8 pF | Share at 1.2 pF |
|---|---|---|---|---|---|---|---|---|---|
| input sinks | ±20 nA | -246.7 kOhm | 0.983 uA | 61.3 nA | 55.4 | 63.2 | 71.0 | 95.9 % | 97.2 % |
| OTA loads | ±20 nA | 23.7 kOhm | 2.203 uA | 103 nA | 9.98 | 10.2 | 10.5 | 3.1 % | 2.1 % |
| OTA pair | ±1 mV | 1.02 V/V | 2.203 uA | 1.32 mV | 5.49 | 5.63 | 5.77 | 0.9 % | 0.6 % |
| CMFB pairs | ±20 mV | < 2.5e-6 V/V | 2.195 uA | 1.32 mV | < 2e-5 | < 2e-5 | 3e-5 | 0.0 % | 0.0 % |
| loop sensing pair | ±20 mV | -3.5e-6 V/V | 1.182 uA | 1.32 mV | 4e-5 | 2e-5 | 3e-5 | 0.0 % | 0.0 % |
| preset switches | ±20 mV | < 2.5e-6 V/V | 1.096 uA | 11.6 mV | < 1.2e-4 | < 1.2e-4 | < 1.2e-4 | 0.0 % | 0.0 % |
| Rf sides | ±0.2 % | -0.032 mV per % | | 0.068 % | 0.024 | 0.009 | 0.006 | 0.0 % | 0.0 % |
| root sum of squares | | | | | 56.6 | 64.3 | 72.0 | | |

- The input sinks are the largest contributor at every corner and sensor, with 90 to 97 % of the variance. Their sensitivity is Rf, 276 kOhm at mos_tt, and their share grows with Cm, as the loop sets their current to Ib Cm / a.
- The loads come second with 2 to 8 %. Their sensitivity of 30.4 kOhm at mos_tt is 1 / gm1, 29.8 kOhm with gm1 of 33.6 uS from the sizes at d7de83e.
- The pair passes to the output at 1.02 to 1.17 V/V.
- The CMFB pairs, the loop's sensing pair, the preset switches and Rf together stay below 0.1 fF.

The tests of tests/offset_study.test compare one sensitivity of each kind with a hand calculation. The sinks' sensitivity at mos_tt and 1 pF in the points of this run, kept as a test case, is within 2 % of Rf, 53 segments of 5208.36 ohm, and the pair's within 5 % of one volt per volt. The test offset-run sizes a block with the tool and runs the study on it for the sinks and the pair at mos_tt and 1 pF, and holds the sinks' sensitivity within 3 % of that run's Rf.

### Whole-block check

The same command ran 40 samples of the whole block at mos_tt and 1 pF, with the `_mismatch` sections of cornerMOShv.lib, cornerRES.lib and cornerCAP.lib and seeds 1 to 40 in signoff's header. A sample runs code 13 at 10 fF below and above 1 pF, and its null is its output at 1 pF, interpolated between the two, over the slope between them. The nulls have a standard deviation of 56.8 fF, against 60.1 fF from the root sum of squares of the contributors, a ratio of 0.946. The sigma of 40 samples is known within 11 %, so the two agree.

The header and netlist are signoff's, and a seed draws as signoff's sample of the same seed does. Samples 1, 3, 6 and 7 put their nulls 95.5, 96.5, 80.4 and 68.4 fF from Cm, and the trim bench's walks at the same sizes found those four samples three to four codes below the tool's code at 1 pF (trim note, section Results), 67 to 90 fF. The other six of the first ten lie within 18 fF, where the bench found them within one code.

### Results at 60d4115

The same command ran on an export of commit 60d4115, whose netlist is the offset budget's design of the sizing note: sink stacks of 8 units, two load units and two pair leaves in parallel, and Cr0 of 30.5 units. Its header carries the options of that commit's signoff configuration, itl1=500 itl6=200 rshunt=1e14. The run took 8 min 25 s with three jobs, while other users' runs shared the machine. The CMFB pairs, the loop's sensing pair, the preset switches and Rf stay below 0.1 fF at every corner and sensor and are left out of the table.

| Contributor | mos_tt 0.8 pF | mos_tt 1.2 pF | mos_ss 0.8 pF | mos_ss 1.2 pF | mos_ff 0.8 pF | mos_ff 1.2 pF |
|---|---|---|---|---|---|---|
| input sinks | 8.39 | 10.5 | 7.83 | 9.91 | 8.90 | 11.3 |
| OTA loads | 8.01 | 8.65 | 12.3 | 12.8 | 7.30 | 7.60 |
| OTA pair | 4.00 | 4.33 | 6.01 | 6.23 | 3.85 | 4.00 |
| root sum of squares | 12.27 | 14.28 | 15.78 | 17.33 | 12.14 | 14.22 |

- At mos_tt and mos_ff each contributor lies within 10 % of the sizing tool's budget for the same design (sizing note, section Results).
- At mos_ss the loads and the pair give about a third more than the budget, 12.3 against 9.27 fF and 6.01 against 4.51 fF at 0.8 pF. Their sensitivities there are 40.7 kOhm and 1.29 V/V, where the budget takes 1 / gm1 and one volt per volt. The sum at mos_ss is 15.8 to 17.3 fF, above the 15 fF of the plan.
- The 40 whole-block samples at mos_tt and 1 pF have a standard deviation of 15.4 fF, against 13.3 fF from the contributors, a ratio of 1.16. That is within 1.5 standard deviations of the samples' own error of 11 %. The difference in quadrature, 7.7 fF, is that error or the pairs that the study does not force, listed below.

## Samples at mos_ss on the extracted block

`signoff sim signoff/frontend.toml trim --corner mos_ss --samples 40` ran the trim bench on the extracted block of 048a6e9, the layout of 080dab9, with seeds 1 to 40. Seeds 1 to 10 are CI's samples, and their nulls agree with CI's within 0.01 fF. z is each sample's null less the null of the run without mismatch, over the tool's sigma for mos_ss and that Cm.

- The root mean square of z over the 40 samples and five Cm is 1.540.
- The full scale of the samples lies from 133.5 to 146.4 mV, with a mean of 140.5 mV, against 144.8 mV without mismatch. 22 of the 40 lie more than 2 % below it and none more than 2 % above. At mos_tt and mos_ff CI's ten samples lie within 2 % of their corner's full scale on both sides, 153.0 to 158.3 mV about 155.6 mV and 164.2 to 171.8 mV about 167.2 mV.
- Where the full scale falls, the null falls with Cm. Over the 40 samples the change of the null from 0.8 to 1.2 pF and the full scale's shortfall correlate with a coefficient of 0.84, 2.55 fF more change for each % of shortfall. A sample whose Cm side alone lost 1 % of its gain would give 4 fF, so most of the shortfall lies on one side of the block.
- Sample 17 lies 5.6 sigma above at 0.8 pF and 4.9 sigma at 1.2 pF with a full scale of 144.8 mV, a shift that hardly changes with Cm, and sample 32 3.8 and 3.1 sigma. No sample lies more than 3.3 sigma below.

A transient at Cm = 1.75 pF and code 13 with every node saved, for the run without mismatch and for samples 2, 6, 17 and 26, shows no labelled net more than 25 mV from the run without mismatch at the read instant. The drive node ends at 0.93 V, the inputs at 1.21 V, the pair's tail at 2.17 V and the charging node at 2.47 V, where vdd is 2.97 V.

The shortfall is the layout's. `signoff sim signoff/frontend.toml sweep --corner mos_ss --schematic --samples 20` gives the schematic's full scale in 20 samples from 142.0 to 150.6 mV about 146.2 mV without mismatch, 2 more than 2 % below and 7 more than 2 % above. One sample there has a nonlinearity of 1.008 % FS, which no row runs with mismatch.

Probes then ran two transients of the extracted block at code 13, at Cm = 1 and 1.75 pF, each with signoff's header for the run without mismatch and for samples 2 and 6, and took the difference of the two outputs as the full scale. The extracted netlist was changed in one way at a time.

| Extracted netlist | Without mismatch (mV) | Sample 2 (mV) | Sample 6 (mV) | Shortfall of sample 6 (mV) |
|---|---|---|---|---|
| as extracted | 143.12 | 134.20 | 135.36 | 7.76 |
| every vss node joined | 143.14 | 134.24 | 135.39 | 7.74 |
| wire resistance of the other nets at 1 mOhm | 143.46 | no figure | 135.86 | 7.60 |
| without the couplings of sense and reference_input | 143.17 | 134.51 | 135.67 | 7.50 |
| without the couplings of outp and outm | 143.15 | | 135.13 | 8.02 |
| without the couplings of the drive node | 144.33 | | 136.81 | 7.52 |
| without the couplings of tail, cmfb, cmfb_tail_p, cmfb_tail_m, pbias, nbias, bias_x, bias_y and charging | 143.16 | | 134.47 | 8.69 |
| without the couplings of first_p and first_m | 143.28 | | 138.36 | 4.92 |
| without the coupling of first_p to first_m alone | 143.13 | | 137.22 | 5.91 |
| without the other couplings of first_p and first_m | 143.27 | | 136.63 | 6.64 |
| without any coupling between two nets | 144.80 | 139.97 | 140.74 | 4.06 |

With the wire resistance shorted, sample 2 found no operating point, its matrix singular at a node of outp, and the blank cells were not run. So the vss network, the wire resistance and the inputs' couplings do not make the shortfall. The couplings of the first stage's outputs make about a third of it, most of that the coupling of first_p to first_m, and all couplings together about half. The other half stays without any coupling, where the extracted devices still carry their drawn junction areas and the netlist its order of draws.

cocap::tile::coupling, the sum of scripts/coupling.tcl, on that netlist gives first_p and first_m 85.75 fF to each other. first_m also couples 21.52 fF to vdd, 17.64 fF to outp, 12.71 fF to drive and 9.38 fF to rst_b, where first_p couples 4.22, 0.62, 2.10 and 0.14 fF. In the GDS the two nets run side by side 0.22 um apart on Metal3 over 66.2 um and on their Metal4 trunks in the spine over 41.1 um and over the leaves over 2 x 10.9 and 2 x 4.0 um. We have not yet named the devices whose mismatch the couplings turn into a one-sided shortfall, as the issue on the offset at mos_ss asks, nor compared each device's Vds with its Vdsat, nor found the cause of the half that stays without couplings.

## Tests

tests/offset_study.test holds the study to:

- the sinks of one unit and of stacks, the loads and pair leaves in parallel, and the forced copy's changes, on stand-in blocks;
- a block without the CMFB pair and a stack unit with its sides apart, which fail;
- a garbled log, a missing log, a log with an ngspice error and a forcing that leaves the output as it was, which fail;
- a run at a scaled forcing, whose sensitivity is over that forcing, and forcings that are not opposite, which fail;
- the runs of a stand-in ngspice that fail or report an error, which the runner returns;
- a change just below and just above the resolution, half-steps just inside and just past the limit, and a second-order pair's bound and unjudged half-steps;
- the shares of 3 and 4 fF, and the largest contributor when it comes first and when it comes last;
- the log-scale interpolation of the mismatch table, a current beyond it and a garbled table;
- the spread of units in parallel and of segments in series against a hand calculation;
- the two sensitivities above.

## What was not run

- Mismatch of the second stage, of the pmos current sources into the outputs, of the charging source and of xloop_reference against xloop_sense. The study forces only the pairs of the plan's offset budget, and the whole-block samples include all of these.
- Mismatch of the capacitors. The kit's cap_cmim mismatch of 1 % over the square root of the area in um2 gives 0.06 fF for one unit cap, and about 0.4 fF for the 44 units of Cr at code 13, by that formula and not simulated.
- The pmos of the preset switches. The table holds the nmos alone, and the study moves only the nmos gate.
- xcmfb_m is counted as the equal of xcmfb_p and not forced.
- Whole-block samples at mos_ss and mos_ff, and at 0.8 and 1.2 pF.
- The runs again at a scaled forcing or sensor step. No run of the two studies above needed one, so only the reading of such a run and the runner's report of failed runs are tested, on stand-in logs and a stand-in ngspice.
- The extracted block.

## Known weaknesses

- The switch rows of the table are taken at the preset switch's own current in reset, about 1 uA, where its gate sits near threshold at 0.1 V across it. In the block the gate is at vdd and the switch passes the current at about 1 mV. The forcing on its gate stands for a threshold shift, which the table's offset near threshold is, but the two operating points differ.
- The loop's sensing pair is looked up as a pair leaf of side A against side B. The loop balances xloop_sense against xloop_reference, two leaves, whose own mismatch the study does not force.
