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

The tool checks everything before it writes, and writes each file under a temporary name first. A refused run therefore leaves the previous results or none.

## gm/ID tables

benches/gmid/nmos.sp and pmos.sp sweep one device of 5 um at one corner each, so `make tables` runs ten ngspice processes and the passives deck side by side, one thread each. From a clean build folder it took 2.7 s with 8 jobs, and 8.8 s when held to two cores with taskset, in the runs made for this note.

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

1. **Trim bank.** Cr0 is whole unit caps, so that Cr0 and the bank match. It is as large as the lowest baseline (0.8 C0 less 30 fF of offset) allows at wcs, and the 31 units of the bank must then reach 1.2 C0 plus 30 fF at bcs. The plan's large units would give Cr0 in steps of 1.35 pF, so they are kept for Cl.
2. **Cl.** The fewest large units whose Cl bend at mos_tt, a least-squares fit of dC / (a + dC) over the 16 sweep points, is within the 0.6 % target.
3. **Ib.** The charging current gives a V1 swing of 1.2 V at mos_tt. It is four pmos sides of Ibias.
4. **Bias core.** M1 is the number of nmos mirror sides, one to eight, whose Vgs moves least from -40 to 85 C at mos_tt. Rb is the number of rppd segments that sets Ibias = Vgs / Rb. The zero-temperature-coefficient point lies at a current density above what one 4 um side gives at 4 uA, so the tool takes one side.
5. **Reference.** nmos units as a diode under rppd segments for 1.2 V, one unit and one pmos side for each Ibias of feed. Two hv nmos diodes in series give about 1.6 V, which leaves the pmos pair no headroom at 2.97 V. The plan's diode stack is replaced for that reason. When V1 falls at the start of reset, Cm and Cr pull the inputs down, and the reference returns their charge 2 Cm V1 through the preset switches. The tool takes the fewest sides that return it within half the reset phase, three at 1 pF and 1.2 V.
6. **Rf and Cd.** Rf is the number of segments for 160 mV at mos_tt. Cd sets the transimpedance bandwidth near 0.8 MHz.
7. **OTA.** The pmos pair is one pair leaf at Ibias / 2 per side. Cc is set for 5 MHz of gain-bandwidth at mos_tt. The second stage takes the fewest pmos sides, then the fewest nmos units, whose gm puts the second pole at 2.5 times the gain-bandwidth over the 1 pF load and Cd.
8. **Input common-mode loop.** A pmos sensing pair (inputs against the reference, two pair leaves) has its reference side drain into an nmos diode, with a bleed of Ibias / 4 from the nmos bias beside it. The diode's Ibias / 4 is copied one to one into the sink at each input. The loop transconductance per input is then the gm of one reference-side device, about 20 uS.

The tool writes these branches as the block's netlist, with six inverters for rst and the trim bits (one nmos and one pmos unit each, as there is no logic leaf) and fourteen switches (V1 reset, output short, two input presets and a pair per bank bit). The leaf counts are counted from that netlist. The front-end schematic note describes it.

## Prediction

Each case evaluates the bias core at its corner, temperature and resistor corner, the passives at its capacitor corner, and the OTA and loops from the tables. The output at each sweep point is

    Vout = Rf Ib (Cm + dC - Cr) / a × (1 - r) × (1 - e) × A0 / (1 + A0)

with a = Cm + dC + Cr + Cl + Cpar. Cr is trimmed to the case's baseline. Cpar is the testbench's 0.25 pF and an estimate of 0.1 pF for the block, which extraction will replace. r is the input common-mode residue. Each input's common mode starts at the preset and follows C dx/dt = Cavg Ib / a - Isink - (g + 1/Rf) x, and its slope at the read instant takes (Cl + Cpar) dx/dt from the differential current. e is the settling of the transimpedance, exp(-1.5 us / (Rf Cd + 1 / (2 pi beta GBW))).

Full scale is Vout at dC = 0.75 pF, as the specification defines it. The nonlinearity is the largest deviation from the least-squares line over the 16 points, in percent of the line's span. Supply current is Ibias times the pmos sides fed from vdd. V1 at the end of the ramp is Ib × 1.5 us / a at dC = 0, where a is least.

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

## Results

These come from `make size` with the nominal options, on the tables that `make tables` built at the commit that adds the block netlist.

| Quantity | Value | Realisation |
|---|---|---|
| Ib | 15.96 uA | 4 pmos sides of Ibias |
| Ibias | 3.99 uA | M1 of one 4 um / 2 um side, Vgs 0.790 V |
| Rb | 197.9 kOhm | 38 rppd segments |
| Rf | 276 kOhm | 53 segments per side |
| Cd | 720 fF | 32 unit caps per side |
| Cl | 17.61 pF | 13 large cap_cmim |
| Cr0 | 697.5 fF | 31 unit caps |
| LSB | 22.5 fF | one unit cap, 31 in the bank |
| reference | 1.22 V | three nmos units under 8 segments, fed by three pmos sides |
| OTA pair | 20 um / 1 um | gm 33.6 uS at gm/ID 16.8 |
| OTA Cc | 1.08 pF | 48 unit caps per side |
| OTA second stage | 32 um / 2 um | 3 pmos sides per output, gm 148 uS |
| input sinks | 1.0 uA | 4 um / 2 um per input, loop 20.1 uS per input |

| Leaf | Count |
|---|---|
| cocap_hv_pair | 5 |
| cocap_mirror | 28 |
| cocap_mirror_p | 18 |
| cocap_rppd_segment | 152 |
| cocap_cmim_unit | 222 |
| cocap_cmim_large | 13 |
| cocap_switch | 14 |

The leaves alone take 32,900 um2, against the plan's 27,000 and the limit of 50,000. The rppd segments take 8,420 um2, of which Rb and the reference take 2,550 because Ibias is only 4 uA.

| Case | Ib (uA) | Full scale (mV) | Nonlinearity (%) | Supply (uA) | V1 (V) | vdd - 1.0 V | Code at 1 pF |
|---|---|---|---|---|---|---|---|
| mos_tt | 15.96 | 161.0 | 0.580 | 79.8 | 1.200 | 2.300 | 13 |
| mos_ss | 14.40 | 142.8 | 0.533 | 72.0 | 0.994 | 1.970 | 10 |
| mos_ff | 17.74 | 174.1 | 0.635 | 88.7 | 1.462 | 2.630 | 18 |
| mos_sf | 16.54 | 166.9 | 0.580 | 82.7 | 1.244 | 2.300 | 13 |
| mos_fs | 15.36 | 154.9 | 0.580 | 76.8 | 1.155 | 2.300 | 13 |
| slow_cold | 16.26 | 159.1 | 0.533 | 81.3 | 1.122 | 1.970 | 10 |
| fast_hot_low | 12.25 | 119.3 | 0.523 | 61.2 | 0.830 | 1.970 | 10 |
| high_v1_hot | 18.26 | 187.2 | 0.649 | 91.3 | 1.539 | 1.970 | 18 |
| high_v1_cold | 20.39 | 205.3 | 0.649 | 101.9 | 1.718 | 1.970 | 18 |

The lowest full scale is 119.3 mV at fast_hot_low, above the tool's 115 mV. The highest V1 is 1.718 V at high_v1_cold, 0.25 V below its limit. With a loop of 20 uS the input common-mode residue is below 0.001 %, so the nonlinearity is the Cl bend.

| Quantity | This design at mos_tt | *Capacitive Sensor Interface Circuits*, Table 7.1 |
|---|---|---|
| Cm and Cr nominal | 1 pF | 1 pF |
| capacitance range | 0.75 pF | 0.75 pF |
| charging current | 15.96 uA | 2.5 uA |
| feedback resistor | 276 kOhm | 200 kOhm |
| full scale | 161.0 mV | 136.4 mV |
| nonlinearity | 0.58 % | 0.17 % without stray, 0.67 % with 0.25 pF |
| supply current | 80 uA | 145 uA, at 5 V |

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

## Limits of the model

- The plan's ideal-element ngspice model gave 1.30 %, 0.87 %, 0.74 % and 0.57 % of nonlinearity for the inputs held through Rf only, by fixed sinks, by a loop of 1 uS and by one of 10 uS. The tool's model gives 0.88 %, 0.72 %, 0.64 % and 0.58 %. It agrees where the design works and finds less residue for weak loops. The test study-rf-only is a listed miss for that reason, and the sweep testbench must judge the residue.
- Cpar on the drive node beyond the testbench's 0.25 pF is an estimate of 0.1 pF. At a of 20 pF, 0.1 pF moves full scale by 0.5 %.
- The mirrors are taken as exact, without channel-length modulation or mismatch, and the second pole is a rule of thumb, not a phase-margin figure.
- M1 is not at its zero-temperature-coefficient point. Full scale follows Vgs / Rb times Rf and so tracks Vgs, which falls 69 mV from -40 to 85 C at mos_tt.
- Noise and area after wiring are not predicted.
