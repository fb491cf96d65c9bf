# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-17. The layout was drawn by layout/npvr.tcl at run time; the figures below come from the tempco bench run on the netlist that Magic extracted from it, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 57.88 x 14.23 um, 0.000824 mm2 |
| drc | pass | 0 errors |
| extraction | pass | npvr.lvs.spice, npvr.pex.spice |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench | pass | tempco on the extracted netlist, 5 corners |
| row 6 | pass | bounding box 0.0008237 mm2, specification at most 0.012 mm2 |
| row 1 | pass | worst ff 1.969e-07 A, specification at most 1e-6 A |
| row 2 | fail | worst fs 5895 ppm/degC, specification at most 150 ppm/degC; failing: tt, ff, ss, sf, fs |

## Post-layout figures

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) |
|---|---|---|---|
| tt | 0.2236 | 5846.7 | 151.3 |
| ff | 0.2203 | 5810.0 | 196.9 |
| ss | 0.2267 | 5877.6 | 103.1 |
| sf | 0.1997 | 5769.9 | 145.6 |
| fs | 0.2473 | 5894.9 | 129.1 |

Not run by this step: rows 3, 4 and 5 (their benches are not built yet; they stand on the unmet list) and the stretch rows.
