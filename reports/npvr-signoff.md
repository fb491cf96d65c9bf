# npvr signoff report

Made by `tclsh clasp.tcl signoff npvr` on 2026-12-18. The layout was drawn by layout/npvr.tcl at run time and written to GDS; a fresh Magic process read that GDS back for Magic's full DRC deck and the extraction, KLayout's deck (sky130A_mr.drc) checked the same GDS, and the figures below come from the benches (tempco, supply, psrr, startup) run on the netlist extracted from the GDS read back, with parasitic capacitance.

| step | status | detail |
|---|---|---|
| layout | pass | 170.13 x 64.26 um, 0.010933 mm2 |
| gds | pass | npvr.gds read back: 170.08 x 64.26 um, ports VDD VREF VSS |
| drc | pass | Magic's count 0; 0 error boxes over 0 rules |
| drc klayout | pass | 0 items (sky130A_mr.drc, feol beol offgrid) |
| extraction | pass | of the GDS read back: npvr.lvs.spice, npvr.pex.spice, no warning |
| lvs | pass | circuits match uniquely, no property errors, port order equal |
| bench tempco | pass | tempco on the extracted netlist, 5 corners |
| bench supply | pass | supply on the extracted netlist, 5 corners |
| bench psrr | pass | psrr on the extracted netlist, 5 corners |
| bench startup | pass | startup on the extracted netlist, 5 corners |
| row 1 | pass | worst fs 5.022e-07 A, specification at most 1e-6 A |
| row 2 | pass | worst fs 96.94 ppm/degC, specification at most 150 ppm/degC |
| row 3 | pass | worst sf 0.2933 %/V, specification at most 2 %/V |
| row 4 | pass | worst ss 30.45 dB, specification at least 20 dB |
| row 5 | pass | worst sf 4.886e-05 s, specification at most 200e-6 s |
| row 6 | pass | bounding box worst tt 0.01093 mm2, specification at most 0.012 mm2 |

## Post-layout figures

## npvr tempco bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; DUT netlist `npvr.pex.spice`. Each temperature sweep run both ways in one ngspice process per corner (up first); the rows are judged on the operating state.

| corner | VREF at 27 C (V) | box TC at 1.2 V (ppm/C) | greatest I at 1.8 V (nA) | other states | void or undecided points | transient-op fallbacks |
|---|---|---|---|---|---|---|
| tt | 0.7374 | 74.1 | 444.4 | 0 | 0 | 0 |
| ff | 0.7078 | 56.5 | 445.5 | 0 | 0 | 0 |
| ss | 0.7658 | 95.6 | 435.6 | 0 | 0 | 0 |
| sf | 0.6813 | 58.6 | 388 | 0 | 0 | 0 |
| fs | 0.7924 | 96.9 | 502.2 | 0 | 0 | 0 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Supply current | fs | 5.022e-07 A | at most 1e-6 A | pass |
| Box-method temperature coefficient | fs | 96.94 ppm/degC | at most 150 ppm/degC | pass |

## npvr supply bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. VDD swept from 0 to 1.8 V and back at 27 C in one ngspice process per corner (up first); the figures are taken on the operating state, traced from 1.8 V. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).

| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) | other states | void or undecided points | transient-op fallbacks |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7370 | 0.7377 | 0.7383 | 0.222 | 0.79 | 350.9 | 0 | 0 | 2 |
| ff | 0.7074 | 0.7082 | 0.7088 | 0.245 | 0.78 | 337.7 | 0 | 1 | 2 |
| ss | 0.7654 | 0.7662 | 0.7667 | 0.213 | 0.81 | 357.2 | 0 | 4 | 7 |
| sf | 0.6808 | 0.6817 | 0.6824 | 0.293 | 0.83 | 283.4 | 0 | 0 | 0 |
| fs | 0.7920 | 0.7926 | 0.7931 | 0.172 | 0.81 | 421.7 | 0 | 2 | 2 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Line sensitivity | sf | 0.2933 %/V | at most 2 %/V | pass |
| Operation at 0.8 V (stretch) | sf | 0.83 V | at most 0.8 V | fail |

## Sweep points beyond one plain state

The rows are judged on the operating state, the state continuous with the operating point (tcl/sweeps.tcl).

- tt, 27 C, VDD 0.09 V: ngspice fell back to its transient op in the run up; the other run agrees with it within 0.5 % and stands for the point
- tt, 27 C, VDD 0.14 V: ngspice fell back to its transient op in the run down; the other run agrees with it within 0.5 % and stands for the point
- ff, 27 C, VDD 0.09 V: void: ngspice fell back to its transient op in both runs
- ss, 27 C, VDD 0.13 V: void: ngspice fell back to its transient op in the run up, and the run down differs from it by 32.78 mV (more than 3.833 mV)
- ss, 27 C, VDD 0.15 V: void: ngspice fell back to its transient op in both runs
- ss, 27 C, VDD 0.21 V: void: ngspice fell back to its transient op in both runs
- ss, 27 C, VDD 0.22 V: void: ngspice fell back to its transient op in both runs
- fs, 27 C, VDD 0.09 V: void: ngspice fell back to its transient op in the run up, and the run down differs from it by 4.294 mV (more than 3.965 mV)
- fs, 27 C, VDD 0.17 V: void: ngspice fell back to its transient op in the run down, and the run up differs from it by 7.85 mV (more than 3.965 mV)

## npvr PSRR bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies 1.0, 1.2, 1.8 V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.

| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|
| tt | 1.00 | 50.22 | 50.22 | 30.79 |
| tt | 1.20 | 54.96 | 54.95 | 31.17 |
| tt | 1.80 | 57.96 | 57.96 | 31.97 |
| ff | 1.00 | 50.50 | 50.50 | 31.16 |
| ff | 1.20 | 54.45 | 54.45 | 31.52 |
| ff | 1.80 | 57.25 | 57.25 | 32.28 |
| ss | 1.00 | 49.47 | 49.47 | 30.45 |
| ss | 1.20 | 55.00 | 55.00 | 30.87 |
| ss | 1.80 | 58.20 | 58.20 | 31.71 |
| sf | 1.00 | 47.97 | 47.97 | 30.49 |
| sf | 1.20 | 53.33 | 53.32 | 30.86 |
| sf | 1.80 | 56.18 | 56.18 | 31.68 |
| fs | 1.00 | 51.37 | 51.36 | 31.04 |
| fs | 1.20 | 56.49 | 56.49 | 31.46 |
| fs | 1.80 | 59.74 | 59.74 | 32.23 |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| PSRR | ss | 30.45 dB | at least 20 dB | pass |
| PSRR at DC (stretch) | sf | 47.97 dB | at least 10 dB | pass |

## npvr start-up bench

Run: `tclsh clasp.tcl signoff npvr` on 2026-12-18; cell npvr of `npvr.pex.spice`. 4 pF on VREF (row 4's load). VDD ramped from 0 to 1.0 V in 10.0 us from all nodes at 0 V, run to 400.0 us; start-up time: after which VREF stays within 1 % of its regulating value at 1.0 V (continuation of the operating point from 1.8 V down to 1.0 V). Equilibrium proof at VDD = 1.0 V: each node held where the zero-current state puts it (a node on nfet gates only at VSS, on pfet gates only at VDD, any other node free); that state is an equilibrium when every holding source and the held copy's supply carry less than 1.0 % of the operating supply current. zero-current state: VREF at VSS (nfet gate), li_23279_2195# at VDD (pfet gate), m1_24753_12548# at VSS (no gate), m1_1799_11348# at VSS (no gate), li_979_270# at VSS (nfet gate), m1_6415_11588# at VSS (no gate), li_19721_270# at VSS (gates of both kinds), li_17155_270# at VSS (gates of both kinds), m1_31668_148# at VSS (no gate), m1_13773_11828# at VSS (no gate), li_21815_270# at VSS (gates of both kinds), m1_19060_12188# at VSS (no gate), m1_5557_11468# at VSS (no gate), li_22487_270# at VSS (gates of both kinds).

| corner | temperature (C) | zero-current state | greatest held current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | not an equilibrium | 1.57e-07 | 2.91e-07 | 8.75e-22 (x60) | 0.7443 | 0.7443 | 36.4 us |
| tt | 125 | not an equilibrium | 7.99e-06 | 4.43e-07 | 7.8e-14 (x16) | 0.7406 | 0.7406 | 27.4 us |
| ff | -40 | not an equilibrium | 2.3e-07 | 2.68e-07 | 9.88e-22 (x60) | 0.7133 | 0.7133 | 36.5 us |
| ff | 125 | not an equilibrium | 9.49e-06 | 4.44e-07 | 1.06e-13 (x16) | 0.7132 | 0.7132 | 27.0 us |
| ss | -40 | not an equilibrium | 1.08e-07 | 3.06e-07 | 9.16e-22 (x60) | 0.7738 | 0.7738 | 37.5 us |
| ss | 125 | not an equilibrium | 6.61e-06 | 4.34e-07 | 6.13e-14 (x16) | 0.7664 | 0.7664 | 27.8 us |
| sf | -40 | not an equilibrium | 4.54e-08 | 2.07e-07 | 6.61e-23 (x60) | 0.6835 | 0.6835 | 48.9 us |
| sf | 125 | not an equilibrium | 5.07e-06 | 3.86e-07 | 2.31e-14 (x60) | 0.6873 | 0.6873 | 31.1 us |
| fs | -40 | not an equilibrium | 5.39e-07 | 3.81e-07 | 1.15e-20 (x60) | 0.8024 | 0.8024 | 29.5 us |
| fs | 125 | not an equilibrium | 1.17e-05 | 5.02e-07 | 3.39e-14 (x16) | 0.7933 | 0.7933 | 24.7 us |

Start-up robustness (gates nothing; the time after which VREF stays within 1 % of its final value, counted from the instant the supply is back at 1.0 V; a case recovers within 200.0 us; brown-outs: the running cell's VDD dropped in 1.0 us, held 20.0 us, raised in 1.0 us):

| corner | temperature (C) | ramp 1us | ramp 10us | ramp 1ms | ramp 10ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 26.8 us | 26.4 us | 0.0 us | 0.0 us | 78.5 us | 65.2 us | 37.7 us |
| tt | 125 | 19.0 us | 17.4 us | 0.0 us | 0.0 us | 19.0 us | 19.0 us | 25.2 us |
| ff | -40 | 26.9 us | 26.5 us | 0.0 us | 0.0 us | 62.9 us | 52.9 us | 39.6 us |
| ff | 125 | 19.2 us | 17.0 us | 0.0 us | 0.0 us | 19.1 us | 19.2 us | 20.6 us |
| ss | -40 | 27.9 us | 27.5 us | 0.0 us | 0.0 us | 100.4 us | 93.6 us | 38.6 us |
| ss | 125 | 19.3 us | 17.8 us | 0.0 us | 0.0 us | 19.2 us | 19.1 us | 31.3 us |
| sf | -40 | 39.3 us | 38.9 us | 0.0 us | 0.0 us | 63.1 us | 101.4 us | 89.9 us |
| sf | 125 | 22.5 us | 21.1 us | 0.0 us | 0.0 us | 22.5 us | 22.6 us | 20.6 us |
| fs | -40 | 20.0 us | 19.5 us | 0.0 us | 0.0 us | 42.1 us | 62.3 us | 26.8 us |
| fs | 125 | 16.3 us | 14.7 us | 0.0 us | 0.0 us | 16.3 us | 16.1 us | 32.8 us |

| row | worst corner | worst figure | specification | status |
|---|---|---|---|---|
| Start-up | sf | 4.886e-05 s | at most 200e-6 s | pass |

Not run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).
