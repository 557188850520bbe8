# Kenseg user guide

Kenseg sizes the piecewise-linear converter from a target function. You run it as `bin/kenseg` under tclsh 8.6 with tcllib, and `bin/kenseg help` lists every command with its options.

## Sizing a configuration

The two standard sizings are run like this:

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3
    bin/kenseg size -fn arctan -segments 12

Size places the breakpoints of the target at equal output steps, because every segment clips at the same Icut. It then sizes each segment for its slope, chooses its follower chain from a placement sweep, finds the tail trim code at tt, ss and ff and -40, 27 and 125 C, and checks the rules below. When every rule holds, it writes designs/NAME/NAME.params, a Tcl dict whose first line names the command that made it. NAME defaults to pwl, atan or exp followed by the segment count.

| option | default | meaning |
|---|---|---|
| -fn | required | linear, arctan or exponential |
| -vin | 0.3:3.0 | input range in V |
| -segments | 8 | segment count |
| -vdd | 3.3 | supply in V |
| -icut | auto | Icut in uA, auto gives 16 uA over the segment count, so the swing stays 32 uA |
| -r | auto | Itail/Icut at tt, 27 C and the middle tail code, auto takes the lowest value in 0.1 steps that holds the r rule |
| -supply-max, -area-max | 600, 60000 | supply row in uA and area row in um2 |
| -samples | designs/module/mod_level.samples | module mismatch samples that size the reference DAC |
| -areas | designs/module/module.areas | drawn cell areas that the planned area is summed from |
| -draft | off | write the params file with its refusals recorded and exit 0 |

The targets are the linear, arctan and exponential functions of the paper, mapped from its 5 V rail onto the configured supply and scaled so that the input range gives the full swing. The output levels of the breakpoints stay at equal steps, and size moves each breakpoint along the input to lower the inherent error of the piecewise-linear fit, which no trim can remove. It prints that error as a share of the output swing and, through the inverse of the target as the paper measures it, as a share of the input range. For the arctan target the input figure is 0.76% with 8 segments and 0.39% with 12.

`bin/kenseg show -params FILE` prints a summary of a params file. The bench, trim and signoff commands are listed by help but are not built yet, and they exit non-zero.

## Rules

Size refuses a sizing, naming the segment and the condition, in these cases:

| rule | limit |
|---|---|
| r at the tail code that the trim reaches, and 8 codes either side within 0 to 63 | at least 3 |
| window margin of every segment at every corner and temperature | at least 50 mV |
| planned supply current, at the largest trimmed tail current | the supply row |
| planned area, drawn cells and allowances (below) | the area row |

The tail code is modelled as a scale of 0.65 to 1.35 over codes 0 to 63 on a reference that follows (T / 300.15 K)^1.75. A target gm that no code reaches is refused as well.

## Planned area

The planned area is the sum of the drawn cells that the sizing uses, at the areas in designs/module/module.areas, and of allowances for the parts not drawn yet. The cells are one module per segment, one input shifter cell (shin_KIND) per input group of the placement study and one reference shifter cell (shref_KIND) per segment, and the allowances are 800 um2 per segment for the tail and reference DACs, 2,000 um2 for the ladder, taps and filter capacitors, and 8,000 um2 for the bias distribution, pins, supply straps and spacing. A segment that the placement study refuses, and every segment under `-placement none`, is counted with the largest drawn input cell and the largest drawn reference cell, and size names those segments and cells in the line that prints the planned area with its split into modules, shifter cells and allowances. The split also goes into the `area_split` entry of the params dict.

The area table is written from the report of the last module sign-off:

    signoff run signoff/module.toml
    tclsh tools/areas.tcl build/signoff/module/report.json designs/module/module.areas

The tool fails when the report is missing or is not JSON, or lacks the area of a cell that signoff/module.toml lists. Size fails on a missing table, a line that is not a cell and a positive area, and a cell that the sizing uses but the table does not list.

## Reference DAC

Trim places the reference of every segment on the endpoint line, so unequal step heights and offsets of the modules are paid in reference DAC range. Size reads the module mismatch samples (one line per seed with the step height in uA and the input-referred offset in mV), builds 4,000 converters of N segments from them with a fixed seed, and computes for each the shift that moves every segment centre onto the endpoint line. The range is the largest mean plus four sigma of any segment's shift, and at least 60 mV. The coarse and fine split then takes the largest fine step whose worst step at three sigma of its mid-scale carry stays at 2 mV, and the coarse step whose worst step stays below the fine range while the coarse part spans the whole range, with the fewest units. The unit mismatch is assumed at 2% until the DAC units are drawn. Size writes all of it into the `refdac` entry of the params dict, with the step sigma of the samples rounded up to 0.01 uA as `level_sigma_ua`, which the module's level_sigma row must hold.

The samples file is written from a mismatch run of the extracted module:

    signoff sim signoff/module.toml mod_level --corner tt --samples 40
    tclsh tools/mismatch_samples.tcl build/signoff/module.sim.mod_level/spec/mod_level designs/module/mod_level.samples

The range model is in lib/kenseg/refdac.tcl, and tests/refdac.test holds it against hand figures and holds its sigma against an enumeration of every pair of samples.

## Equations and the beta convention

The module equations are in lib/kenseg/equations.tcl, one procedure each. Beta is defined by I = beta * (Vgs - Vth)^2, with Vth as the sky130 model reports it at the operating point, and it is measured at the device's own design current. With this convention the paper's Vmin and Vmax hold as printed, with Itail/beta1 for the tail at Itail and Itail/(2 * beta2) for a pair device at Itail/2, and the paper's gm = 2 * sqrt(beta * I) is the gm of one device at current I. The segment slope is half the device gm at Itail/2, because the module sinks (I1 - I2)/2. The model's own gm is lower than 2 * sqrt(beta * I) (0.93 of it for the pair at tt, 27 C), so size multiplies by the measured ratio (gm_ratio in the device table).

Two printed equations are not used as printed. Vmax subtracts the load root term, because the pair drain sits at Vdd - Vsg of a diode-connected load. The window form of max(Itail) is the exact inverse of Vmin, because the printed form drops the cross term of the two roots.

The device table lib/kenseg/devices.tcl is written by `tclsh tools/devices.tcl` from ngspice sweeps of the drawn devices. Rerun it after a change of device sizes or models.

## Placement study

`tclsh tools/placement.tcl` sweeps the extracted module window and the extracted level shifter cells in ngspice at every corner and temperature, places every pwl8 segment on a shifter kind, shares an input cell between neighbours where one kind places both, and writes designs/pwl8/pwl8.placement and doc/placement.md. Give it a configuration name (`tclsh tools/placement.tcl atan12`) to place another sizing, which writes only its .placement file. It reads the trimmed tail codes from the configuration's params file and the netlists from build/extracted, so you run size with -draft, `make all` and `signoff extract` first. It takes about four minutes, and `-reuse` reads the last run's sweeps again. Size reads designs/NAME/NAME.placement where it exists (or the file given by -placement), takes each segment's shifter kind, tap and input-path gain from it, and turns the study's refusals into its own.

## Converter schematic and benches

After size and the placement study, write the converter schematic and the bench parameters, then build the netlists:

    tclsh tools/schematic.tcl pwl8
    tclsh tools/bench_params.tcl pwl8
    make netlist

The first writes xschem/pwl8.sch and xschem/pwl8.sym, with one module of the segment's pair width, one reference cell and one ladder tap per segment and one input cell per input group. The second writes designs/pwl8/pwl8.bench.spice with the tail reference, Icut, the gm target and the length of the bench's ladder reference resistor. `signoff run signoff/pwl8.toml` then runs the dc, bw and hd3 benches of doc/pwl8.md at the nine conditions, and `signoff sim signoff/pwl8.toml bw --corner tt` runs one of them while you work.

## Prediction

The table below was made by `tclsh tests/all.tcl prediction.test` in the CI run of commit 7dd73da, against sweeps of the redrawn module schematic at 27 C. No figure misses the 20% tolerance, so the list of misses is empty.

| corner | gm, size | gm, ngspice | error | Vmin, size | Vmin, ngspice | error | Vmax, size | Vmax, ngspice | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.623 uA/V | 12.100 uA/V | -3.9% | 1.644 V | 1.560 V | +5.4% | 3.225 V | 2.960 V | +8.9% |
| ss | 11.375 uA/V | 11.807 uA/V | -3.7% | 1.683 V | 1.600 V | +5.2% | 3.189 V | 2.920 V | +9.2% |
| ff | 11.866 uA/V | 12.389 uA/V | -4.2% | 1.605 V | 1.520 V | +5.6% | 3.262 V | 2.980 V | +9.4% |

Size still models the first module's devices (W/L 4/2 loads and 2/4 tail units), so its Vmin reads about 85 mV above the redrawn module, whose wider tail units need less headroom. Vmax is predicted about 0.25 V high at every corner, so the square-law window of size reaches higher than the swept one. The placement study uses the swept window for that reason.

## Tests

| suite | holds |
|---|---|
| equations.test | every equation against hand figures, with unequal beta1 and beta2 in both orders, and Vmin, Vmax and both follower shifts against ngspice operating points within 1% |
| targets.test | targets, inverses, breakpoints and the inherent error against hand figures |
| params.test | the committed params files of pwl8 and atan12 against a rebuild |
| size_input.test | every refusal just past and just inside its limit, and bad input |
| areas.test | the area table tool and the planned area against a hand sum |
| prediction.test | size's gm, Vmin and Vmax against sweeps of the module schematic at tt, ss and ff, 27 C, within 20% |
| refdac.test | the reference DAC range model against hand figures and a second computation |
| measure.test | the bench measurement helpers on hand-made sweeps |
| mod_dc.test, mod_tran.test | the module benches on an ideal behavioural module with known figures |
| continuation.test | the dc sweep continuation under the kit's HSPICE mode on the module schematic |
| schematic.test | the committed pwl8 schematic against a rebuild, the ladder and the module variants against hand figures, and the wiring of the pwl8 netlist against the placement |
| converter.test | the Fourier, bandwidth, harmonic, dynamic-error and endpoint-error code of the pwl8 benches against hand figures |
| pwl8.test | the pwl8 benches on an ideal converter with known lags, delays and harmonics, an RC low-pass held against its ac analysis, and hand-made dc tables |
| layout.test | the pwl8 layout generator on a two-segment fixture and the port labels of the drawn pwl8 |
| layout_report.test | the area split, gate area and wiring capacitance of tools/layout_report.tcl against hand figures |
| trim_cost.test | the reference stand-ins, the search plan and the worst difference of the trim cost study |

The prediction sweeps read Vmin where the pair current falls 2% below its value at 2.45 V common mode, and Vmax where the slope at balance falls 2%. The prediction and schematic tests need the netlists, so `make test` builds them first.

A check named in tests/cases/misses.txt is a listed miss. It still runs, and when it misses it prints MISS and does not fail the run. The runner prints the misses of the run before its closing line.
