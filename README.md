# Kenseg

Kenseg sizes, lays out, trims and signs off a programmable piecewise-linear voltage-to-current converter on SKY130 (the sky130A kit in `$PDK_ROOT`). The converter follows the segment module and synthesis scheme of A Programmable Piecewise Linear Large-Signal CMOS Amplifier (Thomsen and Brooke, Sections II and III). Each segment is a differential transconductor that compares the input with its own reference and clips its output current at plus and minus Icut, and the segment outputs are summed into one output current. The floating gates of the paper are replaced by two current-steering trim DACs in every segment, one on the tail current and one on the floating reference source.

The first configuration, pwl8, has eight segment modules on nfet_g5v0d10v5 and pfet_g5v0d10v5 devices at 3.3 V and covers 0.3 to 3.0 V of input. A tapped res_xhigh_po ladder sets the segment references, and the bias cell kbias supplies the tail, cutoff and ladder currents. The segment module (cell `module`) is built first, and goes through schematic, layout, extraction and benches before anything is built on it.

The design is driven by a Tcl command, `kenseg`, which runs under tclsh.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the `kenseg` command and the tests |
| xschem | netlists from the schematics |
| Magic | layouts from the generators in layout/, and extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck |
| ngspice | the benches |
| signoff | sign-off of every block against its limits |
| make, patch, rsync | the build, the fault patches and the copy of the locked limits |

tcllib, patch, make and rsync are Debian packages, and `.ci/run` installs them. ngspice, xschem, Magic, Netgen, KLayout and `signoff` are not, and must already be on your PATH. `$PDK_ROOT` must hold the sky130A kit. xschem can exit without a netlist when your home folder has no `.xschem` folder, so create it once with `mkdir -p ~/.xschem`.

`signoff` is the sign-off command that the project needs. It runs DRC, LVS and extraction, simulates the benches on the extracted netlists at every corner, and holds each figure against the limits in signoff/NAME.toml (`signoff help` describes it). Only a last line of SIGNOFF PASS means that a block is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, so the block still has open items. SIGNOFF FAIL and SIGNOFF ERROR are failures. The report of a run is in build/signoff/NAME/report.json.

## Getting started

Build every netlist and layout from source and sign off the segment module:

    make all && signoff run signoff/module.toml

Run the tests:

    make test

`.ci/run` does both, signs off every configuration, prints signoff/pending and the wall time of every step, and fails when a test fails or a sign-off ends in neither SIGNOFF PASS nor SIGNOFF OPEN. It runs `apt-get`, so you need root or sudo.

## Repository

| folder | content |
|---|---|
| bin/kenseg | the command |
| lib/kenseg | the Tcl package, one file per concern |
| templates/xschem | cell templates with placeholders |
| designs/NAME | generated views of a configuration |
| xschem | schematics and symbols, pwl8's written by tools/schematic.tcl |
| cells | SPICE schematics of the level shifter cells, written by tools/shifter_cells.tcl from the kind table |
| layout | Magic Tcl layout generators |
| benches | ngspice decks, the pwl8 bench command and the measurement code |
| tools | generators of the device table, the placement study, the shifter cells, the area table, the bench parameters, the converter schematic and the netlists, the pwl8 layout report and the trim cost study |
| signoff | sign-off configurations, copies of the locked limits, and the list of open items (pending) |
| tests | tcltest suites, with tests/cases for the project's own inputs, tests/fixtures for files taken from elsewhere and tests/faults for fault patches |
| doc | user guide, datasheet and design review table |
| .ci | the CI script |
| build | everything built or run, never committed |

## What cannot be done yet

The converter pwl8 is drawn whole from the module variants, the shifter cells and its own bias, ladder and filter cells (layout/pwl8.tcl), and passes DRC, LVS and extraction. Its dc, bw and hd3 benches run on the extracted block at the tail codes of the parameter dict with stand-ins for the bias cell (doc/pwl8.md). It has no trim DACs or trim yet, so `signoff run signoff/pwl8.toml` ends in SIGNOFF OPEN with the trim, temperature, Monte Carlo and code rows in signoff/pending. The bandwidth row misses at ss and 125 C (9.80 MHz) and the area row by four times (232,064 um2), and both are pending with their figures. The supply row is met at the dict's codes, and the review case of signoff/pending keeps it open until kbias and trim exist. The stretch rows hd3 and dynamic_error are printed as missed, and arctan_error and supply_shift as not measured.

The bias cell kbias is not built, and has no sign-off configuration yet.

`kenseg size` is written and is described in doc/user_guide.md. `kenseg bench`, `kenseg trim` and `kenseg signoff` are not written yet, so benches run through `signoff run` or `signoff sim`. The placement study (doc/placement.md) places all eight segments of the linear target with at least 50 mV of window margin at every condition, but its input shifters draw 135 uA at ss and 125 C against their 80 uA allowance, so `kenseg size` refuses the sizing on supply. It also refuses it on area, because the drawn module and shifter cells with the allowances for the parts not yet drawn come to 88,345 um2 against the 60,000 um2 row. `-draft` writes the parameter dict with its refusals recorded.

The CACE datasheet is not built. It will be written by `kenseg size`, and CACE will then come from PyPI into a Python virtual environment (.venv) that `.ci/run` makes.

The level shifter cells are drawn and signed off for DRC and LVS with the module (doc/shifters.md). They miss their tracking rows and their supply allowance.

The segment module misses two of its own rows after extraction (curvature at -40 C and delay) and its glitch stretch row, and doc/module.md gives its figures.

The fault for an opened tail DAC leg comes with the DACs, and stands in signoff/pending until then. The shorted ladder tap is a fault of the pwl8 sign-off.
