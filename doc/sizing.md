# Front-end sizing

`cocap::size frontend` sizes the read-out from the gm/ID tables of the hv devices and the kit's passives, in whole leaf cells, and predicts its figures at the locked corners and at the crossings. The testbenches and the extracted block are the judges of these figures. The tool's part is to come close enough that the prediction row (15 %) holds and that a design which cannot meet its floors is refused before it is drawn.

## Use

`make tables` builds the tables under build/gmid/. `make size` then runs the tool with the nominal options and writes build/frontend/. From tclsh or from Magic's Tcl prompt:

    lappend auto_path /path/to/cocap/tool
    package require cocap
    cocap::size frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u

| Option | Default | Meaning |
|---|---|---|
| -cm | 1p | sensor baseline C0, the middle of the trim range |
| -span | 0.75p | full-scale change dC |
| -vdd | 3.3 | nominal supply; the corners take 0.9 and 1.1 times it |
| -ibudget | 200u | the supply current that no case may pass |
| -kit | ihp-sg13g2 | the kit, which must be installed under PDK_ROOT |
| -tables | build/gmid | the folder of the tables |
| -out | build/frontend | the folder of the results |

Values take SPICE notation with an optional unit, as in 0.75pF or 200uA. As in SPICE, m is milli and meg is mega. Other trailing letters are refused, where SPICE would drop them.

| File | Contents |
|---|---|
| size.tcl | `size(NAME)` for the four options and for every value and size, `count(LEAF)` for every leaf |
| prediction.tcl | `prediction(CASE)`, a dict of figures for each case |
| prediction.json | the same, for tools outside Tcl |
| report.txt | the printed table |
| offset.tcl | `sigma(CASE,BASELINE)`, the predicted offset sigma in F at each case for the trim bench's five baselines, which the null spread check reads |

The tool checks everything before it writes, and writes each file under a temporary name first. A refused run therefore leaves the previous results or none.

## gm/ID tables

benches/gmid/nmos.sp and pmos.sp sweep one device of 5 um at one corner each, so `make tables` runs ten ngspice processes, the passives deck and the five mismatch decks of the offset note side by side, one thread each. The sweeps alone took 2.7 s with 8 jobs, and 8.8 s when held to two cores with taskset, in the runs made for this note before the mismatch decks. With them, `taskset -c 0,1 make tables` from an empty folder took 3 min 1 s, most of it in the sink stacks of the mismatch decks (offset note, Time).

| Axis | Points |
|---|---|
| corner | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs |
| temperature | -40, 27, 85 C |
| length | nmos 0.45, 1, 2, 4, 8 um; pmos 0.4, 1, 2, 4, 8 um |
| source-to-bulk | 0 to 2.0 V in 0.4 V steps |
| gate-source | 0.2 to 3.3 V in 20 mV steps |

The saturation tables hold ID/W, gm/ID, gds/ID and Cgg/W at a drain-source voltage of 1.2 V. The triode tables hold Ron times W at 50 mV. passives.tbl holds the rppd leaf segment at res_typ, bcs and wcs and each temperature, and the cap_cmim of 3.82 um and of 30 um at cap_typ, bcs and wcs.

The reader interpolates linearly in temperature and Vsb, on a log scale in length and along the curve in the quantity asked for. It refuses any point off a swept axis, with a message that names the axis and its range. At the lowest Vgs with a large Vsb the drain current is junction leakage, and some pmos rows there have a negative gm. Look-ups by current or by gm/ID use only the rising part of each curve above it.

## Design

The front end follows the plan's circuit. The tool fixes its branches as whole leaves, each pmos current source being one side of a mirror_p unit on the common bias gate at Ibias.

1. **Trim bank.** Cr0 is unit caps, so that Cr0 and the bank match, and may end in one half unit of two units in series. The tool refuses a bank that cannot span 0.8 C0 at wcs and 1.2 C0 at bcs. The offset budget below then chooses Cr0 in half units. The plan's large units would give Cr0 in steps of 1.35 pF, so they are kept for Cl.
2. **Cl.** The fewest large units whose Cl bend at mos_tt, a least-squares fit of dC / (a + dC) over the 16 sweep points, is within the 0.6 % target.
3. **Ib.** The charging current gives a V1 swing of 1.2 V at mos_tt. It is four pmos sides of Ibias.
4. **Bias core.** M1 is the number of nmos mirror sides, one to eight, whose Vgs moves least from -40 to 85 C at mos_tt. Rb is the number of rppd segments that sets Ibias = Vgs / Rb. The zero-temperature-coefficient point lies at a current density above what one 4 um side gives at 4 uA, so the tool takes one side.
5. **Reference.** nmos units as a diode under rppd segments for 1.2 V, one unit and one pmos side for each Ibias of feed. Two hv nmos diodes in series give about 1.6 V, which leaves the pmos pair no headroom at 2.97 V. The plan's diode stack is replaced for that reason. When V1 falls at the start of reset, Cm and Cr pull the inputs down, and their charge 2 Cm V1 returns through the preset switches. The tool takes the fewest sides that would return it within half the reset phase, three at 1 pF and 1.2 V. The feed reaches the reference through the diode unit of a source follower, which drives the preset switches, and the follower's bias is one Ibias less than the feed, two units that copy the reference diode. The front-end schematic note gives the reason.
6. **Rf and Cd.** Rf is the number of segments for 160 mV at mos_tt. Cd sets the transimpedance bandwidth near 0.8 MHz.
7. **OTA.** The pmos pair is one pair leaf at Ibias / 2 per side. Cc is set for 5 MHz of gain-bandwidth at mos_tt. The second stage takes the fewest pmos sides, then the fewest nmos units, whose gm puts the second pole at 2.5 times the gain-bandwidth over the 1 pF load and Cd.
8. **Input common-mode loop.** A pmos sensing pair (inputs against the reference, two pair leaves) has its reference side drain into an nmos diode, with a bleed of Ibias / 4 from the nmos bias beside it. The diode's Ibias / 4 is copied one to one into the sink at each input. The loop transconductance per input is then the gm of one reference-side device, about 20 uS. The diode and each sink are stacks of nmos units in series, both sides of a unit in parallel, so that a stack of K units is one device of 8 um by 2K um.
9. **Offset-critical pairs.** The offset budget below chooses the sink stack's height, the number of OTA pair leaves in parallel and the number of load units in parallel, with as many units in the CMFB diode as in the loads.

The tool writes these branches as the block's netlist, with six inverters for rst and the trim bits (one nmos and one pmos unit each, as there is no logic leaf) and fourteen switches (V1 reset, output short, two input presets and a pair per bank bit). The leaf counts are counted from that netlist. The front-end schematic note describes it.

## Prediction

Each case evaluates the bias core at its corner, temperature and resistor corner, the passives at its capacitor corner, and the OTA and loops from the tables. The output at each sweep point is

    Vout = Rf Ib (Cm + dC - Cr) / a × (1 - r) × (1 - e) × A0 / (1 + A0)

with a = Cm + dC + Cr + Cl + Cpar. Cr is trimmed to the case's baseline. Cpar is the testbench's 0.25 pF and an estimate of 0.1 pF for the block, which extraction will replace. r is the input common-mode residue. Each input's common mode starts at the preset and follows C dx/dt = Cavg Ib / a - Isink - (g + 1/Rf) x, and its slope at the read instant takes (Cl + Cpar) dx/dt from the differential current. e is the settling of the transimpedance, exp(-1.5 us / (Rf Cd + 1 / (2 pi beta GBW))).

Full scale is Vout at dC = 0.75 pF, as the specification defines it. The nonlinearity is the largest deviation from the least-squares line over the 16 points, in percent of the line's span. Supply current is Ibias times the pmos sides fed from vdd and the preset follower's bias units. V1 at the end of the ramp is Ib × 1.5 us / a at dC = 0, where a is least.

| Case | Corner | Temperature | vdd | Passives | Cm |
|---|---|---|---|---|---|
| mos_tt | mos_tt | 27 C | 3.3 V | typ | 1.0 C0 |
| mos_ss | mos_ss | 85 C | 2.97 V | wcs | 1.0 C0 |
| mos_ff | mos_ff | -40 C | 3.63 V | bcs | 1.0 C0 |
| mos_sf | mos_sf | 27 C | 3.3 V | typ | 1.0 C0 |
| mos_fs | mos_fs | 27 C | 3.3 V | typ | 1.0 C0 |
| slow_cold | mos_ss | -40 C | 2.97 V | wcs | 1.0 C0 |
| fast_hot_low | mos_ff | 85 C | 2.97 V | wcs | 1.2 C0 |
| high_v1_hot | mos_ss | 85 C | 2.97 V | bcs | 0.8 C0 |
| high_v1_cold | mos_ss | -40 C | 2.97 V | bcs | 0.8 C0 |

The tool refuses a design whose full scale falls below 115 mV, whose nonlinearity passes 1 %, whose supply current passes -ibudget, whose loop gives less than 10 uS per input, whose pmos pair has no headroom, whose V1 passes vdd - 1.0 V, or whose null at C0 lies at either end of the bank, in any case. The message names the figure, its value and the case.

## Offset budget

The trim bank must hold the null of 0.8 C0 and of 1.2 C0 inside codes 0 to 31 at every case, with three standard deviations of offset on either side (the plan, section Trim). The tool predicts that standard deviation, in F of Cm, from each matched pair that reaches the zero-signal output.

| Pair | Imbalance | Sigma in F of Cm |
|---|---|---|
| input sinks | current, sigma_i of the sink stack at Ib Cm / a | sigma_i times Ib Cm / a, times a / Ib |
| OTA pair | input offset, sigma_v of one leaf at its share of Ibias / 2, over the square root of the leaves | sigma_v times a / (Rf Ib) |
| OTA loads | current, sigma_i of one unit at its share of Ibias / 2, over the square root of the units, referred to the input by gm1 | sigma_i Ibias / (2 gm1) times a / (Rf Ib) |
| preset switches | gate charge times the switch's sigma_v, left through Rf Cd by the read | that charge over Cd, times exp(-1.5 us / Rf Cd), times a / (Rf Ib) |
| CMFB pairs, loop sensing pair | a common-mode shift only | 0 |
| Rf sides | a ratio error on a current that is zero at the null | 0 |

The sigmas are the leaves' own, from a fixed-seed Monte Carlo of each leaf in the kit's mismatch models that `make tables` runs and writes to build/gmid/mismatch_CORNER.tbl. The reader interpolates them on a log scale in the current per side and refuses a current outside the table, a stack height that the table does not hold, and any garbled row. The offset study note compares each pair's share with a forced imbalance of that pair in the block.

The room at each case is the bottom room, 0.8 C0 less Cr0, and the top room, Cr0 plus 31 units less 1.2 C0, each at the case's unit cap and less three sigma at that end's own Cm. The sinks' share grows with Cm, as the loop sets them to Ib Cm / a. The tool centres Cr0 in half units where the least of all these rooms is largest.

The tool tries every sink stack of 1, 2, 4, 8, 12 and 16 units, every count of 1, 2, 3, 4, 6 and 8 load units and every count of 1 to 4 pair leaves. It drops a combination whose currents fall outside the mismatch table, and a sink stack whose mirror pole lies below half the input common-mode loop's unity gain at any case. The pole is the diode stack's gm over the gates of the three stacks, and the loop's unity gain is its transconductance over an input's common-mode capacitance. Of the combinations that keep three sigma inside the bank at every case it writes the one of least leaf area. Where none does, it writes the one with the most room and prints the shortfall in fF and in codes.

The pole ratio of one half comes from sweeps of the block on the schematic at mos_tt, in probes made for this note and not kept as benches. With the same sizes otherwise, stacks of 1, 8, 12 and 16 units gave 0.591, 0.619, 0.631 and 0.714 % of nonlinearity. A stack of 8 units gave 0.504 and 0.623 % at mos_ss and mos_ff, where a single unit gave 0.530 and 0.634 %.

report.txt prints the OFFSET table, each contributor at both ends of the sensor range at the three locked corners and its share at the case and end of least room, and the ROOM table, the sigmas, the rooms in fF and in codes, and the pole and loop frequencies at every case. The OUTLINE table, from the tiler's plan of the size.tcl just written and layout/floorplan.tcl, gives the tiled block's width, height and area beside the leaf area, each band's height and area, and the length of each quiet net's wiring over no vss Metal2. It warns when the area passes the specification's 50,000 um2, and where the floorplan does not place the design it says so in place of the table.

## Results

These come from `make size` with the nominal options, on the tables that `make tables` built at commit 514244f, the first with the mismatch tables. The netlist of this run is the one committed at a3d36c6.

| Quantity | Value | Realisation |
|---|---|---|
| Ib | 15.96 uA | 4 pmos sides of Ibias |
| Ibias | 3.99 uA | M1 of one 4 um / 2 um side, Vgs 0.790 V |
| Rb | 197.9 kOhm | 38 rppd segments |
| Rf | 276 kOhm | 53 segments per side |
| Cd | 720 fF | 32 unit caps per side |
| Cl | 17.61 pF | 13 large cap_cmim |
| Cr0 | 686.2 fF | 30.5 unit caps, the half unit two units in series |
| LSB | 22.5 fF | one unit cap, 31 in the bank |
| reference | 1.22 V | three nmos units under 8 segments, fed by three pmos sides |
| preset follower | 2 Ibias | one nmos unit on a diode unit in the feed, two bias units |
| OTA pair | 40 um / 1 um | two pair leaves in parallel, gm 40.2 uS |
| OTA loads | 8 um / 2 um | two nmos units in parallel, and two in the CMFB diode |
| OTA Cc | 1.28 pF | 57 unit caps per side |
| OTA second stage | 32 um / 2 um | 3 pmos sides per output, gm 148 uS |
| input sinks | 1.0 uA | a stack of 8 nmos units per input, 8 um / 16 um, loop 20.1 uS per input |

| Leaf | Count |
|---|---|
| cocap_hv_pair | 6 |
| cocap_mirror | 56 |
| cocap_mirror_p | 18 |
| cocap_rppd_segment | 152 |
| cocap_cmim_unit | 241 |
| cocap_cmim_large | 13 |
| cocap_switch | 15 |

The leaves alone take 36,200 um2, against the plan's 27,000 and the limit of 50,000. The offset budget added 3,000 um2 of it, most in the 24 units of the sink stacks and the loop's diode. The rppd segments take 8,420 um2, of which Rb and the reference take 2,550 because Ibias is only 4 uA.

| Case | Ib (uA) | Full scale (mV) | Nonlinearity (%) | Supply (uA) | V1 (V) | vdd - 1.0 V | Code at 1 pF |
|---|---|---|---|---|---|---|---|
| mos_tt | 15.96 | 158.5 | 0.579 | 87.8 | 1.199 | 2.300 | 14 |
| mos_ss | 14.40 | 145.2 | 0.533 | 79.2 | 0.994 | 1.970 | 10 |
| mos_ff | 17.74 | 171.6 | 0.634 | 97.6 | 1.461 | 2.630 | 19 |
| mos_sf | 16.54 | 164.3 | 0.579 | 91.0 | 1.243 | 2.300 | 14 |
| mos_fs | 15.36 | 152.5 | 0.579 | 84.5 | 1.154 | 2.300 | 14 |
| slow_cold | 16.26 | 161.9 | 0.533 | 89.4 | 1.123 | 1.970 | 10 |
| fast_hot_low | 12.25 | 121.2 | 0.523 | 67.4 | 0.831 | 1.970 | 10 |
| high_v1_hot | 18.26 | 184.5 | 0.649 | 100.4 | 1.538 | 1.970 | 19 |
| high_v1_cold | 20.39 | 202.5 | 0.649 | 112.1 | 1.717 | 1.970 | 19 |

The lowest full scale is 121.2 mV at fast_hot_low, above the tool's 115 mV. The highest V1 is 1.718 V at high_v1_cold, 0.25 V below its limit. With a loop of 20 uS the input common-mode residue is below 0.001 %, so the nonlinearity is the Cl bend.

| Quantity | This design at mos_tt | *Capacitive Sensor Interface Circuits*, Table 7.1 |
|---|---|---|
| Cm and Cr nominal | 1 pF | 1 pF |
| capacitance range | 0.75 pF | 0.75 pF |
| charging current | 15.96 uA | 2.5 uA |
| feedback resistor | 276 kOhm | 200 kOhm |
| full scale | 158.5 mV | 136.4 mV |
| nonlinearity | 0.58 % | 0.17 % without stray, 0.67 % with 0.25 pF |
| supply current | 88 uA | 145 uA, at 5 V |

The offset budget of this run:

| Contributor | mos_tt 0.8 pF | mos_tt 1.2 pF | mos_ss 0.8 pF | mos_ss 1.2 pF | mos_ff 0.8 pF | mos_ff 1.2 pF |
|---|---|---|---|---|---|---|
| input sinks | 7.96 | 10.45 | 7.34 | 9.72 | 8.65 | 11.36 |
| OTA pair | 4.14 | 4.31 | 4.51 | 4.68 | 3.79 | 3.96 |
| OTA loads | 8.28 | 8.62 | 9.27 | 9.62 | 7.21 | 7.53 |
| preset switches, CMFB pairs, loop sensing pair, Rf sides | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| total (fF rms of Cm) | 12.21 | 14.21 | 12.65 | 14.45 | 11.88 | 14.20 |

The least room is 2.77 fF, at the bottom of the bank at fast_hot_low (ff, 85 C, wcs), where the sigma at 0.8 pF is 14.74 fF. The next least are 6.5 fF at the top at mos_ff and 9.0 fF at the bottom at mos_ss. Cr0 of 30.5 units is centred, as a whole unit more or less leaves a negative room at one end. The sink stack of 8 has its mirror pole at 0.71 to 1.24 times the loop's unity gain over the cases. The old design, one sink unit of 4 um / 2 um per input and one pair leaf and load unit, had a sigma of about 60 fF from ten samples at mos_tt (trim note).

The thesis figures are for comparison only. Its nonlinearity was estimated with an ideal capacitor bank and corrected by inverting its equation 7.7, where our figure is the analog output's own.

## Tests

tests/tables.test compares table points with separate ngspice operating points at another device width, the rppd segment with the leaf cell's netlist and the passives with the kit's area and edge figures. It also plants faults in the table rule's output. tests/size.test holds the tool to:

- a hand calculation at mos_tt for each predicted figure: full scale from Rf Ib (Cm + dC - Cr) / (a + dC), supply current from the sum of the branches, V1 from Ib t / a, the LSB from 1.5 fF/um2 over the unit's area, and the trim code from (1 pF - Cr0) / LSB;
- the line fit of y = x squared at three points (1/6 of its span) and the Cl bend at a = 20 pF (the plan's 0.58 %);
- the sizes: Ibias Rb against the Vgs of M1 from the table, Rf Cd against 0.8 MHz, gm1 over Cc against 5 MHz, and the loop transconductance against the sink current over n UT with n from 1 to 2.5;
- a step just past each end of each table axis, an unswept corner, and grid points of the saturation and triode tables against their rows;
- SPICE notation, with m as milli and meg as mega, and garbled values;
- a case just past each of the tool's limits, and just inside;
- the worst-case pick with unequal figures in both orders;
- every bad input of the issue, each leaving the output folder empty;
- `package require cocap` inside Magic.

tests/offset.test holds the offset budget to:

- three sigma inside the bank at both ends of every case in the nominal run, and the sigma file for every case and baseline;
- a hand calculation of the sinks' share, sigma_i times Cm, and of the pair's, sigma_v a / (Rf Ib), within 1 %;
- a bottom room 0.01 fF inside and 0.01 fF past three sigma, in both orders of two cases, a top room past it, and the centring of Cr0 at 30.5 units between units of 24.75 and 20.25 fF;
- the largest contributor in both orders, and the root sum of squares;
- a current past the mismatch table, a stack height it does not hold, a missing table, a garbled row and a sigma of zero, each refused, and a good table read again after a garbled one.

tests/netlist.test holds the stacks to their height from each input to vss, the pair leaves, load units and CMFB diode units to their counts, the half unit to two units in series with its reset switch, and every inner net to a pin of a leaf other than a capacitor.

## Limits of the model

- The plan's ideal-element ngspice model gave 1.30 %, 0.87 %, 0.74 % and 0.57 % of nonlinearity for the inputs held through Rf only, by fixed sinks, by a loop of 1 uS and by one of 10 uS. The tool's model gives 0.88 %, 0.72 %, 0.64 % and 0.58 %. It agrees where the design works and finds less residue for weak loops. The test study-rf-only is a listed miss for that reason, and the sweep testbench must judge the residue.
- Cpar on the drive node beyond the testbench's 0.25 pF is an estimate of 0.1 pF. At a of 20 pF, 0.1 pF moves full scale by 0.5 %.
- The mirrors are taken as exact, without channel-length modulation, in every figure but the offset, and the second pole is a rule of thumb, not a phase-margin figure.
- The offset budget adds the pairs as independent, counts the CMFB pairs, the loop's sensing pair and the Rf sides as zero and leaves out capacitor mismatch. The offset study note gives each of them from a forced imbalance in the block.
- The budget takes the OTA pair's offset to the output at one volt per volt and the loads' through 1 / gm1. The offset study on this design finds both within 10 % at mos_tt and mos_ff, but about a third higher at mos_ss, 1.29 V/V and 40.7 kOhm, which puts the sigma there at 15.8 fF at 0.8 pF where the tool has 12.65 fF. By the study's figure the bottom room at mos_ss would be about -0.4 fF, not the 9.0 fF that the tool prints. We have not found the cause.
- The sink mirror's pole enters only as the rule of one half of the loop's unity gain. Its effect on the nonlinearity is not predicted.
- M1 is not at its zero-temperature-coefficient point. Full scale follows Vgs / Rb times Rf and so tracks Vgs, which falls 69 mV from -40 to 85 C at mos_tt.
- Noise after wiring is not predicted. The area after wiring is the outline of the tiler's plan, which the report prints in its OUTLINE section (tiled front-end note, Area).
