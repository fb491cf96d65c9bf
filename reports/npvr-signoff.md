# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-17. The layout was drawn by layout/npvr.tcl at run time; the figures below come from the tempco bench run on the netlist that Magic extracted from it, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 41.12 x 33.11 um, 0.001362 mm2 |
| drc | pass | 0 errors |
| extraction | pass | npvr.lvs.spice, npvr.pex.spice |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench | pass | tempco on the extracted netlist, 5 corners |
| row 6 | pass | bounding box 0.001362 mm2, specification at most 0.012 mm2 |
| row 1 | pass | worst ff 5.962e-07 A, specification at most 1e-6 A |
| row 2 | fail | worst ss 383.8 ppm/degC, specification at most 150 ppm/degC; failing: tt, ff, ss, sf, fs |

## Post-layout figures

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) |
|---|---|---|---|
| tt | 0.2385 | 298.0 | 443.6 |
| ff | 0.2371 | 231.9 | 596.2 |
| ss | 0.2398 | 383.8 | 327.7 |
| sf | 0.2118 | 310.8 | 471.3 |
| fs | 0.2652 | 288.6 | 416.8 |

Not run by this step: rows 3, 4 and 5 (their benches are not built yet; they stand on the unmet list) and the stretch rows.
