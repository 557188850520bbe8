# Layout with the strip library

The analog cells are drawn by Magic Tcl scripts that source `layout/lib/strip.tcl`. The library paints nfet_g5v0d10v5 and pfet_g5v0d10v5 devices directly in Magic layers, so the fingers of several devices can share one diffusion, as interdigitated and common-centroid layouts need. Everything is painted flat in the top cell, and the cell is routed by construction, so you describe only which net sits on each gate and each source/drain column.

## How a cell is built

A strip is one row of fingers with one finger width and one gate length. You give the gate net of every finger from left to right, and the net of every source/drain column, one more than the fingers. Neighbouring fingers share the column between them, so an order such as ABBA is written by choosing the column nets so that each finger lands between the right source and drain. The library adds a dummy finger at each end (more if you ask) and repeats the end column's net on the dummy's diffusion.

Strips are placed in groups. An nfet group is surrounded by a p-tap ring, and a pfet group by an n-tap ring in an nwell of its own. The ring's net is the body of every device in the group. Every nfet group sits on the common substrate, so all p-tap rings must carry the same net (vss). A pfet group's well net is free, so a pfet whose well is tied to its own source gets a group of its own.

Each strip has its gate contacts above the diffusion and a met1 column over every source/drain column. Every net of the strip has a horizontal met2 track, with the gate nets above the strip and the column nets below it. A via1 is placed only where a gate pad or column meets the track of its own net. To the right of the groups is a routing channel with one vertical met3 trunk for every net that has more than one track or is a port. Each track of such a net runs into the channel and meets its trunk at a via2. Tracks and trunks cross only on different layers, so no two nets can short.

Groups are stacked from the bottom up in the order you open them, and the strips of a group from the bottom up in the order you add them. Strips are aligned against the channel side of their ring.

## Describing a cell

A script for cell CELL is run from the project root and writes build/mag/CELL.mag and build/gds/CELL.gds:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl

The script calls these procedures:

| procedure | arguments | what it does |
|---|---|---|
| `strip::cell` | NAME | starts a new cell and forgets any earlier description |
| `strip::group` | TYPE TIE | opens a group of `nfet` or `pfet` devices whose ring, and the body of every device in it, is on net TIE |
| `strip::add` | NAME -w W -l L -gates NETS -columns NETS ?-dummies N? ?-dummygate MODE? | adds a strip to the open group |
| `strip::port` | NET INDEX ?-direction DIR? ?-use USE? | labels NET on its trunk and makes it port INDEX |
| `strip::write` | | places and paints the cell, writes both views and returns the cell's width and height in um |

The options of `strip::add` and `strip::port` are:

| option | value | default |
|---|---|---|
| -w | finger width in um, at least 0.42 | required |
| -l | gate length in um, at least 0.5 | required |
| -gates | gate net of each finger, left to right | required |
| -columns | source/drain net of each column, left to right | required |
| -dummies | dummy fingers at each end, one count or a list {left right}, at least 1 | 1 |
| -dummygate | `column` ties a dummy's gate to its own diffusion net, `rail` ties it to the group's TIE | column |
| -direction | input, output or inout | inout |
| -use | signal, power or ground | signal |

Give the ports the index they have in the schematic's `.subckt` line. Every net is labelled in the top cell, ports on their trunk and other nets on their trunk or track, so a bench can probe any of them.

## Example

A current mirror with the diode A and the copy B, two fingers each, in the order AABB. Each pair of fingers shares its drain column, and the sources are on the columns between and outside the pairs:

    source layout/lib/strip.tcl

    strip::cell mirror

    # Mirror in one p-tap ring
    strip::group nfet vss
    strip::add pair -w 2 -l 1 \
        -gates {in in in in} \
        -columns {vss in vss out vss}

    # Ports in the order of the schematic
    strip::port in 1
    strip::port out 2
    strip::port vss 3 -use ground

    strip::write
    quit -noprompt

The matching schematic gives each device its total width and its finger count, as the kit's xschem symbols write them:

    .subckt mirror in out vss
    XMA in in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
    XMB out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
    .ends

## Checking a cell

You check DRC and LVS with `signoff`, using a configuration that names the GDS and the schematic:

    kind = "analog"
    kit = "sky130"
    [[cell]]
    name = "mirror"
    layout = "build/gds/mirror.gds"
    schematic = "xschem/mirror.spice"

    signoff run signoff/mirror.toml --only drc,lvs -v
    signoff extract signoff/mirror.toml mirror

Magic extracts every finger as a device of its own with w equal to the finger width, and `signoff` adds parallel fingers before it compares them with the schematic. It compares the total width W times m and ignores nf, so a device drawn as N fingers of width wf matches W = N*wf with nf=N, W = wf with m=N, and W = N*wf with nf=1. Use W = N*wf with nf=N (or W = wf with m=N). The form with nf=1 passes LVS but simulates a single wide finger from a different model bin. A schematic with W = wf and nf=N fails, and so does mult=N without m.

The extracted netlist has the schematic's port order and net names. It lists one line per finger, dummies included, with ad, as, pd and ps, and the wiring capacitance as Cw elements.

## Dummies

`signoff` drops a device from the LVS comparison only when its drain, gate and source are on one net. With the default `-dummygate column` every dummy is tied that way, so the schematic holds no dummies. With `-dummygate rail` a dummy whose diffusion is not on the ring net is kept, and the schematic must then contain it. For example, a pair whose outer columns are on da needs a device da vss da vss of the summed dummy width. A dummy tied to its column adds its gate capacitance to that net, so place a quiet net such as a supply or a source on the outer columns where you can.

## Limits

The strip library has these known limits:

- Groups stand in one column with the channel on their right, so a large cell grows tall. The library has no way to place groups side by side.
- The diffusion must lie within 15 um of its ring (latch-up rules LU.2 and LU.3). A group with many strips can break this in its middle strips, which DRC will report. Split such a group into two.
- Magic counts p-tap and p-diffusion as one resistance class, so it adds the area of the p-tap rings to the source or drain of one pfet whose diffusion is on the ring net. In the library test cell a pfet on vss in the well of net fout gets an extra 42.8 um2 and 209 um of junction, which ngspice reads as about 39 fF between vss and fout at 1.5 V (tt, 27 C). The junction does not exist on silicon. A pfet follower whose drain is on vss is affected in the extracted netlist, so check the load on its well net.
