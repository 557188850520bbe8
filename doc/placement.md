# Segment placement

Every segment of pwl8 uses the nfet-input module. Its input passes through an input level shifter, shared with its neighbour where one cell places both, and its ladder tap passes through a reference shifter of the same kind. The shifter kinds, and the segments each one serves, are chosen from ngspice sweeps of the extracted module and the extracted shifter cells at tt, ss and ff and -40, 27 and 125 C.

The tables were made by this run. The first command writes the trimmed tail codes that set the module's tail current in each sweep, the second extracts the cells, and the third runs the sweeps (one ngspice process per corner) and writes this file and designs/pwl8/pwl8.placement.

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3 -draft
    make all && signoff extract signoff/module.toml module shin_psfz shref_psfz shin_psfh shref_psfh shin_psfm shref_psfm shin_psf shref_psf shin_npm shref_npm shin_np shref_np shin_npl shref_npl
    tclsh tools/placement.tcl

## Window

The window is the range of vrefp over which the module output at vinp - vrefp of 0 and of plus and minus half a segment width stays within 1% of Icut of its value at vrefp = 2.45 V. This is the definition of the mod_dc window row, so a segment whose shifted reference sits 50 mV inside these ends meets that row.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.89 to 2.94 V | 1.86 to 2.86 V | 2.20 to 2.71 V |
| ss | 1.88 to 2.90 V | 1.90 to 2.81 V | 2.26 to 2.66 V |
| ff | 1.93 to 2.98 V | 1.82 to 2.90 V | 2.14 to 2.75 V |

## Shifter kinds

Every follower of an input cell is repeated as one finger in the reference cell at the same finger current, so both paths run at the same current density. The reference cell ends in a res_xhigh_po resistor that carries the ishift current, a bandgap voltage over a resistor of the same width, so its drop is a resistor ratio and about 0.2 V at every corner. The shift bands below are read at each kind's own input level over the nine conditions, and the supply is the input cell's largest draw between 0.3 and 3.0 V at ss and 125 C. The shift_dc rows of the module sign-off hold these bands.

| kind | followers of the input cell | loads | input shift | reference shift | supply |
|---|---|---|---|---|---|
| psfz | PSF W=1/4 x2 at 6 uA | 1 | 1751 to 1888 mV | 1953 to 2079 mV | 7.2 uA |
| psfh | PSF W=0.5/2 x12 at 24 uA | 1 | 1442 to 1685 mV | 1644 to 1868 mV | 26.1 uA |
| psfm | PSF W=0.5/1.5 x12 at 24 uA | 1 | 1303 to 1574 mV | 1498 to 1747 mV | 26.3 uA |
| psf | PSF W=1/0.5 x16 at 16 uA | 2 | 705 to 1104 mV | 909 to 1288 mV | 18.3 uA |
| npm | NSF W=16/0.5 x4 at 4 uA, then PSF W=0.5/1.5 x8 at 16 uA | 1 | 561 to 681 mV | 753 to 867 mV | 21.6 uA |
| np | NSF W=16/0.5 x4 at 4 uA, then PSF W=2/1 x16 at 16 uA | 2 | 127 to 183 mV | 319 to 374 mV | 22.0 uA |
| npl | NSF W=8/1 x4 at 4 uA, then PSF W=4/1 x8 at 8 uA | 1 | -265 to -117 mV | -72 to 62 mV | 13.5 uA |

## Margins in mV

The worst margin of each segment on each kind, over the nine conditions.

| segment | centre | psfz | psfh | psfm | psf | npm | np | npl |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.469 V | 91 | -205 | -333 | -919 | no tap reaches it | no tap reaches it | no tap reaches it |
| 2 | 0.806 V | -3 | 119 | -7 | -594 | no tap reaches it | no tap reaches it | no tap reaches it |
| 3 | 1.144 V | -291 | -60 | 65 | -269 | -280 | -763 | -970 |
| 4 | 1.481 V | input path clips | input path clips | -241 | 56 | -20 | -493 | -709 |
| 5 | 1.819 V | input path clips | input path clips | input path clips | 1 | 157 | -219 | -452 |
| 6 | 2.156 V | no tap reaches it | no tap reaches it | input path clips | input path clips | -104 | 58 | -190 |
| 7 | 2.494 V | no tap reaches it | no tap reaches it | no tap reaches it | no tap reaches it | input path clips | 64 | 76 |
| 8 | 2.831 V | no tap reaches it | no tap reaches it | no tap reaches it | no tap reaches it | input path clips | -213 | 56 |

## Placement

Runs of neighbouring segments share one input cell of a kind that places all of them, up to its loads, and the cover of least supply is kept. The tap is the ladder voltage that makes both paths meet at the segment centre at tt and 27 C, and the drift is the largest distance between the two paths at the centre over the nine conditions, which the trim takes up at each condition.

| segment | centre | pair | shifter | input cell | tap | worst margin | worst at | drift |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.469 V | nfet | psfz | 1 | 0.260 V | 91.1 mV | ss,125, lower end | 11.5 mV |
| 2 | 0.806 V | nfet | psfh | 2 | 0.601 V | 119.1 mV | ff,125, lower end | 10.4 mV |
| 3 | 1.144 V | nfet | psfm | 3 | 0.945 V | 65.4 mV | ss,125, upper end | 10.4 mV |
| 4 | 1.481 V | nfet | psf | 4 | 1.275 V | 56.4 mV | ff,125, lower end | 10.4 mV |
| 5 | 1.819 V | nfet | npm | 5 | 1.574 V | 156.8 mV | ss,125, upper end | 5.0 mV |
| 6 | 2.156 V | nfet | np | 6 | 1.916 V | 57.6 mV | ss,125, lower end | 5.3 mV |
| 7 | 2.494 V | nfet | np | 6 | 2.265 V | 63.7 mV | ss,125, upper end | 5.6 mV |
| 8 | 2.831 V | nfet | npl | 7 | 2.592 V | 55.9 mV | ss,125, upper end | 7.2 mV |

The input shifters draw 135.0 uA at ss and 125 C against the 80 uA allowance. Every segment is placed on the nfet-input module, so the pfet-input module_p is not needed and is not drawn.

The study refuses the following, and these refusals stand in the pending list.

- input shifters: 135.0 uA at ss and 125 C against 80 uA
