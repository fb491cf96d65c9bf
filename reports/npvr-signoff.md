# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-17. The layout was drawn by layout/npvr.tcl at run time; the figures below come from the benches (tempco, supply, psrr, startup) run on the netlist that Magic extracted from it, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 41.12 x 33.11 um, 0.001362 mm2 |
| drc | pass | 0 errors |
| extraction | pass | npvr.lvs.spice, npvr.pex.spice |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench tempco | pass | tempco on the extracted netlist, 5 corners |
| bench supply | pass | supply on the extracted netlist, 5 corners |
| bench psrr | pass | psrr on the extracted netlist, 5 corners |
| bench startup | pass | startup on the extracted netlist, 5 corners |
| row 1 | pass | worst ff 5.962e-07 A, specification at most 1e-6 A |
| row 2 | fail | worst ss 383.8 ppm/degC, specification at most 150 ppm/degC; failing: tt, ff, ss, sf, fs |
| row 3 | fail | worst sf 106 %/V, specification at most 2 %/V; failing: tt, ff, ss, sf, fs |
| row 4 | pass | worst ff 44.89 dB, specification at least 20 dB |
| row 5 | fail | worst tt does not start, specification at most 200e-6 s; failing: tt, ff, ss, sf, fs |
| row 6 | pass | bounding box worst tt 0.001362 mm2, specification at most 0.012 mm2 |

## Post-layout figures

## npvr tempco bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; DUT netlist `npvr.pex.spice`.

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) |
|---|---|---|---|
| tt | 0.2385 | 298.0 | 443.6 |
| ff | 0.2371 | 231.9 | 596.2 |
| ss | 0.2398 | 383.8 | 327.7 |
| sf | 0.2118 | 310.8 | 471.3 |
| fs | 0.2652 | 288.6 | 416.8 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Supply current | ff | 5.962e-07 A | at most 1e-6 A | pass |
| Box-method temperature coefficient | ss | 383.8 ppm/degC | at most 150 ppm/degC | fail |

## npvr supply bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD swept from 0 to 1.8 V at 27 C. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).

| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) |
|---|---|---|---|---|---|---|
| tt | 0.1784 | 0.2963 | 0.4078 | 96.753 | 1.80 | 48.55 |
| ff | 0.1776 | 0.2942 | 0.4054 | 96.771 | 1.80 | 71.07 |
| ss | 0.1794 | 0.2985 | 0.4105 | 96.785 | 1.80 | 33.24 |
| sf | 0.1520 | 0.2693 | 0.3805 | 106.041 | 1.80 | 53.13 |
| fs | 0.2048 | 0.3234 | 0.4351 | 89.011 | 1.80 | 44.31 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Line sensitivity | sf | 106 %/V | at most 2 %/V | fail |
| Operation at 0.8 V (stretch) | tt | 1.8 V | at most 0.8 V | fail |

## npvr PSRR bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies 1.0, 1.2, 1.8 V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.

| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|
| tt | 1.00 | 10.50 | 14.79 | 69.72 |
| tt | 1.20 | 10.58 | 11.06 | 69.62 |
| tt | 1.80 | 11.08 | 11.08 | 47.31 |
| ff | 1.00 | 10.49 | 13.77 | 69.68 |
| ff | 1.20 | 10.69 | 11.01 | 69.56 |
| ff | 1.80 | 11.07 | 11.07 | 44.89 |
| ss | 1.00 | 10.56 | 15.90 | 69.75 |
| ss | 1.20 | 10.47 | 11.19 | 69.67 |
| ss | 1.80 | 11.08 | 11.08 | 50.43 |
| sf | 1.00 | 10.51 | 14.44 | 69.69 |
| sf | 1.20 | 10.63 | 11.05 | 69.58 |
| sf | 1.80 | 11.08 | 11.08 | 46.93 |
| fs | 1.00 | 10.48 | 15.04 | 69.74 |
| fs | 1.20 | 10.53 | 11.06 | 69.66 |
| fs | 1.80 | 11.07 | 11.07 | 47.81 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| PSRR | ff | 44.89 dB | at least 20 dB | pass |
| PSRR at DC (stretch) | ss | 10.47 dB | at least 10 dB | pass |

## npvr start-up bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-17; cell npvr of `npvr.pex.spice`. VDD ramped from 0 to 1.0 V in 10.0 us from all nodes at 0 V, run to 400.0 us; start-up time: after which VREF stays within 1 % of its value in a separate .op at 1.0 V. Equilibrium proof: every node but VDD and VSS held at 0 V at VDD = 1.0 V; the all-zero state is an equilibrium when every holding source carries less than 1.0 % of the operating supply current. held nodes (hold_N): hold_1 VREF, hold_2 li_229_5586#, hold_3 m1_140_5838#, hold_4 li_2123_306#, hold_5 li_7001_295#.

| corner | temperature (C) | all-zero state | greatest holding current (A) | operating current (A) | final VREF (V) | VREF at the end (V) | start-up |
|---|---|---|---|---|---|---|---|
| tt | -40 | not an equilibrium | 1.85e-08 | 4.49e-12 | 0.2104 | 0.0678 | does not start |
| tt | 125 | not an equilibrium | 6.09e-07 | 7.09e-09 | 0.1829 | 0.0598 | does not start |
| ff | -40 | not an equilibrium | 2.32e-08 | 6.62e-12 | 0.2043 | 0.0711 | does not start |
| ff | 125 | not an equilibrium | 7.38e-07 | 9.87e-09 | 0.1826 | 0.0674 | does not start |
| ss | -40 | not an equilibrium | 1.52e-08 | 3.1e-12 | 0.2172 | 0.0650 | does not start |
| ss | 125 | not an equilibrium | 4.98e-07 | 5.09e-09 | 0.1829 | 0.0533 | does not start |
| sf | -40 | not an equilibrium | 5.52e-09 | 4.92e-12 | 0.1820 | 0.0695 | does not start |
| sf | 125 | not an equilibrium | 3.92e-07 | 7.45e-09 | 0.1558 | 0.0544 | does not start |
| fs | -40 | not an equilibrium | 5.98e-08 | 4.06e-12 | 0.2387 | 0.0687 | does not start |
| fs | 125 | not an equilibrium | 8.86e-07 | 6.62e-09 | 0.2095 | 0.0650 | does not start |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Start-up | tt | does not start | at most 200e-6 s | fail |

Not run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).
