# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-18. The layout was drawn by layout/npvr.tcl at run time and written to GDS; a fresh Magic process read that GDS back for Magic's full DRC deck and the extraction, KLayout's deck (sky130A_mr.drc) checked the same GDS, and the figures below come from the benches (tempco, supply, psrr, startup) run on the netlist extracted from the GDS read back, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 151.56 x 63.06 um, 0.009558 mm2 |
| gds | pass | npvr.gds read back: 151.56 x 63.06 um, ports VDD VREF VSS |
| drc | pass | Magic's count 0; 0 error boxes over 0 rules |
| drc klayout | pass | 0 items (sky130A_mr.drc, feol beol offgrid) |
| extraction | pass | of the GDS read back: npvr.lvs.spice, npvr.pex.spice, no warning |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench tempco | pass | tempco on the extracted netlist, 5 corners |
| bench supply | pass | supply on the extracted netlist, 5 corners |
| bench psrr | pass | psrr on the extracted netlist, 5 corners |
| bench startup | pass | startup on the extracted netlist, 5 corners |
| row 1 | pass | worst fs 5.313e-07 A, specification at most 1e-6 A |
| row 2 | pass | worst fs 92.03 ppm/degC, specification at most 150 ppm/degC |
| row 3 | pass | worst sf 0.3557 %/V, specification at most 2 %/V |
| row 4 | pass | worst ss 30.32 dB, specification at least 20 dB |
| row 5 | pass | worst sf 3.498e-05 s, specification at most 200e-6 s |
| row 6 | pass | bounding box worst tt 0.009558 mm2, specification at most 0.012 mm2 |

## Post-layout figures

## npvr tempco bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; DUT netlist `npvr.pex.spice`. Each temperature sweep run both ways in one ngspice process per corner (up first); the rows are judged on the operating state.

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) | other states | void or undecided points | transient-op fallbacks |
|---|---|---|---|---|---|---|
| tt | 0.7481 | 70.6 | 471.3 | 0 | 0 | 0 |
| ff | 0.7185 | 56.6 | 473.1 | 0 | 0 | 0 |
| ss | 0.7766 | 88.5 | 461.5 | 0 | 0 | 0 |
| sf | 0.6919 | 62.1 | 412.7 | 0 | 0 | 0 |
| fs | 0.8033 | 92.0 | 531.3 | 0 | 0 | 0 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Supply current | fs | 5.313e-07 A | at most 1e-6 A | pass |
| Box-method temperature coefficient | fs | 92.03 ppm/degC | at most 150 ppm/degC | pass |

## npvr supply bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. VDD swept from 0 to 1.8 V and back at 27 C in one ngspice process per corner (up first); the figures are taken on the operating state, traced from 1.8 V. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).

| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) | other states | void or undecided points | transient-op fallbacks |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7476 | 0.7485 | 0.7493 | 0.277 | 0.80 | 380.7 | 0 | 0 | 2 |
| ff | 0.7180 | 0.7190 | 0.7198 | 0.305 | 0.79 | 367.9 | 0 | 2 | 4 |
| ss | 0.7761 | 0.7770 | 0.7777 | 0.263 | 0.81 | 386.3 | 0 | 3 | 5 |
| sf | 0.6913 | 0.6924 | 0.6933 | 0.356 | 0.83 | 309.9 | 0 | 1 | 2 |
| fs | 0.8028 | 0.8036 | 0.8043 | 0.220 | 0.81 | 455 | 0 | 3 | 5 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Line sensitivity | sf | 0.3557 %/V | at most 2 %/V | pass |
| Operation at 0.8 V (stretch) | sf | 0.83 V | at most 0.8 V | fail |

## Sweep points beyond one plain state

The rows are judged on the operating state, the state continuous with the operating point (tcl/sweeps.tcl).

- tt, 27 C, VDD 0.13 V: ngspice fell back to its transient op in the run up; the other run agrees with it within 0.5 % and stands for the point
- tt, 27 C, VDD 0.17 V: ngspice fell back to its transient op in the run down; the other run agrees with it within 0.5 % and stands for the point
- ff, 27 C, VDD 0.1 V: void: ngspice fell back to its transient op in both runs
- ff, 27 C, VDD 0.26 V: void: ngspice fell back to its transient op in both runs
- ss, 27 C, VDD 0.06 V: ngspice fell back to its transient op in the run up; the other run agrees with it within 0.5 % and stands for the point
- ss, 27 C, VDD 0.1 V: void: ngspice fell back to its transient op in both runs
- ss, 27 C, VDD 0.14 V: void: ngspice fell back to its transient op in the run up, and the run down differs from it by 6.651 mV (more than 3.889 mV)
- ss, 27 C, VDD 0.26 V: void: ngspice fell back to its transient op in the run down, and the run up differs from it by 8.223 mV (more than 3.889 mV)
- sf, 27 C, VDD 0.09 V: void: ngspice fell back to its transient op in both runs
- fs, 27 C, VDD 0.14 V: ngspice fell back to its transient op in the run up; the other run agrees with it within 0.5 % and stands for the point
- fs, 27 C, VDD 0.16 V: void: ngspice fell back to its transient op in both runs
- fs, 27 C, VDD 0.19 V: void: ngspice fell back to its transient op in the run down, and the run up differs from it by 22.82 mV (more than 4.021 mV)
- fs, 27 C, VDD 0.31 V: void: ngspice fell back to its transient op in the run down, and the run up differs from it by 81.53 mV (more than 4.021 mV)

## npvr PSRR bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies 1.0, 1.2, 1.8 V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.

| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|
| tt | 1.00 | 49.55 | 49.55 | 30.64 |
| tt | 1.20 | 53.25 | 53.25 | 31.03 |
| tt | 1.80 | 54.93 | 54.93 | 31.79 |
| ff | 1.00 | 49.69 | 49.69 | 31.01 |
| ff | 1.20 | 52.74 | 52.74 | 31.37 |
| ff | 1.80 | 54.37 | 54.37 | 32.09 |
| ss | 1.00 | 48.99 | 48.99 | 30.32 |
| ss | 1.20 | 53.40 | 53.40 | 30.75 |
| ss | 1.80 | 55.15 | 55.15 | 31.56 |
| sf | 1.00 | 46.90 | 46.90 | 30.47 |
| sf | 1.20 | 51.79 | 51.79 | 30.85 |
| sf | 1.80 | 53.67 | 53.67 | 31.65 |
| fs | 1.00 | 51.68 | 51.68 | 30.71 |
| fs | 1.20 | 54.72 | 54.72 | 31.14 |
| fs | 1.80 | 56.12 | 56.12 | 31.85 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| PSRR | ss | 30.32 dB | at least 20 dB | pass |
| PSRR at DC (stretch) | sf | 46.9 dB | at least 10 dB | pass |

## npvr start-up bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. 4 pF on VREF (row 4's load). VDD ramped from 0 to 1.0 V in 10.0 us from all nodes at 0 V, run to 400.0 us; start-up time: after which VREF stays within 1 % of its regulating value at 1.0 V (continuation of the operating point from 1.8 V down to 1.0 V). Equilibrium proof at VDD = 1.0 V: each node held where the zero-current state puts it (a node on nfet gates only at VSS, on pfet gates only at VDD, any other node free); that state is an equilibrium when every holding source and the held copy's supply carry less than 1.0 % of the operating supply current. zero-current state: VREF at VSS (nfet gate), li_21535_2195# at VDD (pfet gate), m1_23009_12428# at VSS (no gate), m1_1799_11348# at VSS (no gate), li_979_270# at VSS (nfet gate), li_16477_386# at VSS (gates of both kinds), li_14583_270# at VSS (gates of both kinds), m1_14703_12188# at VSS (no gate), m1_13773_11828# at VSS (no gate), m1_5557_11468# at VSS (no gate), m1_6415_11588# at VSS (no gate).

| corner | temperature (C) | zero-current state | greatest held current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | not an equilibrium | 1e-07 | 3.22e-07 | 2.28e-22 (x14) | 0.7547 | 0.7547 | 30.1 us |
| tt | 125 | not an equilibrium | 6.22e-06 | 4.69e-07 | 1.58e-13 (x14) | 0.7520 | 0.7520 | 21.6 us |
| ff | -40 | not an equilibrium | 1.45e-07 | 3e-07 | 4.5e-22 (x14) | 0.7240 | 0.7240 | 22.1 us |
| ff | 125 | not an equilibrium | 7.27e-06 | 4.71e-07 | 2.43e-13 (x14) | 0.7245 | 0.7245 | 21.3 us |
| ss | -40 | not an equilibrium | 6.92e-08 | 3.35e-07 | 1.16e-22 (x14) | 0.7838 | 0.7838 | 33.3 us |
| ss | 125 | not an equilibrium | 5.3e-06 | 4.6e-07 | 1.04e-13 (x14) | 0.7779 | 0.7779 | 22.1 us |
| sf | -40 | not an equilibrium | 3.15e-08 | 2.3e-07 | 2.64e-23 (x14) | 0.6933 | 0.6933 | 35.0 us |
| sf | 125 | not an equilibrium | 3.99e-06 | 4.1e-07 | 4.48e-14 (x14) | 0.6985 | 0.6985 | 23.0 us |
| fs | -40 | not an equilibrium | 3.23e-07 | 4.19e-07 | 1.96e-21 (x14) | 0.8132 | 0.8132 | 24.4 us |
| fs | 125 | not an equilibrium | 9.08e-06 | 5.3e-07 | 5.59e-13 (x14) | 0.8050 | 0.8050 | 20.6 us |

Start-up robustness (gates nothing; the time after which VREF stays within 1 % of its final value, counted from the instant the supply is back at 1.0 V; a case recovers within 200.0 us; brown-outs: the running cell's VDD dropped in 1.0 us, held 20.0 us, raised in 1.0 us):

| corner | temperature (C) | ramp 1us | ramp 10us | ramp 1ms | ramp 10ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 20.6 us | 20.1 us | 0.0 us | 0.0 us | 189.6 us | does not recover | does not recover |
| tt | 125 | 21.2 us | 11.6 us | 0.0 us | 0.0 us | 20.8 us | 10.8 us | 19.8 us |
| ff | -40 | 12.7 us | 12.1 us | 0.0 us | 0.0 us | 69.1 us | does not recover | does not recover |
| ff | 125 | 21.2 us | 11.3 us | 0.0 us | 0.0 us | 20.9 us | 14.1 us | 16.4 us |
| ss | -40 | 23.8 us | 23.3 us | 0.0 us | 0.0 us | does not recover | does not recover | does not recover |
| ss | 125 | 21.5 us | 12.1 us | 0.0 us | 0.0 us | 21.0 us | 13.7 us | 24.5 us |
| sf | -40 | 25.6 us | 25.0 us | 0.0 us | 0.0 us | 36.2 us | does not recover | does not recover |
| sf | 125 | 23.6 us | 13.0 us | 0.0 us | 0.0 us | 22.1 us | 30.3 us | 17.3 us |
| fs | -40 | 14.9 us | 14.4 us | 0.0 us | 0.0 us | does not recover | does not recover | does not recover |
| fs | 125 | 18.3 us | 10.6 us | 0.0 us | 0.0 us | 18.4 us | 12.8 us | 29.9 us |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Start-up | sf | 3.498e-05 s | at most 200e-6 s | pass |

Not run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).
