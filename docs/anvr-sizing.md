# anvr: hand analysis and sizing

This page is the hand analysis and the bench figures of anvr's thesis form, kept as design attempt 1 (`xschem/attempts/anvr_thesis.sch`; `size anvr -sch xschem/attempts/anvr_thesis.sch` remakes its analysis). The cell `xschem/anvr.sch` is now a redesign within the rival's class: its attempts and figures are in `docs/anvr-attempts.md`; the thesis's equations do not cover it.


anvr is the all-NMOS reference of the thesis "The Design and Implementation
of an Ultra Low Power and Small Area CMOS Voltage Reference Based on MOSFET
Operated in Weak Inversion Region", section 3.2: M3 (gate and drain on VDD)
over M1 (a diode) forms V_PTAT = V_GS1 = VDD - V_GS3 at node n1 ((3-7),
(3-8)); M2 mirrors M1; M4 (gate and drain on VDD) and the poly resistor R1
(res_xhigh_po_0p35) set VREF = VDD - V_GS4 - I_D2 R ((3-11)) at M2's drain.
All bodies are on VSS. Schematic: `xschem/anvr.sch`.

How `size` works: `docs/size.md`.

## The run

`tclsh clasp.tcl size anvr -vdd 1.2 -itotal 200n -corner tt`, 2026-12-17
(exit 0). The schematic holds the sizes this run gives (M4 within the 2 %
to which the sizing settles):

```
size anvr: hand analysis at 1.2 V, 200 nA total, corner tt (tclsh clasp.tcl size anvr -vdd 1.2 -itotal 200n -corner tt, 2026-12-17)

sizes (lengths are the schematic's; W per unit, m units)
  dev  model                           schematic W/L x m        sized W/L x m
  M3   nfet_01v8                            0.66/8.0 x 1         0.66/8.0 x 1
  M1   nfet_01v8                            6.29/1.0 x 1         6.29/1.0 x 1
  M4   nfet_01v8                            5.54/8.0 x 1         5.58/8.0 x 1
  R1   res_xhigh_po_0p35                      L 10.0 x 1           L 10.0 x 1
  M2   nfet_01v8                            6.29/1.0 x 1         6.29/1.0 x 1

device parameters at the operating point, 27 C (n local, Vth so that (3-2) holds there, Is the whole device's specific current, s = dVth/dT over -40..125 C)
  M1  n 1.562  Vth 0.6261 V  Is 5.466e-06 A  s -0.456 mV/K  V_GS 0.4645 V
  M3  n 2.515  Vth 0.6951 V  Is 5.374e-08 A  s -0.711 mV/K  V_GS 0.7355 V
  M2  n 1.562  Vth 0.6261 V  Is 5.466e-06 A  s -0.456 mV/K  V_GS 0.4645 V
  M4  n 1.643  Vth 0.7095 V  Is 5.669e-07 A  s -0.496 mV/K  V_GS 0.6358 V
  R1 7.352e+04 ohm at 27 C, dR/dT -0.1997 ohm/K (-3 ppm/K; the thesis takes R constant)
     the same resistor in libs.tech/ngspice/sky130.lib.spice: 5.771e+04 ohm at 27 C, -1371 ppm/K.  ngspice runs the
     combined library's res_xhigh_po as a behavioural resistor and leaves out the temperature coefficients of
     its .model line: every temperature figure of this rival from the combined library lacks the resistor's slope

equations at 27 C (each term in mV; each device's own n, reducing to the thesis's form with one n)
  (3-10) V_GS1 = V_PTAT = 464.46  = n1/(n1+n3) VDD 459.85 + PTAT n1n3/(n1+n3) V_T ln(Is3/Is1) -115.21 + thresholds n3/N Vth1 - n1/N Vth3 119.82
         (3-10) as printed, -(Vth1 - Vth3)/2, gives 512.64
  (3-13) VREF = 556.82  = VDD terms 716.42 + PTAT 24.85 + thresholds -177.09 + resistor (-I_D2 R) -7.36
  branch currents I_D1 100.1 nA, I_D2 100.1 nA
  slope of V_PTAT (3-10): -0.3924 mV/K = PTAT -0.3838 + thresholds -0.0085
  (3-14) dVREF/dT = -0.0005 mV/K = PTAT 0.0828 + thresholds 0.0262 + resistor (-R dI_D2/dT) -0.1096 + resistor's own slope (-I_D2 dR/dT) 0.0000
  supply gain from (3-10) and (3-13): 0.5273 V/V

what the analysis implies for the specification's rows
  row 1 supply current at 1.8 V, 125 C: not given by the weak-inversion law: anvr at 1.8 V, 125 C: the weak-inversion law cannot be read at the operating point (M3 above 1e-06 A)
  row 3 line sensitivity from the supply gain: 94.69 %/V (specification: at most 2 %/V)
  row 4 PSRR at 1 MHz with 4 pF, one pole at 7.985e+04 Hz: 27.54 dB (specification: at least 20 dB)
  row 5 start-up at 1.0 V, -40 C: the least branch current 1.582 nA charges 4 pF to VREF in 1166 us (specification: at most 200e-6 s)

cross-check against ngspice on the sized netlist (.op at -40, 27, 125 C; .ac at 1 Hz); limit 20 %
  quantity                                     hand        ngspice difference  verdict
  slope of V_PTAT, -40..125 C          -0.3924 mV/K   -0.3925 mV/K       0.0 %  pass
  supply gain dVREF/dVDD, 1 Hz           0.5273 V/V     0.4562 V/V      15.6 %  pass
  supply current, 27 C                     200.1 nA       201.8 nA      -0.8 %  pass
  VREF, 27 C                               556.8 mV         556 mV       0.1 %  pass
```

## What it says

- The thesis's equations describe this cell well at 1.2 V and 27 C: the
  supply current, VREF and the slope of V_PTAT agree with ngspice within
  1 %, the supply gain within 16 %.
- V_PTAT = V_GS1 falls with temperature here (-0.39 mV/K): with M3 long
  and narrow (0.66/8, in moderate inversion at 100 nA: its local n is 2.5)
  the PTAT term -(n V_T/2) ln(P1/P3) is negative and large.
- Row 3: the supply gain of about 0.5 (VREF follows VDD/2 by (3-13)) gives
  95 %/V against the specification's 2 %/V. No sizing of this topology
  removes the VDD/2 term.
- Row 1: at 1.8 V and 125 C M3 leaves weak inversion (over ten times its
  specific current), so the law gives no figure; the tempco bench of the
  same day gives 4.1 to 5.7 uA over the five corners
  (`tclsh clasp.tcl bench anvr tempco`, 2026-12-17), against 1 uA.
- Row 5: at 1.0 V and -40 C the least branch carries 1.6 nA, which charges
  the 4 pF load of row 4 to VREF in about 1.2 ms against 200 us.
- Row 4: one pole of the output node (R1 plus 1/gm4) on 4 pF at 80 kHz
  gives about 28 dB at 1 MHz.
- The resistor's temperature coefficient: ngspice with the combined library
  gives R1 a slope of -3 ppm/K; the same resistor in
  `libs.tech/ngspice/sky130.lib.spice` gives -1371 ppm/K. The combined
  library writes res_xhigh_po's body as a behavioural resistor whose
  temperature coefficients sit on a `.model` line, and ngspice leaves them
  out. Every temperature figure of anvr from the combined library (the
  sizing of (3-14) above, the tempco bench) lacks the resistor's slope; the
  unmet list carries this as an item not built.

Tempco bench of the sized schematic, `tclsh clasp.tcl bench anvr tempco`
on 2026-12-17 (schematic view, the combined library): VREF at 27 C 0.551
to 0.559 V; box coefficient at 1.2 V 10.0 (fs) to 62.4 ppm/C (ff); the
greatest supply current at 1.8 V 4.06 (fs) to 5.69 uA (sf).

## Benches (schematic, 2026-12-17)

Each bench on `xschem/anvr.sch` at the five corners: `tclsh clasp.tcl bench
anvr tempco`, `... supply`, `... psrr`, `... startup`, run on 2026-12-17
(worst corner of each; the per-corner tables are printed by each run and
written to `<build>/anvr/bench/<bench>/schematic/<bench>.md`):

- Row 1: 5.69 uA at sf (1.8 V, 125 C), missed (limit 1 uA).
- Row 2: 62.4 ppm/C at ff, met at schematic level (limit 150 ppm/C); the
  combined library leaves the resistor's temperature coefficient out
  (`docs/size.md`), so this figure is not yet the resistor's.
- Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V = 51.0 to 60.3 %/V
  (ss worst), missed (limit 2 %/V). VREF goes from 0.46 V at 1.0 V to 0.72
  to 0.78 V at 1.8 V. `size`'s small-signal figure at 1.2 V was 94.7 %/V.
- Row 4: least PSRR at 1 MHz with 4 pF over VDD 1.0, 1.2 and 1.8 V: 22.96
  dB at ss, 1.8 V (met, limit 20 dB); 22.96 to 34.9 dB over the table.
- Row 5: 9.8 to 18.8 us (fs, -40 C worst), met (limit 200 us). The all-zero
  state is not an equilibrium at any corner or temperature (holding
  currents 14 to 23 uA against 1.1 to 258 nA of operating current).
- Stretch: operation at 0.8 V, 1.8 V at every corner (VREF leaves row 3's
  band just below 1.8 V), missed; PSRR at DC 6.6 dB at fs, 1.0 V, missed
  (limit 10 dB).
