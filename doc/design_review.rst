Design review
=============

The converter is built from eight clipped transconductor segments with trim DACs in place of floating gates, a reference ladder fed from the bias cell, and a PTAT-corrected bias cell. Its plan was reviewed against the specification before design work started. Every finding R1 to R13 came with a worked failing case, and the plan was changed to fix it without easing any limit. Cases C1 to C3 came from a second reading of the plan and the specification, without simulation. Findings S1 to S5 came from a review of the plan as revised after the first module was signed off, and T1 to T5 from a review of the plan as revised after the converter was assembled from the extracted cells. C2 has since been checked with a mismatch run of the module schematic, which confirmed it. C1 and C3 concern parts that are not built yet and have not been simulated.

Section numbers refer to A Programmable Piecewise Linear Large-Signal CMOS Amplifier (Thomsen and Brooke). A module sign-off row covers its finding only while ``signoff run signoff/module.toml`` passes it, and the last line of that run is the record. Module figures below come from that run with the 2.6 uA tail reference of the parameter dict, on the layout of commit d5c491f, unless another run is named. The severities of C1 to C3 were set from the numbers of each case.

.. list-table::
   :header-rows: 1
   :widths: 5 7 32 32 24

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - Every drain node had a pfet diode and an nfet diode in series across 3.3 V. Each node then carries 17 to 35 uA of standing current, the output never clips, and the block draws 720 to 990 uA.
     - The pair gets pfet diode loads as in Fig. 4 (Section II-C). Copies of I1 and I2 feed two clipping nodes, X and Y, with exactly one mirrored diode each, and a replica-biased clamp takes the other direction.
     - Module sign-off rows clamp_leak, level_spread and module_current, all met after extraction at the 9 conditions (clamp current at most 0.039 nA, level spread at most 1.69%, supply at the trimmed tail at most 46.6 uA).
   * - R2
     - high
     - After trim the pair curvature is 0.26% of swing at r = 3, against 0.10% in the error budget. At ff and -40 C the trim lowers Itail to about 0.77 of nominal, r falls to 2.3 and the curvature reaches 0.57%.
     - r is held at 3 or more at the trimmed code at every condition (see R9), and the design point moves to r = 5 with Icut at 2 uA and Itail at 10 uA. The extracted module decides the curvature.
     - Module sign-off rows curvature and gm_range_low and gm_range_high. gm_range is met. Curvature is missed at -40 C only (worst 0.163% at ff, -40 C, where r is near 3) and stands in signoff/pending. tests/size_input.test holds the size refusals just past and just inside r = 3.
   * - R3
     - medium
     - A ladder from vdd to vss moves its top tap by 142 mV at 3.135 V. That is more than twice the reference DAC range, and about 3% of error after a trim at 3.3 V.
     - The ladder is fed by iladder from the bias cell, a bandgap voltage over a res_xhigh_po resistor, so every tap is a voltage times a resistor ratio. The tapped ladder of Section III-A is kept, with this feed in place of the supply.
     - Partly. The pwl8 dc bench reads the top tap as a labelled net and prints ladder_margin_mv (473 to 612 mV on the extracted block, 308 mV at ff, 125 C and 3.135 V) and the tap's change with the supply (0.07 to 0.10 V/V, about 13 mV at 3.135 V). The supply_shift stretch row comes with trim.
   * - R4
     - medium
     - A self-biased bias core can rest at zero current. The supply row then passes, and the trim divides a zero error by a zero swing.
     - kbias gets a start-up circuit and a supply-ramp bench with rows on itail and icut. Trim stops with a non-zero exit when the swing is below half of 2 * N * Icut.
     - Not covered yet. kbias brings the ramp bench, and ``kenseg trim`` the zero-swing input test.
   * - R5
     - medium
     - An opened least significant tail DAC leg only coarsens the step. The trim still lands inside 0.5%, the fault is not caught, and an uncaught fault fails sign-off.
     - The fault opens that leg, and a module row holds every DAC step to at least half an LSB. An opened higher leg makes the DAC non-monotonic and fails the same row.
     - Not covered yet. The trim DACs bring the tail_dac module row and the dac_leg_open fault.
   * - R6
     - medium
     - Moving the bias of one follower gives a reference step that follows a square root, 1.6 to 2.5 mV at 27 C and 3.6 mV at 125 C, and only plus and minus 52.6 mV of range at -40 C. The residual error is 0.067% against 0.04% in the budget.
     - A 7-bit DAC steers a fixed total current between the input and the reference follower. The two followers stand in for the floating voltage source of Section II-B, and their shift difference is odd in the steered current, so the step stays near 1 mV.
     - Not covered yet. The trim DACs bring the ref_dac module row at -40, 27 and 125 C.
   * - R7
     - medium
     - Minimum-area followers, sources and mirrors give about 22.5 mV of input-referred offset (sigma) per segment. All eight segments then trim inside plus and minus 60 mV with a probability of only 0.94, under the 0.95 of the Monte Carlo row.
     - The offset budget is 13 mV sigma per segment, which takes about three times the minimum gate area in the followers, the Itail/2 sinks and the output mirrors. The area budget grew to 54,000 um2. ``kenseg size`` now sums the drawn cells and the allowances of the parts not yet drawn to 88,345 um2 for pwl8 and refuses the sizing on it (signoff/pending).
     - Module sign-off row offset over 40 extracted seeds at tt, met at 10.3 mV for the module without followers and DACs, after the loads, copies, x mirror and Icut sources were lengthened (20.2 mV before). The followers and DAC switches come with the shifters and DACs, and pwl8 brings the code_headroom and mc_yield rows.
   * - R8
     - high
     - The CI plan held 55 trims of about 46 s each and two faults that each reran a pwl8 trim. That is about 21 min on two cores before the bandwidth runs, and the 60 min limit would be missed.
     - Faults are caught on module rows or LVS only. One trim stays below 15 s of CPU after the model load, every bandwidth run below 60 s, and the budget is counted in CPU and wall time.
     - Not covered yet. ``.ci/run`` prints the wall time of every step, but the trim CPU benchmark comes with ``kenseg trim`` and the whole flow has not been timed on two cores.
   * - R9
     - high
     - The R2 fix asked for r of at least 3 at every tail code. At code 0 the design point gives r = 2.93 at tt and 27 C, so size would refuse it, and with a PTAT Itail r falls to about 2 at -40 C.
     - The rule and the curvature row apply at the code that the trim reaches at each condition and 8 codes either side, never at codes it cannot reach. The design point moves to r = 5 at the middle code.
     - Module sign-off row curvature, which runs at the target-gm tail setting and 8 steps either side and is still missed (see R2). tests/size_input.test holds the refusal just past and just inside r = 3.
   * - R10
     - high
     - The 46 uA module row and the 506 uA supply budget left out the followers and the Y diode with its output mirror, which carry Itail/2 - Icut twice in a segment saturated high. At 3.3 V input every segment is saturated high and the block draws about 588 uA.
     - The supply is counted state by state at ss, 125 C and 3.3 V input, which gives 552 uA. The module row was set at 60 uA from its worst state, and S1 tightens it to 50 uA at the trimmed tail.
     - Module sign-off row module_current, met at 46.6 uA or less at the trimmed tail. The pwl8 supply_current row is pending.
   * - R11
     - medium
     - The clamp_leak row read the clamps in the active state, where the Y clamp conducts by design (2 uA at balance). The Y clamp was never read where its own diode conducts.
     - clamp_na is the larger of the X clamp current in the active and saturated-high states and the Y clamp current in the saturated-high state. The Y clamp is sized for Icut + Itail/2.
     - Module sign-off row clamp_leak, met.
   * - R12
     - medium
     - The root term of Vmax is printed with a plus sign (Section II-C). A diode load gives 3.20 V and the printed form 3.70 V, 16% apart, so the 20% prediction test passes and size reports 500 mV of margin for segment 8 where there is none.
     - Vmax is coded with the sign that a diode-connected load gives, and the code says why. An equations test holds Vmin, Vmax and the follower shift against ngspice operating points within 1%.
     - The equations test holds Vmin, Vmax and the follower shifts against ngspice operating points at tt and 27 C within 1% (0.51%, 0.28%, 0.50% and 0.13%), and the beta_swap fault of signoff/module.toml must fail it. The module window row measures the margin on the extracted cell.
   * - R13
     - high
     - A clamp current read as a device current fails on the extracted netlist, where devices are renumbered. The ngspice error then voids every mod_dc figure and the module sign-off fails.
     - The clamps draw from their own pins, vdd_clamp and vss_clamp. Benches read pin currents and labelled net voltages only, the ladder margin included.
     - Module sign-off rows, which all run on the extracted netlist and read only pin currents. The pwl8 dc bench reads the ladder margin on the labelled top tap, tap8, of the extracted block.
   * - C1
     - high
     - The dc, bw and hd3 benches run at mid-scale codes. At ss and 125 C the dc bench then sees Itail of 13.3 uA where the trim sets 17.1 uA, and reads 91 uA low, so a block that draws 680 uA when trimmed passes the 600 uA row. At ff and -40 C the bw bench runs near 7.8 uA instead of about 6 uA and reads fast.
     - Partly fixed. The pwl8 dc, bw and hd3 benches run at the tail codes of the parameter dict for their corner and temperature, and fail when the dict lacks them. The codes that trim finds replace them when trim exists.
     - tests/pwl8.test holds the failure on a missing code. The case stands in signoff/pending until the benches run at trimmed codes.
   * - C2
     - high
     - A segment's step height is the X mirror current less the Y mirror current, built from paths carrying 2 to 10 uA. With 1% mismatch in each, the step has a sigma of 0.147 uA (3.7%), and neither DAC trims it. After four steps the output is 0.21 uA sigma off the endpoint line, 0.65% of swing against 0.10% in the budget, and moving the references to absorb it costs 17.5 mV sigma on top of the 13 mV offset.
     - Still open. A 24-sample mismatch run of the module schematic (tt, 27 C, mismatch models, seeds 1 to 24, saturated levels read at plus and minus 0.45 V) gave a step of 3.96 uA with a sigma of 0.40 uA (10%), nearly three times the case's estimate, and an output offset at balance of 0.29 uA sigma (about 24 mV at the input). Note that the schematic carries m without mult, so devices with m above 1 were given the mismatch of one finger, which overstates the sigma somewhat. Either a per-segment step trim is added, or the mirrors and the reference DAC range are sized for the accumulated error. An eight-segment Monte Carlo must decide before the DACs are drawn.
     - Partly. The redrawn module's step sigma is 0.19 uA (4.7%) over 40 extracted seeds, held by the module level_sigma row, and ``kenseg size`` sizes the reference DAC range for it from the samples (plus and minus 94 mV for pwl8). The case stays in signoff/pending until the pwl8 mc_yield and code_headroom rows cover it.
   * - C3
     - medium
     - The 10 us supply ramp injects about 33 nA through 100 fF into the bias core, which can start a core whose start-up circuit is too weak or disconnected, so the bench passes. A ramp of 10 ms injects 33 pA, and the core can stay at zero current.
     - Not fixed yet. kbias needs a ramp of at least 10 ms from the zero-current state at every corner and crossing, and a fault that disconnects the start-up circuit and must fail that bench.
     - Not covered yet. kbias brings it, and the case stands in signoff/pending.
   * - S1
     - high
     - With gm trimmed by the tail, r follows 1/beta, so r at ss and 125 C is about 2.8 times r at ff and -40 C. Holding r at 3 at ff and -40 C puts Itail near 19 uA at ss and 125 C, where a module with 1:1 copies draws at least 3 * Itail + Icut, about 60 uA, and eight of them take the block to 615 uA. The pair overdrive there narrows the window to about 0.5 V.
     - The copies into the clipping nodes run at half the pair currents, with the sinks, the Icut sources of x and y and the output mirrors scaled to match, so the module draws about 2 * Itail + Icut. The module_current row is read at the trimmed tail and held to 50 uA. The pair size is chosen by a sweep of the extracted module at every condition.
     - Module sign-off rows module_current (met, 46.6 uA or less), window (met, 127 mV or more) and curvature (missed at -40 C, 0.163% at worst, pending), and the pair width sweep of the module guide on commit 34999d7, where only 2.7/4 meets both supply and window.
   * - S2
     - high
     - ngspice drops the temperature coefficient of res_xhigh_po, so an Icut set with it reads flat in sign-off but rises about 17% from 27 to 85 C in silicon, about 8.5% of swing against the 2% tempco row.
     - res_xhigh_po is used only where ratios cancel its coefficient (ladder, shifter drops, DAC units), and every absolute current of the bias cell is set with res_high_po, whose coefficient ngspice applies.
     - Not covered yet. kbias brings its benches over temperature and the res_high_po model test, and stands in signoff/pending.
   * - S3
     - high
     - A peak-departure glitch row of 0.16 uA at the 1 MHz slope was out of reach, because a clipping diode that turns on from the 20 nA of its clamp leaves about 0.4 uA after the best delay is removed, and a peak is not a harmonic amplitude.
     - The glitch row holds the charge of the departure per transition to 3 fC, from the hd3 row (14 crossings a period, at most 2 * f * q each), as a stretch row. The delay row stays the gate.
     - Module mod_tran glitch_fc, a stretch row missed at every condition (106 to 222 fC), held against the hand calculation of a triangular glitch in the mod_tran tests. The delay row is missed (25.3 to 33.6 ns) and pending. The pwl8 hd3 bench is not built.
   * - S4
     - medium
     - An 8-bit binary reference DAC has a mid-scale carry with a sigma of 16 unit sigmas. Units that fit give about 10% sigma, non-monotonic codes in a quarter of the DACs and steps near 10 mV, which a nominal run would not see.
     - The reference DAC is a coarse and a fine part with overlapping ranges, and trim tries both sides of every coarse boundary. The ref_dac row runs over 40 fixed seeds as well as at every condition.
     - The split is computed by ``kenseg size`` from the module's mismatch samples (4 coarse bits of 12.5 mV and 4 fine bits of 1.62 mV for pwl8, at an assumed 2% unit mismatch), and tests/refdac.test holds the model. The reference DAC and its row are not drawn yet and stand in signoff/pending.
   * - S5
     - medium
     - The CI table counted too little for the pwl8 transients and assumed two busy cores where one sign-off kept 1.3 busy, and it assumed a 30-fold speed-up of the dc sweeps under the kit's HSPICE mode that no run had shown. Trim's op sweeps run in the same mode.
     - The dc sweeps keep their continuation under that mode (an event-driven instance in every module simulation), mod_dc is split so that a fault reruns only its own sweeps, and .ci/run runs the tests and the sign-offs side by side.
     - In a clean-clone CI run on two cores of commit 566161f, the module sign-off took 497 CPU seconds with its 40-seed mismatch rows, against 42 CPU minutes before the change, and CI took 363 s of wall time. tests/continuation.test holds the continuation on the schematic. pwl8 joins CI after one trim and one bw run are timed.
   * - T1
     - high
     - The CI table came to 128 CPU-minutes on the slower machine, past the 60-minute limit on two cores, and a stepping trim search at 15 s buys fewer DC points than its own error check needs, so 55 trims would take at least 68 CPU-minutes.
     - Trim solves each segment's two codes from two short sweeps and checks the error densely only near the breakpoints and centres. The bw bench runs 10 MHz and one more frequency. A stand-in of the trim search is timed on the extracted pwl8 before the DACs are drawn, and the CI budget is rewritten from it.
     - Partly. The stand-in of the trim search on the extracted pwl8 (pwl8 guide, Trim cost) takes 37.4 s of CPU after the load with one quasi-static transient and 791 s with DC sweeps, so the 15 s budget is missed and 55 trims would take 38 to 50 CPU-minutes; the case stands in signoff/pending. The pwl8 dc, bw and hd3 benches run in CI on the extracted block, and the closing note of each change gives the two-core time of a clean clone.
   * - T2
     - medium
     - Eight input loads at twice 60 fF times 84.8 V/us need 81 uA against the 60 uA input-cell allowance, and eight modules at the 50 uA module_current row would draw 400 uA against 320 uA, so a converter that meets every own row could draw 622 uA.
     - The input load is the measured 25 to 32 fF of the module plus its route, and eight loads fit 60 uA while each stays below 44 fF. The modules never sit in their worst states at one input, so the supply row on the converter's dc bench judges the total, split by part.
     - The pwl8 dc bench, whose supply_current figure and split by part (modules, input cells, reference cells, ladder, bias) are in the pwl8 guide. The input cells are resized by slew with the shared shifter bias, which is not done yet.
   * - T3
     - high
     - The trimmed tail at ss and 125 C is 1.7 times its tt, 27 C value and the tail DAC tops out at 1.35. A PTAT current over res_high_po needs code 61 of 63, and over a flat resistor code 54 with about 4% of gm margin, so only the module benches' assumed T^1.75 law passes.
     - The tail comes from a constant-gm loop on a replica of the pair nfet with res_high_po, so Itail follows 1/beta. The kbias bench prints its law beside the assumed one, and a seventh tail bit is the fallback.
     - Partly. mod_level on the extracted module at the nine conditions with the two PTAT laws (module guide, Tail law): PTAT over res_high_po needs code 72 at ss, 125 C and -1 at ff, -40 C, out of the DAC's reach, and PTAT over a flat resistor needs codes 8 to 54. The kbias bench is not built.
   * - T4
     - medium
     - The bw bench interpolated f3db in log f between 10 and 20 MHz. Readings of -3.5 dB at 10 MHz and -2.9 dB at 20 MHz cross -3 dB at 17.8 MHz, so the 10 MHz row would pass while the output is 3.5 dB down at 10 MHz. The 20 MHz run settled for one period, while y takes about 75 ns to fall.
     - f3db is the first crossing of -3 dB from the low-frequency side. 10 MHz runs first, then 20 MHz above -3 dB or 5 MHz below, and a 20 MHz reading still above -3 dB gives 20 as a lower bound and says so. Every run settles for a count of periods spanning at least 150 ns.
     - tests/converter.test gives those two readings in both orders and reads an upper bound of 10 MHz, and with a 5 MHz reading added a crossing below 10 MHz. tests/pwl8.test runs the bw bench on an ideal converter with a first-order lag at 14 and 7 MHz, and on a real RC low-pass held against its ac analysis.
   * - T5
     - medium
     - The placement counted the reference drop as a lever, but the tap sits at the centre less the drop, so the shifted reference is the centre plus the input shift whatever the drop. Sharing input cells then has no device behind it, and the budgets counted seven input loads where eight segments each need a follower.
     - The drop is sized for the tap range and the reference DAC only, and the budgets count eight input loads. The second placement study places all eight segments with the nfet module and seven input cells, segments 6 and 7 sharing one np cell.
     - The placement study on the extracted cells (placement guide), and the pwl8 schematic, which wires segments 6 and 7 to one np input cell and every ladder tap to its reference cell as the study places them (tests/schematic.test).
   * - M1
     - medium
     - Mismatch of the iladder mirror and ladder bars scales every tap, and with the shifter cells moves segment centres beyond the 93.7 mV refdac range.
     - Range set when the DACs are drawn.
     - pwl8 mc_yield, open in signoff/pending.
