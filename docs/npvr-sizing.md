# npvr: first hand sizing for 1.2 V

The cell is the resistorless NMOS/PMOS reference with a double mirror of the
thesis (section 3.3, equations 3-17 to 3-25): M1 and M3 stacked diodes fed
by M5, mirrored by M2 and M4 into the diode M6, which feeds M5 back (the
double mirror); M7 follows the gate of M3 and the diode M8 sets VREF. NMOS
bodies are on VSS, PMOS bodies on VDD. In equation 3-25 the levers on the
temperature coefficient are the logarithm of aspect-ratio products (the
PTAT part) and the weighted threshold-voltage slopes of M1, M3, M6, M7 and
M8, whose temperature slopes in this kit depend on W and L.

## Sizes in xschem/npvr.sch

| device | W (um) | L (um) | m |
|---|---|---|---|
| M1 = M2 (nfet) | 27 | 0.5 | 1 |
| M3 = M4 (nfet) | 0.6 | 8 | 1 |
| M5 = M6 (pfet) | 0.5 | 1.5 | 1 |
| M7 (nfet) | 1.5 | 1 | 1 |
| M8 (nfet) | 5 | 0.6 | 1 |

## How they were chosen (2026-12-17)

A search with ngspice on the kit's combined model library, one process per
corner (tt ff ss sf fs), each candidate swept -40 to 125 C in steps of 5 C at
1.2 V (box-method coefficient) and at 1.8 V (greatest supply current), plus a
plain `.op` at -40 and 27 C without `.nodeset`: a grid over M7/M8 with the
bias devices at W 1 / L 4, 400 random candidates, nine generations of
mutations of the best (180 candidates each, scored on the worst-corner
coefficient with a penalty past 0.6 uA at 1.8 V), about 2,700 candidates in
all. The search scripts ran in a scratch folder and are not part of the
repository; the `size` command of the study brief (hand analysis in Tcl,
compared with ngspice) is not built yet.

What the search showed:

- With M1 to M6 at W 1 / L 4, no M7/M8 geometry brought the worst corner
  under about 185 ppm/C; the bias devices are part of the balance.
- Current buys coefficient: candidates drawing 2 to 6 uA at 1.8 V reached 45
  to 65 ppm/C, so the 1 uA limit of row 1 is the binding trade; the chosen
  sizes draw about 0.6 uA at ff, 1.8 V, 125 C.
- M8 as m copies of a narrow device, or M5/M6 scaled up at the same W/L,
  made the coefficient worse (about 125 ppm/C): the narrow-width threshold
  shift is part of the balance, so each device is drawn as one finger, as
  simulated.
- The cold end limits the worst corner: VREF is concave with its peak near
  0 C, and at 1.2 V and -40 C the whole cell draws only 10 to 20 pA.

## What the layout run gave

`tclsh clasp.tcl signoff npvr` on 2026-12-17, post-layout (extracted with
parasitic capacitance), worst corners: row 1 596 nA (ff, limit 1 uA), row 2
60.4 ppm/C (ss, limit 150 ppm/C), area 0.00136 mm2 (limit 0.012 mm2). The
schematic view of the same sizes, `tclsh clasp.tcl bench npvr tempco` on the
same day: row 2 worst 86.3 ppm/C (ss), row 1 worst 594 nA (ff).

Note on gmin (2026-12-17): the figures above came from decks at ngspice's
default options, gmin 1e-12 S and abstol 1e-12 A. At 1.2 V and -40 C this
cell's branches carry a few picoamperes (an ngspice `.op` with gmin 1e-15
S gave 1.8 to 7.4 pA per branch over the five corners), as much as the
leak of the default gmin, so the box coefficient of row 2 rested on gmin.
Every CLASP deck now sets `.option gmin=1e-15 abstol=1e-15 reltol=1e-5`,
at which a tenfold smaller gmin moves no judged figure by more than 1 %
(tests/gmin.test). With these options, on 2026-12-17:
`tclsh clasp.tcl signoff npvr`, post-layout, worst corners: row 1 596.2 nA
(ff, met), row 2 383.8 ppm/C (ss, 231.9 to 383.8 over the five corners,
missed; limit 150 ppm/C), area 0.001362 mm2 (met);
`tclsh clasp.tcl bench npvr tempco`, schematic: row 2 worst 107.7 ppm/C
(ss; tt 65.2, ff 32.1, sf 72.1, fs 59.1), row 1 worst 593.7 nA (ff). The
search scripts described above are not in the repository, so the options
they ran at were not read here; the sizes were chosen on figures that the
default gmin may have carried, and the post-layout coefficient (3.6 times
the schematic's at ss) is not explained by this note.

## Open for later issues

- The operating point rests on a unity-gain self-biased loop and on
  picoampere currents at -40 C: an earlier sizing (all bias devices W 1 /
  L 4) lost its operating point above 95 C in the extracted view, where
  the junction areas of two internal nodes differed from the schematic's.
  Mismatch Monte Carlo and the start-up bench, not built yet, are the
  checks this needs.
- M5 and M6 (0.5 x 1.5 um) are small for matching; their mismatch has not
  been simulated.
