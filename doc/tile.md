# Tiled front end

`cocap::tile frontend` lays the block out from whole leaf cells. It runs inside Magic, reads build/frontend/size.tcl, takes the block's instances and nets from the same list that `cocap::size frontend` writes as the netlist, places each instance by the floorplan in layout/floorplan.tcl and draws the wiring. `make tile` writes build/tile/cocap_frontend.mag, and `make gds` writes build/gds/cocap_frontend.gds through the same EXTBlock step as the leaves. Neither file is committed.

The layout and the netlist come from one list of instances, so they cannot disagree on a connection. A change to the tool's connectivity moves both. The tiler stops with an error and leaves no .mag when size.tcl is missing or garbled, when it asks for a leaf that has no .mag under layout/, when a count is not above zero, when its counts differ from the list of instances, and when the floorplan places an instance twice or leaves one out. tests/tile.test holds each of these and counts the leaves in a tiled .mag against size.tcl.

## Floorplan

The floorplan is a list of bands from the bottom up. A band is a row below a routing channel and a row above it. A row is one of three kinds.

| Kind | Leaves | Placement |
|---|---|---|
| leaves | mirror units, pair leaves, switches | side by side, each gap wide enough for the stubs of the pins on either side of it and at least 2 um |
| chain | rppd segments of one resistor | abutted, every second segment upside down |
| caps | unit and large capacitors | islands of abutting units, one island per capacitor or trim bit |

| Band | Row below the channel | Row above the channel |
|---|---|---|
| 1 | Rf, Cm side (xrf_p) | Rf, Cr side (xrf_m) |
| 2 | Rb and the reference chain | Cl, first 7 large units |
| 3 | Cl, last 6 large units | Cc, one island per side |
| 4 | Cd, one island per side | Cr0, the half unit and the bank, one island per bit |
| 5 | switches and the preset follower | pair leaves |
| 6 | bias core, nmos bias and reference diodes | pmos sources |
| 7 | cascodes, loads, CMFB diode and bleed | second-stage drivers |
| 8 | loop diode stack | sense sink stack |
| 9 | reference sink stack | nmos inverters |
| 10 | pmos inverters | |

## Wiring

Every pin leaves its leaf on a vertical Metal4 stub towards the channel of its band. Metal3 tracks run along the channel, one group for the row above and one for the row below, and each stub ends on its net's track with a via. A net that appears in more than one row, and every port, has a vertical Metal4 trunk in the spine at the left of the block, which each of its tracks reaches. Tracks of nets that stay in one row share a track where they do not overlap.

- Transistor leaves. A pin is brought up to Metal3 at its centre and runs on Metal3 to its stub in the gap beside the leaf. The floorplan names the few pins that leave elsewhere. The pair's rings are reached on their plain Metal1 corners, away from the diffusion contacts, and its source on the Metal3 bar that the leaf already draws. The switch's rails leave from opposite ends, clear of its gate pins.
- Chains. Neighbouring segments are joined by a Metal2 bridge between their pins, and a Metal1 bar along the rings' lower side ties every ring to vss. Only the two ends and the vss bar leave the row.
- Capacitor islands. Abutting units share their Metal5 bottom plate, and one TopMetal1 plate covers the island's tops. The bottom plate leaves through a via on the margin that faces the channel. The top plate reaches a landing left of the island, where a TopVia1 and a Via4 bring it down to its stub. Islands stand 4.4 um apart, so that two top plates keep their 1.64 um space.
- Ground plane. A Metal2 plane tied to vss lies under every channel and under the spine, 0.7 um clear of every leaf. It shields every track and trunk. Metal2 wider than 30 um needs slits, so the plane is cut into strips of at most 25 um, 0.6 um apart. The channels' strips overlap the spine's, and each strip has one via2 to a vss track above it, the first of the places at the vss tracks' trunk ends and every 20 um along them. With a via at every such place, the extraction turned the plane and the vss tracks into a mesh of 9,889 vss resistors, against 8,134 with one via per strip. In two probes of one period at mos_ss, code 10 and 1 pF, run side by side on this machine, the transient's KLU factorisations took 6.4 s with the mesh and 2.8 s without it, and the output moved by 15 uV between the two.
- Quiet nets. The two OTA inputs and cr_half, the floating middle of Cr0's half unit, keep two empty trunk places and one empty track on either side. Without that, the sense trunk ran beside the outp and drive trunks, with 77 fF to outp and 57 fF to drive in the extraction, and cr_half ran beside the MSB's plate net with 17 fF. The MSB's carry from code 15 to 16 was then 1.24 LSB at mos_tt and the trim residual 1.97 %. With the quiet places the extraction gives 9.7 fF from sense to outp, 7.1 fF to drive and 4.6 fF from cr_half to bank4.

Each pin's via stack has a Metal2 or Metal3 pad of 0.4 um by 0.4 um, above the 0.144 um2 that Metal2 and Metal3 need.

## Layout rules of the plan

- Sense and reference inputs. Both nets run on Metal3 and Metal4 from the pins to the pair leaves, over the ground plane wherever they lie in a channel or the spine. The stubs in the gaps between leaves and the Metal3 from each pin to its stub are not shielded. The plan gives 71.7 um of sense and 58.1 um of reference_input that way, counted by `cocap::tile::plan` from its own shapes. Both nets reach pair leaves, Cd, Rf, the sinks and a preset switch, and Cr and the bank on the reference side only, so their lengths are not equal.
- Trim bank. The bank's top plates are the reference input, the OTA's Cr side. Each bit is an island of its own, 1, 2, 4, 8 and 16 units, whose bottom plate reaches its two switches in the band above.
- Thick oxide. Leaves stand at least 2 um apart, so the pair and the switch, which do not fill their outline with thick oxide, keep TGO.e to every neighbour.
- Ports. Every port of the Ports table is labelled on its Metal4 trunk at the top of the spine. The substrate is vss, which every leaf ties through its rings.

## Sign-off

`signoff run signoff/frontend.toml` judges the tiled block's GDS with parasitics = "rc". drc, lvs and pex pass for the block and the seven leaves. The block's area is 95,028 um2 at its bounding box, against the specification's 50,000 um2, and the row stays open. The leaves alone take about 36,200 um2 at their GDS areas, more than the plan's whole budget of 27,000 um2, as the tool sizes 114 Cc units, 46 segments for Rb and the reference and 74 mirror units. The channels, the spine and the gaps between leaves take the rest. Meeting the limit needs the capacitor islands over the resistor and transistor rows, which Metal5 and TopMetal1 allow, as the transistor leaves use Metal1 to Metal3 only.

The extracted netlist holds about 11,800 resistors, 8,134 of them on vss. A 2 us transient of the sweep bench with its operating point took more than 4 minutes with ngspice's default sparse solver and 25.6 s with KLU, against 3.9 s on the schematic, in probes on this machine before the plane's vias were cut to one per strip. The configuration therefore selects KLU. The bench commands start each operating point from nodesets, as the trim note describes. The noise bench switches back to the sparse solver for its .noise analysis, which KLU does not have, and seeds that analysis's operating point with nodesets of its own held state.

Every extracted bench costs less since the steps of the trim note's section on cheaper extracted benches. Each step's saving, in one trim run at mos_tt on the extracted block, runs held to a core each:

- Codes and sensor by alter, with no reset between transients: 128.3 s to 115.8 s.
- Nodesets only on the 53 nets that the deck and the block name, in place of 759: 115.8 s to 95.5 s.
- Only the measured vectors saved: 95.5 s to 94.2 s.
- A print step of 40 ns in place of 20 ns: 94.2 s to 69.6 s.
- The supply and noise decks as bench commands, the supply at 20 ns in place of 2 ns: the supply's two corners from 141 s to 66 s of processor time in `signoff sim`, extraction included.
- Nodesets of the held state for the noise analysis: a noise run from 146 to 164 s to 31 to 35 s.

The carries as one 12 us transient would have saved about 10 s a trim run. They moved the trim residual at mos_ss by more than a tenth of its margin, so we left them out (trim note, Testbench). The start-up bench drives rst from one repeating pwl source in place of a pulse and a pwl in series, which kept KLU from finishing one transient in 5 minutes. A simulation of both forms on their own gives the same waveform within 16 pV over 40 us for each ramp and hold setting.

## Results

The extracted figures come from .ci/run at commit fa6f4f8 on a clean clone, held to two cores of this machine (design review, CI time). The schematic figures come from `signoff sim signoff/frontend.toml BENCH --schematic` for each bench at commit 659132f, whose netlist and benches are those of fa6f4f8 apart from the nodes that the nodesets leave out. The full scale predicted by `cocap::size frontend` stands beside the extracted full scale. The column for 91b18f5 comes from the two-core .ci/run of the cheaper benches (design review, CI time), on the same layout with the benches' codes set by alter, nodesets of the named nets and a print step of 40 ns. Every figure of it lies within 0.01 uA, 0.03 mV, 0.005 % FS, 0.02 % and 0.001 fF of the column before, except the worst mismatch sample at mos_ss, 1.878 against 1.870 % FS, which the paired runs of the print step bound (trim note, Paired runs).

| Row | Limit | Corner | Schematic | Extracted | Extracted, 91b18f5 | Predicted |
|---|---|---|---|---|---|---|
| supply current (uA) | at most 200 | mos_tt | 88.38 | 87.56 | 87.56 |  |
|  |  | mos_ss | 79.62 | 78.99 | 79.00 |  |
|  |  | mos_ff | 98.24 | 97.14 | 97.14 |  |
| full scale (mV) | at least 100 | mos_tt | 158.49 | 155.84 | 155.84 | 158.48 |
|  |  | mos_ss | 146.19 | 144.79 | 144.76 | 145.20 |
|  |  | mos_ff | 171.15 | 166.19 | 166.19 | 171.64 |
| nonlinearity (% FS) | at most 1 | mos_tt | 0.576 | 0.621 | 0.624 |  |
|  |  | mos_ss | 0.577 | 0.654 | 0.655 |  |
|  |  | mos_ff | 0.634 | 0.600 | 0.598 |  |
| trim residual (% FS) | at most 2 | mos_tt | 1.573 | 1.602 | 1.602 |  |
|  |  | mos_ss | 1.702 | 1.719 | 1.724 |  |
|  |  | mos_ff | 1.428 | 1.490 | 1.490 |  |
| trim residual, worst of 10 samples (% FS) | at most 2 | mos_tt | 1.610 | 1.639 | 1.639 |  |
|  |  | mos_ss | 1.764 | 1.870 | 1.878 |  |
|  |  | mos_ff | 1.462 | 1.541 | 1.540 |  |
| prediction (%) | within 15 | mos_tt | 0.01 | -1.67 | -1.67 |  |
|  |  | mos_ss | 0.68 | -0.28 | -0.30 |  |
|  |  | mos_ff | -0.29 | -3.18 | -3.17 |  |
| start-up (us) | at most 20 | mos_tt | 3.098 | 3.098 | 3.098 |  |
|  |  | mos_ss | 3.098 | 3.098 | 3.098 |  |
|  |  | mos_ff | 3.098 | 3.098 | 3.098 |  |
| noise, stretch (fF rms) | at most 3 | mos_tt | 0.672 | 0.716 | 0.716 |  |
|  |  | mos_ss | 0.876 | 0.926 | 0.926 |  |
|  |  | mos_ff | 0.485 | 0.525 | 0.525 |  |

Every row but the area holds on the extracted block at the three corners and in the 30 samples. The extracted full scale lies 1.7 % below the prediction at mos_tt and 3.2 % at mos_ff, as the tool's strays on V1 and on the inputs are the plan's estimates and not the layout's. The nonlinearity moves by at most 0.08 % of full scale after extraction and stays under 0.66 %.

The null spread of that run is 1.091 of the tool's sigma, within 0.6 to 1.5. By corner the root mean square of z is 0.90 to 1.14 at mos_tt, 1.32 to 1.41 at mos_ss and 0.83 to 0.87 at mos_ff. On the schematic of the same netlist the trim run of the schematic sims above gives 0.976, with 1.14 to 1.24 at mos_ss. The run at 91b18f5 gives 1.095, with 0.90 to 1.15 at mos_tt, 1.33 to 1.42 at mos_ss and 0.83 to 0.87 at mos_ff.

### Start-up and the input preset

The preset follower comes from this issue. Before it, the start-up row gave no figure at mos_ss on the extracted block, as the output settled 1.43 % above the bench's target of one period from the operating point, and the null spread was 1.596 in .ci/run at e0c8070, with 2.16 to 2.34 at mos_ss. A probe of five periods at mos_ss, code 9 and dC = 0.75 pF showed the reason. The inputs hung on the common-mode reference through the preset switches, and the reference's rppd chain returned the charge that the inputs lose when V1 falls too slowly. Every reset after the first ended with both inputs about 0.1 V below the first one, on the schematic as on the extracted block, so every measurement after the first started from another input common mode. The settled output lay 0.6 % from the first period's in the probe of the schematic, and 1.43 % from the bench's target on the extracted block. The front-end schematic note gives the follower and the probes. With it, the start-up runs on the extracted block settle 0.43 % from the target at mos_ss and within 0.03 % at mos_tt and mos_ff, and the row gives 3.098 us at every corner.

## Not done

- The area row is missed by 45,028 um2.
- Stubs and escapes of the OTA inputs are not shielded, 71.7 um of sense and 58.1 um of reference_input, as `cocap::tile::plan` counts them.
- The front end's two layout faults come with the next issue, and our own guard-ring, shield and spacing checks after it.
