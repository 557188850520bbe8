# Segment module

The segment module, cell `module`, is one clipped transconductor of the converter. It compares its shifted input `vinp` with its shifted reference `vrefp` and sinks `clamp(gm * (vinp - vrefp), -Icut, +Icut)` from `iout`. The followers and the trim DACs are not yet part of the cell, so the inputs are already level-shifted and the tail and cutoff references come in as plain currents.

## Circuit

An nfet_g5v0d10v5 pair (M1 on `vinp`, M2 on `vrefp`, W/L 2.7/4 in two fingers each) carries the tail current Itail. Its loads are pfet diodes (M3A, M3B), each two units of W/L 4/4, so the pair drains d1 and d2 move only with the load Vsg. One unit of each load (MC1, MC2) copies half of the load current into the clipping nodes x and y. Each clipping node also receives a pfet source of Icut/2 (MSX, MSY) and is drained by an nfet sink of Itail/4 (MKX, MKY), so its surplus is (e + Icut)/2 at x and (Icut - e)/2 at y, with e = I1 - Itail/2.

The node x has one nfet diode (MXD), which takes a surplus and is mirrored twice over to `iout` as a sink (MXO). The node y has one pfet diode (MYD), which supplies a deficit and is mirrored twice over to `iout` as a source (MYO). A further pfet source (MSO) adds Icut into `iout`. The current sunk from `iout` is then max(0, e + Icut) - max(0, e - Icut) - Icut, which is clamp(e, -Icut, +Icut). Because the copies carry half of the pair currents, the module draws about 2 * Itail + Icut in its saturated-high state, and the reference and bias branches add about 10 uA.

Every mirror is a low-voltage cascode mirror, and every unit of a ratio is the same device, because the narrow and wide devices of the kit fall in different model bins. A copy of W/L 2/2 against a load of W/L 4/2 was 12% off its half on the schematic. The cascode gate of each mirror follows the current that the mirror carries. The nfet cascodes of the tail, the sinks and the x mirror share `vcn`, and the pfet cascodes of the loads, the copies and the y mirror share `vcpt`. Both come from a quarter copy of the tail reference (MNV into the diode MBPT, and MPV from it into the diode MBN), so they rise with the trimmed tail over temperature and keep the tail mirror and the sinks saturated at ss and 125 C. The Icut sources keep their cascode gate `vcp`, set by MBP from a copy of Icut. The tail units are W/L 6/6, wider than the first drawing's 2/4 to lower their saturation voltage at the trimmed tail of 125 C, and longer for matching. The loads and copies (W/L 4/4), the x and y mirrors (1/4 and 2/4) and the Icut sources (4/8) are sized for the offset and level rows (see Matching).

When a clipping node's current runs the other way, the node is held by a clamp. The x clamp MXK is an nfet follower from `vdd_clamp`, and the y clamp MYK a pfet follower into `vss_clamp`. Each clamp gate comes from a replica stack of its node's diode and of the clamp itself (MXK1 and MXK2 fed by MSR, MYK1 and MYK2 fed by MNR). In weak inversion the diode and clamp currents have a constant product, so the replica ratio sets a crossover current of a few tens of nA. A smaller crossover current sharpens the clipping knee and cuts the clamp leak, and a larger one shortens the swing of x and y between states, which sets the transition delay.

| port | direction | description |
|---|---|---|
| vinp | input | shifted input |
| vrefp | input | shifted reference |
| iout | output | output current node, held near 1.65 V by the load |
| itail | input | tail reference current, 2.6 uA at the design point (itail_reference_ua of the parameter dict), sunk into the block |
| icut | input | cutoff reference current, 2 uA, sunk into the block |
| vdd_clamp | supply | drain of the x clamp, tied to vdd in the converter |
| vss_clamp | supply | drain of the y clamp, tied to vss in the converter |
| vdd, vss | supply | 3.3 V and ground |

The tail is four units of the tail reference device and each sink one, so Itail is four times the `itail` current. The benches read the clamp currents at `vdd_clamp` and `vss_clamp`, because the devices are renumbered in the extracted netlist.

The pair width is the schematic parameter `wpair`, 2.7 um by default in the template of xschem/module.sym, and the pwl8 schematic uses one variant of the module for every pair width of its parameter dict (module_w2p94 for 2.94 um). `make layout` draws each variant with layout/module.tcl, which takes the cell name from MODULE_CELL and splits the width over the two fingers of M1 and M2, and signoff/module.toml checks each by DRC, LVS and extraction, while the benches run on `module` alone. Note that LVS accepts a width within 1% of the schematic, so a layout drawn at 2.93 um passes as module_w2p94.

## Benches

The benches are plain ngspice decks that `signoff` runs on the extracted netlist. mod_level holds the sweeps that the level and clamp rows read, so a fault that only moves the levels reruns that bench alone, and mod_dc holds the rest. The tail reference follows the bias law that the bias cell must provide, 2.6 uA * (T / 300.15 K)^1.75, which holds the pair gm near the target from -40 to 125 C. The tail DAC setting is modelled as a scale on that current from 0.65 to 1.35, in steps of 1.1%.

The reference current, Icut and the gm target come from the pwl8 parameter dict. `tools/bench_params.tcl pwl8` writes them into designs/pwl8/pwl8.bench.spice, which signoff/module.toml includes in every simulation, and tests/params.test fails when that file differs from a rebuild. The trim codes of the parameter dict (trim_codes of every segment) belong to this current: code k sets the tail reference to 2.6 uA * (0.65 + 0.7 * k / 63) times the law, and Itail is four times that, 10.4 uA at scale 1.0 and 27 C.

| figure | bench | definition |
|---|---|---|
| gm_uav, gm_code0_uav, gm_code63_uav | mod_dc (gm_uav in mod_level too) | Icut divided by the input step between the points where the sunk current crosses -Icut/2 and +Icut/2, at tail scales 1.0, 0.65 and 1.35 |
| tail_scale | mod_level, mod_dc | tail scale that gives the gm target of the parameter dict (11.852 uA/V), found from gm_uav and refined once |
| icut_hi_ua, icut_lo_ua | mod_level | sunk current at vinp - vrefp = +0.45 V and -0.45 V, at tail_scale |
| level_spread_pct | mod_level | the difference of the magnitudes of the two levels, as a share of the 2 uA Icut |
| step_ua | mod_level | the high level less the low level, whose sigma over 40 seeds is the level_sigma figure |
| offset_mv | mod_level | vinp - vrefp at which the sunk current crosses zero on the transfer at tail_scale, whose sigma over 40 seeds is the offset figure |
| curvature_pct | mod_dc | largest deviation of the transfer from clamp(g * (v - v0)) between the measured levels, with g and v0 chosen to minimise it, over -0.45 to +0.45 V, as a share of the pwl8 swing of 16 Icut. The larger of the figures at tail_scale and 8 steps either side |
| clamp_na | mod_level | the largest of the x clamp current at balance and at +0.45 V and the y clamp current at +0.45 V |
| window_margin_mv | mod_dc | distance from vrefp (2.45 V) to the nearest common-mode level at which the output at vinp - vrefp of 0 or plus or minus half a segment width moves by more than 1% of Icut from its value at 2.45 V, on a 10 mV sweep |
| idd_lo_ua, idd_active_ua, idd_hi_ua, idd_ua | mod_level | current drawn from the 3.3 V rail (vdd, vdd_clamp and the two reference currents) at -0.45 V, balance and +0.45 V at tail_scale, and the largest of the three |
| idd_code63_ua | mod_dc | the same at tail scale 1.35 with the design-point reference of 2.6 uA at every temperature, the condition of the first module's supply row |
| delay_ns | mod_tran | time from the input crossing the static mid-level point to the output crossing its mid level, for a ramp at 84.8 V/us (the steepest slope of a 0.3 to 3.0 V sine at 10 MHz), the largest of the rising edge, the falling edge and a second rising edge after 20 ns low, which shows a clamp that recovers slowly |
| glitch_fc | mod_tran | charge of the departure of the output from the static transfer of the input, delayed by the pure delay that makes that charge least (searched from 0 to 100 ns, and a best delay at the end of the search fails), over one transition at 8.48 V/us (the steepest slope of the same sine at 1 MHz) and the 300 ns after its start, the larger of a falling and a rising transition |

The window sweep has 10 mV steps, so window_margin_mv reads up to 10 mV low. The glitch charge is read on a 0.5 ns grid, and an output that follows the static transfer with a pure delay reads zero. A transition that leaves a charge q adds at most 2 * f * q to the third harmonic of a tone at f, so the 14 breakpoint crossings of a 1 MHz period stay inside the -40 dBc hd3 row of pwl8 with about 3 fC each, which is the stretch row of the module. The supply figure counts the reference currents, because in the converter they come from the same rail through the bias cell.

## Simulation speed

`signoff` runs every deck under the kit's HSPICE compatibility mode (ngbehavior=hsa), which the sky130 models need for their nf convention. In that mode ngspice 45 solves every point of a dc sweep as a new operating point from its junction start, instead of starting from the previous point. The module does not converge from the junction start by plain Newton iteration even with 2,000 iterations, so every point fell back to dynamic gmin stepping, about 0.1 s a point on the extracted cell. Nodesets showed that the cascoded diode nodes pc, tb and xa are the ones that need a start value. The redrawn module can remove that need, but the decks must not depend on it.

A circuit that holds an event-driven instance takes the mixed-mode path of ngspice, which starts each point from the previous solution and falls back to a full operating point only where that fails, as ngspice does without the compatibility mode. benches/continuation.spice adds such an instance (an idle adc_bridge), and signoff/module.toml includes it in every simulation. The compatibility mode stays on. Note that ngspice lowers trtol to 1 for a circuit with such an instance, which tightens the transient time step. The mod_tran step is bounded at 0.05 ns, so its figures did not move. tests/continuation.test holds both paths on the schematic module. The redrawn module's schematic converges from the junction start, so that test can no longer show the cold start and lists it as a miss, while its extracted netlist still falls back at every point: one mod_dc run at ff, -40 C and 3.135 V took 571 s without the instance and 20 s with it (commit 209caf8).

| bench, one condition, extracted cell | before | after |
|---|---|---|
| 161-point sweep of vdiff, tt and 27 C | 18.7 s | 2.1 s |
| mod_tran, tt and 27 C | 42.6 s | 7.9 s |
| mod_dc, tt and 27 C | about 230 s | 11.5 s |

The CPU times above are single ngspice runs outside `signoff`, with the model load included. The whole module sign-off took 248 CPU seconds and 61 s of wall time on eight cores after the change, and 5,372 CPU seconds before it on the same machine (the run before was slowed by other runs beside it, and took 42 CPU minutes in CI of commit eb3dab5).

The table below compares every module figure of `signoff run signoff/module.toml` before the change (commit eb3dab5) and after it, at every condition, as before / after. Every figure moved by far less than its sweep step. The largest move of a voltage figure is 0.4 mV of window against its 10 mV step. The largest move of a current figure, 0.57% of curvature_minus_pct at tt and -40 C, is 0.26 nA of deviation, against the 48 nA that one 4 mV step of the transfer spans at 12 uA/V and the 1e-3 relative tolerance (2 nA) to which ngspice solves the 2 uA output.

| figure | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C | largest change |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_code0_uav | 9.435 / 9.437 | 9.752 / 9.753 | 9.761 / 9.762 | 9.223 / 9.225 | 9.524 / 9.525 | 9.526 / 9.527 | 9.643 / 9.646 | 9.977 / 9.978 | 9.994 / 9.994 | 0.03% |
| gm_uav | 11.94 / 11.94 | 12.07 / 12.07 | 11.88 / 11.88 | 11.65 / 11.66 | 11.78 / 11.78 | 11.59 / 11.59 | 12.21 / 12.21 | 12.36 / 12.36 | 12.18 / 12.18 | 0.02% |
| gm_code63_uav | 13.87 / 13.87 | 13.91 / 13.91 | 13.53 / 13.53 | 13.54 / 13.54 | 13.56 / 13.56 | 13.18 / 13.18 | 14.2 / 14.2 | 14.25 / 14.25 | 13.87 / 13.88 | 0.01% |
| tail_scale | 0.9861 / 0.9859 | 0.9627 / 0.9626 | 0.9938 / 0.9937 | 1.033 / 1.033 | 1.013 / 1.013 | 1.052 / 1.051 | 0.9438 / 0.9435 | 0.9173 / 0.9172 | 0.9416 / 0.9415 | 0.03% |
| icut_hi_ua | 2.027 / 2.027 | 2.03 / 2.03 | 2.018 / 2.018 | 2.023 / 2.023 | 2.024 / 2.024 | 1.996 / 1.996 | 2.03 / 2.03 | 2.036 / 2.036 | 2.036 / 2.036 | 0.00% |
| icut_lo_ua | -2.019 / -2.019 | -2.022 / -2.022 | -2.027 / -2.027 | -2.017 / -2.017 | -2.02 / -2.02 | -2.024 / -2.024 | -2.021 / -2.021 | -2.025 / -2.025 | -2.029 / -2.029 | 0.00% |
| level_spread_pct | 0.3792 / 0.3792 | 0.3934 / 0.3935 | 0.43 / 0.4294 | 0.3086 / 0.3086 | 0.1987 / 0.1988 | 1.393 / 1.393 | 0.4386 / 0.4386 | 0.5543 / 0.5543 | 0.3359 / 0.3363 | 0.13% |
| curvature_minus_pct | 0.141 / 0.1418 | 0.07587 / 0.07604 | 0.09872 / 0.09876 | 0.1202 / 0.1204 | 0.05921 / 0.05926 | 0.0806 / 0.08062 | 0.1616 / 0.1618 | 0.08929 / 0.08931 | 0.1187 / 0.1187 | 0.57% |
| curvature_target_pct | 0.1146 / 0.1148 | 0.06855 / 0.06868 | 0.1092 / 0.1092 | 0.1065 / 0.1066 | 0.0545 / 0.05456 | 0.0833 / 0.08334 | 0.1261 / 0.1262 | 0.08775 / 0.08776 | 0.122 / 0.122 | 0.19% |
| curvature_plus_pct | 0.0994 / 0.09952 | 0.07753 / 0.07767 | 0.125 / 0.125 | 0.09342 / 0.09347 | 0.05699 / 0.0571 | 0.09505 / 0.0951 | 0.1088 / 0.1089 | 0.07852 / 0.07851 | 0.1307 / 0.1307 | 0.19% |
| curvature_pct | 0.141 / 0.1418 | 0.07753 / 0.07767 | 0.125 / 0.125 | 0.1202 / 0.1204 | 0.05921 / 0.05926 | 0.09505 / 0.0951 | 0.1616 / 0.1618 | 0.08929 / 0.08931 | 0.1307 / 0.1307 | 0.57% |
| clamp_na | 0.01333 / 0.01333 | 0.01395 / 0.01393 | 0.04207 / 0.04204 | 0.01258 / 0.01258 | 0.01309 / 0.01307 | 0.04116 / 0.04114 | 0.01476 / 0.01478 | 0.01492 / 0.0149 | 0.0431 / 0.04308 | 0.18% |
| window_margin_mv | 430.6 / 430.5 | 364.1 / 364.5 | 244.6 / 244.5 | 440.8 / 440.7 | 319.4 / 319.8 | 182.8 / 182.7 | 423.9 / 423.9 | 409.5 / 409.9 | 282.5 / 282.4 | 0.11% |
| idd_lo_ua | 48.98 / 48.98 | 47.89 / 47.89 | 44.18 / 44.18 | 48.87 / 48.87 | 47.83 / 47.83 | 44.43 / 44.43 | 49.08 / 49.08 | 47.91 / 47.91 | 43.87 / 43.87 | 0.00% |
| idd_active_ua | 44.86 / 44.86 | 44.86 / 44.86 | 44.56 / 44.56 | 44.8 / 44.8 | 44.81 / 44.81 | 44.56 / 44.56 | 44.91 / 44.91 | 44.91 / 44.91 | 44.54 / 44.54 | 0.00% |
| idd_hi_ua | 53.43 / 53.43 | 51.87 / 51.87 | 49.93 / 49.93 | 53.19 / 53.19 | 51.59 / 51.59 | 49.66 / 49.66 | 53.64 / 53.64 | 52.14 / 52.14 | 50.19 / 50.19 | 0.00% |
| idd_ua | 53.43 / 53.43 | 51.87 / 51.87 | 49.93 / 49.93 | 53.19 / 53.19 | 51.59 / 51.59 | 49.66 / 49.66 | 53.64 / 53.64 | 52.14 / 52.14 | 50.19 / 50.19 | 0.00% |
| delay_rise_ns | 12.83 / 12.83 | 12.68 / 12.68 | 15.95 / 15.95 | 13.12 / 13.12 | 13.01 / 13.01 | 16.44 / 16.44 | 12.55 / 12.55 | 12.38 / 12.38 | 15.47 / 15.47 | 0.00% |
| delay_fall_ns | 6.076 / 6.076 | 3.756 / 3.756 | 8.718 / 8.718 | 6.342 / 6.342 | 4.332 / 4.332 | 9.077 / 9.077 | 5.899 / 5.899 | 3.323 / 3.323 | 7.896 / 7.896 | 0.01% |
| delay_again_ns | 10.52 / 10.52 | 11.84 / 11.84 | 14.97 / 14.97 | 10.79 / 10.79 | 12.13 / 12.13 | 15.29 / 15.29 | 10.27 / 10.27 | 11.58 / 11.58 | 14.61 / 14.61 | 0.00% |
| delay_ns | 12.83 / 12.83 | 12.68 / 12.68 | 15.95 / 15.95 | 13.12 / 13.12 | 13.01 / 13.01 | 16.44 / 16.44 | 12.55 / 12.55 | 12.38 / 12.38 | 15.47 / 15.47 | 0.00% |

## Measured figures

The table below was made by `signoff run signoff/module.toml` with the tail reference of 2.6 uA from the parameter dict, on the layout of commit d5c491f (unchanged since), on the netlist that Magic extracted from the layout with wiring capacitance and no wiring resistance. DRC, LVS and PEX passed, both faults were caught, and the run ended in SIGNOFF OPEN. The cell measures 6,422 um2, with 939 fF of wiring, of which 37 fF is on x and 41 fF on y. Against the run at 2.5 uA (commit 209caf8), the gm range rows moved up by about 2% and the delay by up to 0.4 ns, and every other row by less than 1%, because the mod_level and mod_dc searches set the tail that gives the target gm whatever the reference.

| row | unit | limit | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| level_spread | % | <= 2 | 1.313 | 0.8716 | 0.3761 | 0.8891 | 0.4516 | 0.02137 | 1.688 | 1.301 | 0.7676 |
| gm_range_low | uA/V | <= 10.77 | 9.751 | 10.01 | 9.958 | 9.519 | 9.765 | 9.714 | 9.976 | 10.24 | 10.2 |
| gm_range_high | uA/V | >= 13.04 | 14.2 | 14.18 | 13.76 | 13.85 | 13.82 | 13.43 | 14.54 | 14.52 | 14.11 |
| curvature | % | <= 0.10 | 0.1486 | 0.06074 | 0.0627 | 0.1234 | 0.05463 | 0.05612 | 0.1632 | 0.07608 | 0.06778 |
| clamp_leak | nA | <= 20 | 0.01043 | 0.01077 | 0.03866 | 0.01038 | 0.01066 | 0.03849 | 0.01048 | 0.01087 | 0.03883 |
| window | mV | >= 50 | 442 | 330.4 | 159.6 | 412.4 | 287.2 | 127.5 | 433.1 | 374.4 | 195.1 |
| delay | ns | <= 8 | 27.96 | 25.77 | 32.76 | 28.57 | 26.25 | 33.65 | 27.38 | 25.31 | 31.93 |
| glitch (stretch) | fC | <= 3 | 106.5 | 129.7 | 221 | 106.8 | 129.7 | 219.9 | 106.2 | 130.1 | 222.4 |
| module_current | uA | <= 50 | 23.64 | 31.7 | 45 | 24.37 | 32.71 | 46.62 | 22.99 | 30.76 | 43.52 |

| row | unit | limit | tt 27 C, 40 seeds |
|---|---|---|---|
| level_sigma | uA | <= 0.20 | 0.190 |
| offset | mV | <= 13 | 10.25 |

Two rows are missed, curvature and delay, and both stand in signoff/pending. The glitch row is a stretch row, so it gates nothing, and it is missed at every condition.

Against the first module (the table of Simulation speed), the redraw brings the supply at the trimmed tail of ss and 125 C from 59.1 to 46.6 uA and meets the 125 C curvature. It costs delay and glitch, because x and y are now charged with half of the pair currents and drive larger mirror gates, and 3,000 um2 of area for the two-unit loads, the wider tail and the matching sizes. The window at ss and 125 C is 128 mV, against 183 mV for the first module, because the longer loads lower the pair drains.

The curvature misses only at -40 C, where the trimmed tail gives r near 3 and the pair's own compression is close to the row. The delay is set by the rising edge. In the saturated-low state the x clamp holds x well below the MXD level, and x must rise on the copy current before MXO carries current. The glitch is the overshoot of the sink side as the segment enters the saturated-high state, while y moves from its clamp level to the MYD level.

### Pair width

The pair width was swept on the extracted module at every condition, on commit 34999d7 (the redraw before the matching sizes), with the tail reference scaled as 1/W so that the target gm sits near the middle tail code. The table gives the worst figure over the nine conditions, from `signoff sim` of mod_level, mod_dc and mod_tran on copies of the project with the finger width of the pair changed in the layout generator and the schematic.

| pair W/L (two fingers) | curvature % | window mV | delay ns | glitch fC | module_current uA | level_spread % | clamp_leak nA |
|---|---|---|---|---|---|---|---|
| 2.0/4 | 0.42 | 23 | 20.6 | 194 | 58.5 | 1.40 | 0.05 |
| 2.7/4 (chosen) | 0.17 | 278 | 21.4 | 177 | 46.0 | 1.75 | 0.05 |
| 4.0/4 | 0.46 | 442 | 21.9 | 164 | 33.3 | 2.24 | 3.8 |
| 5.4/4 | 0.48 | 463 | 23.2 | 160 | 26.8 | 2.13 | 174 |

A narrower pair runs a larger tail for the same gm, so r rises. Its curvature at -40 C improves, but the overdrive at 125 C closes the window, and the supply passes the 50 uA row that the specification's 600 uA supply row sets. A wider pair runs a smaller tail, so r falls below 3 at -40 C and the curvature and the levels suffer. 2.7/4 is the only width here that meets the supply and the window, and it has the least curvature.

### Clipping node

The x and y nodes swing between the clamp level and the diode level at every transition. In weak inversion the clamp and diode currents have a constant product Ix^2, set by the replica, so the swing from a saturated state to the knee is about n * kT/q * ln(Smax / Ix), where Smax is the largest surplus, and the knee is about Ix wide. Raising Ix shortens the swing but widens the knee, as the probes below show. They were run on edited copies of the extracted netlist of commit 34999d7 at tt 27 C, ss 125 C and ff -40 C.

| replica currents | delay ns | glitch fC | curvature % | level_spread % |
|---|---|---|---|---|
| as drawn | 15.5 to 21.4 | 96 to 177 | 0.08 to 0.17 | 1.7 |
| 4 times | 12.4 to 15.3 | 71 to 113 | 0.22 to 0.30 | 2.6 |
| 16 times | 9.0 to 10.4 | 38 to 46 | 0.65 to 0.69 | 6.8 |

A standing current in both clipping diodes, taken out at `iout` by a matched copy, shifts the knee by the standing current but leaves the same product law in the saturated state, so on its own it trades the same way. The delay row therefore needs a clipping node whose swing does not follow the crossover current, and local wiring of x and y, and it stays open.

## Tail law

The module benches assume that the bias cell delivers a tail reference that rises as T^1.75, which tracks the fall of the pair's beta, so the tail code that gives the target gm moves little over temperature. The bias cell is not built yet. Two laws that a plain PTAT cell could deliver were run against it, with mod_level on the extracted module at the nine conditions and everything else as in the sign-off: a PTAT current over res_high_po, whose resistance the kit models over temperature and over its corners (high at ss, low at ff), and a PTAT current over a resistor that is flat over temperature and corners. Each law gives 2.6 uA at tt and 27 C. The table gives the tail code that the mod_level search needs at each condition, from its unclamped tail scale s as round((s - 0.65) * 63 / 0.7). A code outside 0 to 63 cannot be reached by the tail DAC, and the r rule asks for 8 codes either side of the trimmed code.

| law | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| (T/300.15 K)^1.75, the benches' law | 26 | 24 | 28 | 30 | 29 | 33 | 22 | 20 | 23 |
| PTAT over res_high_po | 9 | 24 | 54 | 20 | 38 | 72 | -1 | 11 | 36 |
| PTAT over a flat resistor | 11 | 24 | 48 | 15 | 29 | 54 | 8 | 20 | 42 |

The runs were made outside CI with `signoff sim` on a scratch copy of benches/mod_level.sp whose tail source takes the law as a parameter (the res_high_po law reads the current of a res_high_po_0p35 of L = 50 um held at 0.5 V), on the module layout of commit d5c491f. From tt and 27 C to ss and 125 C the trimmed tail rises 1.80 times under the T^1.75 law. PTAT over res_high_po needs code 72 at ss and 125 C and code -1 at ff and -40 C, so the tail DAC reaches neither. PTAT over a flat resistor stays inside the DAC, but it leaves only the 8 codes that the r rule asks for at ff and -40 C (code 8) and 9 at ss and 125 C (code 54). This is why the bias cell makes the tail with a constant-gm loop, whose current follows 1/beta as the T^1.75 law does. Note that the codes under the T^1.75 law sit at 20 to 33, below the 25 to 39 that `kenseg size` predicts, because the size device table still models the first module (see signoff/pending).

## Crossings

The benches were run once outside CI on the extracted module of commit 209caf8 at the crossings of the specification's ranges: `signoff sim signoff/module.toml BENCH --corner ff --at vdd=3.135` for mod_level, mod_dc and mod_tran. Slow and cold (ss at -40 C) is one of the nine sign-off conditions. The module has no resistors or capacitors of the kit, so the passive crossings do not apply to it. The cell works at the ff, 3.135 V crossing. Every row that it meets at 3.3 V is met there (the supply is 43.9 uA and the offset sigma 10.2 mV), but the window at 125 C narrows to 75 mV, and curvature, delay and glitch miss there as they do at 3.3 V (0.159% at -40 C, 33.5 ns and 212 fC at 125 C).

## Matching

The saturated levels and the balance were read over 40 fixed seeds of the kit's mismatch models at tt and 27 C, on the extracted netlist, where every finger is a device of its own and gets the mismatch of its own area. The level_sigma row holds the sigma of the step from the saturated-low to the saturated-high level, and the offset row the sigma of the input at which the output crosses zero.

The contributors were found by running the same 40 seeds with the mismatch of one group of devices at a time. Every device outside the group was given a mult of 1e12, which scales its mismatch to nothing and leaves its current alone, because the kit divides the mismatch by the square root of l * w * mult. The groups are named by their gates.

| group | offset mV, redraw | offset mV, matching sizes | step sigma uA, redraw | step sigma uA, matching sizes |
|---|---|---|---|---|
| all devices | 20.50 | 10.25 | 0.366 | 0.190 |
| pair (vinp, vrefp) | 3.70 | 3.34 | 0.000 | 0.000 |
| loads and copies (d1, d2) | 16.47 | 7.83 | 0.252 | 0.089 |
| tail, sinks and tail replica (itail) | 5.93 | 5.88 | 0.145 | 0.096 |
| x mirror (x) | 9.06 | 4.04 | 0.150 | 0.050 |
| y mirror (y) | 0.00 | 0.00 | 0.118 | 0.061 |
| Icut sources and x replica (pc) | 5.69 | 2.45 | 0.102 | 0.043 |
| Icut sinks (icut) | 0.00 | 0.00 | 0.102 | 0.113 |
| cascodes and bias diodes (vcn, vcp, vcpt) | 0.66 | 0.70 | 0.039 | 0.069 |
| clamps, replicas and dummies | 0.01 | 0.00 | 0.000 | 0.000 |

The redraw had W/L 4/2 loads and copies, 1/2 x mirror, 2/2 y mirror, 4/4 tail units and 2/4 Icut sources. The loads and copies carried most of the offset, because a copy error is a fraction of I1, which is about twice Icut at balance. Their length was doubled, which halves the sigma of their current for twice the gate area, and the x mirror and the Icut sources were changed the same way. The price is gate capacitance on d1, d2 and x, which costs about 5 ns of delay each for the loads and the x mirror. The tail units went from 4/4 to 6/6, yet their share of the offset stayed near 5.9 mV. A further run that split the group gave 5.1 mV to the two sinks MKX and MKY, 2.8 mV to the tail and its diode, and nothing to the tail replica MNV, because an error of the x sink is a quarter of Itail that the doubled x mirror carries to the output twice over. The sinks are the next devices to enlarge for the offset. The Icut sinks now carry the largest share of the step sigma, because MNM sets the current of every Icut source, and they are the next devices to enlarge.

The contributor runs used the 40 sample decks of the sign-off runs of commits f98ced2 (redraw) and 209caf8 (matching sizes) with the edited netlists, outside CI. Sigmas are sample sigmas over the 40 seeds.

The reference DAC is sized from these samples by `kenseg size` (the user guide gives the model): plus and minus 93.7 mV for pwl8, 4 coarse bits of 12.5 mV and 4 fine bits of 1.62 mV, with 2% unit mismatch assumed until the DAC units are drawn. The largest shift sigma of any segment is 23.0 mV.

## Mismatch of the first module

The saturated levels of the first module were read on the schematic with the kit's mismatch models, at tt and 27 C, for seeds 1 to 24 (a scratch run outside CI). The step from the saturated-low to the saturated-high level was 3.96 uA with a sigma of 0.40 uA (10%), and the output at balance had a sigma of 0.29 uA, about 24 mV at the input. Neither trim DAC moves the step, so this must be settled before the DACs are drawn. The schematic gives m without mult, so devices with m above 1 got the mismatch of one finger, and the sigma is somewhat overstated.
