# Supply pump schematic

The pump is the plan's cross-coupled voltage doubler from the 1.8 V rail. `cocap::size pump` chooses its sizes and writes its netlist as build/pump/cocap_pump.spice, and `make netlist` copies it to cells/cocap_pump.spice, the committed schematic view that the rebuilt check of signoff/pump.toml holds equal to the one built. The netlist uses leaf cells only, each device a repeated leaf instance without m=. The pump and its switch leaves have no layout yet.

## Circuit

| Part | Leaf | Instances in the nominal run | Nets |
|---|---|---|---|
| refresh pair | cocap_pump_refresh, two nmos of 5 um / 0.45 um cross-coupled, in an isolbox whose p-well and nwell ring are on vin | 2, xrefresh1 and xrefresh2 | top_a, top_b, vin |
| transfer pair | cocap_pump_transfer, two pmos of 20 um / 0.45 um in two fingers cross-coupled, nwell on vout | 2, xtransfer1 and xtransfer2 | top_a, top_b, vout |
| pre-charge | cocap_pump_precharge, an nmos diode of 5 um / 0.45 um from vin to vout in an isolbox on vin | 1, xprecharge | vin, vout |
| flying capacitors | cocap_cmim_large, one cap_cmim of 30 um by 30 um | 37 per side, xfly_a1 to 37 and xfly_b1 to 37 | top plates top_a and top_b, bottom plates bottom_a and bottom_b |
| output capacitor | cocap_cmim_large | 98, xout1 to xout98 | vout to vin |
| clock drivers | cocap_pump_inverter, an nmos of 5 um and a pmos of 20 um in two fingers, both 0.45 um, on vin | 7: one inverter for side a's phase, then a chain of 1 and 2 units per side | clock, clock_b, drive_a_1, drive_b_1, bottom_a, bottom_b |

Each switch has its source on its bulk. The refresh nmos sits on vin, as does its p-well, and the transfer pmos on vout, as does its nwell. Cout returns to vin. In steady state no terminal pair of any device or capacitor therefore stands more than vin, and the top plates swing from vin to twice vin without reaching a bulk at vss. The pre-charge diode lifts vout to about vin less one threshold at power-up and is off once the pump runs.

A switch of strength n is n leaves side by side. The last stage of each clock chain has n inverter units and each stage before it a quarter of the next, so the chain of the nominal run is one unit and then two. Side a takes one more unit inverter than side b, so that the bottom plates move in antiphase.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | supply | the 1.8 V rail, 1.62 to 1.98 V |
| vout | output | about twice vin less the droop |
| clock | input | the pump clock, 0 to vin, 10 MHz in the nominal run |
| vss | ground | bulk of the clock drivers and the isolboxes' substrate |

The pump has no oscillator. The load bench drives clock from an ideal testbench source, and its deck says so.

## Sizing

The tool models the doubler as two flying capacitors, each refreshed to vin through its refresh path for half a period and then stacked on vin through its transfer path into Cout. With linear switches the periodic steady state has a closed form, which gives the mean of vout, its ripple and the droop into a stiff output, Iload Rssl times the coth form of the plan with the two paths apart. The droop is Iload Rout, scaled by the ratio of the finite-Cout droop to the stiff droop, plus the charge that the top plates lose to the gates that they drive.

- The refresh path is the refresh nmos in series with the clock inverter's nmos, and the transfer path the transfer pmos in series with the inverter's pmos.
- Each on-resistance comes from the triode tables at a source-to-bulk voltage of zero, which is the switches' real one, as each has its source on its bulk.
- The inverters and the transfer pmos are driven by vin. The refresh nmos is driven by the other top plate, vin less the droop plus the transfer path's drop, and a few passes settle its drive and the droop together.
- The top-plate stray is the gate capacitance of the other side's refresh and transfer devices, from the saturation tables. Junction capacitance is left out, as the tables hold none.

The tool evaluates five cases. mos_tt, mos_ss and mos_ff are the locked corners at their supplies and passives. mos_ss_nominal and mos_ff_nominal are the same process, temperature and passives at 1.8 V, where the stretch rows hold. At each case at 1.8 V, vout with the droop raised by 15 %, the band of the droop_prediction row, must reach -vout, and the ripple raised by 15 % must stay within -ripple (30 mV unless given). The search walks the switch strength from 1 to 16 and the flying units from 1 to 100, takes the least output capacitance that meets both targets by bisection up to 300 units, and keeps the design with the fewest capacitor units and then the fewest switch leaves. Where none meets the ripple, it writes the design of least ripple shortfall and prints the shortfall.

These are the sizes and predictions of `make size`, which runs `cocap::size pump -vin 1.8 -vout 3.0 -iload 200u -fclk 10meg`, at commit c7218e4 (build/pump/report.txt).

| Quantity | Value | Realisation |
|---|---|---|
| Cfly | 50.13 pF at typ | 37 large units per side |
| Cout | 132.8 pF at typ | 98 large units from vout to vin |
| refresh nmos | 270.9 Ohm | 2 leaves, 10 um / 0.45 um a side |
| transfer pmos | 242.5 Ohm | 2 leaves, 40 um / 0.45 um a side |
| clock inverter, last stage | 238 Ohm nmos, 242.5 Ohm pmos | 2 units |

| Case | vin (V) | R_ref (Ohm) | R_tra (Ohm) | Rssl (Ohm) | share | stray (mV) | droop (mV) | vout (V) | ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 1.80 | 509 | 485 | 997 | 0.994 | 2.8 | 262.6 | 3.337 | 17.5 |
| mos_ss | 1.62 | 862 | 702 | 907 | 0.999 | 2.1 | 349.1 | 2.891 | 10.6 |
| mos_ff | 1.98 | 312 | 327 | 1108 | 0.976 | 3.6 | 233.9 | 3.726 | 28.1 |
| mos_ss_nominal | 1.80 | 705 | 620 | 907 | 0.998 | 2.4 | 307.1 | 3.293 | 11.9 |
| mos_ff_nominal | 1.80 | 349 | 367 | 1108 | 0.982 | 3.2 | 241.4 | 3.359 | 26.0 |

R_ref and R_tra are the paths with the inverter included. share is the finite-Cout factor. The design meets -vout with 246.9 mV to spare and the ripple target with 0.1 mV, at mos_ff_nominal, where the fast switches transfer most of each charge early in the half period. The capacitors are 172 large units. At the tool's estimate of 973.4 um2 a unit, as the leaf is not drawn yet, they take about 167,000 um2.

## Load bench

signoff runs the load bench as the command `tclsh scripts/bench.tcl pump` at each corner and at vdd = 1.8 V for the stretch rows. The command reads the sizing run's clock frequency and load from build/pump/size.tcl, puts benches/load.sp behind signoff's header and netlist, writes the stress lines of every terminal pair and runs ngspice once. The deck ramps vin from 0 to vdd over 1 us with the clock already running, steps 200 uA of load on at 4 us and takes the last ten periods before 8 us as the settled cycles. A second run in the same deck repeats this without load.

| Figure | Definition |
|---|---|
| load.vout_v | the lowest of the ten settled period means at 200 uA |
| load.ripple_mv | the highest less the lowest vout over the ten settled periods at 200 uA |
| load.droop_error_pct | 2 vin less the mean of the settled period means, against the tool's droop for the same corner and supply, in % of the latter |
| load.stress_v | the largest voltage between any two terminals of any device of the netlist, over both runs from time zero |

The tool's droop is evaluated in the bench from the sizes in size.tcl, at the run's vdd and the passives of the tool's case for that corner, so the droop_term fault reaches the row without a rebuild. Both runs must have settled, the last five periods within 2 mV of the five before them, or the bench fails. The stress lines come from the netlist that signoff hands the bench, flattened below the xdut instance. Every M, D, Q, J and X device counts, kit capacitors and isolboxes included, and R, C and L elements count as wiring. The same lines therefore hold on an extracted netlist. tests/stress.test holds the reader to a bulk and a capacitor as the worst pair in both netlist orders and to missing and garbled netlists and logs.

## Results

The figures come from `signoff run signoff/pump.toml` on the schematic at commit c7218e4, on this machine with all eight cores, in build/signoff/pump/spec/values.csv and the load_figures.txt of each run folder of that run. The .ci/run at commit 58d1ff9 that the design review's CI time table names gave the same values.csv.

| Figure | Limit | mos_tt | mos_ss | mos_ff | mos_ss at 1.8 V | mos_ff at 1.8 V |
|---|---|---|---|---|---|---|
| droop simulated (mV) | | 268.5 | 361.1 | 240.6 | 314.4 | 247.5 |
| droop predicted (mV) | | 262.6 | 349.1 | 233.9 | 307.1 | 241.4 |
| droop_prediction (%) | -15 to 15 | 2.26 | 3.44 | 2.88 | 2.39 | 2.53 |
| stress (V) | at most 3.63 | 1.984 | 1.789 | 2.114 | 1.976 | 1.962 |
| lowest vout (V), stretch at 1.8 V | at least 3.0 | 3.331 | 2.879 | 3.719 | 3.286 | 3.352 |
| ripple (mV), stretch at 1.8 V | at most 30 | 19.16 | 11.75 | 30.31 | 13.28 | 27.86 |
| unloaded vout (V) | | 3.589 | 3.231 | 3.946 | 3.590 | 3.588 |

- Both binding rows hold on the schematic at the three corners, and both stretch rows hold at 1.8 V at the three process corners. The ripple of 30.31 mV at mos_ff is at 1.98 V, where no row holds it.
- The simulated droop lies 2.3 to 3.4 % above the tool's at every case, which is inside the plan's aim of 5 %.
- The worst stress pair is a bottom plate to vss across the nmos of the last clock stage at mos_tt, mos_ss and both 1.8 V runs, and the output of the first chain stage to vss at mos_ff. Both stand 0.13 to 0.18 V above vin, so a clock node overshoots its rail. In a probe of the mos_tt run, not committed, bottom_a was highest, at 1.984 V, at the end of the vin ramp at 1 us, and after 4 us it overshot vin by at most 0.08 V, at the clock edges. We have not traced the other corners.
- Unloaded, vout reaches 3.946 V at mos_ff, above the front end's 3.63 V. As the plan says, this pump must not feed the front end before the regulation of the next release.

## Checks of the model

| Check | Test | Result |
|---|---|---|
| stiff droop at 40 pF, 10 MHz, 200 uA and 500 Ohm in each path against Iload Rssl coth(1.25) by hand | pump-model-hand | 294.7 mV both |
| the plan's ideal-switch table at 40 pF, 10 MHz and 200 uA, each path two switches | pump-model-plan | 224, 291, 240 and 247 mV of droop and 56, 27, 22 and 7 mV of ripple, as in the plan |
| our ideal-switch deck, tests/cases/pump_ideal.sp, at the nominal Cfly and Cout with the mos_tt paths and with 800 and 200 Ohm in both orders | pump-model-ideal-deck | droop 259.8, 271.7 and 280.9 mV in the model and in the deck, ripple within 0.2 % |
| the load bench on an ideal-switch stand-in of the pump with the same values | pump-bench-stand-in | droop 1.6 % and ripple 3.6 % above the model, with the bench's 0.2 ns clock edges, and a stress of 1.796 V against 1.8 V by hand |
| the bench's figures from a cycles file against a hand calculation | pump-figures-hand | vout 3.331 V, ripple 19.1 mV, droop error 2.228 % |

The hand, plan and cycles-file rows give the tests' expected results. The ideal-deck and stand-in tests print only whether each figure lies within its band, so their figures in the table come from one run of the same decks and the same model at the same values, made at commit c7218e4 outside the test suite. The ideal deck's edges are a hundred-thousandth of the period, as slower edges add to the droop, which the closed form leaves out.

## Fault

tests/faults/droop_term.patch drops Rssl from the droop equation and leaves the two switch paths in series as Rout. `signoff run signoff/pump.toml` at commit c7218e4 caught it on the schematic, with droop_prediction at 16.6 to 90.2 % over the three corners.

## What was not run

- No layout, DRC, LVS or extraction of the pump or its switch leaves. cocap_cmim_large has no layout either. Each is a pending row cocap:pump:layout, and the spec rows stay open until the pump is extracted.
- No mismatch. The pump's rows have no samples.
- No crossings outside the three locked corners.
- No start-up figure of its own. The power-up is inside both runs of the load bench and counts in the stress figure only.

## Known weaknesses

- The tool's ripple is 7 to 10 % below the bench's at every case. The tool holds the ripple with the 15 % band, so the margin at mos_ff_nominal, the binding case, is about 2 mV.
- The top-plate stray holds gate capacitance only. The junctions of the refresh and transfer drains and the isolboxes' wells are left out. Part of the 2.3 to 3.4 % of droop above the model is the clock edges, as the stand-in shows 1.6 % with ideal switches and the same edges.
- The stress reader refuses a parameter with a space beside its =, which ngspice itself accepts. An extracted netlist has none, but the stand-in's behavioural switches had to be written without spaces.
- The capacitors alone take about 167,000 um2 by that estimate, more than three times the front end's area limit. The plan gives the pump no area row. A higher clock would cut Cfly and Cout about in proportion.
