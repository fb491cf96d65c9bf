# Ledger notes

`ledger/met-rows.csv` is the ledger of binding rows once met: one line per
rival and row of the specification (CLASP study brief, section "binding and
stretch rows of the specification"), with the date it was first met and the
run that met it. `tclsh clasp.tcl unmet` holds it against the figures of the
build: a row in it that is missed, undecided or not measured makes the
command exit 1 and so fails CI. A row comes out of the ledger only when the
figure it rested on is found not to stand; each such change is a dated line
below, with the old figure, what it rested on and the new figure. No limit
changes with it.

- 2026-12-17: npvr row 2 removed: 60.4 ppm/C (ss) came from runs at
  ngspice's default gmin 1e-12 S; with gmin 1e-15 S (abstol 1e-15 A,
  reltol 1e-5, the options every CLASP deck now sets) the same signoff,
  `tclsh clasp.tcl signoff npvr` on 2026-12-17, gives 383.8 ppm/C (ss),
  missed at all five corners (231.9 to 383.8 ppm/C); limit 150 ppm/C,
  unchanged. Rows 1 and 6 were judged again in the same run and stay:
  row 1 596.2 nA (ff, limit 1 uA; the default-gmin run gave 596 nA), row 6
  0.001362 mm2 (limit 0.012 mm2, not a simulated figure).

- 2026-12-17: row 4 (PSRR at 1 MHz with 4 pF, at least 20 dB) of npvr
  entered the ledger. `tclsh clasp.tcl signoff npvr` on 2026-12-17, the
  first signoff that re-ran the PSRR bench on the extracted netlist, gave
  44.89 dB at ff and 1.8 V (least over the supplies 1.0, 1.2 and 1.8 V, the
  project's choice, and the five corners; 69.6 to 69.8 dB at 1.0 and
  1.2 V). Rows 3 (106 %/V at sf) and 5 (does not start at any corner, at
  -40 or 125 C) were judged in the same run and missed; they stand on the
  unmet list.

- 2026-12-17: npvr redesigned. xschem/npvr.sch is design attempt 4 of
  docs/npvr-attempts.md (a self-biased loop whose current is set by the
  PTAT voltage of the MN1/MN2 pair across the nfet resistor MR, with the
  cascode MC against the supply); the thesis form stays as attempt 1.
  `tclsh clasp.tcl signoff npvr` on 2026-12-17 on the new cell: row 3 met
  post-layout at every corner, 0.9776 %/V at fs (limit 2 %/V), and it
  entered the ledger. Rows 1, 4 and 6 were judged again on the new cell
  and stay: row 1 231.2 nA (ff), row 4 24.16 dB (sf), row 6 0.01051 mm2.
  Rows 2 (213.7 ppm/C at fs) and 5 (does not start at -40 C at any corner;
  193 to 231 us at 125 C) are missed; they stand on the unmet list.

- 2026-12-17: npvr's cell is design attempt 7 (docs/npvr-attempts.md: the
  loop of attempts 5 and 6 with a start-up that senses the loop current,
  MSP and MSU W 1 / L 0.5, and MCV, an nfet used as a capacitor on VREF).
  The signoff now reads the GDS back for Magic's DRC and the extraction,
  runs KLayout's deck on the same GDS, and fails the extraction on any
  Magic warning. `tclsh clasp.tcl signoff npvr` on 2026-12-17: every step
  passed and every binding row is met post-layout at the five corners: row
  1 513.6 nA (fs), row 2 87.21 ppm/C (sf), row 3 1.707 %/V (sf), row 4
  30.13 dB (ss), row 5 68.6 us (sf, -40 C), row 6 0.010934 mm2. Rows 2 and
  5 entered the ledger, and so did the signoff checks gds (the GDS read
  back), drc (Magic's full deck on it, 0), drc-klayout (sky130A_mr.drc with
  feol, beol and offgrid, 0 items), extraction (no warning), lvs (clean) and
  bench (every bench ran on the extracted netlist): a later signoff in
  which one of them fails makes `tclsh clasp.tcl unmet` exit 1.
