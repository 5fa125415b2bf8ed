# Tiled front end

`cocap::tile frontend` lays the block out from whole leaf cells. It runs inside Magic, reads build/frontend/size.tcl, takes the block's instances and nets from the same list that `cocap::size frontend` writes as the netlist, places each instance by the floorplan in layout/floorplan.tcl and draws the wiring. `make tile` writes build/tile/cocap_frontend.mag, and `make gds` writes build/gds/cocap_frontend.gds through the same EXTBlock step as the leaves. Neither file is committed. The block takes 47,447 um2 against the specification's 50,000 um2, with every capacitor island laid over the transistor and resistor rows.

The layout and the netlist come from one list of instances, so they cannot disagree on a connection. A change to the tool's connectivity moves both. The tiler stops with an error and leaves no .mag when size.tcl is missing or garbled, when it asks for a leaf that has no .mag under layout/, when a count is not above zero, when its counts differ from the list of instances, when the floorplan places an instance twice or leaves one out, when two capacitor islands stand less than 1 um apart, when an island whose bottom plate is neither vss nor a quiet net lies over a quiet net's wiring, when any quiet net's wiring lies over no vss Metal2, and when a shield track beside a quiet track ends over no piece of its channel's plane. tests/tile.test holds each of these and counts the leaves in a tiled .mag against size.tcl.

## Floorplan

The floorplan is a list of bands from the bottom up. A band is a row below a routing channel, a row above it, and capacitor islands that may lie over the row above. A row is one of three kinds.

| Kind | Leaves | Placement |
|---|---|---|
| leaves | mirror units, pair leaves, switches | side by side, each gap wide enough for the stubs of the pins on either side of it and at least 2 um |
| chain | rppd segments of one resistor | abutted, every second segment upside down, the output end next to the channel |
| caps | unit and large capacitors | islands of abutting units, one island per capacitor or trim bit |

Islands over a row stand 3.3 um into the channel below it, or 3.65 um where a top plate is a quiet net, so that their bottom plate's via and their landing lie over the channel's ground plane. They cover the row above, the gap and often the next band's lower row, which the capacitor leaves allow, as they use Metal5 and TopMetal1 only and the transistor and resistor leaves Metal1 to Metal3. The kit's deck passes the block with cap_cmim over active devices, over rppd bodies and over Metal4 wiring.

| Band | Row below the channel | Row above the channel | Islands over the row above |
|---|---|---|---|
| 1 | Rf, Cm side (xrf_p) | Rf, Cr side (xrf_m) | Cl, 13 large units in five columns |
| 2 | Rb and the reference chain | input and reset switches, the preset follower, two reference units | |
| 3 | pair leaves | bias core, nmos bias, loop bleed | Cc, one island per side |
| 4 | pmos sources 1 to 8 | source 9, cascodes, loads, CMFB diode, one reference unit | |
| 5 | second-stage drivers | loop diode stack | Cd, one island per side |
| 6 | sense sink stack | reference sink stack | |
| 7 | nmos inverters, switches of bits 0 to 2 | pmos inverters, switches of bits 2 to 4 | Cr0, the half unit and the bank, one island per bit |

Cl, whose bottom plate is vss, lies over the rows that carry the inputs' wiring in bands 1 to 3. The islands with a bottom plate on outp, outm, drive or a bank net lie over bands whose wiring carries no quiet net under them. The bank's switches share band 7 with the inverters that drive them and with the bank itself, so that the bank's bottom plates and the inverted trim bits stay inside that band.

### Area

`cocap::size frontend` prints the block's outline in the OUTLINE section of its report. It runs the tiler's plan on the size.tcl that it has just written and on the floorplan, so the prediction follows the same rules as the drawing, and it warns when the area passes the specification's 50,000 um2. For the nominal sizes at b502c6c it predicts 193.0 um by 235.0 um, 45,340 um2, beside 36,221 um2 of leaves. `signoff run` measures 45,340 um2 at the GDS's bounding box, the same figure, as the channels' ground plane and the spine form the block's edges. The test tile-outline-hand compares the outline of a stand-in block of two mirror units and two unit caps with a hand count of the same rules, 47.64 um by 13.38 um.

The tables give each band's height, from the bottom of its lower row to the top of its upper row without the 2 um gap above it, and that height times the block's width. The first table comes from the tiler's plan at e55b896, the second from the report of `cocap::size frontend` at b502c6c.

| Band at e55b896 | Rows | Height (um) | Channel (um) | Area (um2) |
|---|---|---|---|---|
| 1 | Rf, Rf | 53.0 | 7.2 | 13,887 |
| 2 | Rb and reference, Cl | 58.9 | 4.8 | 15,432 |
| 3 | Cl, Cc | 51.1 | 4.8 | 13,378 |
| 4 | Cd, Cr0 and bank | 33.3 | 13.2 | 8,720 |
| 5 | switches, pairs | 55.6 | 33.0 | 14,560 |
| 6 | bias core, sources | 20.8 | 11.4 | 5,460 |
| 7 | cascodes and loads, drivers | 19.4 | 10.2 | 5,083 |
| 8 | loop diodes, sense sinks | 16.8 | 7.8 | 4,391 |
| 9 | reference sinks, nmos inverters | 22.2 | 13.2 | 5,806 |
| 10 | pmos inverters | 13.7 | 9.0 | 3,595 |
| | 262.0 um by 362.7 um, spine 32.4 um | | | 95,028 |

| Band at b502c6c | Rows | Height (um) | Area (um2) |
|---|---|---|---|
| 1 | Rf, Rf, under Cl | 53.8 | 10,389 |
| 2 | Rb and reference, switches | 44.7 | 8,620 |
| 3 | pairs, bias core, under Cc | 27.8 | 5,372 |
| 4 | sources, cascodes and loads | 19.0 | 3,674 |
| 5 | drivers, loop diodes, under Cd | 19.1 | 3,682 |
| 6 | sense sinks, reference sinks | 17.5 | 3,381 |
| 7 | inverters and bank switches, under Cr0 and the bank | 40.7 | 7,853 |
| | 193.0 um by 235.0 um, spine 10.6 um | | 45,340 |

We took the steps below in the order of the issue. The areas are the outlines of the tiler's plan in probes between e55b896 and 543bb7e, not of committed states. The first three steps were plans only. The kit's deck passed the drawn block from the fourth step on, at 48,397 um2, after the pitch and the landing, after the shield lines and at b502c6c.

- Cl and Cc as islands over the rows, Cd and Cr0 in a band of their own, and rows of about 183 um, to 68,016 um2.
- Trunks over the leaves in place of the spine, which then keeps only the quiet nets and the nets that find no place over the rows, to 58,017 um2.
- Cd, Cr0 and the bank over the rows as well, to 55,133 um2.
- The bank's switches and the inverters in the bank's band, which took the bank nets and the inverted trim bits out of the switches' channel, to 48,397 um2.
- Tracks, stubs and trunks on a pitch of 0.52 um in place of 0.6 um, to 45,732 um2.
- A landing of 2 um of TopMetal1 in place of one unit's top plate, 3.42 um, which let the islands over a row stand less deep in the channel, to 45,483 um2.
- vss shield lines beside the quiet trunks in the spine in place of their empty places, to 45,239 um2.
- The rppd chains facing each other and the switches in place of the sink stacks, as the next section gives, to 45,340 um2.

The trim bank repair then put vss shield tracks beside the quiet nets' channel tracks (Quiet nets), two places more for each quiet net of a group and one for the group, 21 shield tracks in all. The plan grew to 193.0 um by 245.9 um, 47,447 um2, and its extracted vss network holds 9,910 resistors, against 9,880 before.

The reset switch of the first stage (offset note, Reset of the first stage) then joined the row of the other reset switches in band 2. Beside the output's switch, at 3c2c924, the plan came to 47,547 um2 and the extracted vss network to 10,710 resistors, and the extracted benches of a two-core .ci/run took 15 % longer than at 2bd3d27, 90 s for a trim run against 78 s. At the right end of the row, at ec1ec41, the plan is 47,848 um2 and the vss network holds 9,590 resistors. Two more places that we tried, beside the drivers and beside the bias core, held 9,206 and 9,460 vss resistors but took the plan past 50,000 um2, to 50,266 and 50,272 um2, and at the start of the row the plan stayed at 47,447 um2 with 10,959.

Rows of equal length did not pay further, as the rows already end within 20 um of each other. Cc and Cd from fewer, larger units would have changed the tool's sizing and every figure with it, and we left them as they are.

### The extracted vss network

The floorplan of 543bb7e had each chain face a sink stack or the loop diode stack. Its extracted netlist held 13,676 resistors on vss after signoff's reduction, against 8,109 at e55b896, and the trim bench's runs took about 1.8 times as long in a paired `signoff sim` of the trim bench at mos_tt and its samples on both netlists. With the chains facing each other and the switches, at b502c6c, the vss network holds 9,834 resistors. The two floorplans place the same rows in another order and pairing, and b502c6c also turns each chain's output end towards its channel.

We timed an operating point and three 2 us transients of the trim deck at mos_tt on one core, on each extracted netlist with the same header and nodesets, two to four times each.

| Extracted netlist | vss resistors | Time (s) |
|---|---|---|
| e55b896 | 8,109 | 10.7 to 14.0 |
| 543bb7e, chains facing the stacks | 13,676 | 19.6 to 21.9 |
| 543bb7e with the islands in bands of their own | 13,626 | 19.4 |
| e55b896's floorplan drawn by the tiler of 543bb7e, its refusal of unshielded wiring switched off | 8,730 | 12.7 to 13.9 |
| b502c6c | 9,834 | 13.6 to 16.9 |
| 543bb7e with every vss node joined | | 6.7 |

So the cost lies in the vss network, and it follows the order of the bands, not the islands over the rows or the tiler's new wiring. In the probes the extra nodes sat at the mirror and rppd leaves, and in the reference sink stack each device's bulk terminal extracted as a node of its own, where at e55b896 the devices shared the ring's nodes. We did not find why, and the band order that we kept is the one that measured cheapest among those we tried.

## Wiring

Wires, stubs, tracks and trunks are 0.3 um wide on a 0.52 um pitch. Every pin leaves its leaf on a vertical Metal4 stub towards the channel of its band. Metal3 tracks run along the channel, one group for the row above and its islands, from the channel's top down, and one for the row below, from the channel's bottom up. Each stub ends on its net's track with a via. Tracks of nets that stay in one group share a track where they do not overlap.

- Transistor leaves. A pin is brought up to Metal3 at its centre and runs on Metal3 to its stub in the gap beside the leaf. The floorplan names the few pins that leave elsewhere. The pair's rings are reached on their plain Metal1 corners, away from the diffusion contacts, and its source on the Metal3 bar that the leaf already draws. The switch's rails leave from opposite ends, clear of its gate pins.
- Chains. Neighbouring segments are joined by a Metal2 bridge between their pins, and a Metal1 bar along the rings' lower side ties every ring to vss. Only the two ends and the vss bar leave the row. The segments alternate so that the last segment's far pin, the chain's output, lies next to the channel, below it or above it.
- Capacitor islands. Abutting units share their Metal5 bottom plate, and one TopMetal1 plate covers the island's tops. The bottom plate leaves through a via on the margin that faces the channel, and the top plate through a landing of 2 um of TopMetal1 left of the island, where a TopVia1 and a Via4 bring it down to its stub. Islands stand 4.4 um apart in a row, so that two top plates keep their 1.64 um space. Over a row, an island moves right until its landing and a place on its margin both keep a pitch from the row's own stubs.
- Trunks. A net that reaches more than one group of tracks, and every port, has a vertical Metal4 trunk that each of its tracks reaches. It runs over the leaves, at the place nearest the middle of its terminals that keeps a pitch from every stub of the bands that it crosses, from every leaf with a quiet pin and from every other trunk there. The quiet nets, and the nets that find no such place, run in the spine left of the rows.
- Ground plane. A Metal2 plane tied to vss lies under every channel and under the spine, 0.7 um clear of every leaf. Metal2 wider than 30 um needs slits, so the plane is cut into strips of at most 25 um, 0.6 um apart. Each piece has one via2 to a vss track above it, as a via at each track end made the extracted vss a mesh that took a KLU factorisation 2.3 times as long.

Each pin's via stack has a Metal2 or Metal3 pad of 0.4 um by 0.4 um, above the 0.144 um2 that Metal2 and Metal3 need, and a stub on its own track's height is drawn 0.3 um long for Metal4's area.

### Quiet nets

The two OTA inputs and cr_half, the floating middle of Cr0's half unit, are quiet nets.

- Each quiet track lies two places from a vss shield track on either side, with an empty place between. Two quiet nets of one group share the shield track between them, so quiet net K takes place 4 K + 2 of the group's quiet block, with shield tracks at 4 K and 4 K + 4. A shield track runs the span of its group's quiet tracks and 0.6 um past both ends, and one via2 at its right end ties it to the channel's plane. Where islands stand over the row above, the upper group's quiet block lies beyond the islands' lower edge, so that no plate covers it.
- Each quiet stub leaves the place next to its leaf empty, so that its shield keeps clear of the leaf's Metal2.
- In the spine the quiet trunks stand next to the rows, each two places from a vss shield line on either side, and the other spine trunks beyond them. Each shield line runs the quiet trunks' height and is tied to the spine's plane once. With empty places alone the sense trunk ran 1.56 um from rst over the spine's height, 9.6 fF in a probe's extraction, and reference_input beside rst_b.
- Each quiet stub and escape has a vss Metal2 strip under it, reaching 0.6 um past the stub and 0.3 um past the escape on either side and joined to the channel's plane. A strip stops 0.3 um short of any other Metal2, and strips closer than that are joined across the gap, which would otherwise be a Metal2 notch.

Without the empty track beside a quiet net, the sense trunk ran beside outp and drive in the first tiled block, with 77 fF and 57 fF, and cr_half beside the MSB's plate net made the carry from code 15 to 16 1.24 LSB at mos_tt. With empty places alone, bank0's track ran 0.74 um from reference_input's in band 7's channel, and every step that adds bit 0 was about 1.3 times the others (Coupling to the trim bank). The shield tracks came with that finding.

## Layout rules of the plan

- Sense and reference inputs. Both nets run on Metal3 and Metal4, over vss Metal2 along their whole length, stubs and escapes included. `cocap::tile::plan` counts the length of each quiet net's wiring, Metal3 and Metal4 and the landings' TopMetal1, that lies over no vss Metal2 reaching 0.15 um past both sides of the wire. The metal space around the pin that a wire leaves counts as covered, as no shield may enter it. The plan gives 0.0 um for sense, reference_input and cr_half, `cocap::tile` prints the three lengths, and it refuses a floorplan that leaves any. The sizing report prints them beside the outline.
- Plates over the inputs. No island whose bottom plate is drive, outp, outm or a bank net lies over a quiet net's wiring, and the tiler refuses a floorplan where one does.
- Trim bank. The bank's top plates are the reference input, the OTA's Cr side. Each bit is an island of its own, 1, 2, 4, 8 and 16 units, whose bottom plate reaches its two switches in the same band.
- Thick oxide. Leaves stand at least 2 um apart, so the pair and the switch, which do not fill their outline with thick oxide, keep TGO.e to every neighbour.
- Ports. Every port of the Ports table is labelled on its Metal4 trunk at the trunk's upper end. The substrate is vss, which every leaf ties through its rings.
- Inner nets. Every other net with a track carries a plain label, not a port, in the middle of its first Metal3 track, 52 in the block. Magic then names the extracted nets from the layout itself, so a layout that fails lvs still gives the benches the nets that their nodesets and probes name (Faults).

## Coupling of the quiet nets

`tclsh scripts/coupling.tcl NETLIST` sums the extracted capacitors between each quiet net and every other net. The table gives the largest six of each quiet net in either netlist, and the sum over all nets. The first column comes from `signoff extract` at e55b896, the second from the pex step of `signoff run` at b502c6c, and the third from the same step at 2bd3d27, with the shield tracks. An awk sum of the capacitors between sense and outm at e55b896, written apart from the script, gives the same 14.26 fF.

| Net | Other net | e55b896 (fF) | b502c6c (fF) | 2bd3d27 (fF) |
|---|---|---|---|---|
| sense | vss | 64.42 | 82.33 | 102.34 |
| sense | outm | 14.26 | 13.59 | 13.48 |
| sense | vdd | 14.10 | 13.56 | 12.98 |
| sense | reference_input | 11.57 | 10.18 | 5.74 |
| sense | sink_sense_1 | 8.05 | 8.37 | 8.37 |
| sense | loop_gate | 6.07 | 6.12 | 6.20 |
| sense | outp | 9.77 | 0.27 | 0.16 |
| sense | all nets | 161.3 | 147.3 | 160.4 |
| reference_input | vss | 127.79 | 117.24 | 163.79 |
| reference_input | vdd | 19.19 | 18.97 | 19.92 |
| reference_input | outp | 15.07 | 16.77 | 14.36 |
| reference_input | drive | 18.02 | 14.18 | 14.04 |
| reference_input | sense | 11.57 | 10.18 | 5.74 |
| reference_input | outm | 0.74 | 9.23 | 0.41 |
| reference_input | sink_reference_1 | 8.16 | 8.22 | 8.20 |
| reference_input | all nets | 258.1 | 246.7 | 264.3 |
| cr_half | vss | 17.19 | 31.68 | 39.99 |
| cr_half | reference_input | 4.67 | 3.23 | 1.04 |
| cr_half | vdd | 1.09 | 2.77 | 1.53 |
| cr_half | drive | 0.83 | 1.22 | 0.81 |
| cr_half | rst | 2.14 | 0.75 | 0.84 |
| cr_half | trim2_b | 0.07 | 0.46 | 0.51 |
| cr_half | first_m | 1.49 | 0.13 | 0.13 |
| cr_half | bank4 | 4.64 | 0.00 | 0.00 |
| cr_half | all nets | 35.1 | 41.7 | 45.8 |

Of sense's coupling to outm and of reference_input's to outp, 7.9 fF is Cd's own fringe between its plates, 0.25 fF in each of its 32 units on a side by the unit leaf's extraction, as Cd joins sense to outm and reference_input to outp. Sense's coupling to outp fell from 9.77 to 0.27 fF, and reference_input's to outm rose from 0.74 to 9.23 fF, where reference_input's tracks run one empty place from outm's for 87 um in band 1's channel and 64 um in band 5's. cr_half's coupling to bank4 fell from 4.64 fF to none in the extraction. The shield lines and strips raised the couplings of sense and cr_half to vss. The shield tracks took reference_input's coupling to outm from 9.23 to 0.41 fF and to sense from 10.18 to 5.74 fF, and raised the inputs' couplings to vss by 20.0 fF on sense and 46.6 fF on reference_input.

## Coupling to the trim bank

The reference input couples to each bank net, and that stray switches with its bit (plan, Trim, Bit weights). The table gives the couplings from `tclsh scripts/coupling.tcl` on the extracted netlist of the pex step of `signoff run` at 4e482c0, before the shield tracks, and at 2bd3d27, with them. The last column gives where they lie, from a probe that listed every shape of the two nets within 2 um of each other in the GDS, on the same layer or on the layers next to it.

| Bank net | Units | 4e482c0 (fF) | 2bd3d27 (fF) | Where |
|---|---|---|---|---|
| bank0 | 1 | 3.32 | 0.70 | its Metal3 track 0.74 um from reference_input's over 52.1 um in band 7's channel, then its island |
| bank1 | 2 | 1.03 | 0.96 | its island, and its track 1.26 um from reference_input's over 42.4 um, beyond bank0's |
| bank2 | 4 | 1.90 | 1.90 | its island |
| bank3 | 8 | 3.94 | 3.92 | its island |
| bank4 | 16 | 7.32 | 7.32 | its island |

The kit's Magic rule for Metal3 beside Metal3, 37.679 aF/um over the space less 0.045 um, gives 2.82 fF for bank0's parallel run, and the shield tracks took 2.62 fF off its coupling. At each island the coupling is the top plate's TopMetal1 over the margin of the bottom plate's Metal5 around each unit, which grows with the units, and the landing's Metal5 1.5 um and 1.7 um from the bottom plate over 3.7 um and 3.3 um, which is the same for every island, 0.23 fF by the kit's Metal5 sidewall rule of 53.129 aF/um over the space plus 0.021 um. Each bank trunk also crosses reference_input's track once on Metal4. With the shield tracks the couplings are 0.70, 0.48, 0.48, 0.49 and 0.46 fF a unit for bits 0 to 4. A part that is the same for every island adds to each bit alike, so it lengthens the step that adds bit 0 and shortens the steps that drop the lower bits, bit 4's most (trim note, Bit weights).

## Picture

![The tiled front end](cocap_frontend.png)

doc/cocap_frontend.png is written by `make picture`, which runs scripts/picture.py on build/gds/cocap_frontend.gds, here at b502c6c. It shows the active, poly, well, metal, MIM and TopMetal1 layers of the kit's layer properties. The five columns of Cl stand over the Rf chains, the switches and the pairs in the lower half, and the Cc, Cd and bank islands over the mirror rows above them.

## Sign-off

`signoff run signoff/frontend.toml` judges the tiled block's GDS with parasitics = "rc". drc, lvs and pex pass for the block and the seven leaves, and the area row passes at 45,340 um2, so it has left signoff/pending. The leaves alone take 36,221 um2 at their GDS outlines. The channels, the spine, the gaps between leaves and the rows' unequal ends take the other 9,100 um2 of the block, as every island lies over a row.

At e55b896 the extracted netlist held about 11,800 resistors, 8,134 of them on vss, and at b502c6c it holds 13,665, 9,834 of them on vss. A 2 us transient of the sweep bench with its operating point took more than 4 minutes with ngspice's default sparse solver and 25.6 s with KLU, against 3.9 s on the schematic, in probes on this machine before the plane's vias were cut to one per strip. The configuration therefore selects KLU. The bench commands start each operating point from nodesets, as the trim note describes. The noise bench switches back to the sparse solver for its .noise analysis, which KLU does not have, and seeds that analysis's operating point with nodesets of its own held state.

Every extracted bench costs less since the steps of the trim note's section on cheaper extracted benches. Each step's saving, in one trim run at mos_tt on the extracted block of 95,028 um2, runs held to a core each:

- Codes and sensor by alter, with no reset between transients: 128.3 s to 115.8 s.
- Nodesets only on the 53 nets that the deck and the block name, in place of 759: 115.8 s to 95.5 s.
- Only the measured vectors saved: 95.5 s to 94.2 s.
- A print step of 40 ns in place of 20 ns: 94.2 s to 69.6 s.
- The supply and noise decks as bench commands, the supply at 20 ns in place of 2 ns: the supply's two corners from 141 s to 66 s of processor time in `signoff sim`, extraction included.
- Nodesets of the held state for the noise analysis: a noise run from 146 to 164 s to 31 to 35 s.

The carries as one 12 us transient would have saved about 10 s a trim run. They moved the trim residual at mos_ss by more than a tenth of its margin, so we left them out (trim note, Testbench). The start-up bench drives rst from one repeating pwl source in place of a pulse and a pwl in series, which kept KLU from finishing one transient in 5 minutes. A simulation of both forms on their own gives the same waveform within 16 pV over 40 us for each ramp and hold setting.

## Faults

The specification names two faults of the front end that its sign-off must catch. Each is a [[fault]] of signoff/frontend.toml with a patch under tests/faults. signoff applies the patch to a copy of the project and its build, runs the fault's build there and simulates the one row that must fail. The row must pass on the project and fail on the copy with a figure, as a run that gives no value is an error and not a catch.

| Fault | Patch | Build | Row | Figure with the fault at mos_tt, mos_ss, mos_ff |
|---|---|---|---|---|
| msb_open | cocap::tile draws no via and no stub from the bottom plate of the bank's 16-unit island, which leaves the island cut from its two switches | make gds | trim_residual | 24.60, 26.13 and 32.42 % FS |
| ports_swapped | the tool's connectivity moves every pin on sense to reference_input and every pin on reference_input to sense, except those of Cr, its half unit and the bank, so that Cm feeds the OTA's reference side | make netlist gds | full_scale | -68.1, -37.6 and -250.0 mV |

The figures come from the faults check of the two-core .ci/run at edbbe94 (design review, CI time), where the same rows pass on the block itself. The third fault of the front end, guard_ring, takes the outer ring from the pair leaf, and our own guard-ring check catches it (layout checks note, Faults).

- msb_open. The cut layout has one net more than its schematic. `signoff extract` on it reports 65 nets against 64 and writes no netlist, and the faults check extracts the block and runs the row all the same. Codes 16 to 31 then give the capacitance of codes 0 to 15. The walks at 1.1 and 1.2 pF step up to code 31 without a sign change, except the one at 1.1 pF at mos_ss, which still finds code 13, and a run takes 30 to 38 transients in place of 17.
- Net labels. In the first run of msb_open the tiler labelled only the ports. The extraction of the cut layout then kept Magic's own names for the inner nets, the trim bench's operating point gave nodesets to 7 nets in place of 53, every operating point went through gmin stepping, and a run took 10 to 14 minutes with three runs at once on eight cores. The tiler now labels every inner net (Layout rules of the plan), and with six runs at once on eight cores a run of the fault took under 4 minutes.
- Code check. In that first run the bench at mos_tt stopped at its own check that the tool's code lies within one LSB of the walk's, so mos_tt gave no value and signoff counted the fault as not caught. The check now runs after signoff (trim note, Code check).
- ports_swapped. The netlist and the layout are both remade from the patched connectivity, so lvs passes. The output falls as Cm rises. The sweep's trim search keeps a bit while the output at dC = 0 stays positive, and it ends at code 31 at mos_tt and mos_ss and at code 1 at mos_ff. The output at 0.75 pF lies below zero at every corner, and the sweep gives it with its sign (front-end schematic note, Testbenches).

tests/faults.test holds every patch under tests/faults to a fault of a configuration and to its first line, and applies it to the project in a dry run without fuzz or offset, so that a patch which no longer fits its source fails make test. At 6e1c23e the msb_open patch also held the label hunks of that commit, the faults check of the two-core run could not apply it, and that run's front end ended in SIGNOFF FAIL.

The faults' time in CI is in the design review's CI time table.

## Results

The column for 278c574 comes from .ci/run at 278c574 on a clean clone with an empty HOME, held to two cores of this machine (design review, CI time), which ended with SIGNOFF PASS for the front end. Its block has the reset switch of the first stage at the end of its row (Area). The column for 2bd3d27 comes from .ci/run at 2bd3d27 on a clean clone on eight cores, before the switch. The schematic figures come from `signoff sim signoff/frontend.toml BENCH --schematic` for each bench at commit 659132f. The full scale predicted by `cocap::size frontend` stands beside the extracted full scale, and the predicted area is the tool's outline.

| Row | Limit | Corner | Schematic | Extracted, 2bd3d27 | Extracted, 278c574 | Predicted |
|---|---|---|---|---|---|---|
| supply current (uA) | at most 200 | mos_tt | 88.38 | 88.13 | 88.30 |  |
|  |  | mos_ss | 79.62 | 79.45 | 79.60 |  |
|  |  | mos_ff | 98.24 | 97.89 | 98.07 |  |
| full scale (mV) | at least 100 | mos_tt | 158.49 | 155.60 | 155.43 | 158.48 |
|  |  | mos_ss | 146.19 | 144.81 | 145.36 | 145.20 |
|  |  | mos_ff | 171.15 | 167.19 | 167.25 | 171.64 |
| nonlinearity (% FS) | at most 1 | mos_tt | 0.576 | 0.595 | 0.584 |  |
|  |  | mos_ss | 0.577 | 0.629 | 0.557 |  |
|  |  | mos_ff | 0.634 | 0.608 | 0.619 |  |
| trim residual (% FS) | at most 2 | mos_tt | 1.573 | 1.582 | 1.587 |  |
|  |  | mos_ss | 1.702 | 1.711 | 1.700 |  |
|  |  | mos_ff | 1.428 | 1.447 | 1.444 |  |
| trim residual, worst of 10 samples (% FS) | at most 2 | mos_tt | 1.610 | 1.631 | 1.643 |  |
|  |  | mos_ss | 1.764 | 1.925 | 1.778 |  |
|  |  | mos_ff | 1.462 | 1.491 | 1.474 |  |
| prediction (%) | within 15 | mos_tt | 0.01 | -1.82 | -1.93 |  |
|  |  | mos_ss | 0.68 | -0.27 | 0.10 |  |
|  |  | mos_ff | -0.29 | -2.59 | -2.56 |  |
| start-up (us) | at most 20 | mos_tt | 3.098 | 3.098 | 3.098 |  |
|  |  | mos_ss | 3.098 | 3.098 | 3.098 |  |
|  |  | mos_ff | 3.098 | 3.098 | 3.098 |  |
| noise, stretch (fF rms) | at most 3 | mos_tt | 0.672 | 0.722 | 0.727 |  |
|  |  | mos_ss | 0.876 | 0.927 | 0.932 |  |
|  |  | mos_ff | 0.485 | 0.529 | 0.529 |  |
| largest kind of code step (mean steps), our row | at most 1.05 | mos_tt |  | 1.020 | 1.020 |  |
|  |  | mos_ss |  | 1.019 | 1.021 |  |
|  |  | mos_ff |  | 1.022 | 1.022 |  |
| smallest kind of code step (mean steps), our row | at least 0.95 | mos_tt |  | 0.967 | 0.969 |  |
|  |  | mos_ss |  | 0.969 | 0.965 |  |
|  |  | mos_ff |  | 0.968 | 0.966 |  |
| reset split, worst of 10 samples (mV), our row | at most 10 | mos_tt |  |  | 0.085 |  |
|  |  | mos_ss |  |  | 0.098 |  |
|  |  | mos_ff |  |  | 0.075 |  |
| area (um2) | at most 50,000 | | | 47,447 | 47,848 | 47,848 |

Every row holds on the extracted block at the three corners and in the 30 samples, the area row with it. The reset switch moved these figures (offset note, Reset of the first stage).

- The worst trim sample fell from 1.925 % FS at mos_ss sample 2 to 1.778 % FS at mos_ss sample 5, inside the 1.8 % that the trim bank repair aimed at, and cocap:trim:residual_margin has left signoff/pending. Before, the samples whose full scale lay 5.5 to 7.8 % below the corner's read 1.86 to 1.93 % FS. The carry residual of the runs without mismatch stays half a mean step, 1.700 % FS at mos_ss.
- The reset split of every sample lies below 0.1 mV, against the row's 10 mV.
- The area rose from 47,447 to 47,848 um2, and full scale, supply current, noise and the kinds of code step moved by at most 0.55 mV, 0.18 uA, 0.005 fF rms and 0.004 mean steps. Nonlinearity at mos_ss fell from 0.629 to 0.557 % FS, and the prediction error moved by at most 0.37 %.
- The nulls of the runs without mismatch lie 10.2 to 17.0 fF below Cm at mos_tt, 13.4 to 15.8 fF at mos_ss and 12.0 to 20.8 fF at mos_ff.
- Every step of every trim run lies within 0.938 to 1.047 of its run's mean step, the smallest at the carry from 15 to 16 of mos_ff sample 9 and the largest from 8 to 9 at 0.8 pF at mos_ff without mismatch (trim note, Walk steps). Bit 0 weighs 1.0196 mean steps on the bench at mos_tt and 1.0096 from the couplings (trim note, Bit 0 against the couplings).

The null spread of the run at 278c574 is 0.736 of the tool's sigma, within 0.6 to 1.5, where 2bd3d27 gave 1.351. The table gives the nulls of CI's ten samples at each corner less the corner's null without mismatch, at 1 pF in fF and as z over the five Cm.

| Corner | Tool's sigma at 1 pF (fF) | rms offset at 1 pF, 2bd3d27 (fF) | 278c574 (fF) | rms of z, 2bd3d27 | 278c574 | largest z, 2bd3d27 | 278c574 |
|---|---|---|---|---|---|---|---|
| mos_tt | 13.2 | 18.5 | 9.6 | 1.28 to 1.61 | 0.73 to 0.74 | -3.31 | +1.80 |
| mos_ss | 13.6 | 19.5 | 10.0 | 1.30 to 1.67 | 0.73 to 0.75 | -3.28 | +1.80 |
| mos_ff | 13.0 | 15.0 | 9.6 | 1.09 to 1.17 | 0.73 to 0.74 | -2.44 | +1.80 |

The figures of 2bd3d27 come from `signoff sim signoff/frontend.toml trim --samples 10` on an export of 2bd3d27, whose null spread of 1.351 is CI's at that commit. A seed draws the same values at each corner, so the three corners' samples share their draws, and the switch hands each seed's draws to other devices. At mos_ss the offset issue asks for 0.75 to 1.33, and 0.729 to 0.753 misses it at its lower end. The offset note gives 80 samples of this block at 0.925 and the sensitivities of its groups, which put the tool's sigma within 8 % of the block. The row cocap:verify:offset_mos_ss of signoff/pending holds it, and the verification note gives 40 samples a corner in two draws.

### Start-up and the input preset

The preset follower came with the tiled block's first issue. Before it, the start-up row gave no figure at mos_ss on the extracted block, as the output settled 1.43 % above the bench's target of one period from the operating point, and the null spread was 1.596 in .ci/run at e0c8070, with 2.16 to 2.34 at mos_ss. A probe of five periods at mos_ss, code 9 and dC = 0.75 pF showed the reason. The inputs hung on the common-mode reference through the preset switches, and the reference's rppd chain returned the charge that the inputs lose when V1 falls too slowly. Every reset after the first ended with both inputs about 0.1 V below the first one, on the schematic as on the extracted block, so every measurement after the first started from another input common mode. The settled output lay 0.6 % from the first period's in the probe of the schematic, and 1.43 % from the bench's target on the extracted block. The front-end schematic note gives the follower and the probes. With it, the start-up runs on the extracted block settle 0.43 % from the target at mos_ss and within 0.03 % at mos_tt and mos_ff, and the row gives 3.098 us at every corner.

## Not done

- Why the bands' order sets the size of the extracted vss network is not found (The extracted vss network).
- The unshielded length is the tiler's count of its own Metal2 under its own wiring. Our own shield check counts it again from the GDS and the extracted vss net, and finds 0.0 um for both inputs too (layout checks note).
- Cc and Cd from fewer, larger units are not tried, as they would change the tool's sizing.
- The worst trim sample lies 0.222 % FS inside its limit, and the carry residual's floor of half a mean step leaves the trim row little room in a sample whose full scale lies low. At mos_ss the mean step is 3.36 % of the full scale and at mos_tt 3.12 %, where the bank's mean step of capacitance, 22.98 fF with the couplings, is 3.06 % of the 0.75 pF span. A smaller step against the full scale needs the sizing rather than the layout, a finer bank for one, which was not tried.
- Each island's landing couples to its own bottom plate whatever the island's size, 0.23 fF by the kit's sidewall rule and 0.17 fF by a line through the five couplings (trim note, Results of the bit weights). It shortens the step that adds bit 4 to 0.967 mean steps. A vss shield between landing and bottom plate was not tried.
