# Converter pwl8

pwl8 is the eight-segment converter of the linear target. Each segment is a segment module whose input comes from an input shifter cell and whose reference comes from a reference shifter cell on a tap of the ladder. The module outputs are wired together into `iout`, so the output current is the sum of eight clipped transconductors. The block holds no trim DACs yet, so the tail reference of every module is a port of its own. It is laid out whole from the drawn cells and signed off after extraction.

## Circuit

The schematic xschem/pwl8.sch is written by `tclsh tools/schematic.tcl pwl8` from the parameter dict (designs/pwl8/pwl8.params) and the placement study (designs/pwl8/pwl8.placement), and tests/schematic.test fails when the committed views differ from a rebuild. Run the tool again after every change to either file.

| segment | module | pair W/L | input cell | reference cell | tap |
|---|---|---|---|---|---|
| 1 | module_w2p94 | 2.94/4 | shin_psfz (group 1) | shref_psfz | 0.2600 V |
| 2 | module_w2p93 | 2.93/4 | shin_psfh (group 2) | shref_psfh | 0.6009 V |
| 3 | module_w2p96 | 2.96/4 | shin_psfm (group 3) | shref_psfm | 0.9449 V |
| 4 | module_w2p9 | 2.90/4 | shin_psf (group 4) | shref_psf | 1.2753 V |
| 5 | module_w4p15 | 4.15/4 | shin_npm (group 5) | shref_npm | 1.5741 V |
| 6 | module_w3p84 | 3.84/4 | shin_np (group 6) | shref_np | 1.9164 V |
| 7 | module_w3p79 | 3.79/4 | shin_np (group 6) | shref_np | 2.2651 V |
| 8 | module_w4p16 | 4.16/4 | shin_npl (group 7) | shref_npl | 2.5917 V |

The module schematic takes its pair width as the parameter `wpair`, whose default of 2.7 um is in the template of xschem/module.sym. `make netlist` writes build/netlist/module.spice at the default width for the module sign-off, and build/netlist/pwl8.spice with one module variant for every pair width of the parameter dict and the shifter cells. Segments 5 to 8 sit behind nfet followers whose gain is 0.81 to 0.84, so their pairs are wider for the same gm.

The ladder is a string of res_xhigh_po bars, 0.35 um wide, from vss to the top tap, with a tap at every voltage of the placement. A pfet source (W/L 24/8) mirrored from the `iladder` input feeds its top with about 3 uA. Every tap has a cap_mim_m3_1 of 22 by 22 um (about 1 pF) to vss. The bias cell will make `iladder` as a bandgap voltage over a res_xhigh_po bar of the same width, so every tap is nominally a resistor ratio times that voltage. Mismatch of the `iladder` mirror and of the ladder bars moves every tap, mostly as a common scale, and the reference DACs must trim that move as well. `icut` and `ishift` come in once each, into an nfet diode whose copy feeds a pfet diode, and pfet copies of that diode feed the `icut` input of every module and shifter cell (23 of 2 uA) and the `ishift` input of every reference cell (8 of 1 uA).

| port | direction | description |
|---|---|---|
| vin | input | signal input, 0 to 3.3 V |
| iout | output | summed output current, held near 1.65 V by the load |
| itail1 to itail8 | input | tail reference of each segment, 2.6 uA times the tail scale and the bias law, sunk into the block, until the tail DACs exist |
| icut | input | cutoff reference, 2 uA, sunk into the block |
| ishift | input | current of the reference shifters' resistors, about 0.78 uA, sunk into the block |
| iladder | input | ladder current, about 3 uA, sunk into the block |
| vdd, vss | supply | 3.3 V and ground |

## Layout

layout/pwl8.tcl draws pwl8 from build/netlist/pwl8.spice, so the layout places exactly the instances of the schematic and joins exactly its nets. It reads the port labels of every cell from its .mag file and knows nothing else of the cells' insides, so a redrawn cell drops in. The floorplan is a row of eight segment columns, ordered along the ladder, above a band of buses and a bottom row of three cells of its own:

| cell | generator | content |
|---|---|---|
| module_wNNN | layout/module.tcl with MODULE_CELL=module_wNNN | the module at the pair width of its segment |
| shin_KIND, shref_KIND | layout/shifters.tcl | input and reference shifters |
| pwl8_bias | layout/pwl8_bias.tcl | the icut and ishift mirrors and their 31 copies |
| pwl8_ladder | layout/pwl8_ladder.tcl | the ladder bars and the iladder mirror with its source |
| pwl8_filter | layout/pwl8_filter.tcl | the eight MIM capacitors, drawn by Magic's device generator |

A column holds the module at the bottom and the reference cell and, for the first segment of an input group, the input cell above it. Segments 6 and 7 share the np input cell of column 6. Every cell brings its ports out on met3 trunks in its own channel, and the top cell joins them in three levels. A met4 stub runs from each trunk to a met3 riser in a channel on the right of the column, each stub at a height of its own. A net that reaches more than one column or the bottom row runs on a met4 bus of its own in the band, and its risers come down (or, from the bottom row, up) to it. The bottom row's cells have a channel on each side, and the capacitors' top plates rise straight to their buses. Every bus and every port is labelled in the top cell, so a bench can probe any tap or bus net. Nets inside a cell keep the cell's name in the extracted netlist (xmod3_x, for example), unless their name is unique.

tools/layout_report.tcl reads the drawn layout and the extracted netlist and gives the figures below. The tests of tests/layout.test draw a two-segment converter from a fixture netlist and check its port labels, and tests/layout_report.test holds the report against hand figures.

| figure | value |
|---|---|
| area (bounding box) | 231,662 um2 (signoff reads 232,064 um2 from the GDS) |
| eight segment columns, the box of each | 89,295 um2 |
| bias, ladder and filter cells | 9,525 um2 |
| top routing and spacing | 132,842 um2 |
| gate area, dummies included | 12,488 um2, 5.4% of the area |
| wiring on vin and iout | 345.6 and 376.9 fF |
| wiring on x and y of module 1 | 37.4 and 41.0 fF (37.2 and 40.9 fF in the module alone) |

The area is four times the specification's row. The columns alone take 1.5 times it, because the cells are sparse and each carries its rings and channel, and the routing takes more than the cells: the band holds 44 buses across the whole width, and the bottom row is far shorter than the columns. The wiring of the clipping nodes x and y is the module's own, and the long vin and iout buses add little to a node driven by a source or a 50 ohm load.

The fault tests/faults/ladder_tap_short.patch joins the buses of taps 3 and 4 in the generator, and LVS of pwl8 fails on it (a [[fault]] entry of signoff/pwl8.toml).

## Benches

The three benches are commands, `tclsh benches/pwl8.tcl dc|bw|hd3`, because the tail codes differ from condition to condition and a plain deck cannot read the condition it runs at. The command writes each deck from the testbench benches/pwl8_tb.sp and one control block (benches/pwl8_dc.sp or benches/pwl8_sine.sp), with the tail codes of the condition from the parameter dict, and runs ngspice once or twice. It stops with an error when the dict has no code for the condition.

The testbench stands in for the bias cell and the trim. Every tail reference is 2.6 uA times the tail scale of the dict's code at the condition, times (T / 300.15 K)^1.75, as in the module benches. `icut` is an ideal 2 uA source, and `ishift` and `iladder` are copies of 1.2 V over res_xhigh_po bars of 210 um and of the ladder's length times 1.2 V over the top tap, so the shifter drops and the taps are resistor ratios. Every figure is therefore a figure at the dict's codes with ideal bias, not at the codes that trim finds with kbias in place, and each bench says so in its output. The output flows into 50 ohm to 1.65 V in every bench.

| figure | bench | definition |
|---|---|---|
| idd_ua, idd_at_v | dc | largest supply current over a 0 to 3.3 V input sweep in 20 mV steps, bias stand-ins and bandgap references counted, and the input where it occurs |
| idd_modules_ua, idd_input_ua, idd_reference_ua, idd_ladder_ua, idd_bias_ua | dc | the same current split by part at that input: the eight modules with their clamps, the input cells, the reference cells, the ladder source, and the rest (bias mirrors and stand-ins) |
| swing_ua, untrimmed_error_pct | dc | I(3.0 V) - I(0.3 V) of the untrimmed transfer, and its largest deviation from the line through those two points over 0.3 to 3.0 V, as a share of the swing |
| tap_top_v, ladder_supply_slope, ladder_margin_mv | dc | the top tap at 0.3 V input, its change per volt of supply, and how far the supply can fall (10 mV steps) before the top tap follows it at 0.5 V/V, which is the supply less the top tap less the saturation voltage of its source |
| rel_db_10mhz, rel_db_5mhz, rel_db_20mhz | bw | output fundamental over two measured periods against the fundamental of the static transfer (a 10 mV sweep of the same netlist into the same load) applied to the same sine, 0.3 to 3.0 V, after whole periods spanning at least 150 ns, at T/200 or finer |
| f3db_mhz | bw | first crossing of -3 dB from the low-frequency side, interpolated in log f. 10 MHz is run first, then 20 MHz when it reads above -3 dB or 5 MHz when it does not. 20 means at least 20 MHz, and 5 at most 5 MHz, and the bench prints which |
| hd3_dbc | hd3 | third harmonic of the output current against its fundamental over two periods of a 1 MHz sine of the same amplitude |
| dynamic_error_pct, dynamic_delay_ns | hd3 | largest departure of the output from the static transfer of the input delayed by the pure delay (searched from 0 to 200 ns) that makes it least, as a share of the swing, and that delay |

tests/converter.test holds the Fourier, interpolation and delay code against hand figures, and tests/pwl8.test runs the benches on an ideal converter (tests/cases/pwl8_ideal.spice): a first-order lag with its corner at 14 MHz and at 7 MHz, a real RC low-pass whose f3db is held against an ac analysis of the same circuit, a static cubic, and pure delays. The log-f interpolation reads a first-order lag 5.9% below its true corner when 10 and 20 MHz bracket it.

## Measured figures

The figures below were made by `signoff run signoff/pwl8.toml` on the netlist that Magic extracted from the drawn pwl8 (wiring capacitance, no wiring resistance), at the commit that drew it. DRC, LVS, PEX and the ladder fault passed, and the run ended in SIGNOFF OPEN. hd3 and dynamic_error at 27 C come from the runs of the specification's hd3 row, and dynamic_error at -40 and 125 C from the row dynamic_error_temp.

| figure | unit | row | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idd_ua | uA | <= 600 | 419.9 | 479.5 | 573.5 | 417.3 | 479.3 | 575.2 | 433.1 | 492.3 | 581.8 |
| idd_at_v | V | | 1.12 | 1.16 | 1.48 | 1.12 | 1.14 | 1.24 | 1.12 | 1.16 | 1.52 |
| f3db_mhz | MHz | >= 10 | 10.75 | 12.41 | 11.18 | 10.81 | 12.24 | 9.80 | 10.49 | 12.38 | 12.09 |
| rel_db_10mhz | dB | | -2.34 | -1.23 | -2.30 | -2.28 | -1.34 | -3.12 | -2.56 | -1.21 | -1.81 |
| rel_db_20mhz or 5mhz | dB | | -8.73 | -6.92 | -6.65 | -8.71 | -7.02 | +0.89 (5 MHz) | -8.90 | -7.01 | -6.16 |
| hd3_dbc | dBc | <= -40 (stretch, 27 C) | -41.5 | -35.5 | -32.3 | -43.2 | -37.5 | -33.3 | -40.2 | -34.4 | -30.7 |
| dynamic_error_pct | % | <= 1 (stretch) | 5.14 | 6.87 | 8.61 | 5.35 | 6.83 | 8.68 | 5.03 | 6.65 | 8.61 |
| dynamic_delay_ns | ns | | 19.6 | 10.8 | 8.6 | 19.2 | 11.5 | 11.1 | 20.9 | 12.1 | 9.6 |
| untrimmed_error_pct | % | | 0.63 | 0.29 | 0.66 | 0.85 | 0.26 | 0.65 | 0.78 | 0.74 | 1.12 |
| swing_ua | uA | | 33.20 | 33.20 | 32.93 | 33.00 | 33.04 | 32.79 | 34.35 | 34.31 | 34.06 |
| tap_top_v | V | | 2.576 | 2.590 | 2.606 | 2.572 | 2.587 | 2.603 | 2.580 | 2.593 | 2.607 |
| ladder_supply_slope | V/V | | 0.091 | 0.082 | 0.075 | 0.095 | 0.085 | 0.077 | 0.087 | 0.079 | 0.073 |
| ladder_margin_mv | mV | | 597 | 548 | 490 | 612 | 563 | 505 | 579 | 530 | 473 |

The supply at its largest input, split by part. The ladder part counts the iladder mirror with the ladder source here and on the schematic of this commit (about 6 uA); the schematic figures of the earlier commit below count the source alone.

| part | tt 27 C | tt 125 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| modules, clamps included | 215.5 | 298.5 | 301.7 | 162.7 | 292.0 |
| input cells | 132.3 | 129.9 | 131.8 | 137.6 | 137.0 |
| reference cells | 39.0 | 39.7 | 37.6 | 42.2 | 43.3 |
| ladder and its mirror | 6.0 | 6.1 | 5.3 | 7.1 | 7.1 |
| bias mirrors and stand-ins | 86.5 | 99.3 | 98.8 | 83.5 | 102.3 |
| total, uA | 479.5 | 573.5 | 575.2 | 433.1 | 581.8 |

The extracted block meets the supply row by 18 uA at worst (ff, 125 C), before the bias cell core (about 40 uA in the budget), the reference DAC currents and the trimmed codes, so the row stays open in the review case of signoff/pending until the benches run at trimmed codes with kbias in place. The input cells draw twice their 60 uA allowance, and the bias mirrors that give every shifter cell its own 2 uA add about 50 uA, which the shared shifter bias is meant to remove. The peak lies at 1.1 to 1.5 V of input, not at a rail.

The bandwidth row is missed at ss and 125 C (9.80 MHz) and met by 0.5 to 2.4 MHz at the other conditions. The schematic reads above 20 MHz at every condition, so the wiring sets the speed, as the probe of the assembled cells found (Kenseg architecture, section Bandwidth). The clipping nodes x and y of every module carry 37 and 41 fF of wiring. The waveform departs from the static transfer far more than the bandwidth suggests: after the best pure delay, the output at 1 MHz still departs by 5.0 to 8.7% of the swing against the 1% stretch row, because each segment overshoots as it leaves its clamp, and hd3 misses the -40 dBc stretch row at 27 C by 2.5 to 5.6 dB. The untrimmed transfer stays within 1.12% of its endpoint line, which the tail and reference DACs have to trim to 0.5%.

### On the schematic

The figures below were made by `signoff run signoff/pwl8.toml` on the schematic netlist of commit 6a6ba99, before pwl8 was laid out, with wiring left out.

| figure | unit | row | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idd_ua | uA | <= 600 | 419.5 | 479.1 | 572.9 | 411.8 | 474.7 | 571.5 | 430.0 | 488.0 | 576.2 |
| idd_at_v | V | | 1.12 | 1.16 | 1.48 | 1.12 | 1.14 | 1.42 | 1.12 | 1.16 | 1.52 |
| f3db_mhz | MHz | >= 10 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 |
| rel_db_10mhz | dB | | 0.02 | 0.27 | 0.27 | -0.02 | 0.18 | 0.13 | 0.06 | 0.36 | 0.49 |
| rel_db_20mhz | dB | | -1.83 | -0.96 | -1.96 | -1.82 | -1.05 | -2.42 | -1.77 | -0.86 | -1.56 |
| hd3_dbc | dBc | <= -40 (stretch, 27 C) | -59.9 | -45.4 | -40.6 | -62.0 | -49.8 | -42.7 | -50.3 | -41.0 | -37.2 |
| dynamic_error_pct | % | <= 1 (stretch) | 4.91 | 4.84 | 5.87 | 4.74 | 5.82 | 6.03 | 4.56 | 4.68 | 6.97 |
| dynamic_delay_ns | ns | | 7.2 | 6.2 | 3.6 | 8.0 | 3.5 | 5.4 | 8.0 | 5.7 | 1.4 |
| untrimmed_error_pct | % | | 0.67 | 0.26 | 0.64 | 0.81 | 0.41 | 0.57 | 0.77 | 0.90 | 1.27 |
| swing_ua | uA | | 33.15 | 33.17 | 32.89 | 32.96 | 32.99 | 32.73 | 33.34 | 33.24 | 32.97 |
| tap_top_v | V | | 2.576 | 2.590 | 2.605 | 2.571 | 2.586 | 2.603 | 2.580 | 2.592 | 2.607 |
| ladder_supply_slope | V/V | | 0.091 | 0.082 | 0.075 | 0.095 | 0.085 | 0.077 | 0.087 | 0.079 | 0.073 |
| ladder_margin_mv | mV | | 597 | 548 | 491 | 613 | 564 | 506 | 579 | 531 | 473 |

Without wiring, the fundamental is still within 2.5 dB at 20 MHz at every condition, so f3db is a lower bound of 20 MHz there.

The top tap moves by 0.07 to 0.10 V per volt of supply through the output conductance of its pfet source, about 13 mV at 3.135 V. The supply_shift stretch row will judge it after trim, and a cascoded ladder source is the remedy if it does not hold.

## Crossings

dc and bw were run once outside CI at the crossings of the specification's ranges, with `signoff sim` of a scratch configuration that holds the same cell, benches and includes with four corners of its own: ss at -40 C, ff at 125 C and 3.135 V, ss transistors with low resistors and capacitors, and ff transistors with high ones (the last two at 27 C, with the dict's codes of their process). On the extracted block no row missed there, but the bandwidth at ff, 125 C and 3.135 V is only 0.23 MHz above the row, and the ladder margin falls to 308 mV there.

| crossing | idd_ua | ladder_margin_mv | untrimmed_error_pct | f3db_mhz | schematic idd_ua | schematic rel_db_20mhz |
|---|---|---|---|---|---|---|
| ss, -40 C | 417.3 | 612 | 0.85 | 10.81 | 411.8 | -1.82 |
| ff, 125 C, 3.135 V | 571.1 | 308 | 0.97 | 10.23 | 567.9 | -2.25 |
| ss, low resistors, 27 C | 489.5 | 536 | 0.28 | 12.59 | 484.9 | -0.81 |
| ff, high resistors, 27 C | 482.1 | 556 | 0.84 | 12.07 | 477.6 | -1.12 |

The schematic columns come from the same runs on the schematic of commit 6a6ba99, where f3db was a lower bound of 20 MHz at all four.

## Trim cost

Trim is not written yet, so its cost was measured on a stand-in of the search on the extracted block at tt and 27 C: `signoff sim tools/trim_cost.toml trim_cost --corner tt --out build/trimcost/out` runs tools/trim_cost.tcl, which copies the extracted netlist with a voltage source in series with the gate of every reference follower (the stand-in for a reference code, moved at 1.6 mV a step) and drives every tail reference from a source that stands in for its tail code. The search measures the swing, then reads every segment at its centre and 0.1 V either side, from segment 8 down, at two tail and two reference codes either side of its start in a coarse pass and again in a fine pass, and checks the result over the whole input. It runs one ngspice process in pipe mode with one thread, and reads its CPU after each step. Two ways of measuring were tried: (a) DC sweeps of vin from 0.3 V with alter between them, and (b) one quasi-static transient in which vin ramps at 1 V/ms and the codes step at set times, each ramped over 10 us and held 20 us before the output is read.

| figure | sweeps (a) | ramp (b) |
|---|---|---|
| model load, empty deck | 3.7 s | 3.7 s |
| first analysis | 18.0 s | 5.6 s |
| CPU per segment, both passes | 93.8 s | 2.9 s (6.3 s for segment 8, with the return to the top before the fine pass) |
| whole search after the load | 791 s (34 analyses) | 37.4 s (1,209 time points) |
| largest difference from a 20 mV DC sweep at the same codes, 0.3 to 3.0 V | below 1e-10 uA (the same analysis) | 38.1 nA, 0.115% of the 33.2 uA swing |
| largest difference from a 2 mV DC sweep at the final codes | 3.3 nA | 2.1 nA, 0.006% |

The ramp is about 21 times cheaper, and within 2.1 nA of a fine sweep. Its 38 nA against the 20 mV sweep is that sweep's own interpolation error at the knee near 0.31 V, where the slope jumps from 4.3 to 12.1 uA/V. A fresh DC sweep costs 18 to 20 s whatever its length, because each of its first points falls back to gmin stepping, so a search built from sweeps cannot approach the budget. The ramp pays its operating point once, then about 1.5 to 2.2 s per volt of input travel. Over eight runs on a shared machine the ramp search took 36.5 to 49.4 s after the load (the table gives the last run), against the 15 s that one trim may take. The operating point and the two full-range ramps (swing and final check) already cost 13.9 s, so the search misses its budget by more than twice even with a single pass.

## Cost

| bench | runs of ngspice per condition | CPU per condition, extracted | CPU per condition, schematic |
|---|---|---|---|
| dc | 1 | 55 s | 6 s |
| bw | 2 | 106 s | 19 s |
| hd3 | 1 | 66 s | 10 s |

The times come from `signoff sim signoff/pwl8.toml BENCH --corner tt` at the three temperatures, on one machine with other runs beside them. The whole sign-off of the extracted pwl8 took 2,136 CPU seconds (5 min 51 s of wall time with eight cores), benches, DRC, LVS, extraction and the ladder fault together. hd3 runs at 9 conditions, because the specification's hd3 row and the dynamic_error row run at each corner at 27 C and the dynamic_error_temp row at -40 and 125 C.
