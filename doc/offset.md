# Offset

Mismatch of the matched pairs moves the front end's zero-signal output. Referred to the sensor, that offset moves the null of the trim, and the bank leaves about 45 fF of room each side of a centred null, so the offset's standard deviation must be at most about 15 fF (the plan, section Trim). This note describes the leaves' mismatch tables, which the sizing tool's offset budget reads, a study that finds each pair's share of the offset by simulation of the block, and the reset state of the OTA, which made the offset at mos_ss one-sided on the extracted block until a switch held its first stage in reset.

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

### Contributors outside the budget

The sizing report prints the preset switches, the CMFB pairs, the loop's sensing pair and the Rf sides as 0.00, as the budget leaves them out. The study forced each of them. At d7de83e the largest of them at any corner and Cm was 0.059 fF, the Rf sides at mos_ss and 0.8 pF, and at 60d4115 each stayed below 0.1 fF. The smallest total of the budget is 11.88 fF, at mos_ff and 0.8 pF (sizing note, Results). Four contributors of 0.1 fF each would take 4 (0.1 / 11.88)^2 = 0.03 % of the variance there, far below the 1 % under which the verification issue lets a contributor stay out.

At 60d4115 the pair passed to the output at 1.29 V/V at mos_ss and the loads at 40.7 kOhm, where the budget takes one volt per volt and 1 / gm1. That came from the first stage's recovery from reset (Reset of the first stage). On the block with the reset switch the forced probes of Sampling error at mos_ss give the pair 4.82 fF against the budget's 4.60 fF and the loads 10.02 fF against 9.45 fF, 5 % and 6 % above it. So the budget keeps one volt per volt and 1 / gm1.

## Samples at mos_ss on the extracted block

`signoff sim signoff/frontend.toml trim --corner mos_ss --samples 40` ran the trim bench on the extracted block of 2bd3d27, before the reset switch of the next section, with seeds 1 to 40. Seeds 1 to 10 are CI's samples, and their nulls agree with CI's within 0.01 fF. z is each sample's null less the null of the run without mismatch, over the tool's sigma for mos_ss and that Cm.

- The root mean square of z over the 40 samples and five Cm is 1.540.
- The full scale of the samples lies from 133.5 to 146.4 mV, with a mean of 140.5 mV, against 144.8 mV without mismatch. 22 of the 40 lie more than 2 % below it and none more than 2 % above. At mos_tt and mos_ff CI's ten samples lie within 2 % of their corner's full scale on both sides, 153.0 to 158.3 mV about 155.6 mV and 164.2 to 171.8 mV about 167.2 mV.
- Where the full scale falls, the null falls with Cm. Over the 40 samples the change of the null from 0.8 to 1.2 pF and the full scale's shortfall correlate with a coefficient of 0.84, 2.55 fF more change for each % of shortfall. A sample whose Cm side alone lost 1 % of its gain would give 4 fF, so most of the shortfall lies on one side of the block.
- Sample 17 lies 5.6 sigma above at 0.8 pF and 4.9 sigma at 1.2 pF with a full scale of 144.8 mV, a shift that hardly changes with Cm, and sample 32 3.8 and 3.1 sigma. No sample lies more than 3.3 sigma below.

A transient at Cm = 1.75 pF and code 13 with every node saved, for the run without mismatch and for samples 2, 6, 17 and 26, shows no labelled net more than 25 mV from the run without mismatch at the read instant. The drive node ends at 0.93 V, the inputs at 1.21 V, the pair's tail at 2.17 V and the charging node at 2.47 V, where vdd is 2.97 V.

The shortfall is far smaller on the schematic. `signoff sim signoff/frontend.toml sweep --corner mos_ss --schematic --samples 20` gives the schematic's full scale in 20 samples from 142.0 to 150.6 mV about 146.2 mV without mismatch, 2 more than 2 % below and 7 more than 2 % above. One sample there has a nonlinearity of 1.008 % FS, which no row runs with mismatch.

Probes then ran two transients of the extracted block of 2bd3d27 at code 13, at Cm = 1 and 1.75 pF, each with signoff's header for the run without mismatch and for samples 2 and 6, and took the difference of the two outputs as the full scale. The extracted netlist was changed in one way at a time.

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

cocap::tile::coupling, the sum of scripts/coupling.tcl, on that netlist gives first_p and first_m 85.75 fF to each other. first_m also couples 21.52 fF to vdd, 17.64 fF to outp, 12.71 fF to drive and 9.38 fF to rst_b, where first_p couples 4.22, 0.62, 2.10 and 0.14 fF. In the GDS the two nets run side by side 0.22 um apart on Metal3 over 66.2 um and on their Metal4 trunks in the spine over 41.1 um and over the leaves over 2 x 10.9 and 2 x 4.0 um. The next section names the devices and the mechanism.

## Reset of the first stage

### Devices

Each probe in this section loads the extracted netlist of 2bd3d27 behind signoff's header for a sample, and then sets the devices of every group but one back to their drawn width and length, a delvto of 0 and a factuo of 1, by alter on the model instances before the first transient. The kept group holds the sample's own draws. Setting mm_ok to 0 on an instance would skip its draw and hand the later devices other draws, so the probes do not use it. The run without mismatch with every device set by alter gave 143.117 mV, the same as without the alters. The groups follow the devices' nets in the extracted netlist.

| Group | Devices | Nets |
|---|---|---|
| OTA loads | 8 | nmos, gate on cmfb, drain on first_p or first_m |
| OTA pair | 16 | pmos, gate on sense or reference_input, source on tail |
| input sinks | 64 | the stacks from each input to vss |
| loop's diode and bleed | 34 | loop_gate and the loop diode's stack |
| loop's sensing pairs | 16 | loop_tail, and the reference pair into loop_gate |
| second stage | 32 and 12 | the nmos drivers on first_p and first_m, the pmos sources into outp and outm |
| CMFB | 28 | cmfb_tail_p, cmfb_tail_m and the cmfb diode |
| tail source | 2 | pbias into tail |
| charging source | 16 | charging and the cascode into drive |
| switches and inverters | 78 | rst, trim, bank and preset switches, and the inverters |
| bias | 68 | the bias core, start-up, nbias, references and the preset follower |

The full scale is the output at Cm = 1.75 pF less that at 1 pF, at code 13 and mos_ss, as in the probes above.

| Mismatch of | Sample 2 (mV) | Sample 6 (mV) |
|---|---|---|
| every device, as signoff runs it | 134.20 | 135.36 |
| the passives alone | 143.03 | 143.00 |
| the OTA loads alone | 138.00 | 131.43 |
| the OTA pair alone | 141.62 | 143.19 |
| every device but the OTA loads | 142.72 | 144.57 |
| every device but the OTA pair | 139.13 | 133.58 |
| any other group alone | 142.56 to 144.92 | 142.97 to 143.68 |
| every device but any other group | 131.75 to 134.79 | 134.44 to 135.38 |

Without mismatch the block gives 143.12 mV. The devices are the OTA's loads, xload1 and xload2, and in sample 2 also its pair, xpair1 and xpair2. Together they set the OTA's input offset. No other group alone moves the full scale by more than 1.9 mV from the passives' figure, and without any other group the full scale stays within 2.5 mV of the sample's.

### Mechanism

In reset the switch xreset_output shorts outp to outm, while the inputs sit on the preset follower. The OTA then has no feedback, and the current that its input offset leaves in the first stage drives first_p and first_m apart until one side's drivers turn off. When rst falls, the OTA has to pull its first stage back through the Miller capacitors. The table gives the nets of sample 6 and of the run without mismatch, from a transient of the extracted block at Cm = 1 pF and mos_ss.

| Time (us) | first_p, without mismatch (V) | first_m, without mismatch (V) | outp - outm, without mismatch (mV) | first_p, sample 6 (V) | first_m, sample 6 (V) | outp - outm, sample 6 (mV) |
|---|---|---|---|---|---|---|
| 0.3, in reset | 0.686 | 0.686 | 0.0 | 0.756 | 0.247 | -23.9 |
| 0.55 | 0.684 | 0.686 | 12.1 | 0.689 | 0.463 | -329.8 |
| 0.6 | 0.686 | 0.680 | 12.0 | 0.671 | 0.636 | -487.2 |
| 0.8 | 0.687 | 0.683 | -24.7 | 0.671 | 0.725 | -166.3 |
| 1.0 | 0.685 | 0.686 | -28.7 | 0.684 | 0.694 | 101.3 |
| 1.5 | 0.686 | 0.685 | -12.3 | 0.688 | 0.684 | -6.3 |
| 1.998, read | 0.686 | 0.685 | -18.2 | 0.686 | 0.685 | -21.8 |

In reset the drivers on first_m carry 0.002 uA in all, against 10.8 uA without mismatch, and those on first_p 21.6 uA. The loads on first_m keep 0.247 V across them against a Vdsat of 0.159 V, 88 mV of margin where the run without mismatch has 528 mV. At the read instant every load, pair device and driver is back at the Vds and Vdsat of the run without mismatch within 10 mV. So no device stays out of its region in the measurement. The recovery takes about 1 us of the 1.5 us measurement phase at mos_ss, and its tail still moves the output at the read instant, further at 1.75 pF than at 1 pF. A settling error takes signal away whatever the sign of the offset, which makes the spread one-sided.

The schematic has the same reset state. With the headers of samples 2 and 6, whose draws land on other devices in the schematic's order, its first stage sat at 0.537 and 0.749 V and at 0.584 and 0.739 V in reset, and the full scale came to 147.72 and 143.45 mV against 146.32 mV without mismatch. The extracted block puts more capacitance on first_p and first_m, 85.75 fF between them alone, and recovers more slowly. In the table of couplings above, removing those of first_p and first_m gave back a third of sample 6's shortfall.

### Mend

A switch between first_p and first_m, closed in reset, holds the first stage balanced. It is xreset_first, a cocap_switch on rst and rst_b like the other reset switches, in the same row. The OTA leaves reset with its first stage at the balance point and only its offset left to settle in the closed loop. In the measurement the switch is open. The block's area grows from 47,447 to 47,848 um2 with the switch at the end of its row (tiled front-end note, Area), and the inputs keep no unshielded length.

Before the tiler placed it, two devices of the same leaf appended to the extracted netlist of 2bd3d27 gave these figures, at code 13, mos_ss and 1 and 1.75 pF. The devices come last in the netlist, so every other device keeps its draws.

| Run | Full scale without the switch (mV) | Full scale with the switch (mV) | Output at 1 pF less the run without mismatch, without (mV) | with (mV) |
|---|---|---|---|---|
| without mismatch | 143.12 | 143.12 | 0 | 0 |
| sample 2 | 134.20 | 144.18 | -7.14 | -7.21 |
| sample 6 | 135.36 | 144.40 | -3.57 | -3.42 |
| sample 17 | 143.98 | 144.86 | 13.90 | 6.29 |

Sample 17's output at 1 pF lay 13.9 mV above the run without mismatch, and with the switch 6.3 mV.

`signoff sim signoff/frontend.toml trim --corner mos_ss --samples 40` ran on the tiled block with the switch twice. At 3c2c924 the switch stood beside the output's switch, and at ec1ec41 at the right end of the same row, where the block extracts with fewer vss resistors (tiled front-end note, Area). The table sets them beside the same command at 2bd3d27 of the section above. The draws of each seed fall on other devices in each netlist.

| Figure at mos_ss, 40 samples | 2bd3d27 | 3c2c924 | ec1ec41 |
|---|---|---|---|
| root mean square of z, five Cm | 1.540 | 0.965 | 0.629 |
| largest z | +5.62, sample 17 | -2.49, sample 37 | +1.80, sample 3 |
| full scale without mismatch (mV) | 144.81 | 145.03 | 145.36 |
| full scale of the samples (mV) | 133.54 to 146.44, mean 140.52 | 140.10 to 148.66, mean 144.13 | 138.49 to 148.31, mean 143.43 |
| samples more than 2 % below, above | 22, 0 | 5, 2 | 12, 1 |
| correlation of the null's change from 0.8 to 1.2 pF with the shortfall | 0.84, 2.55 fF per % | 0.20, 0.31 fF per % | 0.00, 0.00 fF per % |
| trim residual of the samples (% FS) | 1.699 to 1.925 | 1.662 to 1.781 | 1.679 to 1.778 |
| reset split of the samples (mV) | 24.2 to 619.2 | 0.001 to 0.098 | 0.00003 to 0.098 |

The full scale no longer moves the nulls with Cm, and no sample lies beyond 2.5 sigma. The two blocks with the switch differ by one leaf's place and share every device and size, yet their spreads of z differ by a factor of 1.5. Forced probes on both extracted netlists, without mismatch at code 13 and 1 pF, set a delvto of 5 mV on every device of one group on one side. The output moved by -3.72 and -3.74 mV for the loads on first_p, by 5.11 and 5.09 mV for the pair's devices on sense, and by 2.22 and 2.21 mV for the top unit of the sense sink's stack, the four devices whose drains are on sense. The blocks pass each device's offset to the output alike, so the difference of the two spreads is that of the draws.

### Sampling error at mos_ss

The same command with `--seed 2` ran 40 more samples of the block of ec1ec41, seeds 20001 to 20040, on the tree of a74cbb3, whose layout is that of ec1ec41.

| Figure at mos_ss, 40 samples | seeds 1 to 40 | seeds 20001 to 20040 |
|---|---|---|
| root mean square of z, five Cm | 0.629 | 1.147 |
| largest z | +1.80, sample 3 at 0.8 pF | +2.64, sample 20030 at 0.9 pF |
| trim residual of the samples (% FS) | 1.679 to 1.778 | 1.681 to 1.775 |
| reset split of the samples (mV) | 0.00003 to 0.098 | 0.0009 to 0.116 |

Over the 80 samples of this block the root mean square of z is 0.925, and over those 80 and the 40 of 3c2c924 it is 0.939. A root mean square of 80 samples is known within about 8 %, one standard deviation. The spread of 40 samples moves about as much between draws. Two series of 2000 kit draws from ngspice, seeds 1 to 40 and 20001 to 20040, gave weighted sums whose spread over 40 seeds lay from 0.60 to 1.35 over 200 random weightings, and no correlation between seeds beyond that of independent draws.

A second estimate comes from the sensitivities. Forced probes on the extracted netlist of ec1ec41 at mos_ss, code 13 and 1 pF, without mismatch, set a delvto of 5 mV on every device of one group on one side. The slope is 0.1973 mV/fF, from 1 pF and 1.02 pF.

| Group and side | Output change (mV) | Sensitivity (fF per mV) | Table's sigma_v at the side's current (mV) | Sigma (fF) | Tool's contributor at 1 pF (fF) |
|---|---|---|---|---|---|
| every unit of the sense sink's stack | +9.41 | 9.53 | 0.966 | 9.16 | 8.53 |
| every unit of the reference sink's stack | -9.30 | 9.42 | | | |
| loads on first_p, both units | -3.74 | 3.79 | 2.648 | 10.02 | 9.45 |
| pair devices on sense, both leaves, -5 mV | -5.10 | 5.17 | 0.933 | 4.82 | 4.60 |
| top unit of the sense sink's stack alone | +2.21 | | | | |

The sigma_v of the sinks is that of one stack of eight units against another at 0.663 uA, the loads' that of one unit's sides at 0.9 uA over the square root of the two units, and the pair's that of one leaf's sides at 0.9 uA over the square root of the two leaves. The tool's contributors at 1 pF lie halfway between its figures at 0.8 and 1.2 pF. The root sum of squares is 14.41 fF, against the tool's sigma of 13.56 fF and 12.54 fF from the 80 samples. So the tool's budget passes each group's offset to the null within 8 % of the block, and the 80 samples lie 1.7 of their standard deviations below the sensitivities' estimate.

At ec1ec41 the lowest full scales are 138.49 mV in sample 36 and 139.09 mV in sample 33. Group probes of those two on the extracted netlist, as in Devices above, give the bias group alone 3.1 and 3.3 mV of the shortfall against the passives alone, the charging source 0.5 and 1.3 mV, and the OTA loads, pair and sinks less than 0.6 mV each. The bias group sets Ibias, which the charging source copies into the ramp, so its mismatch moves the full scale and leaves the nulls where they are.

In CI at 278c574, on two cores and a clean clone, every row holds and the null spread is 0.736, where 2bd3d27 gave 1.351. The tiled front-end note's Results give the rms offset of CI's ten samples at each corner before and after the switch. At mos_ss the root mean square of z over the five Cm is 0.729 to 0.753, just under the 0.75 that the offset issue asks for. Seeds 1 to 10 are a draw of ten samples, whose root mean square lies within 0.63 to 1.35 of the true ratio nine times in ten by the chi-square quantiles of 10 degrees of freedom. A change that only hands the draws to other devices would move the figure without making the block any better. So the row cocap:verify:offset_mos_ss holds it. The verification note gives 40 samples a corner in two draws, whose ratios of measured to predicted sigma at mos_ss are 0.619 and 1.109, and 0.898 pooled.

### Crossings

The same probe, at code 13 and Cm = 1 and 1.75 pF, ran at the tool's crossings, without mismatch and with the headers of samples 2 and 6, on the extracted block of 2bd3d27 and on the one with the switch at 3c2c924. Each header sets the case's transistor corner, temperature, vdd and passive corner in signoff's form. The full scales are in mV.

| Case | Corners | 2bd3d27, without mismatch | sample 2 | sample 6 | 3c2c924, without mismatch | sample 2 | sample 6 |
|---|---|---|---|---|---|---|---|
| mos_ss | mos_ss, 85 C, 2.97 V, wcs | 143.12 | 134.20 | 135.36 | 143.18 | 144.95 | 142.35 |
| fast_hot_low | mos_ff, 85 C, 2.97 V, wcs | 121.91 | 111.48 | 112.23 | 122.12 | 123.93 | 121.41 |
| high_v1_hot | mos_ss, 85 C, 2.97 V, bcs | 173.88 | 176.51 | 176.64 | 173.73 | 175.58 | 172.90 |
| slow_cold | mos_ss, -40 C, 2.97 V, wcs | 156.20 | 157.74 | 158.62 | 156.28 | 158.36 | 155.22 |
| high_v1_cold | mos_ss, -40 C, 2.97 V, bcs | 188.39 | 189.38 | 190.41 | 188.40 | 190.50 | 187.27 |
| mos_tt | mos_tt, 27 C, 3.3 V, typ | 154.22 | 155.22 | 155.76 | 154.20 | 156.20 | 153.24 |
| mos_ff | mos_ff, -40 C, 3.63 V, bcs | 166.70 | 168.18 | 168.96 | 166.70 | 169.13 | 165.57 |

The switch adds devices, so the new netlist hands each seed's draws to other devices, and the samples of the two blocks are not the same samples. The shortfall appeared only at the two cases with 85 C and the passives at wcs, mos_ss and fast_hot_low, where the tool's Ib is least, 14.40 and 12.25 uA. high_v1_hot, at 85 C with the passives at bcs and 18.26 uA, did not show it, nor did the cold cases. The crossings study should run its samples at fast_hot_low first.

### Reset split

The trim bench now gives reset_split_mv, the two first-stage outputs apart in its operating point, which is the reset state. Our row reset_split in signoff/frontend.toml holds it to at most 10 mV in every mismatch sample at the three locked corners. The switch keeps the split near the loads' offset current times its own resistance. The row stands beside the specification's, and it would have caught the mechanism. The same reading of the operating points of the 40 runs of 2bd3d27 at mos_ss gives splits from 24.2 to 619.2 mV, every one past the row, and 0.04 mV without mismatch. Sample 6 reads 509.0 mV, where the transient above gives 0.756 - 0.247 V at 0.3 us, a second simulation of the same state.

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

tests/measure.test holds the reset split to splits of 509.0 mV with either output higher, 9.99 and 10.01 mV either side of the row, and a missing file, a missing output and a garbled value, which fail. tests/trim.test reads the split of 0.25 mV that the trim bench's stand-in block holds, and tests/netlist.test holds the netlist to one switch on rst between the outputs and one between the first stage's outputs.

## What was not run

- Mismatch of the second stage, of the pmos current sources into the outputs, of the charging source and of xloop_reference against xloop_sense. The study forces only the pairs of the plan's offset budget, and the whole-block samples include all of these.
- Mismatch of the capacitors. The kit's cap_cmim mismatch of 1 % over the square root of the area in um2 gives 0.06 fF for one unit cap, and about 0.4 fF for the 44 units of Cr at code 13, by that formula and not simulated.
- The pmos of the preset switches. The table holds the nmos alone, and the study moves only the nmos gate.
- xcmfb_m is counted as the equal of xcmfb_p and not forced.
- Whole-block samples at mos_ss and mos_ff, and at 0.8 and 1.2 pF.
- The runs again at a scaled forcing or sensor step. No run of the two studies above needed one, so only the reading of such a run and the runner's report of failed runs are tested, on stand-in logs and a stand-in ngspice.
- The extracted block, in the study. The probes of the section on the reset of the first stage ran on it.
- The group probes for samples other than 2 and 6 at mos_ss, and for the passives by group.
- The crossings with mismatch beyond samples 2 and 6, and with the trim and sweep benches in place of two transients at code 13.
- The switch's own mismatch and charge apart from the rest. The 40 samples at mos_ss hold them.

## Known weaknesses

- The switch rows of the table are taken at the preset switch's own current in reset, about 1 uA, where its gate sits near threshold at 0.1 V across it. In the block the gate is at vdd and the switch passes the current at about 1 mV. The forcing on its gate stands for a threshold shift, which the table's offset near threshold is, but the two operating points differ.
- The loop's sensing pair is looked up as a pair leaf of side A against side B. The loop balances xloop_sense against xloop_reference, two leaves, whose own mismatch the study does not force.
