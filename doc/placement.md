# Segment placement

Every segment of pwl8 uses the nfet-input module, and its follower chain is chosen from ngspice sweeps of the drawn module and of the followers at tt, ss and ff and -40, 27 and 125 C. Segments 1, 3, 4, 6, 7, 8 are placed with at least 50 mV of window margin at every condition. Segments 2, 5 are pending, because no chain of the study places them.

The tables were made by this run. The first command writes designs/pwl8/pwl8.params, whose trimmed tail codes set the tail current of each sweep, and the second runs the sweeps (one ngspice process per corner) and writes this file.

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3 -draft
    tclsh tools/placement.tcl

## Window

The window is the range of vrefp over which the module output at vinp - vrefp of 0 and of plus and minus half a segment width (0.169 V) stays within 1% of Icut of its value at vrefp = 2.45 V. This is the definition of the mod_dc window row, so a segment whose shifted reference sits 50 mV inside these ends meets that row. The tail reference runs at the trimmed code of each condition, so the tail current rises about 1.6 times from 27 to 125 C while gm stays at 11.85 uA/V.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.96 to 3.08 V | 1.86 to 3.04 V | 2.10 to 2.91 V |
| ss | 1.95 to 3.05 V | 1.88 to 3.00 V | 2.17 to 2.86 V |
| ff | 1.98 to 3.12 V | 1.82 to 3.09 V | 2.03 to 2.95 V |

## Placement

Each segment centre is shifted by its chain and compared with the window at every condition. The chains are PSF, NSF, NSF then PSF, PSF then PSF and NSF then NSF, every follower at 2 uA and L = 1 um with W from 1 to 16 um. A follower whose source comes within 0.2 V of the rail it is biased from counts that shortfall as margin. The chain with the fewest followers that gives 50 mV is kept, or else the one with the best worst-case margin.

| segment | centre | pair | followers per path | follower W/L | worst margin | worst at | state |
|---|---|---|---|---|---|---|---|
| 1 | 0.469 V | nfet | psf then psf | 16/1, 8/1 | 129 mV | ff 125 C, lower end | placed |
| 2 | 0.806 V | nfet | psf then psf | 16/1, 16/1 | -180 mV | ss -40 C, upper end | pending |
| 3 | 1.144 V | nfet | psf | 1/1 | 109 mV | ss 125 C, lower end | placed |
| 4 | 1.481 V | nfet | psf | 4/1 | 304 mV | ss -40 C, upper end | placed |
| 5 | 1.819 V | nfet | psf | 16/1 | 20 mV | ss -40 C, upper end | pending |
| 6 | 2.156 V | nfet | nsf then psf | 16/1, 1/1 | 82 mV | ss 125 C, lower end | placed |
| 7 | 2.494 V | nfet | nsf then psf | 16/1, 1/1 | 341 mV | ss 125 C, upper end | placed |
| 8 | 2.831 V | nfet | nsf then psf | 1/1, 2/1 | 332 mV | ss 125 C, upper end | placed |

## Margins in mV

| segment | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 250 | 445 | 151 | 129 | 315 | 173 | 360 | 586 | 129 |
| 2 | -61 | 143 | 370 | -180 | 13 | 229 | 49 | 284 | 419 |
| 3 | 480 | 492 | 123 | 543 | 526 | 109 | 407 | 478 | 138 |
| 4 | 381 | 447 | 339 | 304 | 360 | 316 | 447 | 544 | 361 |
| 5 | 95 | 178 | 227 | 20 | 93 | 131 | 160 | 273 | 313 |
| 6 | 316 | 395 | 124 | 352 | 402 | 82 | 270 | 409 | 166 |
| 7 | 535 | 516 | 392 | 480 | 450 | 341 | 540 | 592 | 435 |
| 8 | 422 | 439 | 392 | 381 | 389 | 332 | 453 | 499 | 442 |

## Pending segments

The placement table gives the condition and the limit at which each pending segment has its best worst-case margin. At 125 C the window narrows to about 0.5 V, because the trimmed tail current is about 1.6 times its 27 C value, so that is where most segments are lost.

The pfet-input variant module_p and a lower pair overdrive were not part of this study. Either of them, or a tail law that lets gm fall at 125 C within the trim, is needed before the pending segments can be drawn.

Note that `kenseg size` computes its window margins from the square-law Vmin and Vmax of the paper. At tt and 27 C its window for the reference reaches about 0.05 V lower and 0.2 V higher than the swept window above, so size accepts placements that this study rejects. The swept table decides.
