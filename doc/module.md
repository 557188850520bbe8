# Segment module

The segment module, cell `module`, is one clipped transconductor of the converter. It compares its shifted input `vinp` with its shifted reference `vrefp` and sinks `clamp(gm * (vinp - vrefp), -Icut, +Icut)` from `iout`. The followers and the trim DACs are not yet part of the cell, so the inputs are already level-shifted and the tail and cutoff references come in as plain currents.

## Circuit

An nfet_g5v0d10v5 pair (M1 on `vinp`, M2 on `vrefp`, W/L 2.65/4 in two fingers each) carries the tail current Itail. Its loads are pfet diodes (M3A, M3B), so the pair drains d1 and d2 move only with the load Vsg. Copies of the two load currents (MC1, MC2) feed the clipping nodes x and y. Each clipping node also receives a pfet Icut source (MSX, MSY) and is drained by an nfet Itail/2 sink (MKX, MKY), so its surplus is e + Icut at x and Icut - e at y, with e = I1 - Itail/2.

The node x has one nfet diode (MXD), which takes a surplus and is mirrored to `iout` as a sink (MXO). The node y has one pfet diode (MYD), which supplies a deficit and is mirrored to `iout` as a source (MYO). A further pfet source (MSO) adds Icut into `iout`. The current sunk from `iout` is then max(0, e + Icut) - max(0, e - Icut) - Icut, which is clamp(e, -Icut, +Icut).

Every mirror is a low-voltage cascode mirror. The nfet cascodes share the gate `vcn`, set by the diode MBN from a copy of Icut, and the pfet cascodes share `vcp`, set by MBP. The cascodes hold each mirror's input and output at the same drain voltage, because the saturated high level is a difference of paths that carry up to 7 uA and must match to a few tens of nA.

When a clipping node's current runs the other way, the node is held by a clamp. The x clamp MXK is an nfet follower from `vdd_clamp`, and the y clamp MYK a pfet follower into `vss_clamp`. Each clamp gate comes from a replica stack of its node's diode and of the clamp itself (MXK1 and MXK2 fed by MSR, MYK1 and MYK2 fed by MNR). In weak inversion the diode and clamp currents have a constant product, so the replica ratio sets a crossover current of a few tens of nA. A smaller crossover current sharpens the clipping knee and cuts the clamp leak, and a larger one shortens the swing of x and y between states, which sets the transition delay.

| port | direction | description |
|---|---|---|
| vinp | input | shifted input |
| vrefp | input | shifted reference |
| iout | output | output current node, held near 1.65 V by the load |
| itail | input | tail reference current, 2.5 uA at the design point, sunk into the block |
| icut | input | cutoff reference current, 2 uA, sunk into the block |
| vdd_clamp | supply | drain of the x clamp, tied to vdd in the converter |
| vss_clamp | supply | drain of the y clamp, tied to vss in the converter |
| vdd, vss | supply | 3.3 V and ground |

The tail is four units of the tail reference device and each sink two, so Itail is four times the `itail` current. The benches read the clamp currents at `vdd_clamp` and `vss_clamp`, because the devices are renumbered in the extracted netlist.

## Benches

Both benches are plain ngspice decks that `signoff` runs on the extracted netlist. The tail reference follows the bias law that the bias cell must provide, 2.5 uA * (T / 300.15 K)^1.75, which holds the pair gm near the target from -40 to 125 C. The tail DAC setting is modelled as a scale on that current from 0.65 to 1.35, in steps of 1.1%.

| figure | bench | definition |
|---|---|---|
| gm_uav, gm_code0_uav, gm_code63_uav | mod_dc | Icut divided by the input step between the points where the sunk current crosses -Icut/2 and +Icut/2, at tail scales 1.0, 0.65 and 1.35 |
| tail_scale | mod_dc | tail scale that gives the 11.85 uA/V target, found from gm_uav and refined once |
| icut_hi_ua, icut_lo_ua | mod_dc | sunk current at vinp - vrefp = +0.45 V and -0.45 V, at tail_scale |
| level_spread_pct | mod_dc | the difference of the magnitudes of the two levels, as a share of the 2 uA Icut |
| curvature_pct | mod_dc | largest deviation of the transfer from clamp(g * (v - v0)) between the measured levels, with g and v0 chosen to minimise it, over -0.45 to +0.45 V, as a share of the pwl8 swing of 16 Icut. The larger of the figures at tail_scale and 8 steps either side |
| clamp_na | mod_dc | the largest of the x clamp current at balance and at +0.45 V and the y clamp current at +0.45 V |
| window_margin_mv | mod_dc | distance from vrefp (2.45 V) to the nearest common-mode level at which the output at vinp - vrefp of 0 or plus or minus half a segment width moves by more than 1% of Icut from its value at 2.45 V, on a 20 mV sweep |
| idd_lo_ua, idd_active_ua, idd_hi_ua, idd_ua | mod_dc | current drawn from the 3.3 V rail (vdd, vdd_clamp and the two reference currents) at -0.45 V, balance and +0.45 V, with the design-point reference 2.5 uA at tail scale 1.35, and the largest of the three |
| delay_ns | mod_tran | time from the input crossing the static mid-level point to the output crossing its mid level, for a ramp at 84.8 V/us (the steepest slope of a 0.3 to 3.0 V sine at 10 MHz), the larger of the rising and falling transition |

The window sweep has 20 mV steps, so window_margin_mv reads up to 20 mV low. The supply figure counts the reference currents, because in the converter they come from the same rail through the bias cell.

## Measured figures

The measured figures are in the sign-off report of the run that made them, build/signoff/module/report.json, and the table below names its run.
