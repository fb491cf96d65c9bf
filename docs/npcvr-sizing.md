# npcvr: hand analysis and sizing

This page is the hand analysis and the bench figures of npcvr's thesis form, kept as design attempt 1 (`xschem/attempts/npcvr_thesis.sch`; `size npcvr -sch xschem/attempts/npcvr_thesis.sch` remakes its analysis). The cell `xschem/npcvr.sch` is now a redesign within the rival's class: its attempts and figures are in `docs/npcvr-attempts.md`; the thesis's equations do not cover it.


npcvr is npvr (the resistorless NMOS/PMOS reference with a double mirror of
the thesis "The Design and Implementation of an Ultra Low Power and Small
Area CMOS Voltage Reference Based on MOSFET Operated in Weak Inversion
Region", section 3.3) with the start-up capacitor C1 of section 3.4.1 (a
cap_mim_m3_1 of 1 pF from VDD to n3, the gate of M3, M4 and M7) and the
4 pF output capacitor C2 of section 3.4.2 (VREF to VSS), both inside the
cell. The stack M5-M3-M1 and its mirror M6-M4-M2 set V_G3 = VDD - V_SG6
(V_PTAT, (3-19)); M7 and M8 share V_G3 and set VREF ((3-23)). Schematic:
`xschem/npcvr.sch`.

How `size` works: `docs/size.md`.

## The run the schematic holds

`tclsh clasp.tcl size npcvr -vdd 1.2 -itotal 60n -corner tt`, 2026-12-17
(exit 0). The lengths are chosen by hand: 0.5 um for the stack, the
mirrors and M8, 16 um for M7, because (3-25) needs Is7/Is8 near 1/200
here (the threshold terms of the pfet dominate the slope of V_G3). At
-itotal 200n every bias device reaches the size limit (40 units of 20 um);
this run at 60 nA is the one the schematic holds.

```
size npcvr: hand analysis at 1.2 V, 60 nA total, corner tt (tclsh clasp.tcl size npcvr -vdd 1.2 -itotal 60n -corner tt, 2026-12-17)

sizes (lengths are the schematic's; W per unit, m units)
  dev  model                           schematic W/L x m        sized W/L x m
  M1   nfet_01v8                            18.9/0.5 x 9         18.9/0.5 x 9
  M3   nfet_01v8                            18.9/0.5 x 9         18.9/0.5 x 9
  M5   pfet_01v8                           20.0/0.5 x 17          20/0.5 x 17
  M2   nfet_01v8                            18.9/0.5 x 9         18.9/0.5 x 9
  M4   nfet_01v8                            18.9/0.5 x 9         18.9/0.5 x 9
  M6   pfet_01v8                           20.0/0.5 x 17          20/0.5 x 17
  M7   nfet_01v8                           18.2/16.0 x 7        18.2/16.0 x 7
  M8   nfet_01v8                           19.7/0.5 x 40        19.7/0.5 x 40
  C1   cap_mim_m3_1                      22.21/22.21 x 1      22.21/22.21 x 1
  C2   cap_mim_m3_1                      22.21/22.21 x 4      22.21/22.21 x 4

device parameters at the operating point, 27 C (n local, Vth so that (3-2) holds there, Is the whole device's specific current, s = dVth/dT over -40..125 C)
  M1  n 1.435  Vth 0.6314 V  Is 0.0002928 A  s -0.463 mV/K  V_GS 0.2755 V  V_A 2.82 V
  M3  n 1.379  Vth 0.6804 V  Is 0.0002595 A  s -0.408 mV/K  V_GS 0.3426 V
  M6  n 1.356  Vth 0.7584 V  Is 3.061e-06 A  s -1.852 mV/K  V_GS 0.5820 V
  M5  n 1.356  Vth 0.7584 V  Is 3.061e-06 A  s -1.852 mV/K  V_GS 0.5820 V  V_A 5.71 V
  M7  n 1.437  Vth 0.6166 V  Is 6.908e-06 A  s -0.514 mV/K  V_GS 0.3993 V  V_A 9.43 V
  M8  n 1.422  Vth 0.6278 V  Is 0.001357 A  s -0.468 mV/K  V_GS 0.2187 V

equations at 27 C (each term in mV; each device's own n, reducing to the thesis's form with one n)
  (3-19) V_G3 = V_PTAT = 618.03  = (1 - n6/N) VDD 809.83 + PTAT (n6/N) V_T (n1 ln(Is6/Is1) + n3 ln(Is6/Is3)) -106.53 + thresholds -85.28
  (3-23) VREF = 218.72  = n8/M V_G3 307.35 + PTAT (n7n8/M) V_T ln(Is7/Is8) -97.60 + thresholds 8.97
  (3-24) VREF = VDD term 402.74 + V_PTAT term n V_T ln{[P6^2/(P1P3)]^(1/6) [P7/P8]^(1/2)} -150.57 + thresholds -33.44
  branch currents: bias stack and mirror 20.01 nA each, output pair 19.97 nA
  slope of V_PTAT (3-19): 0.6122 mV/K = PTAT -0.3549 + thresholds 0.9671
  (3-25) dVREF/dT = -0.0001 mV/K = PTAT -0.5017 + thresholds 0.5016
  supply gain, first order of (3-24): 0.3356 V/V (1/3 with one n); (3-32) with each device's gm and ro: 0.3859 (its last form 0.3844)
  pole of C2 = 4 pF on VREF: 4.307e+04 Hz

what the analysis implies for the specification's rows
  row 1 supply current at 1.8 V, 125 C: 7.652e+04 nA (specification: at most 1e-6 A)
        ratio of the supply current at 1.8 V, 125 C to that at 1.0 V, -40 C: 1.06e+06
  row 3 line sensitivity from the supply gain: 153.4 %/V (specification: at most 2 %/V)
  row 4 PSRR at 1 MHz with 4 pF, one pole at 4.307e+04 Hz: 36.81 dB (specification: at least 20 dB)
  row 5 start-up at 1.0 V, -40 C: the least branch current 0.02257 nA charges 4 pF to VREF in 2.717e+04 us (specification: at most 200e-6 s)

cross-check against ngspice on the sized netlist (.op at -40, 27, 125 C; .ac at 1 Hz); limit 20 %
  quantity                                     hand        ngspice difference  verdict
  slope of V_PTAT, -40..125 C           0.6122 mV/K    0.6113 mV/K       0.1 %  pass
  supply gain dVREF/dVDD, 1 Hz           0.3356 V/V     0.3109 V/V       7.9 %  pass
  supply current, 27 C                     59.99 nA       60.57 nA      -1.0 %  pass
  VREF, 27 C                               218.7 mV       219.7 mV      -0.5 %  pass
```

The same command at the default `-itotal 200n`
(`tclsh clasp.tcl size npcvr`, 2026-12-17) sizes to the limits:

```
  M1   nfet_01v8                            18.9/0.5 x 9        19.9/0.5 x 33
  M3   nfet_01v8                            18.9/0.5 x 9        19.9/0.5 x 33
  M5   pfet_01v8                           20.0/0.5 x 17          20/0.5 x 40
  M2   nfet_01v8                            18.9/0.5 x 9        19.9/0.5 x 33
  M4   nfet_01v8                            18.9/0.5 x 9        19.9/0.5 x 33
  M6   pfet_01v8                           20.0/0.5 x 17          20/0.5 x 40
  M7   nfet_01v8                           18.2/16.0 x 7         20/16.0 x 40
  M8   nfet_01v8                           19.7/0.5 x 40          20/0.5 x 40
  note: M5: at the limit of 40 units of 20.0 um
  note: M6: at the limit of 40 units of 20.0 um
  note: M7: at the limit of 40 units of 20.0 um
  note: M8: the ratio Is7/Is8 that makes (3-25) zero needs M8 beyond the size limits; M8 is at its limit and M7 carries the pair's current
  M1  n 1.433  Vth 0.6310 V  Is 0.001131 A  s -0.464 mV/K  V_GS 0.2699 V  V_A 2.81 V
  M3  n 1.379  Vth 0.6792 V  Is 0.001004 A  s -0.414 mV/K  V_GS 0.3359 V
  M6  n 1.373  Vth 0.7605 V  Is 7.203e-06 A  s -1.857 mV/K  V_GS 0.5942 V
  M5  n 1.373  Vth 0.7605 V  Is 7.203e-06 A  s -1.857 mV/K  V_GS 0.5942 V  V_A 5.72 V
  M7  n 1.402  Vth 0.6164 V  Is 4.3e-05 A  s -0.505 mV/K  V_GS 0.3626 V  V_A 9.34 V
  M8  n 1.427  Vth 0.6295 V  Is 0.001377 A  s -0.468 mV/K  V_GS 0.2432 V
cross-check against ngspice on the sized netlist (.op at -40, 27, 125 C; .ac at 1 Hz); limit 20 %
  quantity                                     hand        ngspice difference  verdict
  slope of V_PTAT, -40..125 C           0.5626 mV/K    0.5613 mV/K       0.2 %  pass
  supply gain dVREF/dVDD, 1 Hz            0.339 V/V     0.3132 V/V       8.2 %  pass
  supply current, 27 C                     172.4 nA       173.5 nA      -0.6 %  pass
  VREF, 27 C                               243.2 mV       244.2 mV      -0.4 %  pass
```

## What it says

- The equations hold: current, VREF and the slope of V_PTAT within 1 % of
  ngspice, the first-order supply gain within 8 %.
- Row 3: VREF moves with VDD/3 ((3-24)); the supply gain of 0.34 on a VREF
  of 0.22 V gives 153 %/V against 2 %/V.
- Row 1: the weak-inversion law gives 77 uA at 1.8 V and 125 C, a million
  times the current at 1.0 V and -40 C: each of the three stacked devices
  takes a third of the supply, and its current grows exponentially with
  it. The tempco bench of the sized schematic gives 58 to 101 uA
  (`tclsh clasp.tcl bench npcvr tempco`, 2026-12-17) against 1 uA.
- Row 5: at 1.0 V and -40 C the least branch carries 23 pA; charging 4 pF
  to VREF takes about 27 ms against 200 us.
- Row 4: C2 puts the output pole at 43 kHz, which gives about 37 dB at
  1 MHz by the one-pole estimate.

Tempco bench of the sized schematic, `tclsh clasp.tcl bench npcvr tempco`
on 2026-12-17 (schematic view): VREF at 27 C 0.195 to 0.245 V; box
coefficient at 1.2 V 59.4 (ss) to 84.2 ppm/C (ff); the greatest supply
current at 1.8 V 58.4 (ss) to 100.5 uA (ff).

## Benches (schematic, 2026-12-17)

Each bench on `xschem/npcvr.sch` at the five corners: `tclsh clasp.tcl bench
npcvr tempco`, `... supply`, `... psrr`, `... startup`, run on 2026-12-17
(worst corner of each):

- Row 1: 100.5 uA at ff (1.8 V, 125 C), missed (limit 1 uA).
- Row 2: 84.2 ppm/C at ff, met at schematic level.
- Row 3: 97.1 to 115 %/V (sf worst), missed (limit 2 %/V); `size`'s
  small-signal figure at 1.2 V was 153.4 %/V.
- Row 4: 24.69 dB at ff, 1.8 V (24.7 to 31.8 dB over the table), met. C1
  from VDD to n3 couples the supply onto the gate of the follower M7, which
  is why npcvr's 1 MHz figures lie 36 to 73 dB under npvr's.
- Row 5: does not start at any corner, at -40 or at 125 C: VREF at 400 us is
  5 to 10 mV at -40 C and 20 to 35 mV at 125 C against 0.13 to 0.18 V from
  the .op at 1.0 V (C2, 4 pF, on VREF, charged by an operating current of
  41 to 129 pA at -40 C). The all-zero state is not an equilibrium.
- Stretch: operation at 0.8 V, 1.8 V at every corner, missed; PSRR at DC
  10.02 dB at fs, met.
