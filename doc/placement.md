# Segment placement

Every segment of pwl8 uses the nfet-input module, and its follower chain is chosen from ngspice sweeps of the drawn module and of the followers at tt, ss and ff and -40, 27 and 125 C. Segments 4, 7, 8 are placed with at least 50 mV of window margin at every condition. Segments 1, 2, 3, 5, 6 are pending, because no chain of the study places them.

The tables were made by this run. The first command writes designs/pwl8/pwl8.params, whose trimmed tail codes set the tail current of each sweep, and the second runs the sweeps (one ngspice process per corner) and writes this file.

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3 -draft
    tclsh tools/placement.tcl

## Window

The window is the range of vrefp over which the module output at vinp - vrefp of 0 and of plus and minus half a segment width (0.169 V) stays within 1% of Icut of its value at vrefp = 2.45 V. This is the definition of the mod_dc window row, so a segment whose shifted reference sits 50 mV inside these ends meets that row. The tail reference runs at the trimmed code of each condition, so the tail current rises about 1.6 times from 27 to 125 C while gm stays at 11.85 uA/V.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.89 to 2.94 V | 1.86 to 2.85 V | 2.20 to 2.71 V |
| ss | 1.88 to 2.90 V | 1.90 to 2.81 V | 2.26 to 2.66 V |
| ff | 1.93 to 2.99 V | 1.82 to 2.90 V | 2.14 to 2.76 V |

## Placement

Each segment centre is shifted by its chain and compared with the window at every condition. The chains are PSF, NSF, NSF then PSF, PSF then PSF and NSF then NSF, every follower at 2 uA and L = 1 um with W from 1 to 16 um. A follower whose source comes within 0.2 V of the rail it is biased from counts that shortfall as margin. The chain with the fewest followers that gives 50 mV is kept, or else the one with the best worst-case margin.

| segment | centre | pair | followers per path | follower W/L | worst margin | worst at | state |
|---|---|---|---|---|---|---|---|
| 1 | 0.469 V | nfet | psf then psf | 16/1, 8/1 | -21 mV | ss -40 C, upper end | pending |
| 2 | 0.806 V | nfet | psf | 1/1 | -316 mV | ss 125 C, lower end | pending |
| 3 | 1.144 V | nfet | psf | 1/1 | 19 mV | ss 125 C, lower end | pending |
| 4 | 1.481 V | nfet | psf | 8/1 | 178 mV | ss 125 C, lower end | placed |
| 5 | 1.819 V | nfet | psf | 16/1 | -130 mV | ss -40 C, upper end | pending |
| 6 | 2.156 V | nfet | nsf then psf | 16/1, 1/1 | -8 mV | ss 125 C, lower end | pending |
| 7 | 2.494 V | nfet | nsf then psf | 4/1, 1/1 | 190 mV | ss 125 C, lower end | placed |
| 8 | 2.831 V | nfet | nsf then psf | 1/1, 4/1 | 188 mV | ss 125 C, upper end | placed |

## Margins in mV

| segment | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 110 | 255 | 51 | -21 | 125 | 83 | 250 | 396 | 19 |
| 2 | 214 | 157 | -311 | 277 | 172 | -316 | 122 | 144 | -306 |
| 3 | 500 | 492 | 23 | 407 | 404 | 19 | 457 | 478 | 28 |
| 4 | 267 | 291 | 192 | 182 | 205 | 178 | 363 | 387 | 205 |
| 5 | -45 | -12 | 27 | -130 | -97 | -69 | 50 | 83 | 123 |
| 6 | 386 | 395 | 24 | 422 | 382 | -8 | 320 | 409 | 56 |
| 7 | 436 | 377 | 225 | 373 | 313 | 190 | 508 | 451 | 260 |
| 8 | 316 | 291 | 245 | 267 | 243 | 188 | 374 | 349 | 303 |

## Pending segments

The placement table gives the condition and the limit at which each pending segment has its best worst-case margin. At 125 C the window narrows to about 0.5 V, because the trimmed tail current is about 1.6 times its 27 C value, so that is where most segments are lost.

The pfet-input variant module_p and a lower pair overdrive were not part of this study. Either of them, or a tail law that lets gm fall at 125 C within the trim, is needed before the pending segments can be drawn.

Note that `kenseg size` computes its window margins from the square-law Vmin and Vmax of the paper. At tt and 27 C its window for the reference reaches about 0.05 V lower and 0.2 V higher than the swept window above, so size accepts placements that this study rejects. The swept table decides.
