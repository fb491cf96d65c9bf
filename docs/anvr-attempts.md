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
