# anvr: design attempts

anvr's class: stacked subthreshold nfets that form a PTAT voltage, with a
poly resistor (res_xhigh_po_0p35), pfets where the class needs them (a
mirror). The thesis form (section 3.2 of the thesis) takes V_PTAT from VDD
(V_GS1 = VDD - V_GS3), so VREF follows about VDD/2 and the cell draws
microamperes at 1.8 V. The attempts below keep the class and take the
stack's bias from a self-biased current instead: the difference of the
gate-source voltages of two stacked weak-inversion nfet pairs (1 and 8
units, gates common) stands across the poly resistor R1 and sets a PTAT
current that a pfet mirror returns to both stacks; VREF is the V_GS of an
nfet diode (CTAT) plus that current, mirrored, across a second poly
resistor R2 (PTAT). R2/R1 is a ratio, so the PTAT term does not rest on
R's absolute value or coefficient; only the log term of V_GS(N3) sees the
current's dependence on R.

Targets (the issue's margins at the worst of the five corners, schematic
level): row 1 at most 0.7 uA, row 2 at most 100 ppm/degC, row 3 at most
1 %/V, row 4 at least 30 dB, row 5 at most 100 us, every transistor at
least 1 nA at 1.0 V and -40 C. Method: plain ngspice decks in /tmp (the
combined library, the benches' .option line) to size; every figure below
from CLASP's four benches at the five corners (tt ff ss sf fs), run with
CLASP_BUILD=/tmp/anvr-design CLASP_JOBS=3 on 2026-12-17.

Caveat carried by every temperature figure below: the benches use
libs.tech/combined, in which ngspice gives res_xhigh_po no temperature
coefficient (-3 ppm/K instead of -1371 ppm/K in libs.tech/ngspice). Row 2
(and row 1, whose current is set by R1) of attempts 2 to 4 is therefore not
the resistor's real behaviour; see the side note under attempt 4.

## The corrected start-up bench on attempt 4 (2026-12-18)

The start-up bench was corrected on 2026-12-18 (4 pF on VREF, row 4's
load; the final value is the state the cell regulates to at 1.0 V, found by
continuation from 1.8 V down to 1.0 V; a cell whose VREF at 1.0 V lies
outside row 3's limit of its VREF at 1.8 V "does not regulate"; the
robustness cases printed beside row 5). Run on attempt 4 (the cell until
attempt 5 replaced it), `tclsh clasp.tcl bench anvr_a4 startup -sch
xschem/attempts/anvr_a4.sch`, 2026-12-18 (the same cell as xschem/anvr.sch
then was), it gives row 5 "does not regulate" at -40 C at tt, ff, ss and
sf:

| corner | VREF at 1.0 V, -40 C | VREF at 1.8 V, -40 C | row 5 at -40 C | row 5 at 125 C |
|---|---|---|---|---|
| tt | 0.7078 V | 0.7497 V | does not regulate | 104.7 us |
| ff | 0.6985 V | 0.7267 V | does not regulate | 103.3 us |
| ss | 0.7145 V | 0.7730 V | does not regulate | 106.1 us |
| sf | 0.6221 V | 0.7153 V | does not regulate | 103.4 us |
| fs | 0.7734 V | 0.7837 V | 149.8 us | 106.1 us |

Row 3's limit allows 11.4 to 12.5 mV between the two at -40 C; tt misses
by 3.5 times that, sf by 8.2 times. Every robustness case recovers within
200 us (ramps up to 185.5 us, sf at -40 C; dips 67.9 to 115.9 us). Row 5 of
attempt 4 is therefore a miss under the corrected bench; its table below
keeps the figure of 2026-12-17, which the earlier bench gave (no load on
VREF, the final value from a plain .op). Attempt 5 is the design attempt
that recovers the row.

## Attempt 1: the thesis form

Schematic: `xschem/attempts/anvr_thesis.sch`

xschem/anvr.sch as it stands, the cell renamed anvr_thesis. M3 (gate and
drain on VDD) over the diode M1 forms V_PTAT = VDD - V_GS3; M4 and R1 give
VREF = VDD - V_GS4 - I_D2 R1. VREF follows VDD by about one half, hence
row 3 at 51 to 60 %/V; M3 and M4 carry microamperes at 1.8 V and 125 C
(row 1 4.1 to 5.7 uA). Row 2 (62.4 ppm/degC) rests on a resistor without
temperature coefficient (the caveat above); row 1 too. The least
transistor current at 1.0 V and -40 C is 0.55 nA, under the 1 nA floor.

Least branch current at 1.0 V and -40 C: 0.549 nA (fs, xm1)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.68954e-06 A | sf | missed | `tclsh clasp.tcl bench anvr_thesis tempco -sch xschem/attempts/anvr_thesis.sch` | 2026-12-17 |
| 2 | 62.3507 ppm/degC | ff | met | `tclsh clasp.tcl bench anvr_thesis tempco -sch xschem/attempts/anvr_thesis.sch` | 2026-12-17 |
| 3 | 60.3079 %/V | ss | missed | `tclsh clasp.tcl bench anvr_thesis supply -sch xschem/attempts/anvr_thesis.sch` | 2026-12-17 |
| 4 | 22.961 dB | ss | met | `tclsh clasp.tcl bench anvr_thesis psrr -sch xschem/attempts/anvr_thesis.sch` | 2026-12-17 |
| 5 | 1.87753e-05 s | fs | met | `tclsh clasp.tcl bench anvr_thesis startup -sch xschem/attempts/anvr_thesis.sch` | 2026-12-17 |

## Attempt 2: self-biased PTAT current from stacked nfets across R1

Schematic: `xschem/attempts/anvr_a2.sch`

What changed and why: VDD no longer biases the stack. N1c over N1 (1 unit,
W 1 / L 4) is a self-cascoded diode on node nb; N2c over N2 (8 units) has
its gates on nb and its source on R1 (L 500): in weak inversion
V_GS1 - V_GS2 = I R1 ~ U_T ln 8 (about 70 mV at 27 C), a PTAT current of
about 19 nA per branch fixed by R1. P1..P3 (W 4 / L 1) with P1c..P3c
(W 16 / L 0.5) form a self-cascoded pfet mirror with all gates on pb (the
wider upper device sits about 0.1 V lower in V_SG, so the lower one stays
saturated without a bias branch); P3 (4 units) sends 4 I into R2 (L 305)
and the diode N3: VREF = V_GS(N3) + 4 I R2 ~ 0.74 V. The cascodes on both
sides hold the drains of the pair and of the mirror against VDD (row 3).
A MIM capacitor C1 (20 x 20 um, VDD to nb) lifts nb during the 10 us
supply ramp and takes the loop out of its zero-current state; it carries
no static current (an off start-up transistor would itself fall under the
1 nA floor of the least-branch check). The all-zero state is not an
equilibrium in the bench's proof either (with pb held at 0 the pfets
conduct).

What the figures say: rows 1, 3, 4 and 5 met; row 2 missed at 274 to
296 ppm/degC. The temperature sweep bends up above 95 C: the drain and
source junctions of N2c (eight W 10 units, 23 um2 of n+ each side) leak
about 1 nA of the 27 nA at 125 C, so N2 carries less than the mirror
returns, the effective ratio grows and the current rises faster than PTAT.
Row 3 is worst at sf (1.23 %/V, above the 1 %/V target): at 1.0 V N2
has only 44 mV of V_DS.

Least branch current at 1.0 V and -40 C: 6.91 nA (sf, xp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.66827e-07 A | ss | met | `tclsh clasp.tcl bench anvr_a2 tempco -sch xschem/attempts/anvr_a2.sch` | 2026-12-17 |
| 2 | 295.509 ppm/degC | sf | missed | `tclsh clasp.tcl bench anvr_a2 tempco -sch xschem/attempts/anvr_a2.sch` | 2026-12-17 |
| 3 | 1.22884 %/V | sf | met | `tclsh clasp.tcl bench anvr_a2 supply -sch xschem/attempts/anvr_a2.sch` | 2026-12-17 |
| 4 | 34.2552 dB | ss | met | `tclsh clasp.tcl bench anvr_a2 psrr -sch xschem/attempts/anvr_a2.sch` | 2026-12-17 |
| 5 | 4.96782e-05 s | ss | met | `tclsh clasp.tcl bench anvr_a2 startup -sch xschem/attempts/anvr_a2.sch` | 2026-12-17 |

## Attempt 3: small cascode junctions, low-density pair, larger R1

Schematic: `xschem/attempts/anvr_a3.sch`

What changed and why: N2c is one W 20 / L 1 device instead of eight
W 10 / L 1 (its junctions 8 times smaller, against the leak of attempt 2);
the pair's units are W 0.5 / L 8, so V_GS2 exceeds V_GS(N2c) by more and N2
stays saturated at 1.0 V; R1 L 800 (about 12 nA per core branch at 27 C:
less pfet V_SG at 1.0 V) and R2 L 490 to re-centre the slope. In plain
ngspice decks the box coefficient fell to 90 to 103 ppm/degC at four
corners and row 3 to 0.85 %/V at sf.

What the figures say: rows 1, 3, 4, 5 met with margin. Row 2 at ff is a
non-converged point of ngspice's DC temperature sweep, not the cell: the
sweep at 1.2 V wrote VREF = -1788 V at 80 C (tempco_1v2.txt of the ff
run), while an .op at 80 C gives 0.708 V and the neighbouring points lie
on a smooth curve; the other four corners give 90.2 to 103.3 ppm/degC. The
bench reads such a point as a figure: it has no check that each VREF of
the sweep lies between VSS and VDD. The figure is recorded as the bench
printed it, a miss. Small changes of R1 or R2 move or remove the
point; attempt 4 is a sizing at which no corner shows it. Since this
attempt was recorded, the tempco and supply benches refuse a VREF outside
the rails at any sweep point (tcl/bench.tcl, vref_within): re-run today,
this attempt's tempco bench stops at ff with that message instead of
printing a figure; the line above stays as the run of 2026-12-17 printed
it.

Least branch current at 1.0 V and -40 C: 5.54 nA (sf, xp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.02036e-07 A | ss | met | `tclsh clasp.tcl bench anvr_a3 tempco -sch xschem/attempts/anvr_a3.sch` | 2026-12-17 |
| 2 | 15263100.0 ppm/degC | ff | missed | `tclsh clasp.tcl bench anvr_a3 tempco -sch xschem/attempts/anvr_a3.sch` | 2026-12-17 |
| 3 | 0.847912 %/V | sf | met | `tclsh clasp.tcl bench anvr_a3 supply -sch xschem/attempts/anvr_a3.sch` | 2026-12-17 |
| 4 | 40.6643 dB | ss | met | `tclsh clasp.tcl bench anvr_a3 psrr -sch xschem/attempts/anvr_a3.sch` | 2026-12-17 |
| 5 | 5.07427e-05 s | ss | met | `tclsh clasp.tcl bench anvr_a3 startup -sch xschem/attempts/anvr_a3.sch` | 2026-12-17 |

## Attempt 4: R1 and R2 re-centred over the five corners

Schematic: `xschem/attempts/anvr_a4.sch`

What changed and why: the devices of attempt 3; R1 L 790 and R2 L 495,
chosen by a five-corner scan of the box coefficient at 1.2 V in a plain
ngspice deck (R2 L 480 / 490 / 495 / 500 / 510 gave a worst of 118 / 107 /
101.5 / 101.8 / 109 ppm/degC). Every point of the bench's sweeps lies
between 0.70 and 0.79 V (checked in the five tempco_1v2.txt files).

Devices: P1, P2 pfet W 4 / L 1; P3 pfet W 4 / L 1 x 4; P1c, P2c pfet
W 16 / L 0.5; P3c pfet W 16 / L 0.5 x 4; N1c, N2c nfet W 20 / L 1; N1 nfet
W 0.5 / L 8; N2 nfet W 0.5 / L 8 x 8; N3 nfet W 1 / L 4; R1
res_xhigh_po_0p35 L 790 (5.4 MOhm); R2 res_xhigh_po_0p35 L 495
(3.4 MOhm); C1 cap_mim_m3_1 W 20 / L 20 (about 0.85 pF). 14 devices; the
resistors are 1285 um of 0.35 um poly, the capacitor 400 um2 (the layout is
not built; the area is not measured).

What the figures say: every binding row met at schematic level at the five
corners. Against the issue's margins: row 1 103 nA (target 0.7 uA), row 3
0.875 %/V at sf (target 1 %/V), row 4 40.6 dB (target 30 dB), row 5
50.5 us (target 100 us) meet them; row 2 101.5 ppm/degC at ff is 1.5 %
over the 100 ppm/degC target (limit 150). VREF at 27 C is 0.705 (sf) to
0.773 V (fs). The least transistor current at 1.0 V and -40 C is 5.6 nA.

Row 1 and row 2 rest on R (caveat above): the current is V(R1)/R1, and with
the combined library R1 has no temperature coefficient. Side note, not a
bench figure: the same cell in a plain ngspice deck of its own in /tmp
(`.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt`, the
benches' .option line, VDD 1.2 V, dc temp -40 to 125 C in 5 C steps, box
coefficient) gave 173.3 ppm/degC at tt with R2 L 495, and 78.4 ppm/degC
with R2 L 400 (and 198 at L 300). The PTAT term I R2 keeps its slope (R2/R1
is a ratio) but the current grows by the resistors' -1371 ppm/K, and
V_GS(N3) follows its logarithm; that library's devices differ from the
combined library's too. With the resistor's real coefficient the sizing of
R2 moves to about L 400; that was run at tt only.

Start-up: C1 couples the 10 us ramp of the start-up bench into nb. A much
slower supply ramp would couple less charge; that was not run.

Least branch current at 1.0 V and -40 C: 5.58 nA (sf, xp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.0335e-07 A | ss | met | `tclsh clasp.tcl bench anvr_a4 tempco -sch xschem/attempts/anvr_a4.sch` | 2026-12-17 |
| 2 | 101.475 ppm/degC | ff | met | `tclsh clasp.tcl bench anvr_a4 tempco -sch xschem/attempts/anvr_a4.sch` | 2026-12-17 |
| 3 | 0.875084 %/V | sf | met | `tclsh clasp.tcl bench anvr_a4 supply -sch xschem/attempts/anvr_a4.sch` | 2026-12-17 |
| 4 | 40.6119 dB | ss | met | `tclsh clasp.tcl bench anvr_a4 psrr -sch xschem/attempts/anvr_a4.sch` | 2026-12-17 |
| 5 | 5.05394e-05 s | fs | met | `tclsh clasp.tcl bench anvr_a4 startup -sch xschem/attempts/anvr_a4.sch` | 2026-12-17 |

## Attempt 5: short, wide pfet mirrors and C1 on the pfet gate line

Schematic: `xschem/attempts/anvr_a5.sch`

Why: under the corrected start-up bench attempt 4 does not regulate at
1.0 V at -40 C at four corners (section "The corrected start-up bench on
attempt 4" above). The pb branch is the pfet diode (P1 over P1c, gate and
drain on pb) in series with N2c, N2 and R1: pb = VDD - V_SG(diode), and it
must stay above n2 plus the V_DS that keeps N2c saturated (n2 is about
0.12 V, r about 0.06 V at -40 C). The diode's V_SG is that of its top
device P1 (W 4 / L 1), about 0.94 V at tt and 0.985 V at sf at -40 C and
10 nA; at VDD 1.0 V that leaves pb at 0.070 V (tt) and 0.044 V (sf) in a
plain ngspice deck of attempt 4 (dc sweep of VDD from 1.8 V down), so N2c
and N2 leave saturation and the loop's current falls. The output branch
(P3, P3c over VREF at 0.70 to 0.78 V) needs VREF plus two small V_SD and
is not the limit.

What changed: the pfet mirror is made of short, wide devices. pfet V_SG
at 10 nA and -40 C in a plain deck (one device, the benches' options):
W 4 / L 1 0.935 V (tt) / 0.979 V (sf); W 20 / L 0.5 0.822 / 0.871 V;
W 20 / L 0.25 0.689 / 0.751 V; W 20 / L 0.15 0.443 / 0.519 V. The top
devices P1 to P3 are now W 30 / L 0.5 (1, 1 and 4 per branch) and the
bottom devices P1c to P3c W 20 / L 0.25 (3, 3 and 12): the bottom device
sits lower in V_SG than the top one by its shorter length, so the top one
keeps a V_SD of several U_T. At sf, -40 C the diode's V_SG falls from
0.985 to 0.864 V (pb 0.936 V against 0.815 V at VDD 1.8 V; 0.137 V at
1.0 V). The nfets, R1, R2 and N3 are attempt 4's. The start-up capacitor
moved: C1 is now 4 pF (4 units of 22.21 x 22.21 um) from pb to VSS instead
of 0.85 pF from VDD to nb.

What was tried in plain ngspice decks before it (/tmp, the combined
library at the five corners, the benches' option line, 2026-12-18; the
regulation ratio is |VREF(1.0 V) - VREF(1.8 V)| over row 3's limit
2 %/V x 0.8 V x VREF(1.4 V), at most 1 to regulate):
- bottom devices at L 0.15 (top L 0.25 or 0.35): line sensitivity 1.7 to
  6.6 %/V at 27 C. The drain of the L 0.15 device moves its own V_SG
  (drain-induced barrier lowering) and the top device's V_SD with it.
  Rejected.
- top W 20 / L 0.5 with bottom W 20 / L 0.25 x 2: worst ratio 0.65 (sf,
  -40 C), line 0.41 to 0.57 %/V; top W 40: worst ratio 0.40. With
  attempt 4's C1 (VDD to nb) the wider pfets start slowly at -40 C: the
  kick on nb has to pull pb down through the larger gate capacitance
  (290 to 370 us with 0.85 pF, 200 to 225 us with 2 pF, 171 to 185 us with
  4 pF, with 4 pF on VREF).
- C1 from pb to VSS holds the pfet gates low during the 10 us ramp, so
  every branch conducts at once: on the W 40 top devices 1 pF does not
  start at -40 C, 2 pF starts late or not at all at -40 C; on the W 20 top devices 3 pF gave 59 to
  128 us, 4 pF 51 to 109 us, 5 pF 68 to 129 us (a larger C1 holds pb low
  longer and VREF overshoots). With W 30 top devices and 4 pF: 67 to
  122 us, worst ratio 0.47.
- an output branch of 8 units with R2 halved (a faster VREF node; W 40
  top devices, C1 2 pF from VDD to nb): row 4 fell to 21 dB and the start
  at -40 C took 290 to 380 us. Rejected.

Start-up analysis: with pb held low the core reaches its operating point
within tens of microseconds; the rest is VREF: the output branch (4I,
about 41 nA at tt, -40 C) charges the 4 pF and then settles with the time
constant of 4 pF on R2 + 1/gm(N3) (3.4 MOhm + about 0.6 MOhm at -40 C,
about 16 us).

What the figures say (CLASP's four benches, five corners, 2026-12-18):
every binding row met at schematic level. The cell regulates at 1.0 V at
every corner at -40 and 125 C: the worst ratio is 0.47 (sf, -40 C: VREF
0.7105 V at 1.0 V against 0.7159 V at 1.8 V, 5.4 mV of an 11.5 mV limit);
every other corner and temperature lies at 0.21 to 0.31 (section
"Regulation and start-up robustness of attempt 5" below). Row 5 is 77 to
132 us (sf, -40 C the latest); the plain .op at 1.0 V lands on the
regulating state everywhere (no other DC state printed, no finding). Every
robustness case recovers: ramps of 1 us and 10 us 67 to 122 us, 1 ms 24
to 91 us, 10 ms 21 to 28 us; dips to 0 V 44 to 114 us, to 0.3 V 28 to
100 us, to 0.5 V 26 to 63 us. Row 1 103.8 nA (ss), row 2 101.4 ppm/degC
(sf), row 3 0.558 %/V (sf; 0.875 in attempt 4), row 4 26.59 dB (ss).

What it costs: row 4 falls from 40.6 dB (attempt 4, 2026-12-17) to
26.6 dB: C1 now holds pb to VSS at 1 MHz, so VDD's ripple appears across
the pfets' V_SG instead of being followed by pb; in the decks the W 20
top devices gave 32.5 to 36.0 dB with C1 from VDD to nb and 27.0 to
27.3 dB with C1 from pb to VSS. The capacitor is 4 pF instead of
0.85 pF (about 0.002 mm2 of plate; row 6 is not measured, no layout is
built). The zero-current state at 125 C is not an equilibrium (6.3 nA in
the held copy's supply, leakage of the wider pfets from VDD; attempt 4
gave 1.5 nA), as the bench prints; at -40 C it is one, and C1 starts the cell.
Stretch row s4 (operation at 0.8 V): 0.80 V at ff, 0.82 to 0.84 V at
the other corners (gates nothing).

Row 1 and row 2 rest on R (the caveat at the top): in the combined
library res_xhigh_po has no temperature coefficient (a known project
finding), so the PTAT current V(R1)/R1 and the box coefficient are not
the resistor's real behaviour. The side note of attempt 4 (R2 near L 400
with libs.tech/ngspice) was not re-run on this attempt.

Not run: a layout (row 6 and every post-layout figure), Monte Carlo,
ramps slower than 10 ms.

Least branch current at 1.0 V and -40 C: 10.1 nA (sf, xp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.03779e-07 A | ss | met | `tclsh clasp.tcl bench anvr_a5 tempco -sch xschem/attempts/anvr_a5.sch` | 2026-12-18 |
| 2 | 101.405 ppm/degC | sf | met | `tclsh clasp.tcl bench anvr_a5 tempco -sch xschem/attempts/anvr_a5.sch` | 2026-12-18 |
| 3 | 0.558118 %/V | sf | met | `tclsh clasp.tcl bench anvr_a5 supply -sch xschem/attempts/anvr_a5.sch` | 2026-12-18 |
| 4 | 26.59 dB | ss | met | `tclsh clasp.tcl bench anvr_a5 psrr -sch xschem/attempts/anvr_a5.sch` | 2026-12-18 |
| 5 | 1.32038e-04 s | sf | met | `tclsh clasp.tcl bench anvr_a5 startup -sch xschem/attempts/anvr_a5.sch` | 2026-12-18 |

## Regulation and start-up robustness of attempt 5 (2026-12-18)

From `tclsh clasp.tcl bench anvr_a5 startup -sch
xschem/attempts/anvr_a5.sch` (figures.csv of that run): VREF on the
regulating branch at 1.0 V against VREF at 1.8 V, and the ratio of their
difference to row 3's limit (computed here with VREF at 1.8 V in place of
VREF at 1.4 V, which figures.csv does not hold; the two differ by under
0.2 %).

| corner | -40 C: VREF 1.0 / 1.8 V | ratio | 125 C: VREF 1.0 / 1.8 V | ratio | row 5 -40 / 125 C |
|---|---|---|---|---|---|
| tt | 0.7471 / 0.7503 V | 0.26 | 0.7483 / 0.7516 V | 0.27 | 77.1 / 121.8 us |
| ff | 0.7239 / 0.7273 V | 0.29 | 0.7237 / 0.7272 V | 0.30 | 95.9 / 123.7 us |
| ss | 0.7701 / 0.7734 V | 0.27 | 0.7734 / 0.7768 V | 0.28 | 98.3 / 119.8 us |
| sf | 0.7105 / 0.7159 V | 0.47 | 0.7142 / 0.7178 V | 0.31 | 132.0 / 123.4 us |
| fs | 0.7816 / 0.7842 V | 0.21 | 0.7820 / 0.7853 V | 0.26 | 111.1 / 120.1 us |

Robustness (time after the supply is back at 1.0 V; recovers within
200 us), worst over the five corners: -40 C ramp 1 us 122.4 us, 1 ms
91.0 us, 10 ms 28.4 us, dip to 0 V 53.6 us, 0.3 V 31.8 us, 0.5 V 29.0 us;
125 C ramp 1 us 114.4 us, 1 ms 83.1 us, 10 ms 24.9 us, dip to 0 V
114.0 us, 0.3 V 99.6 us, 0.5 V 63.2 us. Every case recovers.

## The cell: attempt 5 (2026-12-18)

xschem/anvr.sch is now attempt 5 (the same devices, sizes and nets as
`xschem/attempts/anvr_a5.sch`; only the title text differs; the cell
keeps its name anvr). The four benches on it, `tclsh clasp.tcl bench anvr
tempco`, `... supply`, `... psrr` and `... startup` (five corners,
2026-12-18), gave at every corner the figures of the attempt's runs above
(their rows.csv compared line by line): row 1 103.8 nA (ss), row 2
101.4 ppm/degC (sf), row 3 0.5581 %/V (sf), row 4 26.59 dB (ss), row 5
132.0 us (sf), every robustness case recovered, no finding.
