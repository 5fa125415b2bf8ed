# Front-end leaf cells

The front end is built from seven leaf cells. Each is one flattened Magic cell under layout/, drawn by its script in layout/draw/ with the kit's device generators, and one SPICE subcircuit under cells/, written apart from the layout. The block is tiled from whole leaves, so every size below is a unit that the sizing tool counts.

## Cells

| Leaf | Devices | Ports | Outline (um) |
|---|---|---|---|
| cocap_hv_pair | two sg13_hv_pmos of 20 um / 1 um, each as two 10 um quarters in one row A B B A, a dummy at each end, in its own nwell with an n+ ring on vdd and a p+ ring on vss | inp inm dp dm s vdd vss | 23.70 x 11.44 |
| cocap_mirror | two sg13_hv_nmos of 4 um / 2 um, common gate and source, one 2 um finger per quarter as dummy A B B A dummy, p+ ring on vss | da db g s vss | 19.39 x 4.72 |
| cocap_mirror_p | the same with sg13_hv_pmos in an nwell, n+ ring on vdd | da db g s vdd | 19.39 x 4.72 |
| cocap_rppd_segment | one rppd of 1 um by 20 um, about 5.2 kOhm, with bar contacts and a p+ ring on vss | a b vss | 2.48 x 22.34 |
| cocap_cmim_unit | one cap_cmim of 3.82 um by 3.82 um, 22.5 fF in the kit model | top bot | 5.02 x 5.02 |
| cocap_cmim_large | one cap_cmim of 30 um by 30 um, 1.355 pF in the kit model, the unit of Cl and of the pump's Cfly and Cout | top bot | 31.20 x 31.20 |
| cocap_switch | transmission gate of one sg13_hv_nmos of 2 um / 0.45 um and one sg13_hv_pmos of 4 um / 0.4 um | a b en enb vdd vss | 3.34 x 11.13 |

The pair brings inp and inm out on Metal3 at its left edge, so that the sense net can reach it on Metal3 over a shield. The two mirror units share their outline and port places, and their wires stop short of the outline, so that units abut without joining nets. Both mirror units fill their outline with thick oxide, because the oxide that Magic grows around hv diffusion would leave less than the TGO.e spacing between abutting units.

## Sign-off figures

The figures come from `signoff run signoff/frontend.toml` (signoff 1.6c) on the commit that added this table, and those of cocap_cmim_large from `signoff run signoff/frontend.toml --only drc,lvs,pex` on the commit that added the leaf. drc, lvs and pex passed for every leaf, with no pending row. area_um2 is the area of the GDS, which is larger than the drawn outline where Magic grows thick oxide and implants past the rings. wiring_fF is the wiring capacitance of the extracted netlist.

| Leaf | area_um2 | wiring_fF |
|---|---|---|
| cocap_hv_pair | 290.4 | 25.65 |
| cocap_mirror | 91.52 | 29.18 |
| cocap_mirror_p | 91.52 | 31.32 |
| cocap_rppd_segment | 55.40 | 5.02 |
| cocap_cmim_unit | 25.20 | 1.47 |
| cocap_cmim_large | 973.4 | 16.75 |
| cocap_switch | 37.17 | 6.12 |

The extracted cap_cmim of the unit is 22.50 fF, and its wiring adds 0.25 fF between the plates, 0.49 fF from the top plate and 0.73 fF from the bottom plate to the substrate. The bank is therefore to connect the top plate to the OTA input, where stray capacitance counts most.

Both capacitor leaves draw their top plate 0.8 um inside the outline on every side, so two abutting units stand 1.6 um apart on TopMetal1, under its 1.64 um space. The tiler therefore covers every island of abutting units with one TopMetal1 plate. A plate over two rows of large units would be wider than the 30 um that TopMetal1 may be without slits, so Cl is tiled in islands of one row.

## Not done here

- Cr0 is drawn from unit capacitors, as the tool writes it, and not from large units.
- The leaves have no LEF abstract yet (cocap:view:lef).
