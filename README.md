# cocap

cocap sizes, lays out and verifies a trimmed capacitive-sensor read-out and its 1.8 V to 3.3 V supply pump on IHP SG13G2. It is written for the MEMS pressure and humidity sensor team, who connect their sensor's drive and sense plates to the front end and read a differential voltage that is proportional to the change in capacitance.

The design uses only the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), the rppd resistor and the cap_cmim capacitor. The front end is the current-mode single-ended-to-differential interface of *Capacitive Sensor Interface Circuits* (chapters 7.2 and 7.3), with a linearising capacitor on the drive node, a 5-bit trim bank on the reference capacitor and its own bias.

## Status

The front-end leaf cells (the input pair, the nmos and pmos mirror units, the rppd segment, the cap_cmim unit and large unit and the transmission gate) are drawn and pass drc, lvs and pex on their own, as doc/leaves.md lists. The gm/ID tables of the hv devices and the sizing command `cocap::size frontend` are written, and doc/sizing.md gives the sizes and predictions of the nominal run. The tool also writes the block's netlist, and the supply, sweep, start-up and noise benches hold that schematic to the specification at the three locked corners, as doc/frontend.md shows. `cocap::trim` gives the trim code of a sensor baseline, and the trim bench walks the block from that code at the three corners and in ten mismatch samples at each. A bit-weight bench holds each kind of trim code step to 0.95 to 1.05 of the bank's mean step on the extracted block, and a check after signoff holds every step of every trim run to 0.92 to 1.08 of its run's mean (doc/trim.md). The tool's offset budget sizes the input sinks, the OTA pair and its loads from the leaves' own mismatch tables so that three sigma of offset stay inside the trim bank, as doc/sizing.md and doc/trim.md show, and doc/offset.md finds each pair's share by simulation. `cocap::size pump` sizes the supply pump from the triode tables and writes its netlist from the pump's own leaf schematics, and its load bench holds that schematic to the droop prediction and stress rows at the three pump corners, loaded and unloaded, as doc/pump.md shows. `cocap::tile frontend` lays the front end out from its leaves in the counts of size.tcl, with the capacitor islands over the transistor and resistor rows and both inputs over a vss shield along their whole length. The block passes drc, lvs and pex within the area limit, as doc/tile.md shows, and its specification rows are judged on the extracted netlist. signoff plants two faults in a copy of the front end, an opened MSB of the trim bank and Cm and Cr swapped at the OTA, and the trim and full-scale rows catch them (doc/tile.md, Faults). Our own KLayout checks under `make check` hold the input pair's guard rings and the inputs' vss shield, and measure LU.b and the space beside wide metal on every GDS, and they catch the third fault, the pair leaf without its outer ring (doc/checks.md). `cocap::verify frontend` runs the trim, sweep, start-up and supply benches on the extracted block with 40 mismatch samples at each locked corner and the noise bench at each corner, and tabulates every figure against the tool's prediction, the specification's limit and the reference thesis (doc/verify.md). The layout of the pump follows. signoff/pending lists every row, cell and check that is still open, with its reason.

| Folder | Contents |
|---|---|
| tool/cocap | the Tcl package `cocap`, the sizing tool |
| benches | ngspice decks of the block and of the pump's load, the trim search and the trim walk that they source, under gmid/ the sweeps and the leaves' Monte Carlo of the tables, and under offset/ the offset study |
| layout | leaf .mag cells, the front end's floorplan, and under draw/ the Magic scripts that drew the leaves |
| cells | leaf schematics in SPICE, written apart from the layout, and the block netlists that the tool writes |
| scripts | build steps (GDS from Magic, the EXTBlock layer, the sizing run, the tiling run in Magic, the block's picture), the command that runs the front end's benches and the pump's load bench, the null spread, walk step, bit weight and trim code checks, the quiet nets' coupling sums, the offset study, and the verification run with its readers of the limits and of the block's area |
| checks | our own KLayout checks of the GDS, run by `make check` |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | design notes, the design review table, the leaf figures and the tiled block's picture |
| tests | tcltest tests, tests/cases for own inputs, tests/faults for the planted faults that signoff applies to a copy |

## Use

    make          # sizes the front end and the pump, builds every GDS and runs sign-off on each configuration
    make tables   # the gm/ID, passive and mismatch tables under build/gmid
    make size     # cocap::size frontend and pump with the nominal options, into build/frontend and build/pump
    make pump     # cocap::size pump alone, on tables already built
    make netlist  # copies the netlists that make size wrote into cells/, for committing
    make tile     # cocap::tile frontend in Magic, into build/tile
    make gds      # the GDS of every leaf and of the tiled front end, into build/gds
    make picture  # a PNG of the tiled front end, into doc/cocap_frontend.png
    make check    # our own guard ring, shield, LU.b and wide-metal checks on every GDS
    make verify   # cocap::verify frontend on the extracted block, 40 samples a corner, into build/frontend/verify
    make test     # builds the tables and runs the tests

`make draw` draws the leaf .mag files again from their scripts. The .mag files are the committed sources, so the build does not need it.

The tool runs in tclsh and inside Magic alike:

    lappend auto_path tool
    package require cocap
    cocap::size frontend -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u
    cocap::size pump -vin 1.8 -vout 3.0 -iload 200u -fclk 10meg
    cocap::trim -cm 1.15p -corner mos_tt
    cocap::verify frontend -corners {mos_tt mos_ss mos_ff} -mc 40 -jobs 8

## Tools

The project needs Magic 8.3, KLayout 0.30 with its Python module (found through PYTHON_EXE), Netgen, ngspice 45, tclsh 8.6 with tcllib, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. signoff judges what the project builds, and the last line of its run decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
