# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-17. The layout was drawn by layout/npvr.tcl at run time and written to GDS; a fresh Magic process read that GDS back for Magic's full DRC deck and the extraction, KLayout's deck (sky130A_mr.drc) checked the same GDS, and the figures below come from the benches (tempco, supply, psrr, startup) run on the netlist extracted from the GDS read back, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 104.27 x 104.87 um, 0.010934 mm2 |
| gds | pass | npvr.gds read back: 104.27 x 104.87 um, ports VDD VREF VSS |
| drc | pass | Magic's count 0; 0 error boxes over 0 rules |
| drc klayout | pass | 0 items (sky130A_mr.drc, feol beol offgrid) |
| extraction | pass | of the GDS read back: npvr.lvs.spice, npvr.pex.spice, no warning |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench tempco | pass | tempco on the extracted netlist, 5 corners |
| bench supply | pass | supply on the extracted netlist, 5 corners |
| bench psrr | pass | psrr on the extracted netlist, 5 corners |
| bench startup | pass | startup on the extracted netlist, 5 corners |
| row 1 | pass | worst fs 5.136e-07 A, specification at most 1e-6 A |
| row 2 | pass | worst sf 87.21 ppm/degC, specification at most 150 ppm/degC |
| row 3 | pass | worst sf 1.707 %/V, specification at most 2 %/V |
| row 4 | pass | worst ss 30.13 dB, specification at least 20 dB |
| row 5 | pass | worst sf 6.855e-05 s, specification at most 200e-6 s |
| row 6 | pass | bounding box worst tt 0.01093 mm2, specification at most 0.012 mm2 |

## Post-layout figures

## npvr tempco bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; DUT netlist `npvr.pex.spice`.

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) |
|---|---|---|---|
| tt | 0.7443 | 54.8 | 454.8 |
| ff | 0.7136 | 78.2 | 452.4 |
| ss | 0.7741 | 51.3 | 450.5 |
| sf | 0.6880 | 87.2 | 397.2 |
| fs | 0.7995 | 58.2 | 513.6 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Supply current | fs | 5.136e-07 A | at most 1e-6 A | pass |
| Box-method temperature coefficient | sf | 87.21 ppm/degC | at most 150 ppm/degC | pass |

## npvr supply bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD swept from 0 to 1.8 V at 27 C. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).

| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) |
|---|---|---|---|---|---|---|
| tt | 0.7406 | 0.7457 | 0.7481 | 1.270 | 0.97 | 360.6 |
| ff | 0.7111 | 0.7151 | 0.7175 | 1.119 | 0.95 | 344 |
| ss | 0.7675 | 0.7755 | 0.7779 | 1.678 | 1.00 | 371.1 |
| sf | 0.6824 | 0.6894 | 0.6918 | 1.707 | 0.99 | 292.6 |
| fs | 0.7967 | 0.8009 | 0.8033 | 1.040 | 0.95 | 431.7 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Line sensitivity | sf | 1.707 %/V | at most 2 %/V | pass |
| Operation at 0.8 V (stretch) | ss | 1 V | at most 0.8 V | fail |

## npvr PSRR bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies 1.0, 1.2, 1.8 V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.

| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|
| tt | 1.00 | 21.30 | 21.30 | 30.73 |
| tt | 1.20 | 41.95 | 41.95 | 32.85 |
| tt | 1.80 | 45.32 | 45.32 | 33.68 |
| ff | 1.00 | 27.93 | 27.93 | 31.59 |
| ff | 1.20 | 41.91 | 41.91 | 33.24 |
| ff | 1.80 | 45.10 | 45.10 | 34.03 |
| ss | 1.00 | 14.69 | 14.69 | 30.13 |
| ss | 1.20 | 41.90 | 41.90 | 32.51 |
| ss | 1.80 | 45.50 | 45.50 | 33.39 |
| sf | 1.00 | 16.53 | 16.53 | 30.66 |
| sf | 1.20 | 41.95 | 41.95 | 32.59 |
| sf | 1.80 | 45.18 | 45.18 | 33.45 |
| fs | 1.00 | 26.03 | 26.03 | 30.94 |
| fs | 1.20 | 41.78 | 41.78 | 33.10 |
| fs | 1.80 | 45.34 | 45.34 | 33.88 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| PSRR | ss | 30.13 dB | at least 20 dB | pass |
| PSRR at DC (stretch) | ss | 14.69 dB | at least 10 dB | pass |

## npvr start-up bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD ramped from 0 to 1.0 V in 10.0 us from all nodes at 0 V, run to 400.0 us; start-up time: after which VREF stays within 1 % of its value in a separate .op at 1.0 V. Equilibrium proof: every node but VDD and VSS held at 0 V at VDD = 1.0 V; the all-zero state is an equilibrium when every holding source carries less than 1.0 % of the operating supply current. held nodes (hold_N): hold_1 VREF, hold_2 li_10639_586#, hold_3 li_11261_386#, hold_4 m1_1413_20070#, hold_5 li_16319_4195#, hold_6 m1_2271_20190#, hold_7 li_579_270#.

| corner | temperature (C) | all-zero state | greatest holding current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | not an equilibrium | 1.45e-06 | 1.52e-07 | 8.65e-22 (x2) | 0.7010 | 0.7010 | 35.7 us |
| tt | 125 | not an equilibrium | 0.00016 | 4.38e-07 | 2.12e-13 (x2) | 0.7492 | 0.7492 | 28.9 us |
| ff | -40 | not an equilibrium | 1.89e-06 | 1.77e-07 | 1.65e-21 (x2) | 0.6881 | 0.6881 | 30.0 us |
| ff | 125 | not an equilibrium | 0.000182 | 4.35e-07 | 3.28e-13 (x2) | 0.7207 | 0.7207 | 28.1 us |
| ss | -40 | not an equilibrium | 1.12e-06 | 1.22e-07 | 4.67e-22 (x2) | 0.7105 | 0.7105 | 44.6 us |
| ss | 125 | not an equilibrium | 0.00014 | 4.34e-07 | 1.41e-13 (x2) | 0.7764 | 0.7764 | 29.4 us |
| sf | -40 | not an equilibrium | 5.97e-07 | 8.43e-08 | 8.42e-23 (x2) | 0.6309 | 0.6309 | 68.6 us |
| sf | 125 | not an equilibrium | 0.000103 | 3.82e-07 | 5.56e-14 (x2) | 0.6954 | 0.6954 | 31.2 us |
| fs | -40 | not an equilibrium | 3.54e-06 | 2.42e-07 | 8.86e-21 (x2) | 0.7695 | 0.7695 | 22.8 us |
| fs | 125 | not an equilibrium | 0.000238 | 4.95e-07 | 8.22e-13 (x2) | 0.8022 | 0.8022 | 26.4 us |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Start-up | sf | 6.855e-05 s | at most 200e-6 s | pass |

Not run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).
