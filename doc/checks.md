# Layout checks

Our own layout checks stand beside the kit's decks, which signoff runs. Two of them hold what the kit's rules do not know, the input pair's guard rings and the inputs' shield. The other two measure two of the kit's rules in our own way, LU.b and the space beside a wide line, and report the figure that the deck only judges. `make check` runs all four on every GDS that the build writes, the leaves and the tiled block, and prints one line for each cell and rule. It checks every GDS before it fails, so that one run prints every line.

    make check
    $PYTHON_EXE checks/run.py [--pair SENSE,REFERENCE] [--shield NET,...] FILE.gds

| Option | Meaning |
|---|---|
| --pair | the two nets whose pmos gates are the input pair, which the guard ring check needs |
| --shield | the nets that must run over a vss plate |

The Makefile gives the block `--pair sense,reference_input --shield sense,reference_input` and the pair leaf `--pair inp,inm`. The other leaves have no input pair and no shielded net, so those two rules print n/a for them with the reason.

Each line gives the cell, the rule, pass, fail or n/a, and the figure. A GDS that is missing, empty or garbled, or that has more than one top cell, gives one failing line for all rules. A rule that stops with an error fails with that error.

## Connectivity

The guard ring and shield checks extract the nets of the cell with KLayout, flat, from Activ less GatPoly, GatPoly, the contacts, the seven metals and their vias. The nets take their names from the labels of the top cell alone. A leaf's own labels, such as inp and vdd, would give a net of the block a second name, so the check copies the top cell's labels to a spare layer and extracts from that. Where pieces of a net that carry the same label stay apart in the extraction, each piece keeps the name, and the shield check takes every piece named vss.

## Guard ring

The pair is what the layout's connectivity makes it. The check takes every pmos gate, GatPoly over Activ under pSD in an NWell, whose poly lies on one of the two input nets, and every Activ row that holds such a gate.

- Each row lies in the hole of a closed n+ ring, Activ in the NWell without pSD, on vdd.
- That n+ ring lies in the hole of a closed p+ ring, Activ under pSD outside the NWell, on vss.
- Each ring is at least 0.5 um wide, as the pair leaf draws it.
- The n+ ring lies at most 0.9 um from the diffusion inside it, the leaf's row gap, and the p+ ring at most 1.32 um from the n+ ring, the NWell's enclosure of 0.62 um and the well gap of 0.7 um. A grid step of 5 nm is allowed on each.

A ring that does not close fails. The check then takes the rings' diffusion near the row, frames the box that it spans with the drawn ring width and reports every piece of that frame that the diffusion leaves open, with its corners. Where no ring diffusion lies near the row, it reports the missing ring. The line of a passing cell gives the number of rows, the smallest ring width and the largest gap of each ring.

## Shield

The plan has the sense and reference inputs run on Metal3 or above, over a vss shield on Metal1 or Metal2, along their whole length. The check takes each named net's shapes that the top cell itself draws, the tiler's wiring, and leaves the leaves' own shapes to the leaves.

- A shape on Metal1 or Metal2 fails, unless it lies within the pin clearance below, where the wiring lands on a leaf's pin.
- A shape on Metal3 or above that touches MIM is a capacitor plate of the net, not wiring, and is not checked.
- Every other shape is cut into rectangles. Along each, vss Metal1 or Metal2 must reach 0.15 um past both sides, the shield margin of the tiler.
- The 0.3 um around the net's own shapes in the leaves counts as covered, as the tiler keeps every shield that far from the pin that a wire leaves.

The unshielded length is the length of each rectangle's centre line, less half its width at each end as the tiler counts it, beside which the cover is short on either side. The line gives the unshielded length and the length of wiring of each net. Any unshielded length fails.

The tiler counts the same length from its own shapes while it draws (tiled front-end note, Quiet nets). This check counts it from the GDS and the extracted vss net, so it also sees a plate that the tiler drew and that is not tied to vss.

## LU.b

Every part of an N+ area outside a well must lie within 20 um of a substrate tie, the kit's rule LU.b. An N+ area is Activ without pSD outside the NWell, the channel under a gate included, and a substrate tie is Activ under pSD outside the NWell that a contact overlaps. The figure is the largest Euclidean distance from a point of an N+ area to the nearest tie, with that point's place.

The farthest point need not be a corner of the area. It can lie on an edge or inside, where two or three ties are equally far. The check therefore finds it in two steps.

- It samples each N+ area on a 0.25 um grid, with its corners and points along its edges. Near the farthest samples it solves for the points equally far from three tie edges or corners, or from two on an edge of the area.
- The ties, grown by that figure and 0.5 nm, must then cover every N+ area. The grown shape is a band along each tie edge and a circle's sector at each outward corner, on a 0.1 nm grid and rounded towards the tie, so it can fail an area that is covered but never pass one that is not. Where the figure lies within 0.5 nm of 20 um, the ties grown by exactly 20 um must cover every area too.

Where the grown ties leave some N+ uncovered, the uncovered corners become candidates and the test runs again, three rounds at most. After that the check fails as undecided, with the place. A cell without N+ outside a well is n/a, and one with N+ and no tie fails.

We grow the ties ourselves because KLayout's Minkowski sum of the block's 230 ring ties with a 512-point circle took 35 s, and with 1,400 points did not finish in 268 s.

## Wide metal

The space beside a wide line must be at least the specification's figure where the two edges run in parallel over more than the run. A line is wide where it is wider than the width. A line of exactly the width, and a run of exactly the run, do not count.

| Layer | Width above (um) | Run above (um) | Space at least (um) | Kit's rule |
|---|---|---|---|---|
| Metal1 | 0.3 | 1 | 0.22 | M1.e |
| Metal2 to Metal5 | 0.39 | 1 | 0.24 | Mn.e |
| Metal1 to Metal5 | 10 | 10 | 0.6 | M1.f, Mn.f |
| TopMetal2 | 5 | 50 | 5 | TM2.bR |

The check shrinks the merged metal by half the width and grows it back, which leaves the parts that are wider. It measures from those parts' edges that lie on the metal's outline to every edge of the same layer, other shapes and notches alike, across the parallel run, and reports the smallest space of each layer and class with its place. It looks up to 3 um for the first two classes, 5 um for the 0.6 um class and 20 um on TopMetal2, so that a passing layer still shows its smallest space. Where no wide line or no parallel run lies within that reach, the line says so and passes. The specification gives TopMetal1 no such class, so its line is n/a.

## Results

These come from `make check` in a clone of 5610c2e after `make size` and `make gds`. Every line passed. The wide-metal lines of the block give the smallest space of each layer and class that has one.

| Cell | Rule | Figure |
|---|---|---|
| cocap_frontend | guard_ring | 3 rows of pair diffusion, xpair1, xpair2 and xloop_sense, ring width 0.500 um, n+ ring 0.900 um and p+ ring 1.320 um from what they enclose |
| cocap_frontend | shield | sense 0.000 um unshielded of 374.6 um, reference_input 0.000 um of 790.1 um |
| cocap_frontend | lu_b | 1.440 um at (91.415, 97.860) |
| cocap_frontend | wide_metal | Metal1 0.400 um, Metal2 0.250 um and 0.700 um in the 0.6 um class, Metal3 0.400 um, Metal5 1.500 um and 4.400 um in the 0.6 um class |
| cocap_hv_pair | guard_ring | 1 row, the same ring width and gaps |
| cocap_mirror | lu_b | 1.440 um at (3.810, 2.360) |
| cocap_switch | lu_b | 0.775 um at (1.670, 2.715) |
| cocap_mirror, cocap_mirror_p | wide_metal | Metal2 0.250 um |

- The block's Metal2 lines from (40.075, 95.620) to (59.225, 96.285) and from (40.060, 96.535) to (59.240, 96.745) run 0.250 um apart over 19.15 um, 0.01 um above the limit. The edges' coordinates give the same 96.535 - 96.285 um.
- In the block the check finds three rows of pair diffusion. Two are the OTA pair's leaves, xpair1 and xpair2, and the third is the input loop's pair xloop_sense, whose gates lie on sense and reference_input too. Their rings stand where the leaf draws them.
- The shield agrees with the tiler's count of 0.0 um for both inputs.
- The other leaves' lu_b lines are n/a, as they hold no N+ outside a well, and their guard_ring and shield lines are n/a.

The whole `make check` took 3.0 s on one core, with the GDS built.

## Tests

Each rule has its own file, and each file writes its cases with a generator under tests/cases/checks when it runs. The project does not commit GDS, so the generators are the committed cases.

| Rule | Tests | Cases |
|---|---|---|
| guard_ring | tests/check_guard_ring.test | the pair as the leaf draws it, a one-via gap of 0.19 um in the p+ ring and in the n+ ring, no p+ ring, the n+ ring at 0.9 and 0.91 um, the p+ ring at 1.32 and 1.33 um, a ring 0.5 and 0.49 um wide, each ring on the other supply, input nets that reach no gate, no input nets, and two pairs with rings of 0.5 and 0.6 um and gaps of 0.6 and 0.8 um in both orders |
| shield | tests/check_shield.test | a plate 0.15 and 0.149 um past the wire's sides, a plate cut for 1 um, two cuts of 0.5 and 1 um in both orders, a plate on another net, a wire on Metal2, a plate that ends at the pin's clearance and 0.1 um short of it, a capacitor plate, no sense net and no vss |
| lu_b | tests/check_lu_b.test | N+ 19.990 and 20.010 um from its tie square to it, on a 3-4-5 line from the tie's corner and at 45 degrees, areas 12 and 15 um away in both orders, a point between three ties, N+ and p+ in an NWell, p+ without a contact, no N+ and no tie, and a missing, an empty and a garbled GDS |
| wide_metal | tests/check_wide_metal.test | Metal2 at 0.239 and 0.241 um over a run of 1.01 um, runs of 0.99 and 1 um, lines of 0.39 and 0.391 um, Metal1 at 0.219 and 0.221 um and a line of 0.3 um, a 10.01 um line at 0.59 and 0.61 um and a run and a width of 10 um, TopMetal2 at 4.99 and 5.01 um and a run of 50 um and a width of 5 um, neighbours at 0.25 and 0.30 um in both orders, a notch, and a plate that narrows |

Each kind of figure is held once to a hand calculation from the case's own coordinates. The ring width of 0.55 um is 11.45 - 10.9 um. The unshielded length of 1.30 um is a cut from 8.0 to 9.25 um and 0.05 um of the centre line past 19.8 um. The LU.b distance of 14.7585 um is the square root of 11.5 squared and 9.25 squared, within 0.002 um. The notch of 0.230 um is 0.730 - 0.500 um, within 0.001 um.

Between three ties the farthest point lies inside the area, at 17.500 um, where the 0.25 um samples alone give 17.453 um. The n/a line of a cell without input nets, and the fail of an input net that no label names, are tested too.

## Faults

The fault guard_ring of signoff/frontend.toml applies tests/faults/guard_ring.patch to a copy of the project. The patch deletes the p+ diffusion and the contacts of the outer ring from the pair leaf's .mag. The fault's build is `make gds`, which draws the leaf again and tiles the block with it, and its command is `make check`, which must pass on a clean copy and fail with "guard ring: no p+ ring" on the patched one.

In the same clone with the patch applied, `make check` printed that message for the leaf and for each of the block's three pair rows, and passed every other line. The faults check of the two-core .ci/run at 225c86e passed for guard_ring with the other two faults of the front end, and its `make check` printed the same lines as the clone of 5610c2e.

## What was not run

- The metal of the rings. The check holds the rings' diffusion and their net, not the Metal1 over them.
- The kit's own LU.a, on P+ in the NWell, and the other latch-up rules. The deck holds them.
- A comparison of our LU.b and wide-metal figures with the deck's own. The deck reports only violations, and it had none.

## Known weaknesses

- The shield takes vss on Metal1 or Metal2 anywhere below a wire on Metal3 or above. A Metal4 wire over a Metal3 wire of another net over the plate counts as shielded.
- The wide-metal check measures from a wide edge to every facing edge within reach and has no shielding between them, so its smallest space can reach past a nearer short piece of metal. The pass or fail cannot change, as metal in such a gap stands closer still. For 45-degree edges a run between 1.000 and 1.001 um is not counted.
- The wide-metal check stops with an error where a class's figure is off the layout's grid. Every case has a grid of 1 nm, so no test reaches that error.
- The LU.b search stops with a fail where more than 40 tie edges and corners lie about equally far from one point.
