# Layout with the strip library

The analog cells are drawn by Magic Tcl scripts that source `layout/lib/strip.tcl`. The library paints nfet_g5v0d10v5 and pfet_g5v0d10v5 devices directly in Magic layers, so the fingers of several devices can share one diffusion, as interdigitated and common-centroid layouts need. Everything is painted flat in the top cell, and the cell is routed by construction, so you describe only which net sits on each gate and each source/drain column.

## How a cell is built

A strip is one row of fingers with one finger width and one gate length. You give the gate net of every finger from left to right, and the net of every source/drain column, one more than the fingers. Neighbouring fingers share the column between them, so an order such as ABBA is written by choosing the column nets so that each finger lands between the right source and drain. Where two neighbours share no net, you put a break (`|`) in place of a gate. The diffusion is then cut, and each side of the cut gets a column of its own, so a break takes one more entry in the column list, like a finger. A break costs 0.75 um of width, against 0.45 um plus the gate length for a finger.

The library adds a dummy finger at each end of a strip (more if you ask) and repeats the end column's net on the dummy's diffusion. A dummy whose gate is tied to its column is strapped to the end column in met1 above the gate contacts, so it needs no track.

Strips are placed in rows, and rows in groups. A strip normally starts a new row above the previous one. With `-place left` it goes to the left of the previous strip in the same row, so short strips of different sizes can share a row. The first strip of a row stands against the channel side of the group. An nfet group is surrounded by a p-tap ring, and a pfet group by an n-tap ring in an nwell of its own. The ring's net is the body of every device in the group. Every nfet group sits on the common substrate, so all p-tap rings must carry the same net (vss). A pfet group's well net is free, so a pfet whose well is tied to its own source gets a group of its own. Groups are stacked from the bottom up in the order you open them, and the rows of a group from the bottom up in the order you add them.

Every net of a row has one horizontal met2 track for its columns and one for its gates. Column tracks are laid over the diffusion first, from the top down, and continue below it when the row has more column nets than fit. A column track never rises above the diffusion of a strip whose columns it meets. Gate tracks start at the height of the gate contacts and run upwards above the tallest strip of the row. A via1 is placed only where a column or a gate pad meets the track of its own net. To the right of the groups is a routing channel with a vertical met3 trunk for every port and for every net with more than one track. Each track of such a net runs into the channel and meets its trunk at a via2. Trunks whose vertical spans lie apart share one channel column. A net that has a single track and is no port stays on its track and gets no trunk. Tracks and trunks cross only on different layers, so no two nets can short.

## Describing a cell

A script for cell CELL is run from the project root and writes build/mag/CELL.mag and build/gds/CELL.gds:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl

The script calls these procedures:

| procedure | arguments | what it does |
|---|---|---|
| `strip::cell` | NAME | starts a new cell and forgets any earlier description |
| `strip::group` | TYPE TIE | opens a group of `nfet` or `pfet` devices, or of `res` resistors, whose ring, and the body of every device in it, is on net TIE |
| `strip::add` | NAME -w W -l L -gates NETS -columns NETS ?-dummies N? ?-dummygate MODE? ?-place WHERE? | adds a strip to the open nfet or pfet group |
| `strip::resistor` | NAME -w W -l L -bars N -ends {A B} ?-dummies N? ?-place WHERE? | adds a res_xhigh_po resistor to the open res group |
| `strip::port` | NET INDEX ?-direction DIR? ?-use USE? | labels NET on its trunk and makes it port INDEX |
| `strip::write` | | places and paints the cell, writes both views and returns the cell's width and height in um |

The options of `strip::add` and `strip::port` are:

| option | value | default |
|---|---|---|
| -w | finger width in um, at least 0.42 | required |
| -l | gate length in um, at least 0.5 | required |
| -gates | gate net of each finger, left to right, with `\|` for a break | required |
| -columns | source/drain net of each column, left to right, one more than the entries of -gates | required |
| -dummies | dummy fingers at each end, one count or a list {left right}, at least 1 | 1 |
| -dummygate | `column` ties a dummy's gate to its own diffusion net, `rail` ties it to the group's TIE | column |
| -place | `above` starts a new row, `left` places the strip left of the previous one in its row | above |
| -direction | input, output or inout | inout |
| -use | signal, power or ground | signal |

A resistor is N vertical bars of the kit's res_xhigh_po, each with its 2.16 um contact heads, joined in series by local interconnect at alternate ends, so its length is N times -l. -w must be one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um), and -l is each bar's length as the model counts it, at least 0.51 um, because Magic's extraction adds 0.16 um to the drawn body. Its two ends come out on the nets of -ends through the row's tracks, as strip columns do. A res group is a p-tap ring on the substrate, so its TIE must be the nfet groups' net. The default dummy bar at each end is strapped to the ring net, so LVS drops it. The schematic lists one resistor per bar (for example `XR1 a r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75`), and the series bars are merged for the comparison.

Give the ports the index they have in the schematic's `.subckt` line. Every net is labelled in the top cell, ports on their trunk and other nets on their trunk or track, so a bench can probe any of them.

## Example

A current mirror with the diode A and the copy B, two fingers each, in the order AABB. Each pair of fingers shares its drain column, and the sources are on the columns between and outside the pairs:

    source layout/lib/strip.tcl

    strip::cell mirror

    # Open the mirror's p-tap ring
    strip::group nfet vss
    strip::add pair -w 2 -l 1 \
        -gates {in in in in} \
        -columns {vss in vss out vss}

    # Make the ports in the order of the schematic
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

An ABBA pair with one finger per side has no shared drain between A and B, so it needs two breaks. With the sources on the outer columns, and its tail in the same row to its left:

    strip::add pair -w 1.5 -l 1 \
        -gates {inp | inn inn | inp} \
        -columns {tail da db tail db da tail}
    strip::add tail -w 2 -l 2 -gates {nbias nbias} -columns {vss tail vss} -place left

layout/test/lib_features.tcl draws this pair with a mirror and a pfet row, and layout/test/lib_features.spice is its schematic.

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

The library's own test cells are layout/test/lib_test.tcl, layout/test/lib_features.tcl and layout/test/lib_resistor.tcl, each with a schematic of the same name ending in .spice. `make layout` builds them, and `signoff run signoff/strip.toml` checks them with DRC, LVS and extraction, holds their areas, and runs benches/strip_mirror.sp on the extracted lib_test, whose two mirrors must copy 10 uA within 2%. CI runs it on every landing.

## Dummies

`signoff` drops a device from the LVS comparison only when its drain, gate and source are on one net. With the default `-dummygate column` every dummy is tied that way, so the schematic holds no dummies. With `-dummygate rail` a dummy whose diffusion is not on the ring net is kept, and the schematic must then contain it. For example, a pair whose outer columns are on da needs a device da vss da vss of the summed dummy width. A dummy tied to its column adds its gate and diffusion capacitance to that net, so place a quiet net such as a supply or a source on the outer columns where you can. A break lets you turn a chunk of a strip so that its quiet column faces outwards.

## Limits

The strip library has these known limits:

- Groups stand in one column with the channel on their right. Rows keep a group short, but the library cannot place groups side by side.
- The diffusion must lie within 15 um of its ring (latch-up rules LU.2 and LU.3). A group taller than about 30 um breaks this in its middle rows, which DRC will report. Split such a group into two.
- Column tracks run over the devices, so a net couples to the gates and columns under its track. A track that starts inside a strip covers only part of it, which matters for matched devices. Put the strip with the sensitive nets against the channel, where its tracks are short.
- Neighbouring tracks run in parallel across the whole row, so two nets on neighbouring tracks (such as the drains of a pair) couple by several fF. Column tracks are ordered by the width of the strips that use them and then by the order in which their nets first appear in the row, and you have no other control over it.
- Magic counts p-tap and p-diffusion as one resistance class, so it adds the area of the p-tap rings to the source or drain of one pfet whose diffusion is on the ring net. In the library test cell a pfet dummy on vss in the well of net fout gets an extra 44.1 um2 and 216 um of junction, which ngspice reads as about 40 fF between vss and fout at 1.5 V (tt, 27 C). The junction does not exist on silicon. A pfet follower whose drain is on vss is affected in the extracted netlist, so check the load on its well net.
