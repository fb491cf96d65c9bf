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
