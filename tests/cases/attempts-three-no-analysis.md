# npvr: design attempts

A test case of tests/unmet.test (tests/cases), not a design record.

## Attempt 1: first

Schematic: `xschem/npvr.sch`

A test case written for tests/unmet.test; its figures are made up.

Least branch current at 1.0 V and -40 C: 1.5 nA (ss, xm8)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5e-07 A | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 2 | 300 ppm/degC | ss | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 3 | 50 %/V | sf | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 4 | 30 dB | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 5 | 1e-05 s | fs | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |

## Attempt 2: second

Schematic: `xschem/npvr.sch`

A test case written for tests/unmet.test; its figures are made up.

Least branch current at 1.0 V and -40 C: 1.5 nA (ss, xm8)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5e-07 A | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 2 | 200 ppm/degC | ss | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 3 | 20 %/V | tt | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 4 | 30 dB | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 5 | 1e-05 s | fs | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |

## Attempt 3: third

Schematic: `xschem/npvr.sch`

A test case written for tests/unmet.test; its figures are made up.

Least branch current at 1.0 V and -40 C: 1.5 nA (ss, xm8)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5e-07 A | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 2 | 120 ppm/degC | ss | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 3 | 12 %/V | ff | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 4 | 30 dB | ff | met | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench x tempco -sch xschem/npvr.sch` | 2026-12-17 |

