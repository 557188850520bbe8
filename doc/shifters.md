# Level shifters

Each segment of pwl8 sees its input and its ladder tap through a pair of level shifters, so the module pair works inside its window while the difference vinp - vrefp still depends only on vin minus the tap. The input shifter moves vin up or down to the segment's window, and the reference shifter repeats the same followers at the same current density and ends in a res_xhigh_po resistor. The drift of the followers is then common to both paths, and the resistor drop is a resistor ratio times the bandgap voltage.

## Cells

Every kind of shifter has an input cell `shin_KIND` and a reference cell `shref_KIND`, both drawn by layout/shifters.tcl from the kind table in lib/kenseg/shifters.tcl. The schematics in cells/shifters.spice are written from the same table by `tclsh tools/shifter_cells.tcl`, which you run after every change to the table, and the shift suite fails when the committed file differs from a fresh one. LVS holds the layouts to them.

A kind is a chain of one or two followers. A pfet follower (PSF) sits in an nwell of its own tied to its source, so it has no body effect, and its bias is a pfet source from vdd. An nfet follower (NSF) sits on the substrate and is biased by an nfet sink. The input cell repeats each follower finger as many times as its current needs, and the reference cell holds one finger of each at the same finger current. Every bias device is a W/L 1/2 unit at 1 uA (bias_length and bias_density in the kind table file), mirrored from the `icut` input, so a ratio is a count of equal units.

The reference cell ends in four bars of res_xhigh_po, 0.35 um wide and 8.75 um long, between vsh and `vrefp`. A pfet source from `ishift` feeds `vrefp`, and an equal nfet sink takes the current back out of vsh, so the follower current does not depend on `ishift`. The reference therefore sits one drop above the follower output. With `ishift` made as a bandgap voltage over a res_xhigh_po of the same width (1.2 V over a 210 um bar in the benches), the drop is about 0.19 V at every corner.

| port | cell | direction | description |
|---|---|---|---|
| vin | shin | input | converter input |
| vinp | shin | output | shifted input, to the pair gates of the segments the cell serves |
| vtap | shref | input | ladder tap of the segment |
| vrefp | shref | output | shifted reference, to the segment's reference gate |
| icut | both | input | 2 uA bias, sunk into the cell |
| ishift | shref | input | resistor current, sunk into the cell |
| vdd, vss | both | supply | 3.3 V and ground |

## Kinds

The placement study (doc/placement.md) picks one kind for each segment. The kinds differ in follower type, finger size and finger current, which set the shift and how it drifts.

| kind | followers of the input cell | loads | placed segment |
|---|---|---|---|
| psfz | PSF W/L 1/4, 2 fingers at 3 uA, near its zero-temperature-coefficient point | 1 | 1 |
| psfh | PSF W/L 0.5/2, 12 fingers at 2 uA | 1 | 2 |
| psfm | PSF W/L 0.5/1.5, 12 fingers at 2 uA | 1 | 3 |
| psf | PSF W/L 1/0.5, 16 fingers at 1 uA | 2 | 4 |
| npm | NSF W/L 16/0.5, 4 fingers at 1 uA, then PSF W/L 0.5/1.5, 8 fingers at 2 uA | 1 | 5 |
| np | NSF W/L 16/0.5, 4 fingers at 1 uA, then PSF W/L 2/1, 16 fingers at 1 uA | 2 | 6 and 7 |
| npl | NSF W/L 8/1, 4 fingers at 1 uA, then PSF W/L 4/1, 8 fingers at 1 uA | 1 | 8 |

A PSF in weak inversion drifts by about -1.6 mV/K, while the window's lower end rises with temperature, so the low segments use PSFs in moderate inversion, whose drift is smaller (psfz, psfh, psfm). The high segments start with an NSF, whose shift rises with temperature, and end with a PSF, which brings the level back up.

## Benches

| bench | kind | figures |
|---|---|---|
| shift_dc | deck, every input and reference cell swept from 0 to 3.3 V on one input | KIND_shift_mv and KIND_ref_mv at the kind's level, KIND_idd_ua (largest draw from 0.3 to 3.0 V) and KIND_ref_idd_ua, input_supply_ua for the input cells that the pwl8 placement uses |
| shift_tran | deck, every input cell driving the extracted modules of the segments it is drawn for, each with 10 fF of route, on a 0.3 to 3.0 V triangle at 84.8 V/us | KIND_track_mv, the largest distance of the output from the static transfer of the same circuit, where that static output lies between 2.0 and 3.0 V |

The shift rows hold every kind to the band that the placement study assumed over the nine conditions, widened by 5 mV. The track rows hold the tracking error to 50 mV, and the shifter_supply row holds the input cells of the placement to 80 uA.

## Measured figures

These figures come from `signoff sim signoff/module.toml shift_dc shift_tran` on the extracted cells at tt, ss and ff and -40, 27 and 125 C, the same benches that the module sign-off runs.

| kind | input shift | reference shift | input cell supply | tracking error |
|---|---|---|---|---|
| psfz | 1751 to 1888 mV | 1952 to 2080 mV | 7.2 uA | 346 to 400 mV |
| psfh | 1442 to 1685 mV | 1642 to 1870 mV | 26.1 uA | 194 to 232 mV |
| psfm | 1303 to 1574 mV | 1495 to 1749 mV | 26.3 uA | 169 to 209 mV |
| psf | 705 to 1104 mV | 908 to 1289 mV | 18.3 uA | 140 to 175 mV |
| npm | 561 to 681 mV | 752 to 869 mV | 21.6 uA | 173 to 215 mV |
| np | 127 to 183 mV | 320 to 373 mV | 22.0 uA | 129 to 173 mV |
| npl | -265 to -117 mV | -74 to 63 mV | 13.5 uA | 94 to 132 mV |

Every shift lies inside the band that the placement assumed. The input cells of the placement draw 131.7 to 137.2 uA together, against the 80 uA allowance, and every tracking row is missed. The supply column is the study's reading at ss and 125 C. The input cells measure 870 to 1,950 um2 and the reference cells 1,200 to 2,200 um2.

## Matching

Over 40 seeds at tt (`signoff sim signoff/module.toml shift_dc --corner tt --samples 40`), the difference between the reference shift and the input shift of one kind, which is the input-referred offset that the pair of cells adds to a segment, has a sigma of 27 mV (np), 28 mV (npl), 36 mV (psf), 40 mV (psfm), 61 mV (psfh), 62 mV (npm) and 66 mV (psfz). The reference cells give 26 to 55 mV of it, and the input cells 5.5 mV (np) to 39 mV (psfz). The followers in moderate inversion turn the current mismatch of the W/L 1/2 bias units into a shift, and the reference cell's single replica finger and its ishift mirrors add their own. This is several times the 13 mV offset budget, so longer bias units and larger replicas are needed before the reference DAC range can be sized for a whole segment.

## Tracking and supply

A follower can pull the load one way only with its bias current, and for the rest of the swing its lag is about the load capacitance times the slope over its gm. Each extracted module presents about 25 to 32 fF on `vinp` at a fixed operating point, and more during a transition. In weak inversion a PSF at 8 uA gives about 45 mV of lag into one such load, and a PSF in moderate inversion, which the low segments need for their small drift, gives about 135 mV at 24 uA. The nwell of every PSF is tied to its output, so its capacitance to the substrate adds to the load, and the extracted cells lag 1.5 to 2.5 times more than their schematics.

Three ways were tried, all recorded in the pending list.

1. Plain followers sized for the placement, as drawn: 43 to 135 mV on the schematic cells, and 110 to 190 mV after extraction for the first set of kinds.
2. A super source follower, whose pfet runs at a fixed current and whose drain drives an nfet that sinks the load current: 7 to 55 mV on rising edges, but 55 to 263 mV on falling edges, because the drain node collapses when the output clips at the top and must recharge, and the loop rings into the module load.
3. The same with a clamp from the output to the drain node, with a Miller capacitor and with a capacitor from the drain node to ground: each made the falling edge worse (74 to 1,200 mV).

Meeting the 50 mV row with plain followers needs roughly 2.5 times the current of the 80 uA allowance, while the drawn kinds already draw more than it.
