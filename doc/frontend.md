# Front-end schematic

`cocap::size frontend` writes the block's netlist beside its sizes, as build/frontend/cocap_frontend.spice. `make netlist` copies it to cells/cocap_frontend.spice, which is the committed schematic view. The sign-off configuration's rebuilt check holds the two equal, so a change to the tool that moves the netlist fails CI until the new netlist is committed. The netlist uses the leaf cells only. Every device is a repeated leaf instance, and no instance carries m=.

## Circuit

| Part | Realisation | Instances |
|---|---|---|
| bias core | M1, one nmos side with its Vgs across Rb of 38 segments; M2 follows M1 into the pmos diode | xcore_mirror, xcore_m1_1, xcore_m2, xrb1 to xrb38 |
| start-up | two nmos diode units in series from pbias to M1's drain | xcore_startup1, xcore_startup2 |
| pmos sources | one side of a mirror_p unit on pbias for each Ibias | xsource1 to xsource10 |
| charging source | 4 sides, cascoded by 2 mirror_p units whose gates sit on the reference | xsource, xcascode1, xcascode2 |
| nmos bias | a diode of two nmos units fed by one pmos side | xnbias1, xnbias2 |
| common-mode reference | 3 nmos diode units under 8 segments, fed by 3 pmos sides through the preset follower's diode unit, about 1.22 V | xreference1 to 3, xrref1 to xrref8 |
| preset follower | an nmos unit from vdd whose gate sits one diode unit above the reference, biased by 2 nmos units that copy the reference diode | xfollower, xfollower_diode, xfollower_bias1, xfollower_bias2 |
| OTA first stage | 2 pmos pair leaves in parallel on a tail of Ibias, 2 nmos load units in parallel set by the CMFB | xpair1, xpair2, xload1, xload2 |
| OTA second stage | 4 nmos units and 3 pmos sides per output, Cc of 57 unit caps per side | xdriver_p1 to 4, xdriver_m1 to 4, xcc_p, xcc_m |
| output CMFB | two pair leaves, each comparing one output with the reference, into an nmos diode of as many units as the loads | xcmfb_p, xcmfb_m, xcmfb_diode1, xcmfb_diode2 |
| input common-mode loop | a sensing pair leaf on both inputs against a pair leaf on the reference, a diode less a bleed of Ibias/4, a sink into each input, the diode and each sink a stack of 8 nmos units in series with both sides of a unit in parallel | xloop_sense, xloop_reference, xloop_diode_1 to 8, xloop_bleed, xsink_sense_1 to 8, xsink_reference_1 to 8 |
| feedback | Rf of 53 segments and Cd of 32 unit caps per side | xrf_p, xrf_m, xcd_p, xcd_m |
| drive node | Cl of 13 large cap_cmim, Cr0 of 30 unit caps and a half unit of two in series, reset to vss with V1 | xcl, xcr, xcr_half1, xcr_half2, xcr_half_reset |
| trim bank | 2^b unit caps for bit b on plate bank b, a transmission gate to V1 and one to vss | xbank |
| reset | transmission gates from V1 to vss, between the outputs, between the first stage's outputs and from each input to the preset follower | xreset_drive, xreset_output, xreset_first, xpreset_sense, xpreset_reference |
| inverters | one nmos and one pmos unit for rst and each trim bit | xinvert |

Counts follow from the tool's sizes at mos_tt and change with them. The tool counts the leaves from the same list of instances that it writes, so size.tcl and the netlist cannot disagree. tests/netlist.test checks the ports against the plan's order, the pin count of every instance against its leaf, every inner net for a second connection, each resistor chain for its length, the bank's binary weights, and the sense of the feedback.

The plan's table differs from this netlist in six places.

- The common-mode reference is fed by three pmos sides, not one. When V1 falls at the start of reset, Cm and Cr pull both inputs down, and about 2 Cm V1, or 2.4 pC, must return to them through the preset switches. The tool takes the fewest sides that would return it within half the reset phase.
- The preset switches hang on a source follower and not on the reference itself. See the next section.
- The cascode gates of the charging source sit on the common-mode reference, so the cascode needs no bias branch of its own. Estimated from the reference and one pmos Vth, the cascode stays in saturation up to a V1 of about 2 V, which is above the 1.72 V that the tool predicts at the highest crossing. That crossing is not simulated yet.
- The half unit of Cr0 is two units in series, whose middle node has no DC path of its own. A switch returns it to vss during reset, as the drive node is returned, so that it starts each ramp where V1 does and the operating point is not singular. Before the switch, runs of the block failed at their operating point at all three corners.
- A switch joins the first stage's two outputs during reset, besides the one between the outputs. With the outputs shorted the OTA has no feedback in reset, and its offset drove the first stage to one rail. At mos_ss the extracted block then took longer than the measurement phase to recover, which took up to 8 % of the full scale in mismatch samples (offset note, Reset of the first stage).
- The bias core's start-up is a stack of two nmos diode units from pbias to the drain of M1. With no current in the core, pbias sits near vdd and the stack lifts M2's gate. In operation pbias sits about 1 V below vdd, which leaves each diode well below its threshold. A single diode leaked 150 nA, about 4 % of Ibias, into M1 at mos_ff, where vdd is 3.63 V and the pmos Vgs is least. The stack leaks under 1 pA at the three locked corners in a DC operating point of the block.

## Preset follower

The feed of the common-mode reference flows through a diode-connected nmos unit, xfollower_diode, whose source is the reference. A second nmos unit, xfollower, has its gate on that diode and its drain on vdd, so its source, the net preset, sits at the reference plus the difference of the two gate-source voltages. The preset switches join the inputs to preset during reset. Two nmos units on the reference diode's gate bias the follower with 2 Ibias, and in reset the two input sinks add about half an Ibias. The diode carries the whole feed of 3 Ibias, so preset lies a little above the reference, 16 mV at mos_ss in the probe below.

Without the follower the inputs hung on the reference through the switches. The reference's source impedance is the 8 rppd segments and its diode, so it returned the charge that the inputs lose when V1 falls with a time constant of a few hundred ns, and the sinks' 2 uA pulled it 0.1 V low for the whole reset. A probe of five periods of the schematic at mos_ss, code 9 and dC = 0.75 pF, showed the reference and both inputs at 1.03 V at the end of every reset after the first, against 1.12 V when the first reset starts from the operating point, and 1.21 V during the measurement. The extracted block ended each reset at 1.02 V. The follower's pull-up has no such limit. In the same probe with the follower, the inputs ended every reset at 1.227 V, equal to five digits from the second period on, with the reference at 1.210 V. The outputs of the first and of later periods differed by 0.25 % at mos_ss and by under 0.01 % at mos_tt and mos_ff.

The follower's diode sits in series with the feed, so the feed's pmos sides keep only vdd less the reference and one nmos Vgs. In a DC operating point of the schematic at mos_ss and 2.97 V the follower's gate was at 2.37 V at 85 C and 2.60 V at -40 C, which leaves the feed 0.60 and 0.37 V. At -40 C and 2.8 V the reference moved by 15 mV, so the slow, cold crossing is where the feed runs out of room first.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.3 V, 2.97 to 3.63 V |
| vss | ground | |
| drive | output | V1, the sensor's drive plate |
| sense | input | the sensor's sense plate, the OTA input on the Cm side |
| outp, outm | output | differential output, positive for Cm above Cr |
| rst | input | vdd logic, high resets |
| trim4 to trim0 | input | the bank code, vdd logic, static |

The inverters of rst and the trim bits run from vdd, so both must swing from vss to vdd. Driven from 1.8 V logic, the inverters conduct through both devices, and the supply current fails the specification's 200 uA.

## Testbenches

Each bench is a plain ngspice deck under benches/, and signoff runs every one through a bench command, `tclsh scripts/bench.tcl BENCH`. The command solves the deck's operating point once and starts every operating point of the deck from it, as the trim note's section on the operating point start describes. The trim command first writes the tool's codes for the run's corner beside the deck, as the trim note describes. Each deck feeds the block from {vdd}, loads each output with 1 pF to vss and the drive node with 0.25 pF, and holds the sensor as an ideal capacitor of 1 pF plus dC from drive to sense. The decks set the sensor and the trim code by alter, which needs no reset, and save only the vectors that their measures read. A period is a reset phase of 0.5 us from the DC operating point, which is the reset state, and a measurement phase of 1.5 us. The output is read 2 ns before the next reset edge. `cocap::measure` turns the files that a deck writes into the figures, and tests/measure.test holds it to its rules.

| Bench | Runs | Figures |
|---|---|---|
| supply | one period at code 16 and dC = 0 | idd_ua, the average vdd current over the period |
| sweep | the trim search at dC = 0, then one period at each dC from 0 to 0.75 pF in 50 fF steps | fs_mv, inl_pct, fs_error_pct, and slope_mv_per_ff, cm_first_v and cm_last_v for reading |
| startup | the trim search, the sweep's last step as the target, then two runs of 40 us from a vdd ramp of 1 us with rst held low and held high until 2 us | settle_us for each ramp run |
| noise | one period at dC = 0 and one at 0.75 pF for the slope, then .noise from 1 kHz to 1 MHz with rst low and the drive node held at the middle of the ramp | cnoise_ff, and slope_mv_per_ff for reading |
| trim | a walk from the tool's code at 0.8 pF and from that code plus the tool's step at each later Cm to 1.2 pF, the full scale at 1 pF, and the six codes of the bank's carries at 1 pF | residual_pct, reset_split_mv from the operating point, and the walked and predicted codes and the nulls in fF for reading |

The trim search in benches/trim_search.ngspice is a successive approximation from the MSB on the sign of the output at dC = 0. It then runs the code found and the next one up and keeps the one nearer to zero. The sweep and the start-up bench both source it, so the start-up target is the sweep's output at 0.75 pF for the same corner and code. It measures each code through benches/trim_point.ngspice, the same script as the trim bench's walk. tests/trim_search.test runs the search on a stand-in deck whose output crosses zero at a chosen code.

The sweep's fs_mv is the output at 0.75 pF with its sign. A block whose output falls as Cm rises gives a negative full scale, and the row's minimum of 100 mV refuses it (test sweep-negative-sense). The sweep used to refuse such an output without a figure, and signoff counts a run without a value as an error, not as a failed row.

The start-up figure is the time from vdd at 90 % to the first sample after which every sample stays within 1 % of the target. A run whose last sample lies outside 1 % gives no figure, which fails the row. The noise bench holds the drive node through an ideal switch to a testbench source, as .noise needs a DC operating point, and its title line says so. With V1 held no signal current flows, so the slope comes from the two transients in the same deck.

## Results

These figures come from `signoff run signoff/frontend.toml --only spec` on the schematic at commit a3d36c6, in build/signoff/frontend/spec/values.csv of that run. That netlist had no preset follower. The tiled front-end note gives every row of the netlist with the follower, on the schematic and extracted. The prediction is the tool's for the same corner, from `make size` at the same commit. The reference thesis gives figures for its own prototype at one condition (*Capacitive Sensor Interface Circuits*, section 7.4 and Table 7.1).

| Figure | Limit | mos_tt | predicted | mos_ss | predicted | mos_ff | predicted | Thesis |
|---|---|---|---|---|---|---|---|---|
| supply current (uA) | at most 200 | 79.6 | 79.8 | 71.8 | 72.0 | 88.4 | 88.7 | 145, at 5 V |
| full scale (mV) | at least 100 | 158.3 | 158.5 | 146.2 | 145.2 | 171.1 | 171.6 | 136.4 |
| nonlinearity (% FS) | at most 1 | 0.621 | 0.579 | 0.496 | 0.533 | 0.620 | 0.634 | 0.17 without stray, 0.67 with 0.25 pF |
| prediction error (%) | -15 to 15 | -0.09 | | 0.71 | | -0.31 | | |
| start-up (us) | at most 20 | 3.10 | not predicted | 3.10 | not predicted | 3.10 | not predicted | not given |
| noise (fF rms), stretch | at most 3 | 0.67 | not predicted | 0.88 | not predicted | 0.49 | not predicted | 1.13, simulated |
| trim code at 1 pF | | 14 | 14 | 10 | 10 | 19 | 19 | |
| trim residual (% FS) | at most 2 | 1.578 | | 1.699 | | 1.427 | | |

- Every schematic item passes at the three locked corners, and the trim residual passes in all 30 mismatch samples, from 1.554 to 1.608 % at mos_tt, 1.675 to 1.746 % at mos_ss and 1.402 to 1.453 % at mos_ff. The trim note gives the trim bench's figures. The rows themselves stay open until the block is tiled and extracted.
- Both start-up runs at every corner settle at the first sample after the ramp, 3.1 us after vdd reaches 90 %. The clock starts at 2 us, so no earlier sample exists.
- The input common mode at the read instant rises by 10 to 11 mV from dC = 0 to 0.75 pF at each corner (1.211 to 1.222 V at mos_tt).
- The noise bench's slope at mos_tt is 0.2115 mV/fF, from two points at code 16. The sweep's fitted slope is 0.2113 mV/fF at code 14.

What moved with the offset budget, against the run at the commit that added this note (one sink unit of 4 um / 2 um per input, one pair leaf, one load unit, Cr0 of 31 units):

- The nonlinearity at mos_tt rose from 0.591 to 0.621 %, 0.042 % above the Cl bend. The sink stack's mirror pole lies near the loop's unity gain there, and a probe with the stack alone changed gave 0.619 %, so the stack is the cause. At mos_ss and mos_ff it fell, from 0.531 to 0.496 % and from 0.634 to 0.620 %.
- Full scale fell by 1.5 % at each corner, as Cr0 is half a unit smaller and the code at 1 pF one higher. The prediction error at mos_ss fell from 4.08 to 0.71 %, as the search now finds the tool's code there.
- Noise fell by 3 to 7 %, from 0.70, 0.91 and 0.52 fF rms to 0.67, 0.88 and 0.49. We take the cause to be the sinks' gm, about half as large in the stack, which lowers their thermal noise current. We did not separate it by simulation.
- Supply current and start-up did not move.

## What was not run

- Mismatch, apart from the trim bench's ten samples at each locked corner. No other row has samples.
- The crossings outside the locked corners. The study is the pending row cocap:study:crossings.
- Anything after extraction. The block has no layout yet.

## Known weaknesses

- The preset follower's diode leaves the reference feed 0.37 V at mos_ss and -40 C. No bench runs that crossing, which is part of the pending study cocap:study:crossings.
- The supply, noise and start-up benches run at the fixed code 16 or at the searched code for 1 pF. Only the trim bench walks each Cm to its own code.
- The start-up row does not see the loss of the start-up stack. In a probe that removed the stack from a copy of the netlist, not committed, the start-up bench gave 7.1 us at mos_tt and at mos_ff with rst held low and high. The core came up between 4 and 8 us without the stack, so a block without it still passes the 20 us row at those corners. With the stack the figure is 3.1 us.
