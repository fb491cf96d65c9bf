# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-17. The layout was drawn by layout/npvr.tcl at run time; the figures below come from the benches (tempco, supply, psrr, startup) run on the netlist that Magic extracted from it, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 118.60 x 88.63 um, 0.010512 mm2 |
| drc | pass | 0 errors |
| extraction | pass | npvr.lvs.spice, npvr.pex.spice |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench tempco | pass | tempco on the extracted netlist, 5 corners |
| bench supply | pass | supply on the extracted netlist, 5 corners |
| bench psrr | pass | psrr on the extracted netlist, 5 corners |
| bench startup | pass | startup on the extracted netlist, 5 corners |
| row 1 | pass | worst ff 2.312e-07 A, specification at most 1e-6 A |
| row 2 | fail | worst fs 213.7 ppm/degC, specification at most 150 ppm/degC; failing: tt, ff, ss, fs |
| row 3 | pass | worst fs 0.9776 %/V, specification at most 2 %/V |
| row 4 | pass | worst sf 24.16 dB, specification at least 20 dB |
| row 5 | fail | worst tt does not start, specification at most 200e-6 s; failing: tt, ff, ss, sf, fs |
| row 6 | pass | bounding box worst tt 0.01051 mm2, specification at most 0.012 mm2 |

## Post-layout figures

## npvr tempco bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; DUT netlist `npvr.pex.spice`.

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) |
|---|---|---|---|
| tt | 0.6730 | 166.5 | 194.6 |
| ff | 0.6593 | 153.5 | 231.2 |
| ss | 0.6865 | 185.1 | 162 |
| sf | 0.6481 | 146.7 | 195 |
| fs | 0.6961 | 213.7 | 194.4 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Supply current | ff | 2.312e-07 A | at most 1e-6 A | pass |
| Box-method temperature coefficient | fs | 213.7 ppm/degC | at most 150 ppm/degC | fail |

## npvr supply bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD swept from 0 to 1.8 V at 27 C. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).

| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) |
|---|---|---|---|---|---|---|
| tt | 0.6715 | 0.6743 | 0.6764 | 0.909 | 0.90 | 106.2 |
| ff | 0.6578 | 0.6605 | 0.6626 | 0.899 | 0.89 | 125.8 |
| ss | 0.6848 | 0.6878 | 0.6899 | 0.925 | 0.91 | 89.47 |
| sf | 0.6462 | 0.6492 | 0.6511 | 0.950 | 0.95 | 109.4 |
| fs | 0.6944 | 0.6975 | 0.6999 | 0.978 | 0.86 | 103.9 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Line sensitivity | fs | 0.9776 %/V | at most 2 %/V | pass |
| Operation at 0.8 V (stretch) | sf | 0.95 V | at most 0.8 V | fail |

## npvr PSRR bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies 1.0, 1.2, 1.8 V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.

| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|
| tt | 1.00 | 38.47 | 38.47 | 24.85 |
| tt | 1.20 | 43.46 | 43.46 | 25.32 |
| tt | 1.80 | 46.52 | 46.51 | 25.07 |
| ff | 1.00 | 39.72 | 39.72 | 25.20 |
| ff | 1.20 | 43.71 | 43.71 | 25.62 |
| ff | 1.80 | 46.67 | 46.67 | 25.33 |
| ss | 1.00 | 36.82 | 36.82 | 24.54 |
| ss | 1.20 | 43.19 | 43.19 | 25.05 |
| ss | 1.80 | 46.34 | 46.34 | 24.84 |
| sf | 1.00 | 29.58 | 29.58 | 24.16 |
| sf | 1.20 | 44.29 | 44.29 | 24.89 |
| sf | 1.80 | 47.28 | 47.28 | 24.73 |
| fs | 1.00 | 39.62 | 39.62 | 25.44 |
| fs | 1.20 | 42.39 | 42.38 | 25.80 |
| fs | 1.80 | 45.55 | 45.55 | 25.46 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| PSRR | sf | 24.16 dB | at least 20 dB | pass |
| PSRR at DC (stretch) | sf | 29.58 dB | at least 10 dB | pass |

## npvr start-up bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD ramped from 0 to 1.0 V in 10.0 us from all nodes at 0 V, run to 400.0 us; start-up time: after which VREF stays within 1 % of its value in a separate .op at 1.0 V. Equilibrium proof: every node but VDD and VSS held at 0 V at VDD = 1.0 V; the all-zero state is an equilibrium when every holding source carries less than 1.0 % of the operating supply current. held nodes (hold_N): hold_1 VREF, hold_2 li_15855_270#, hold_3 m1_1413_17062#, hold_4 li_16647_4195#, hold_5 m1_2271_17182#, hold_6 li_579_386#.

| corner | temperature (C) | all-zero state | greatest holding current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | not an equilibrium | 1.45e-06 | 3.67e-08 | 6.16e-18 (x1) | 0.6687 | 0.3283 | does not start |
| tt | 125 | not an equilibrium | 0.00016 | 1.14e-07 | 2.16e-12 (x1) | 0.6889 | 0.6889 | 212.1 us |
| ff | -40 | not an equilibrium | 1.89e-06 | 4.22e-08 | 1.43e-17 (x1) | 0.6548 | 0.3173 | does not start |
| ff | 125 | not an equilibrium | 0.000182 | 1.29e-07 | 5.85e-12 (x1) | 0.6742 | 0.6742 | 193.3 us |
| ss | -40 | not an equilibrium | 1.12e-06 | 3.18e-08 | 2.77e-18 (x1) | 0.6821 | 0.3381 | does not start |
| ss | 125 | not an equilibrium | 0.00014 | 1.01e-07 | 6.82e-13 (x1) | 0.7033 | 0.7033 | 231.3 us |
| sf | -40 | not an equilibrium | 5.97e-07 | 3.59e-08 | 4.12e-18 (x1) | 0.6290 | 0.3420 | does not start |
| sf | 125 | not an equilibrium | 0.000103 | 1.24e-07 | 1.36e-12 (x1) | 0.6605 | 0.6605 | 197.1 us |
| fs | -40 | not an equilibrium | 3.54e-06 | 2.74e-08 | 1.84e-17 (x1) | 0.6911 | 0.3121 | does not start |
| fs | 125 | not an equilibrium | 0.000238 | 1.05e-07 | 3.44e-12 (x1) | 0.7169 | 0.7169 | 224.6 us |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Start-up | tt | does not start | at most 200e-6 s | fail |

Not run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).
