# CLASP

CLASP is a Tcl driver for a three-way study of subthreshold CMOS voltage
references on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_xhigh_po,
cap_mim_m3_1). Each rival is drawn in xschem, simulated by ngspice on the
kit's model library over corners and temperature, laid out by a Magic Tcl
script, signed off (Magic's full DRC deck, netgen LVS, extraction with
parasitic capacitance, the benches re-run on the extracted netlist) and held
against one specification: the CLASP study brief, section "binding and
stretch rows of the specification".

The three rivals come from the thesis "The Design and Implementation of an
Ultra Low Power and Small Area CMOS Voltage Reference Based on MOSFET
Operated in Weak Inversion Region", chapter 3: anvr (section 3.2), npvr
(section 3.3) and npcvr (section 3.4). Each rival was drawn first in its
thesis form, then redesigned within its class after CLASP's benches showed
what the thesis forms miss (line sensitivity near 100 %/V, picoampere
branches at 1.0 V and -40 C, no start-up): each rival's design attempts,
the thesis form first, are schematics in `xschem/attempts/` recorded with
their five-corner bench figures in `docs/<rival>-attempts.md`, and the best
attempt is the rival's cell (`xschem/<rival>.sch`: anvr attempt 5, npvr
attempt 9, npcvr attempt 6). Built so far: the three cells and their
attempts; the hand analysis of the thesis forms (`size`: the thesis's
weak-inversion equations on device parameters swept from the kit, held
against ngspice within 20 %); every bench (tempco, supply, PSRR, start-up)
for all three and for a netlist or schematic of the user's own; npvr taken
end to end through `layout` and `signoff`. What is not built yet is printed
by `tclsh clasp.tcl unmet` and listed at the end of this page.

## Set up and run

On a fresh machine of this project's kind (the EDA tools xschem, ngspice,
Magic and netgen on PATH, the kit at `$PDK_ROOT/sky130A`, default
`PDK_ROOT=/opt/pdk`), from the repository root:

Main job (the hand analysis and every bench of every drawn rival; layout,
DRC, extraction, LVS and the post-layout benches of every rival with a
layout; the unmet list):

    make setup study

Tests:

    make setup test

`make setup` installs the Debian packages the driver and its tests use
(tcllib, patch, make; every package named is served as named) and checks
that each EDA tool is on PATH, naming any that is missing. `make test` runs
`tclsh tests/all.tcl`, which runs every `tests/*.test` as a process of its
own, four at a time, and ends with the line `N passed, N failed`. Each test
file also runs alone: `tclsh tests/<area>.test`. `tests/spec.test` reads the
study brief from `../shared/references/` beside the repository (or from the
file named by `CLASP_BRIEF`).

## Commands

`tclsh clasp.tcl <command> ...` (clasp.tcl only dispatches: each step is a
Tcl file in `tcl/`).

| command | what it does | state |
|---|---|---|
| `size <rival> ?-vdd 1.2? ?-itotal 200n? ?-corner tt? ?-sch FILE.sch?` | the hand analysis of the thesis's form (`docs/size.md`): each device of the schematic swept alone in ngspice at the corner and at -40, 27 and 125 C for its slope factor, threshold and its temperature slope, specific current and Early voltage; the thesis's equations (each term printed); W and m of each device (and R1's length) for the branch currents to sum to -itotal at -vdd and 27 C with the temperature slope of VREF zero, beside the schematic's; what the analysis implies for rows 1, 3, 4, 5; the slope of V_PTAT, the supply gain, the supply current and VREF held against ngspice on the sized netlist, each within 20 %, else a miss and exit 1. `-sch` applies the equations to another schematic of the rival's form (e.g. `xschem/attempts/npvr_thesis.sch`). On a cell that is not the thesis's form (the redesigned cells) it says plainly, term by term, that the equations do not cover it, writes `coverage.csv` and exits 1; the unmet list carries the hand analysis of that cell as not built | built for the thesis forms; not covering the redesigned cells |
| `bench <rival> tempco ?-corners {tt ff ss sf fs}? ?-tstep 5? ?-order up\|down?` | the xschem bench `xschem/tb_tempco.sch`, netlisted in batch, one ngspice process (one model load, one thread) per corner, corners in parallel: VREF at 27 C and the box-method coefficient at 1.2 V (row 2), the greatest supply current at 1.8 V (row 1), -40 to 125 C; each temperature sweep runs both ways (-40 to 125 C and back) in that process, and rows 1 and 2 are judged on the operating state, the state continuous with 27 C (`tcl/sweeps.tcl`); `-order` only says which way ngspice runs first and changes no figure; worst corner of each row | built (anvr, npvr, npcvr) |
| `bench <rival> supply ?-vstep 0.01? ?-order up\|down?` | `xschem/tb_supply.sch`: VDD swept 0 to 1.8 V and back at 27 C per corner, row 3 and stretch row s4 on the operating state traced from 1.8 V; row 3, line sensitivity = \|VREF(1.8) - VREF(1.0)\| / VREF(1.4) / 0.8 V in %/V; stretch row on 0.8 V operation, read as the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (both in `tcl/spec.tcl`) | built (anvr, npvr, npcvr) |
| `bench <rival> psrr ?-ppd 10?` | `xschem/tb_psrr.sch`: 1 V of AC on VDD, 4 pF on VREF, 1 Hz to 1 MHz at VDD 1.0, 1.2 and 1.8 V (the project's supplies: the brief names none) and 27 C per corner; row 4 = least PSRR at 1 MHz over the supplies, stretch row on PSRR at DC = least at 1 Hz | built (anvr, npvr, npcvr) |
| `bench <rival> startup ?-tmax 0.5u?` | `xschem/tb_startup.sch` at 1.0 V, -40 and 125 C, per corner, with row 4's 4 pF on VREF (the one load the specification names; `clasp::spec::startup_load`): the final value is the regulating state at 1.0 V, found by continuation of the operating point from 1.8 V down to 1.0 V in 10 mV steps; a plain .op at 1.0 V more than 1 % away (VREF or supply current) is another DC state, printed beside it and listed as a finding; a cell whose VREF at 1.0 V on that branch lies outside row 3's limit of its VREF at 1.8 V "does not regulate" (row 5 missed); the transient from all nodes at 0 V with VDD ramped 0 to 1.0 V in 10 us to 400 us; row 5 = time after which VREF stays within 1 % of the final value, "does not start" or "does not regulate" (misses). The equilibrium proof holds each node of a copy of the cell (flattened through its sub-cells) where the zero-current state puts it (a node on pfet gates and on no nfet gate at VDD, every other node at VSS) and passes when every holding source and the copy's supply carry under 1 % of the operating current. Start-up robustness, printed and gating nothing: ramps of 1 us, 10 us, 1 ms and 10 ms, brown-outs of the running cell to 0, 0.3 and 0.5 V (1 us edges, 20 us low); each recovers when VREF is back within 1 % within 200 us of the supply being back at 1.0 V; a case that does not is a finding on the unmet list (`robustness.csv`, `findings.csv`) | built (anvr, npvr, npcvr) |
| `bench <name> <bench> -dut FILE ?-cell CELL? ...` | any bench on a SPICE netlist of the user's own whose subcircuit (default: the name) has ports VDD VREF VSS and may instantiate sub-cells of the same file, schematic view; judged against the same rows; results in `<build>/<name>/bench/<bench>/dut/`; a file without that subcircuit or with other ports is bad input (exit 2, no folder made) | built |
| `bench <name> <bench> -sch FILE.sch ...` | any bench on an xschem schematic of one's own (a design attempt), netlisted in batch with the symbol beside it; results in `<build>/<name>/bench/<bench>/schematic/` | built |
| `layout <rival>` | `layout/<rival>.tcl` in Magic draws the cell from the sizes in the schematic's netlist and writes `.mag` and GDS into the build folder | built (npvr) |
| `signoff <rival> ?-corners {...}?` | layout (Magic Tcl, .mag and GDS); KLayout's deck `sky130A_mr.drc` (feol, beol, offgrid; zero items) on the GDS; the GDS read back by a fresh Magic process (`tcl/gds.tcl`: a GDS that is missing, cut short or read with any warning fails); on the read-back cell Magic's full DRC deck (zero errors; the detail gives the error boxes and the rules beside Magic's count) and the extraction (LVS netlist, and a netlist with parasitic capacitance; any Magic warning, e.g. one label on two unconnected nodes or two ports shorted, fails it); netgen LVS with the kit's setup, inside a parent cell so the port order is compared; every bench (tempco, supply, psrr, startup) on the extracted netlist at all five corners; rows 1 to 6 judged (only when every check passed), stretch rows s4 and s5 recorded; a report in `reports/<rival>-signoff.md` and a datasheet in `docs/<rival>.md`, rewritten only by a run whose checks all passed | built (npvr) |
| `unmet` | the one list: binding rows not met, items of the study brief not built, listed test misses; checks the ledger of rows once met | built |
| `mc`, `compare` | Monte Carlo, the three-way table | not built |

Two runs of a sweep point more than 0.5 % of VREF apart are two DC states.
Other states, undecided points and ngspice's transient-op fallbacks
(located per point by a 1 V / 1 ohm / 1 H marker loop in the bench, checked
against the log's "Transient op started" notes per sweep) are printed and
written to `findings.csv`. A binding row left without a figure stops the
bench (exit 1, the run kept in `.failed`); a stretch row is printed "not
measured" with the reason and has no line in `rows.csv`.

The shell splits `-corners {tt ff ss sf fs}` into words; the driver joins
them back. `bench` exits 0 once the bench ran and every figure was read, and
prints each row's verdict at each corner (the rows gate the design
post-layout, in `signoff`). Exit codes: 0 done and every gate of the step passed; 1 a gate
missed or a step could not run to its end; 2 bad input (unknown command,
rival, bench, corner or option, a bad number, a missing tool or file, a kit
that is not found, e.g. `PDK=nokit`). Each error is one line on stderr.

## Where outputs go

Every run writes under the build folder: `build/` in the repository (git
ignores it), or the folder named by `CLASP_BUILD`.

- `<build>/<rival>/size/`: `report.md` (the printed analysis),
  `crosscheck.csv` (`rival,quantity,hand,ngspice,difference,verdict,run,date`),
  `sizes.csv` (schematic and sized W, L, m), `sized.spice`, the ngspice
  folder of the cross-check; `<build>/size/params/<corner>/` caches the
  device sweeps.
- `<build>/<rival>/bench/<bench>/schematic/` (`dut/` for `-dut`): one
  folder per corner (per corner and temperature for `startup`: `tt_m40`,
  `tt_125`) with the ngspice deck, the cell (`cell.spice`) and its wrapper
  (`dut.spice`), the log and the data; `figures.csv` (the bench's figures
  beside ngspice's own `.meas` of the same runs), `rows.csv` (each row the
  bench measures, per corner, in the format of the signoff's figures file),
  `findings.csv` (`rival,bench,view,corner,condition,finding,run,date`:
  what the bench saw that gates no row but stands on the unmet list: another
  DC state, a start-up case that does not recover; the header alone when it
  found nothing), `<bench>.md`; the tempco and supply benches write per
  corner `tempco_<V>_up.txt`, `tempco_<V>_down.txt` and `supply_up.txt`,
  `supply_down.txt` (x, VREF, x, current, x, marker), and their
  `figures.csv` also holds the `.meas` of the run down (`meas_*_down`),
  the figures of each run alone (`up_*`, `down_*`), `other_states`,
  `unsettled_points` and `fallbacks`; the start-up bench also writes
  `robustness.csv` (each ramp and brown-out case per corner and temperature:
  its verdict, time and ngspice's `.meas`), and each of its run folders
  holds `cont_all.txt` (the continuation from 1.8 V down to 1.0 V, every
  vector named), `op_all.txt`, `held.spice` (the equilibrium proof's copy)
  and `robust.spice` (the robustness cases' control block).
- A failed run's message names the folders as they are after the run
  (`<view>.failed`), never the private folder it ran in.
- `<build>/<rival>/layout/`: the `.mag` cells, the GDS, the Magic log.
- `<build>/<rival>/signoff/`: `steps.csv` (each step's verdict),
  `figures.csv` (`rival,row,corner,value,unit,verdict,run,date`, values in
  base units), `report.md`, `datasheet.md`, and the layout, DRC report,
  extracted netlists, netgen report and the post-layout benches of the run
  (`bench/<bench>/`).
- A run is written into a private folder first and moved into place only
  when it completes, so a failed run never overwrites what an earlier run
  wrote; a run that could not complete is kept beside it as `<name>.failed`.

No GDS, waveform or extraction file is committed: each is made at run time.

## Design files

- `xschem/<rival>.sch`, `<rival>.sym`: the cells, each the best of its
  rival's design attempts (kit symbols nfet_01v8, pfet_01v8,
  res_xhigh_po_0p35 in anvr, cap_mim_m3_1 in anvr and npcvr). Start-up
  transistors are named MS... (the start-up bench leaves them out of its
  least-branch figure).
- `xschem/attempts/<rival>_thesis.sch` (the thesis form, attempt 1) and
  `<rival>_a<N>.sch`: every design attempt, each with its symbol, so that
  its figures can be remade with `bench ... -sch`; `docs/<rival>-attempts.md`
  records what changed and why, the worst-corner figure of rows 1 to 5, the
  least branch current at 1.0 V and -40 C and the runs (the unmet list
  reads it: `tcl/attempts.tcl`). `docs/<rival>-sizing.md` holds the hand
  analysis of the thesis forms.
- `xschem/tb_tempco.sch`, `tb_supply.sch`, `tb_psrr.sch`, `tb_startup.sch`:
  the benches, each around `xschem/dut.sym`, whose netlist is
  `.include dut.spice`. CLASP writes `dut.spice` for each run as
  `.subckt dut VDD VREF VSS` around the cell under test (a rival's
  schematic or extracted view, or a netlist of the user's own), so every
  bench runs every view with one port order. Each `.control` block prints
  ngspice's own `.meas` of the figures (`CLASP-MEAS` lines), which the tests
  hold against CLASP's figures from the same runs.
- `layout/npvr.tcl`: the Magic Tcl layout; `layout/gds_readback.tcl`,
  `layout/drc.tcl`, `layout/extract.tcl`: the GDS read-back, DRC and
  extraction steps, one Magic process each.
- `tcl/`: `common.tcl` (errors, options, kit and tool look-up, folders,
  tool runners), `spec.tcl` (the specification as data and the judge),
  `measure.tcl` (box-method coefficient, greatest, least, worst corner),
  `size.tcl` (the hand analysis), `devparams.tcl` (device sweeps and their
  reading), `weakinv.tcl` (the thesis's equations),
  `bench.tcl` (the command, the tempco bench and what every bench shares),
  `bench_supply.tcl`, `bench_psrr.tcl`, `bench_startup.tcl`, `layout.tcl`,
  `gds.tcl` (the GDS read back), `drc_klayout.tcl` (KLayout's deck),
  `attempts.tcl` (the attempts records), `drc.tcl`, `lvs.tcl` (extraction and LVS),
  `signoff.tcl`, `unmet.tcl`, `backlog.tcl` (items of the brief that the
  code alone cannot show as built).

## Current figures

From `tclsh clasp.tcl signoff npvr` run on 2026-12-18 on npvr's cell,
design attempt 11 (`docs/npvr-attempts.md`: a self-biased loop whose current
is set by the PTAT voltage of the MN1/MN2 pair across the nfet resistor MR;
the pfet gate line PG set one short-channel pfet V_SG (MPL) below MP1's
drain, so that the cascode MC and MN1 hang from a node near VDD and the
cell regulates at 1.0 V at -40 C; a self-cascode MP2C on MP2; MCV an nfet
used as a capacitor on VREF; the core of attempt 9), with the start-up of
attempt 10: a latch on node K whose kick (MSU on PG) lasts until VREF has
caught up, set again after a supply dip by a detector node Z (a copy of
the pfet current against a copy of MN1's) and by a pfet capacitor from K
to VDD (MSCK) that lifts K when the supply comes back; post-layout: the
netlist extracted from the GDS read back, with parasitic capacitance.
`docs/npvr.md` holds the datasheet, `reports/npvr-signoff.md` the steps of
that run. Every step passed and the run exits 0.

| row | worst corner | figure | specification | status |
|---|---|---|---|---|
| 1 supply current at 1.8 V, -40 to 125 C | fs | 502.2 nA | at most 1 uA | met |
| 2 box-method coefficient at 1.2 V, -40 to 125 C | fs | 96.9 ppm/C | at most 150 ppm/C | met |
| 3 line sensitivity, 1.0 to 1.8 V, 27 C | sf | 0.293 %/V | at most 2 %/V | met |
| 4 PSRR at 1 MHz, 4 pF, VDD 1.0/1.2/1.8 V | ss, 1.0 V | 30.45 dB | at least 20 dB | met |
| 5 start-up at 1.0 V, -40 and 125 C, 4 pF | sf, -40 C | 48.9 us | within 1 % by 200 us | met |
| 6 area (bounding box) | | 0.010933 mm2 | at most 0.012 mm2 | met |

Checks: KLayout's deck 0 items; Magic's full DRC of the GDS read back 0;
extraction with no warning; LVS: circuits match uniquely, no property
errors, port order equal. Stretch rows: operation at 0.8 V, 0.83 V at sf
(missed); PSRR at DC 47.97 dB at sf (met). Start-up robustness (gates
nothing): every supply ramp (1 us to 10 ms) and every brown-out (to 0, 0.3
and 0.5 V for 20 us) recovers at every corner at -40 and 125 C, at most
101.4 us after the supply is back (sf, -40 C, dip to 0.3 V). Findings on
the unmet list: the supply sweep of the extracted netlist meets ngspice's
transient-op fallback at points between 0.09 and 0.22 V (void points; row
3 stands on 1.0, 1.4 and 1.8 V). That the extracted netlist converges at
-40 C in the start-up bench rests on its device order (the attempts doc
says how it was found). Attempt 9, the cell before, did not recover from
the brown-outs to 0.3 and 0.5 V at -40 C; attempt 7 does not regulate at
1.0 V at -40 C under the corrected start-up bench.

Schematic level, every bench on each cell (`tclsh clasp.tcl bench <cell>
<bench> -sch xschem/attempts/<cell>.sch`, the runs recorded in
`docs/<rival>-attempts.md`; worst corner): 2026-12-18, with the corrected
start-up bench (4 pF on VREF, the final value the state the cell regulates
to at 1.0 V). Under that bench the cells before (anvr attempt 4, npvr
attempt 7, npcvr attempt 5) do not regulate at 1.0 V at some corner and
temperature (row 5 missed; anvr at -40 C at tt, ff, ss and sf, npvr at
-40 C at every corner, npcvr at 125 C at tt, ss and fs and at -40 C at sf);
anvr attempt 5, npvr attempt 9 and npcvr attempt 6 regulate at every corner
at -40 and 125 C and replaced them; npvr attempt 11 (attempt 9's core with a
start-up that re-arms after a supply dip) then replaced attempt 9:

| rival (attempt) | row 1 | row 2 | row 3 | row 4 | row 5 | least branch, 1.0 V, -40 C |
|---|---|---|---|---|---|---|
| anvr (5) | 103.8 nA (ss) | 101.4 ppm/C (sf), resistor without temperature coefficient in the combined library | 0.558 %/V (sf) | 26.6 dB (ss) | 132 us (sf) | 10.1 nA |
| npvr (9) | 526.6 nA (fs) | 92.1 ppm/C (fs) | 0.356 %/V (sf) | 35.3 dB (ss) | 33.8 us (sf) | 11.5 nA |
| npvr (11) | 497.3 nA (fs) | 97.3 ppm/C (fs) | 0.293 %/V (sf) | 35.4 dB (sf) | 28.2 us (sf) | 9.89 nA |
| npcvr (6) | 325 nA (ff) | 113.4 ppm/C (ss) | 0.780 %/V (ff) | 28.1 dB (sf) | 145 us (sf) | 14.1 nA |

The thesis forms, kept as attempt 1 of each rival, gave at schematic level
on 2026-12-17: anvr 5.69 uA, 60.3 %/V; npvr 106.6 %/V and no start;
npcvr 100.5 uA, 115 %/V and no start.

### Model library and simulator options

Every ngspice deck of CLASP loads the kit's
`libs.tech/combined/sky130.lib.spice`, the model library that the kit's
xschemrc selects, at the section of the corner (tt ff ss sf fs). The kit's
`libs.tech/ngspice/sky130.lib.spice` gives other figures: for the npvr cell
as landed, row 2 near 300 ppm/C at ff with ngspice's default gmin (a figure
from issue 5; CLASP runs that library only where `size anvr` prints the
resistor's slope beside the combined library's).

The combined library writes res_xhigh_po's body as a behavioural resistor
whose temperature coefficients stand on a `.model` line; ngspice leaves
them out. Measured by `tclsh clasp.tcl size anvr` on 2026-12-17: R1 of
anvr moves by -3 ppm/K in the combined library and by -1371 ppm/K in
`libs.tech/ngspice/sky130.lib.spice`. Every temperature figure of anvr from
the combined library lacks the resistor's slope; the unmet list carries
this as an item not built.

Every run folder gets a `.spiceinit` made from the kit's
`libs.tech/combined/spinit` with one change: ngspice's compatibility mode
`a` instead of the kit's `hsa` (`clasp::spiceinit`). Why: in the HSPICE
mode ngspice 45 solves each point of a DC sweep afresh instead of from the
point before, restarting most points by gmin stepping, so a sweep is no
continuation and the state a point lands in rests on the path of gmin
stepping; measured on 2026-12-18 on the tempco, supply and PSRR decks of
anvr, npvr and npcvr at tt: 23 to 255 restarts per sweep deck with `hsa`,
0 to 2 with `a`, every written figure of the same decks within 2.2e-4 of
each other (most within 1e-5). The kit sets `hsa` for the BSIM reading of
W on devices of several fingers; every cell CLASP simulates has nf = 1,
and a netlist with another nf is refused. The start-up bench's
continuation from 1.8 V down to 1.0 V and the both-way sweeps of the tempco
and supply benches rest on this.

Every deck also sets `.option gmin=1e-15 abstol=1e-15 reltol=1e-5`
(`clasp::sim_options` in `tcl/common.tcl`, written by `clasp::model_lines`).
Why: ngspice's default gmin puts 1e-12 S across every junction and its
default abstol is 1e-12 A, while at 1.2 V and -40 C the branches of npvr
carry a few picoamperes; at the defaults the leak is as large as the signal
and the box coefficient of row 2 rests on it. At gmin 1e-15 S a tenfold
smaller gmin moves no judged figure by more than 1 % of that figure.
`tests/gmin.test` holds this: it runs the tempco bench at five corners on
the npvr schematic and on `tests/cases/npvr-thesis-form.spice` (npvr as
landed on 2026-12-17) at the product's gmin and again at a tenth of it, and
fails when the box coefficient at 1.2 V, the greatest supply current at 1.8
V or VREF at 27 C moves by more than 1 % at any corner (largest move on
2026-12-17: 0.21 %, box coefficient at sf). The planted bug
`tests/faults/gmin-default.patch` (gmin back to 1e-12 S) must make it fail
on the thesis-form cell (`tests/gates.test`); there the box coefficient
moved by 7 to 36 % between 1e-12 and 1e-13 S. The test does not run the
extracted view; a one-off re-run of this signoff's post-layout bench at
1e-16 S (a script outside the repository, 2026-12-17) moved the box
coefficient by at most 0.57 % (ss) and the current and VREF by under
0.001 %.

## The specification, the unmet list and the ledger

`tcl/spec.tcl` holds every binding row (1 to 6) and stretch row of the
study brief as data: limit in base units, unit, sense (at most / at least),
supply, temperatures, corners (binding rows: tt ff ss sf fs, the kit's
model-library section names), load and the step that measures the row.
`tests/spec.test` reads the brief at run time and fails when any of these
differs from it. No limit is ever revised.

`tclsh clasp.tcl unmet` prints (a) each binding row not met, with the figure
of this build at its worst corner and the run that made it, or "not built"
when no bench measures it yet, then the stretch rows; (b) each command,
rival, bench, layout feature, planted fault, Monte Carlo run, proof item and
next-release item of the brief not yet built; (c) the listed misses, tests
that fail and stay in (`tests/listed-misses.txt`). `ledger/met-rows.csv`
records each row once met; a ledger row that is missed, undecided or not
measured makes `unmet` exit 1 and so fails CI. Between (a) and the stretch
rows the list prints the hand analysis of each drawn rival: every quantity
of `size`'s cross-check that differs from ngspice by more than 20 %, with
both figures and the run, or a line saying each is within 20 %; a table
that cannot be read whole makes `unmet` exit 1.

## Tests and planted faults

- `tests/*.test` (tcltest, each with its own build folder) and
  `tests/testlib.tcl` (shared procedures). Inputs the project writes itself
  are in `tests/cases/`; `tests/fixtures/` is for files taken from elsewhere
  (none yet).
- `tests/faults/*.patch`: planted bugs, each a patch whose first lines say it
  is a deliberate test bug, applied by a test to a copy of the sources, never
  a switch in the product: the PTAT pair ratio set to 1 (row 2 must fail), a
  spacing cut in the layout (DRC must fail), VREF shorted to a neighbour in
  the layout (LVS must fail), M8 drawn 5 % wider than the schematic (netgen
  reports a property error; the extraction's own size check stops too), net
  n3 opened in the layout (LVS fails, DRC stays 0), the extraction's simulation netlist missing
  (signoff must stop), and one patch per gate that makes the gate always
  pass (`gate-*`, `measure-*`, `judge-*`), each of which must make the tests
  that guard that gate fail; gmin set back to ngspice's default (the gmin
  check of `tests/gmin.test` must fail on `tests/cases/npvr-thesis-form.spice`);
  for `size` the PTAT term of the slope taken twice, the supply gain read
  as VDD/VREF, the threshold slope's sign flipped (each makes `size npvr`
  exit 1 with that quantity alone as the miss); for the benches the line
  sensitivity divided by VREF(1.0) twice, the PSRR's sign flipped (VDD/VREF),
  the start-up time taken at the first entry into the 1 % band, "does not
  start" turned into 0 s (each caught by the comparison with ngspice's own
  .meas or by the row's verdict); and the brief's start-up fault, npcvr with
  C1 removed (`npcvr-startup-cap-open`): row 5 fails, VREF at 400 us falls
  to under half the unfaulted cell's, and the brief's claim that the bench
  then shows the all-zero state as an equilibrium does not hold for this
  topology (its pfets conduct with their gates held at 0 V), a listed miss.
- Planted faults of the signoff's GDS checks (`tests/signoff-gds.test`,
  `tests/gds.test`, `tests/klayout.test`): a metal1 short painted only into
  the GDS after the `.mag` was written (`gds-only-short`: the extraction of
  the GDS read back fails on Magic's "ports shorted" warning), a strap left
  out with a second VDD port label on the pfet rail (`strap-second-label`:
  the extraction fails on Magic's warning of one label on two unconnected
  nodes; netgen alone passes it), a metal2 box lengthened by 2 nm in the
  GDS (`klayout-offgrid`: KLayout's deck reports m2_OFFGRID; Magic's
  read-back warns of rescaled units and the gds step stops). The layout
  faults of `tests/signoff.test` (spacing cut, VREF short) also check that
  the copy's `docs/` and `reports/` stay byte-identical and that
  `tclsh clasp.tcl unmet` exits 1 on the ledger's drc or lvs check right
  after that signoff. `tests/ledger.test`: npvr's cascode MC removed
  (`npvr-cascode-removed`) makes row 3 fail post-layout and the unmet list
  exit 1 on the ledger.
- Test cells of the project's own in `tests/cases/`: `own-ref.spice` (a
  reference of the user's own run through every bench with `-dut`) and
  `own-ref-hier.spice` (the same drawn with sub-cells: the same start-up
  figures), a cell whose plain .op at 1.0 V lands in a low DC state while it
  regulates high (`startup-op-low.spice`: row 5 judged against the
  regulating state, both states printed), a cell that does not regulate at
  1.0 V (`startup-no-regulation.spice`), a cell whose start-up path draws
  current from the zero-current state (`startup-path-draws.spice`: not an
  equilibrium) beside npcvr with C1 removed (an equilibrium at -40 C, and
  stuck), a diode stack (own-ref.spice: not an equilibrium), a cell whose
  VREF is set by leakage alone (`startup-zero-equilibrium.spice`: no
  regulating state, refused), a cell whose VREF overshoots (first entry
  into the band well before the last), a cell that does not start within
  400 us, and a cell with a floating capacitor plate (ngspice falls back to
  a transient op, which the bench refuses).
- `tests/states.test`: other states, the operating state and fallbacks on
  constructed curves and on `tests/cases/states-*.spice`; the planted
  `sweeps-first-run-only` and `sweeps-refuse-fallback` (the old behaviours)
  must be caught.
- Planted bugs of the start-up bench (`tests/startup.test`): the load
  removed from the bench or set to a tenth (the load read back from the
  netlisted bench is not row 4's), the final value taken from the plain
  .op as before (`startup-final-plain-op`), the regulation check left out
  (`startup-regulation-ignored`), the equilibrium proof holding every node
  at 0 V as before (`startup-equilibrium-all-zero`: npcvr without C1 no
  longer shows its equilibrium).
- LVS damage on copies of the extracted netlist: one device's W or L just
  past netgen's tolerance in the kit's setup (and just inside, which passes),
  two ports swapped in the `.subckt` line.

## CI

`bash .ci/run` installs the packages (as `make setup`), runs `make test`
with HOME set to an empty folder, runs `size <rival> -vdd 1.2 -itotal 200n`
and every bench for each drawn rival and `signoff` for each rival with a
layout into a fresh build folder, prints the unmet list of that build, and ends with the
tests' `N passed, N failed` line. It exits non-zero when a test failed, when
`unmet` exited non-zero or when a step could not run (a bench that does
not exit 0; a size or signoff whose gates miss exits 1 and stands on the
unmet list). The unmet list reads the latest signoff's steps: a DRC
(Magic or KLayout), GDS read-back, extraction, LVS or bench step that fails
for a rival whose signoff was once clean fails CI through the ledger,
whether or not a test rebuilt the layout.

## Not built

The live list is `tclsh clasp.tcl unmet`. On 2026-12-17 it names: every
binding row of anvr and npcvr (their layouts are not built; the list prints
each row's schematic figure beside the reason, each with the count of
recorded attempts that missed it), and the stretch rows; the commands `mc`
and `compare`; the layouts of anvr and npcvr; the hand analysis of the
three redesigned cells (size covers the thesis forms only); the layout
features common centroid, dummies, a guard ring around the cell and a
check that it is closed; the planted fault guard-ring segment deleted; the
Monte Carlo runs (40 samples in CI, 300 in a make target); anvr's
temperature figures with the resistor's temperature coefficient; the
findings the project cannot fix in files not its own (the shared
flow-facts note's KLayout top-cell switch); and the next-release items
(smart temperature sensor, LEF and Verilog-A views, trimmed second-ring
variant). Every binding row of npvr is met post-layout.
The hand analysis of the three thesis forms lies within 20 % of ngspice in
every quantity (`size <rival> -sch xschem/attempts/<rival>_thesis.sch` at
1.2 V, 200 nA, tt, 2026-12-17).
