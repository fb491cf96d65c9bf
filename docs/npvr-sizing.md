# npvr: first hand sizing for 1.2 V

This page is the hand analysis and the bench figures of npvr's thesis form, kept as design attempt 1 (`xschem/attempts/npvr_thesis.sch`; `size npvr -sch xschem/attempts/npvr_thesis.sch` remakes its analysis). The cell `xschem/npvr.sch` is now a redesign within the rival's class: its attempts and figures are in `docs/npvr-attempts.md`; the thesis's equations do not cover it.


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

## Hand analysis (`size`, 2026-12-17)

How `size` works: `docs/size.md`. `tclsh clasp.tcl size npvr -vdd 1.2
-itotal 200n -corner tt`, 2026-12-17 (exit 0), from the lengths and ratios
of the sizes above:

```
size npvr: hand analysis at 1.2 V, 200 nA total, corner tt (tclsh clasp.tcl size npvr -vdd 1.2 -itotal 200n -corner tt, 2026-12-17)

sizes (lengths are the schematic's; W per unit, m units)
  dev  model                           schematic W/L x m        sized W/L x m
  M1   nfet_01v8                            27.0/0.5 x 1          20/0.5 x 40
  M3   nfet_01v8                             0.6/8.0 x 1          20/8.0 x 40
  M5   pfet_01v8                             0.5/1.5 x 1          20/1.5 x 40
  M2   nfet_01v8                            27.0/0.5 x 1          20/0.5 x 40
  M4   nfet_01v8                             0.6/8.0 x 1          20/8.0 x 40
  M6   pfet_01v8                             0.5/1.5 x 1          20/1.5 x 40
  M7   nfet_01v8                             1.5/1.0 x 1          20/1.0 x 40
  M8   nfet_01v8                             5.0/0.6 x 1          20/0.6 x 40
  note: M1: at the limit of 40 units of 20.0 um
  note: M3: at the limit of 40 units of 20.0 um
  note: M5: at the limit of 40 units of 20.0 um
  note: M2: at the limit of 40 units of 20.0 um
  note: M4: at the limit of 40 units of 20.0 um
  note: M6: at the limit of 40 units of 20.0 um
  note: M7: at the limit of 40 units of 20.0 um
  note: M8: the ratio Is7/Is8 that makes (3-25) zero needs M8 beyond the size limits; M8 is at its limit and M7 carries the pair's current

device parameters at the operating point, 27 C (n local, Vth so that (3-2) holds there, Is the whole device's specific current, s = dVth/dT over -40..125 C)
  M1  n 1.424  Vth 0.6285 V  Is 0.001377 A  s -0.468 mV/K  V_GS 0.2281 V  V_A 2.46 V
  M3  n 1.387  Vth 0.6116 V  Is 8.676e-05 A  s -0.522 mV/K  V_GS 0.3209 V
  M6  n 1.377  Vth 0.8016 V  Is 1.798e-06 A  s -1.749 mV/K  V_GS 0.6510 V
  M5  n 1.377  Vth 0.8016 V  Is 1.798e-06 A  s -1.749 mV/K  V_GS 0.6510 V  V_A 31.2 V
  M7  n 1.366  Vth 0.6519 V  Is 0.0006529 A  s -0.451 mV/K  V_GS 0.3073 V  V_A 6.31 V
  M8  n 1.422  Vth 0.6217 V  Is 0.001162 A  s -0.472 mV/K  V_GS 0.2417 V

equations at 27 C (each term in mV; each device's own n, reducing to the thesis's form with one n)
  (3-19) V_G3 = V_PTAT = 549.02  = (1 - n6/N) VDD 805.51 + PTAT (n6/N) V_T (n1 ln(Is6/Is1) + n3 ln(Is6/Is3)) -126.12 + thresholds -130.37
  (3-23) VREF = 241.71  = n8/M V_G3 280.05 + PTAT (n7n8/M) V_T ln(Is7/Is8) -10.39 + thresholds -27.94
  (3-24) VREF = VDD term 410.88 + V_PTAT term n V_T ln{[P6^2/(P1P3)]^(1/6) [P7/P8]^(1/2)} -74.73 + thresholds -94.44
  branch currents: bias stack and mirror 26.19 nA each, output pair 37.96 nA
  slope of V_PTAT (3-19): 0.4285 mV/K = PTAT -0.4202 + thresholds 0.8487
  (3-25) dVREF/dT = 0.1825 mV/K = PTAT -0.2490 + thresholds 0.4315
  supply gain, first order of (3-24): 0.3424 V/V (1/3 with one n); (3-32) with each device's gm and ro: 0.4909 (its last form 0.4894)

what the analysis implies for the specification's rows
  row 1 supply current at 1.8 V, 125 C: 1.23e+05 nA (specification: at most 1e-6 A)
        ratio of the supply current at 1.8 V, 125 C to that at 1.0 V, -40 C: 1.15e+06
  row 3 line sensitivity from the supply gain: 141.7 %/V (specification: at most 2 %/V)
  row 4 PSRR at 1 MHz with 4 pF, one pole at 8.403e+04 Hz: 30.85 dB (specification: at least 20 dB)
  row 5 start-up at 1.0 V, -40 C: the least branch current 0.03189 nA charges 4 pF to VREF in 2.078e+04 us (specification: at most 200e-6 s)

cross-check against ngspice on the sized netlist (.op at -40, 27, 125 C; .ac at 1 Hz); limit 20 %
  quantity                                     hand        ngspice difference  verdict
  slope of V_PTAT, -40..125 C           0.4285 mV/K    0.4253 mV/K       0.8 %  pass
  supply gain dVREF/dVDD, 1 Hz           0.3424 V/V     0.3132 V/V       9.3 %  pass
  supply current, 27 C                     90.34 nA       92.27 nA      -2.1 %  pass
  VREF, 27 C                               241.7 mV       243.5 mV      -0.7 %  pass
```

What it says:

- The thesis's equations describe this cell: supply current, VREF and the
  slope of V_PTAT = V_G3 within 2.1 % of ngspice, the first-order supply
  gain of (3-24) within 9.3 %.
- With the lengths of this schematic, 200 nA at 1.2 V is out of reach
  inside the size limits: every device reaches 40 units of 20 um and the
  cell draws 92 nA (ngspice). The three stacked devices share 1.2 V
  against thresholds that add up to about 2.1 V (M1 0.63, M3 0.61 with its
  source at 0.23 V, M6 0.80), so each works some 0.2 V below threshold.
- Row 3: VREF follows VDD/3 ((3-24)); 0.34 on 0.24 V gives 142 %/V
  against 2 %/V.
- Row 1: the law gives 123 uA at 1.8 V and 125 C at these sizes, 1.15
  million times the current at 1.0 V and -40 C.
- Row 5: at 1.0 V and -40 C the least branch carries 32 pA; charging the
  4 pF load to VREF takes about 21 ms against 200 us.
- The cell as drawn (the sizes at the top of this page) is the one the
  tempco bench and the signoff run; `size` analyses the widths it would
  take for 200 nA, not the drawn ones.

## Open for later issues

- The operating point rests on a unity-gain self-biased loop and on
  picoampere currents at -40 C: an earlier sizing (all bias devices W 1 /
  L 4) lost its operating point above 95 C in the extracted view, where
  the junction areas of two internal nodes differed from the schematic's.
  Mismatch Monte Carlo and the start-up bench, not built yet, are the
  checks this needs.
- M5 and M6 (0.5 x 1.5 um) are small for matching; their mismatch has not
  been simulated.

## Benches (schematic, 2026-12-17)

Each bench on `xschem/npvr.sch` at the five corners: `tclsh clasp.tcl bench
npvr tempco`, `... supply`, `... psrr`, `... startup`, run on 2026-12-17
(worst corner of each; the post-layout figures of the same day are in
`docs/npvr.md` and the README):

- Row 1: 594 nA at ff (1.8 V, 125 C), met.
- Row 2: 107.7 ppm/C at ss, met at schematic level (383.8 ppm/C post-layout).
- Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V = 89.6 to 106.6 %/V
  (sf worst), missed (limit 2 %/V); `size`'s small-signal figure at 1.2 V
  was 141.7 %/V.
- Row 4: 61.3 dB at ff, 1.8 V (96.5 to 105 dB at 1.0 and 1.2 V), met; the
  extracted netlist gives 44.9 dB (its parasitic capacitance couples VDD
  into the cell).
- Row 5: does not start at any corner, at -40 or at 125 C: VREF at 400 us
  is 0.9 to 1.3 mV at -40 C and 9 to 16 mV at 125 C against 0.15 to 0.20 V
  from the .op at 1.0 V. The operating supply current at 1.0 V is 0.8 to
  2.4 pA at -40 C and 4.4 to 8.9 nA at 125 C. The all-zero state is not an
  equilibrium (the pfets conduct with their gates at 0 V): the cell is not
  stuck, it is slow.
- Stretch: operation at 0.8 V, 1.8 V at every corner, missed; PSRR at DC
  10.13 dB at fs, met.
