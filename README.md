# CLASP

CLASP is a Tcl driver for a three-way study of subthreshold CMOS voltage
references on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_xhigh_po,
cap_mim_m3_1): the rivals anvr, npvr and npcvr are drawn in xschem, laid out
in Magic, simulated with ngspice on the kit's model library, checked with
Magic DRC and netgen LVS, and held against one specification (the CLASP study
brief, section "binding and stretch rows of the specification").

*Draft: this README is being finished; the sections marked "not built" say
plainly what does not exist yet.*

## Set up and run

The EDA tools (xschem, ngspice, Magic, netgen) and tclsh 8.6 must be on PATH,
and the kit at `$PDK_ROOT/sky130A` (default `PDK_ROOT=/opt/pdk`). `make setup`
installs the Debian packages the driver and its tests use (tcllib, patch,
make) and checks that each tool is on PATH.

Main job (layout, DRC, extraction, LVS and the post-layout benches of npvr):

    make setup signoff

Tests:

    make setup test

`make test` runs `tclsh tests/all.tcl`, which runs every `tests/*.test` as a
process of its own, four at a time, and ends with the line `N passed, N
failed`. Each test file also runs alone: `tclsh tests/<area>.test` from the
repository root. `make unmet` prints the list of what is not met or not built
(below).

## Commands

`tclsh clasp.tcl <command> ...`

| command | what it does | state |
|---|---|---|
| `size <rival> -vdd V -itotal I` | hand analysis in Tcl, compared with ngspice | not built |
| `bench <rival> <bench> ?-corners {...}? ?-tstep 5? ?-order up\|down?` | xschem bench netlisted in batch, one ngspice process per corner | built for the bench `tempco` (temperature sweep, rows 1 and 2); `supply`, `psrr`, `startup` not built |
| `mc <rival> -vdd V -runs N -seed S` | Monte Carlo with the kit's mismatch parameters | not built |
| `layout <rival>` | Magic Tcl places each cell and writes GDS at run time | see `tclsh clasp.tcl unmet` |
| `signoff <rival>` | layout, full Magic DRC, extraction, netgen LVS, benches on the extracted netlist, rows judged | built for npvr (rows 1 and 2) |
| `compare` | one table of every row for the three rivals | not built |
| `unmet ?-ledger FILE? ?-listed FILE?` | the list of binding rows not met, items not built and listed misses; holds the ledger of rows once met | built |

Rivals built: npvr. Not built: anvr, npcvr.

Exit codes of every command: 0 done and every gate of the step passed; 1 a
gate missed or a step could not run to its end; 2 bad input (unknown
command, rival, bench, corner or option, a bad number, a missing tool or
file, a kit that is not found). Each error is one line on stderr.

## Where outputs go

Every run writes under the build folder, `build/` in the repository, or the
folder named by the environment variable `CLASP_BUILD`:

- `<build>/<rival>/bench/<bench>/schematic/`: a bench run on the schematic
  netlist (`figures.csv`, a table, the ngspice logs per corner);
- `<build>/<rival>/signoff/`: `figures.csv` (header
  `rival,row,corner,value,unit,verdict,run,date`, values in base units),
  `steps.csv`, `report.md`; the report is also copied to
  `reports/<rival>-signoff.md`;
- a run is written into a private folder first and moved into place only when
  it completes, so a failed run never overwrites what an earlier run wrote;
  a failed run's folder is kept beside it as `<name>.failed`.

No GDS, waveform or extraction file is committed: each is made at run time.

## The specification and the unmet list

`tcl/spec.tcl` holds every binding row (1 to 6) and stretch row of the study
brief as data: limit in base units, unit, sense (at most / at least),
supply, temperatures, corners (binding rows: tt ff ss sf fs, the kit's
model-library section names), load and the step that measures the row.
`tests/spec.test` reads the study brief at run time from the shared
reference folder beside the repository and fails when any of these differs
from it; the brief's text is not copied into the repository. No limit is
ever revised.

`tclsh clasp.tcl unmet` prints:

- (a) each binding row not met, per built rival, with the figure of this
  build at its worst corner and the run that made it (read from
  `<build>/<rival>/signoff/figures.csv`), or "not measured in this build", or
  "not built" when no bench measures it yet; stretch rows are printed after
  it and gate nothing;
- (b) each command, rival, bench, layout feature, planted fault, Monte Carlo
  run, proof item and next-release item of the brief not yet built (read from
  the code where it can be: `clasp::commands`, `$clasp::rivals_built`,
  `clasp::bench::names`, the patches in `tests/faults/`; the rest from
  `tcl/backlog.tcl`);
- (c) the listed misses: tests that fail and stay in
  (`tests/listed-misses.txt`, one test name and its reason a line).

`ledger/met-rows.csv` (`rival,row,first_met_date,run`) records each binding
row once it is met. A row in the ledger that is missed, undecided or not
measured in the build makes `unmet` exit 1, and so fails CI. A figures file
that cannot be read whole also exits 1; it is never read as empty. The list
itself does not fail CI.

## Tests

- `tests/<area>.test`: tcltest files, each with its own build folder;
  `tests/all.tcl` runs them (at most 4 at a time) and counts a file that
  crashes or prints no tcltest summary as failed, a skipped test as failed,
  and a test named in `tests/listed-misses.txt` that fails as a listed miss.
- `tests/cases/`: inputs the project writes itself (hand-made figures files
  and ledgers for the unmet tests); `tests/fixtures/`: files taken from
  elsewhere.
- `tests/faults/`: planted bugs, each a patch that says in its first lines
  that it is a deliberate test bug; a test applies it to a copy of the sources
  and must see its check fail. None is a switch in the product.
- `tests/spec.test`, `tests/measure.test`, `tests/judge.test`: the
  specification against the brief; the box-method coefficient, greatest,
  least and worst-corner pick on unequal inputs in both orders and against
  ngspice `.meas`; the judge just past and just inside each limit, each corner
  alone past the limit, missing and extra corners.
- `tests/unmet.test`, `tests/cli.test`: the unmet list and ledger; bad input
  and a failed run that must overwrite nothing.

## CI

`bash .ci/run` installs the packages (as `make setup`), runs the tests with
HOME set to an empty folder, runs `signoff` for each built rival into a
fresh build folder, prints the unmet list of that build, and ends with the
tests' `N passed, N failed` line. It exits non-zero when a test failed, when
`unmet` exited non-zero (a ledger row no longer met, a figures file that
cannot be read) or when a step could not run. A signoff whose gates miss
prints its verdicts and leaves its rows on the unmet list.

## Not built

The live list is `make unmet`. At the time of this draft it names: the
commands `size`, `mc`, `compare`; the rivals anvr and npcvr; the benches
`supply` (rows 3 and stretch row s4), `psrr` (row 4 and s5), `startup`
(row 5); the area figure of row 6 in the signoff figures; the Monte Carlo
rows; the layout features and planted faults the brief asks for that have
no code yet; the worst-corner check against ngspice `.meas` over corners;
the next-release items (smart temperature sensor, LEF and Verilog-A views,
trimmed second-ring variant).
