# npcvr: design attempts

npcvr's class: an npvr-class core (resistorless, nfets and pfets, a double
mirror) plus a MIM start-up capacitor C1 and a 4 pF MIM output capacitor C2
from VREF to VSS inside the cell (cap_mim_m3_1, W = L = 22.21 um, 1 pF per
unit). The thesis form (section 3.4 of the thesis) takes V_PTAT from VDD
(V_G3 = VDD - V_SG6), so VREF follows about VDD/3; at 1.0 V and -40 C it
draws tens of picoamperes and C2 is never charged. The attempts below keep
the class and make the loop self-biased: the current is fixed by a PTAT
voltage across an nfet used as a resistor, and C1 kicks the loop on during
the 10 us supply ramp without drawing static current.

The core of attempts 2 to 5 (node names as in the schematics):

- MN1 (K units) and MN2 (1 unit, diode, gate NG) are weak-inversion nfets
  of one unit geometry (W 1, L 4); with equal currents the source of MN1
  sits at V(X) = VT ln K, a PTAT voltage.
- MR (the nfet resistor: a stack of W 0.5 / L 20 nfets, gate NR) carries
  MN1's current in strong-inversion triode; MB (the same unit, diode, gate
  NR, current 2I) shares its gate. MB and MR together fix I as a multiple
  of their specific current: with rho = 2 (MB current over MR current,
  times their size ratio) the overdrive of NR is about
  n rho V(X) (1 + sqrt(1 - 1/rho)), and I is about beta_S ov^2 / (2 n rho).
- MC: a self-cascode on MN1 (gate NG, much wider than MN1) that takes the
  supply swing off MN1's drain.
- A pfet mirror (gate PG, diode side in MN1's branch) returns I to MN2, 2I
  to MB and M x I to the output; VREF is the V_GS of an output diode stack
  MO (the same nfet unit) fed from the mirror: a threshold voltage (CTAT)
  plus an overdrive that is PTAT, tuned by MO's size. VREF is about 0.7 V
  (the extrapolated threshold of nfet_01v8), so C2 must be charged to
  0.7 V, not 0.3 V.
- C1 from PG to VSS: during the ramp it holds the pfet gates low, so every
  mirror branch conducts and the loop comes up; it draws no static current.

Two things the analysis had to get right, found on the way:

- Loop gain at low current. With every device in weak inversion the loop
  returns K rho / (K + rho) times the current it is given (K = 7, rho = 2:
  1.56). Above 1, no all-zero (leakage) equilibrium exists: ngspice's .op
  and the DC sweeps of the benches then find the operating point from any
  start (an early sizing with rho about 1 and mismatched unit devices had a
  picoampere equilibrium and failed .op at most corners). Every ratio is
  therefore made of one unit geometry with multiplicity only.
- W 0.42 / L 20 nfets in a stack failed .op at the ss corner in every
  configuration tried (a model trap of that bin); W 0.5 / L 20 converges at
  every corner.

Targets (the issue's margins at the worst of the five corners, schematic
level): row 1 at most 0.7 uA, row 2 at most 100 ppm/degC, row 3 at most
1 %/V, row 4 at least 30 dB, row 5 at most 100 us, every transistor at
least 1 nA at 1.0 V and -40 C. Method: plain ngspice decks in /tmp (the
combined library, the benches' .option line) to size, and the start-up
bench on SPICE netlists of candidates (`-dut`) to screen; every figure
below comes from CLASP's four benches on the committed schematic at the
five corners (tt ff ss sf fs), run with CLASP_BUILD=/tmp/npcvr-design
CLASP_JOBS=3 on 2026-12-17. No resistor is used, so no figure rests on the
combined library's res_xhigh_po without temperature coefficient.

The diode stack that shares MR's gate was named MS in the runs of
2026-12-17 and renamed MB (bias) in every schematic afterwards, since the
start-up bench leaves devices named MS... (start-up devices, as the thesis
names them) out of its least-branch column; the figures below are those of
the runs, before the rename, except where an attempt says otherwise.

## The corrected start-up bench on attempt 5 (2026-12-18)

The start-up bench was corrected on 2026-12-18 (4 pF on VREF, row 4's
load, beside the cell's own C2; the final value is the state the cell
regulates to at 1.0 V, found by continuation from 1.8 V down to 1.0 V; a
cell whose VREF at 1.0 V lies outside row 3's limit of its VREF at 1.8 V
"does not regulate"; the robustness cases printed beside row 5). Run on
attempt 5 (the cell until attempt 6 replaced it), `tclsh clasp.tcl bench
npcvr_a5 startup -sch xschem/attempts/npcvr_a5.sch`, 2026-12-18 (the same
cell as xschem/npcvr.sch then was), it gives row 5 "does not regulate" at
125 C at tt, ss and fs and at -40 C at sf:

| corner | -40 C: VREF 1.0 / 1.8 V | row 5 at -40 C | 125 C: VREF 1.0 / 1.8 V | row 5 at 125 C |
|---|---|---|---|---|
| tt | 0.7452 / 0.7547 V | 144.7 us | 0.7460 / 0.7586 V | does not regulate |
| ff | 0.7277 / 0.7380 V | 147.6 us | 0.7258 / 0.7371 V | 122.3 us |
| ss | 0.7612 / 0.7706 V | 134.6 us | 0.7653 / 0.7807 V | does not regulate |
| sf | 0.6979 / 0.7146 V | does not regulate | 0.7106 / 0.7194 V | 133.6 us |
| fs | 0.7851 / 0.7946 V | 150.1 us | 0.7785 / 0.7979 V | does not regulate |

The misses are 1.04 (tt), 1.24 (ss), 1.52 (fs) and 1.47 (sf, -40 C) times
row 3's limit (2 %/V x 0.8 V x VREF at 1.4 V, 11.4 to 12.7 mV; VREF at
1.4 V from a plain ngspice deck of the same cell, a dc sweep of VDD from
1.8 V down). Every
robustness case recovers within 200 us (ramps up to 140.5 us, fs at
-40 C; dips 19.6 to 122.9 us). At 125 C the zero-current state is not an
equilibrium (21.9 nA in the held copy's supply: pfet leakage). Row 5 of
attempt 5 is therefore a miss under the corrected bench; its table below
keeps the figure of 2026-12-17, which the earlier bench gave (no load on
VREF beyond C2, the final value from a plain .op). Attempt 6 is the design
attempt that recovers the row.

## Attempt 1: the thesis form

Schematic: `xschem/attempts/npcvr_thesis.sch`

xschem/npcvr.sch as it stands, the cell renamed npcvr_thesis. The stack
M5-M3-M1 and its mirror set V_G3 = VDD - V_SG6, so VREF follows VDD by
about one third (row 3 97 to 115 %/V) and each stacked device takes a share
of the supply, its current growing exponentially with it (row 1 58 to
100 uA at 1.8 V, 125 C). At 1.0 V and -40 C the cell carries 41 to 129 pA;
C2 charges to 5 to 10 mV in 400 us against a final 0.13 to 0.18 V: it does
not start at any corner or temperature. Row 4 (24.69 dB) is met; C1 from
VDD to n3 couples the supply onto the gate of the follower M7.

Least branch current at 1.0 V and -40 C: 12.6 pA (ss, xm5)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.005e-04 A | ff | missed | `tclsh clasp.tcl bench npcvr_thesis tempco -sch xschem/attempts/npcvr_thesis.sch` | 2026-12-17 |
| 2 | 84.23 ppm/degC | ff | met | `tclsh clasp.tcl bench npcvr_thesis tempco -sch xschem/attempts/npcvr_thesis.sch` | 2026-12-17 |
| 3 | 115.0 %/V | sf | missed | `tclsh clasp.tcl bench npcvr_thesis supply -sch xschem/attempts/npcvr_thesis.sch` | 2026-12-17 |
| 4 | 24.69 dB | ff | met | `tclsh clasp.tcl bench npcvr_thesis psrr -sch xschem/attempts/npcvr_thesis.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npcvr_thesis startup -sch xschem/attempts/npcvr_thesis.sch` | 2026-12-17 |

## Attempt 2: self-biased loop, PTAT voltage across the nfet resistor

Schematic: `xschem/attempts/npcvr_a2.sch`

The core described above, first form: K = 7 (MN1 7 units of W 1 / L 4),
MC W 10 / L 1 x 4, MR and MB stacks of four W 0.5 / L 20 units, two in
parallel; plain pfets W 10 / L 4 x 8 per I (MP1 : MP2 : MP3 : MP4 =
1 : 1 : 2 : 1); MO a stack of five units, two in parallel; C1 1 pF from PG
to VSS; C2 4 pF. Why: the current no longer depends on VDD (a ratio of
specific currents and VT), and VREF = Vth + PTAT overdrive compensates to
first order. MC was first drawn narrower than MN1, which left MN1 in deep
triode (V(Y) - V(X) = VT ln(1 + S_C/S_1)); it is 5.7 times wider here.
MC's junction leakage at 125 C (1.7 nA from a 160 um wide device in an
earlier sizing) bent VREF up above 95 C; MC and the MN units were made
smaller for it.

Figures: rows 1 to 4 met (252.7 nA, 134.7 ppm/degC, 1.54 %/V, 48.86 dB).
Row 5 missed at every corner: the pfets' gate capacitance to VDD
(W L of 1600 um2, about 5 pF off) outweighs the 1 pF of C1, so PG follows
the ramp (0.84 V at 1.0 V) and every mirror branch stays off; VREF ends at
9 to 10 mV at -40 C. The loop is not in an equilibrium there (the bench's
proof says so), but its growth from picoamperes with picofarads on its
nodes takes far longer than 400 us.

Least branch current at 1.0 V and -40 C: 10.6 nA (sf, xmp4)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 2.527e-07 A | ff | met | `tclsh clasp.tcl bench npcvr_a2 tempco -sch xschem/attempts/npcvr_a2.sch` | 2026-12-17 |
| 2 | 134.7 ppm/degC | ss | met | `tclsh clasp.tcl bench npcvr_a2 tempco -sch xschem/attempts/npcvr_a2.sch` | 2026-12-17 |
| 3 | 1.540 %/V | sf | met | `tclsh clasp.tcl bench npcvr_a2 supply -sch xschem/attempts/npcvr_a2.sch` | 2026-12-17 |
| 4 | 48.86 dB | sf | met | `tclsh clasp.tcl bench npcvr_a2 psrr -sch xschem/attempts/npcvr_a2.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npcvr_a2 startup -sch xschem/attempts/npcvr_a2.sch` | 2026-12-17 |

## Attempt 3: pfet self-cascodes and an 8 pF start-up capacitor

Schematic: `xschem/attempts/npcvr_a3.sch`

What changed: (a) each pfet of the mirror became a self-cascode, a top
device MPi (W 1.25 / L 2 x 8 per I) under a bottom device MQi 20 times
wider (W 5 / L 0.5), both gated by PG: the top devices sit at a fixed
V_SD of about 3 VT, so the mirror ratio no longer moves with VDD (row 3
from 1.17 to 0.62 %/V at tt in the decks), and the gate area on PG fell to
a fraction; (b) C1 from 1 to 8 pF, so that PG stays near 0.1 V through the
ramp; (c) MB and MR as one stack of two units (the same W/L as two
parallel stacks of four, a quarter of the gate area on NR, which the
mirror must charge); (d) MP4 twice I into MO, to charge C2 faster.

Figures: rows 1 to 4 met (267.3 nA, 130.0 ppm/degC, 1.226 %/V at sf, where
1.0 V leaves the pfets little headroom, 33.79 dB). The cell now starts at
every corner and temperature, within 73 to 171 us except sf at -40 C
(270 us, missed): there the pfets need V_SG of about 0.95 V for the
operating current, PG's final value is about 0.05 V, and C1 holds PG only
at about 0.12 V, so the mirror delivers a few nanoamperes until PG creeps
down.

Least branch current at 1.0 V and -40 C: 9.83 nA (sf, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 2.673e-07 A | ff | met | `tclsh clasp.tcl bench npcvr_a3 tempco -sch xschem/attempts/npcvr_a3.sch` | 2026-12-17 |
| 2 | 130.0 ppm/degC | ff | met | `tclsh clasp.tcl bench npcvr_a3 tempco -sch xschem/attempts/npcvr_a3.sch` | 2026-12-17 |
| 3 | 1.226 %/V | sf | met | `tclsh clasp.tcl bench npcvr_a3 supply -sch xschem/attempts/npcvr_a3.sch` | 2026-12-17 |
| 4 | 33.79 dB | ff | met | `tclsh clasp.tcl bench npcvr_a3 psrr -sch xschem/attempts/npcvr_a3.sch` | 2026-12-17 |
| 5 | 2.700e-04 s | sf | missed | `tclsh clasp.tcl bench npcvr_a3 startup -sch xschem/attempts/npcvr_a3.sch` | 2026-12-17 |

## Attempt 4: wider, shorter pfets and a 10 pF start-up capacitor

Schematic: `xschem/attempts/npcvr_a4.sch`

What changed: the pfet top devices W 5 / L 0.5 x 8 per I (W/L 80 instead
of 5) with bottom devices W 20 / L 0.25 x 10; the same gate area per I
gives about 45 mV less V_SG, so PG's final value at sf, -40 C, 1.0 V rises
to 0.12 V and C1 (now 10 pF) can bring PG near it. MP4 gives 3I to MO (six
parallel stacks of five units). A bottom device at L 0.15 was tried in the
decks and gave up row 3 (2.1 to 2.4 %/V), so L 0.25 stays.

Figures: every binding row met at the five corners: 317.3 nA,
125.9 ppm/degC, 0.900 %/V (the target of 1 %/V met), 27.04 dB, and start-up
within 157 to 199 us; sf at -40 C is the worst at 198.8 us, no margin. The
shorter pfets lower row 4 (their drain capacitance couples VDD into VREF).
The start-up tail is the loop's slow approach to its operating point: near
it the loop gain falls only slowly with current, so PG (with C1 and the
pfet gates on it) settles with a time constant of about
C_PG n VT / (I (1 - G')), tens of microseconds. A larger C1 kicks harder
but lengthens that tail at the other corners (16 pF: 230 to 300 us).

Least branch current at 1.0 V and -40 C: 23.5 nA (ss, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 3.173e-07 A | ff | met | `tclsh clasp.tcl bench npcvr_a4 tempco -sch xschem/attempts/npcvr_a4.sch` | 2026-12-17 |
| 2 | 125.9 ppm/degC | ff | met | `tclsh clasp.tcl bench npcvr_a4 tempco -sch xschem/attempts/npcvr_a4.sch` | 2026-12-17 |
| 3 | 0.8997 %/V | ff | met | `tclsh clasp.tcl bench npcvr_a4 supply -sch xschem/attempts/npcvr_a4.sch` | 2026-12-17 |
| 4 | 27.04 dB | sf | met | `tclsh clasp.tcl bench npcvr_a4 psrr -sch xschem/attempts/npcvr_a4.sch` | 2026-12-17 |
| 5 | 1.988e-04 s | sf | met | `tclsh clasp.tcl bench npcvr_a4 startup -sch xschem/attempts/npcvr_a4.sch` | 2026-12-17 |

## Attempt 5: a higher loop gain for a faster start-up

Schematic: `xschem/attempts/npcvr_a5.sch`

What changed: K from 7 to 14 (MN1 14 units), which raises the low-current
loop gain from 1.56 to 1.75 and the pull of the loop towards its operating
point; to keep the current, MB and MR became stacks of three units
(L 60); MO was retuned to six parallel stacks of five units for row 2
(om 3, 4, 6, 7, 8 swept in the decks: 392, 242, 86, 80, 123 ppm/degC at
tt); C1 12 pF (11 pF gave 160 us at sf, -40 C; 14 pF 171 us at tt,
-40 C). Screened with the start-up bench before it was drawn, then benched.

Figures: every binding row met at the five corners with margin: 401.5 nA
(target met), 113.9 ppm/degC (target of 100 missed), 1.559 %/V (target of
1 missed: V(X) and the overdrive are larger, so NR and VREF sit higher and
leave the pfets less room at 1.0 V), 25.60 dB (target of 30 missed), and
start-up within 102 to 148 us at every corner and temperature (worst fs at
-40 C, 147.7 us; target of 100 us missed). This is the best attempt: the
only one with margin on every binding row at the schematic level.

Not measured here (no layout of npcvr is built in this issue): row 6. The
capacitors alone are 16 pF, 16 units of 22.21 x 22.21 um (493 um2 each,
0.0079 mm2 of plate before spacing), against about 0.0025 mm2 for the
thesis form's 1 + 4 pF; the transistors add a few hundred um2 of gate.
The whole cell is likely near 0.01 mm2, under the specification's
0.012 mm2 but with a thin margin: an estimate, not a layout figure. What
is left at schematic level: the targets of rows 2 (100 ppm/degC), 3
(1 %/V, met by attempt 4), 4 (30 dB, met by attempt 3) and 5 (100 us);
the start-up tail (the loop's slow approach, above) is the limit that ties
C1's size to row 5.

Least branch current at 1.0 V and -40 C: 30.3 nA (ss, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 4.015e-07 A | ff | met | `tclsh clasp.tcl bench npcvr_a5 tempco -sch xschem/attempts/npcvr_a5.sch` | 2026-12-17 |
| 2 | 113.9 ppm/degC | ss | met | `tclsh clasp.tcl bench npcvr_a5 tempco -sch xschem/attempts/npcvr_a5.sch` | 2026-12-17 |
| 3 | 1.559 %/V | fs | met | `tclsh clasp.tcl bench npcvr_a5 supply -sch xschem/attempts/npcvr_a5.sch` | 2026-12-17 |
| 4 | 25.60 dB | ff | met | `tclsh clasp.tcl bench npcvr_a5 psrr -sch xschem/attempts/npcvr_a5.sch` | 2026-12-17 |
| 5 | 1.477e-04 s | fs | met | `tclsh clasp.tcl bench npcvr_a5 startup -sch xschem/attempts/npcvr_a5.sch` | 2026-12-17 |

## Attempt 6: a lower overdrive on NR and more kick per unit of PG capacitance

Schematic: `xschem/attempts/npcvr_a6.sch`

Why: under the corrected start-up bench attempt 5 does not regulate at
1.0 V at 125 C (tt, ss, fs) and at -40 C (sf) (section "The corrected
start-up bench on attempt 5" above). Node voltages at VDD 1.0 V in a plain
ngspice deck of attempt 5 (dc sweep of VDD from 1.8 V down, the benches'
option line): at fs, 125 C, NR is 0.912 V while PS3 (the drain of MP3,
source of MQ3) is 0.915 V, so MQ3 has 4 mV of V_SD and the NR branch
(MB's 2I) is starved; VREF (0.779 V) leaves MQ4 57 mV. NR is MB's
threshold plus an overdrive of about n rho V(X) (1 + sqrt(1 - 1/rho)),
V(X) = U_T ln K: fixed by K and rho, not by the devices' sizes, and PTAT,
so NR rises to 0.95 V at 125 C. At sf, -40 C the PG branch runs out
instead: PG is 0.114 V at 1.0 V (the pfet diode's V_SG is 0.886 V at
about 30 to 37 nA per I) while Y is 0.085 V, so MC has 29 mV of V_DS.

What changed (devices of attempt 6):
- MN1 12 units (W 1 / L 4) over MN2 1 unit, with 3I in MN1's branch and I
  in MN2's: a current-density ratio of 4, V(X) = U_T ln 4 (ln 14 in
  attempt 5); MR three parallel stacks of three W 0.5 / L 20 (carrying
  3I), MB one such stack (3I): rho = 3 (2 in attempt 5). The overdrive
  factor ln K x rho (1 + sqrt(1 - 1/rho)) falls from 9.0 to 7.6 and NR
  sits 46 to 65 mV lower (at 1.8 V: 0.889 against 0.954 V at fs, 125 C;
  0.811 against 0.866 V at tt, 27 C; 0.763 against 0.809 V at sf, -40 C;
  plain decks); at fs, 125 C and 1.0 V MQ3 keeps 10 mV of V_SD (4 mV in
  attempt 5), which is why that corner keeps the second least margin. The
  loop gain at low current K rho / (K + rho) is 1.71 (1.75 in attempt
  5).
- The pfets per I are halved: MP (top, W 5 / L 0.5) 4 per I, MQ (bottom,
  W 20 / L 0.25) 5 per I; branches 3I (PG: MP1 12, MQ1 15), I (NG: MP2 4,
  MQ2 5), 3I (NR: MP3 12, MQ3 15) and 4.5I (VREF: MP4 18, MQ4 23, 22.5
  rounded up). The gate capacitance on PG per unit of current is halved,
  so the same C1 (12 pF from PG to VSS) holds PG lower during the ramp;
  the PG branch's 3I charges PG faster near the operating point; the
  output branch's 4.5I charges the 8 pF on VREF (C2 and the bench's 4 pF)
  faster.
- MC 12 x W 5 / L 0.5 (for MN1's 3I); MO five levels of five W 0.5 /
  L 18.5, retuned for row 2; C1 12 pF and C2 4 pF as in attempt 5.

What was tried in plain ngspice decks before it (/tmp, the combined
library at the five corners, the benches' option line, 2026-12-18; the
regulation ratio is |VREF(1.0 V) - VREF(1.8 V)| over row 3's limit, at
most 1 to regulate; start-up with 4 pF on VREF, a 10 us ramp, the time
after which VREF stays within 1 % of the continuation's value):
- rho 1.5 (attempt 5 otherwise): worst ratio 0.98 (sf, -40 C; tt, ss, sf
  and fs run).
- K 7, rho 2 (MO retuned to four stacks): worst ratio 0.70 (sf, -40 C),
  box coefficient 94 to 124 ppm/degC, line 0.69 to 0.89 %/V; but start-up
  236 to 354 us with C1 12 pF. The supply current is about 200 nA
  instead of 370 nA, and near its operating point the loop's gain is close
  to 1, so PG (C1 and the pfet gates) approaches its final value with a
  time constant of several tens of microseconds; C1 4 pF does not start at
  -40 C (tt, ss, sf), 7 pF not at sf, -40 C. K 10: worst ratio 0.99 to
  1.05 (sf, -40 C, two MO sizes), rejected.
- C1 from VDD to NG (2, 4 pF): does not start at -40 C (MN2 drains the
  kick before PG comes down). C1 from PG to VREF (8, 12 pF): does not start
  within 400 us (VREF's rise is fed back to PG and turns the pfets off).
- the PG branch at 2I (MN1 14 units, two MR stacks, MC 8): 110 to 185 us;
  at 4I: 96 to 106 us at 125 C but 128 to 390 us at -40 C (more pfet gate
  capacitance on PG: C1 holds PG less low). rho 3 with a density ratio of
  4 (K 8, PG branch 2I): worst ratio 0.64, line 0.61 to 0.75 %/V, start-up
  125 to 219 us. With the pfets per I halved: 95 to 167 us (C1 9 pF); with
  the output branch at 4.5I: 114 to 158 us (10 pF); with the PG branch at
  3I: 84 to 135 us (12 pF), this attempt.
- MC at L 1 (less drain-induced barrier lowering at Y): line 0.53 to
  0.64 %/V but box coefficient 137 to 177 ppm/degC, and 131 to 206 with MO
  retuned (two trials). Rejected. pfets at 6 and 7 per I: ratio 0.60 at
  sf, -40 C (worst 0.65, fs, 125 C), but start-up 112 to 151 us with C1
  14 pF, and C1 would grow past 12 pF; 5 and 6 per I: worst 0.65,
  start-up 93 to 168 us with 12 pF.

What the figures say (CLASP's four benches, five corners, 2026-12-18):
every binding row met at schematic level. The cell regulates at 1.0 V at
every corner at -40 and 125 C: the worst ratio is 0.74 (sf, -40 C: VREF
0.6829 V at 1.0 V against 0.6911 V at 1.8 V, 8.2 mV of an 11.1 mV limit),
next 0.64 (fs, 125 C), the others 0.37 to 0.51 (section "Regulation and
start-up robustness of attempt 6" below). Row 5 is 94 to 145 us (sf,
-40 C the latest); the plain .op at 1.0 V lands on the regulating state
everywhere (no other DC state printed, no finding). Every robustness case
recovers: ramps of 1 us and 10 us 84 to 136 us, 1 ms 57 to 115 us, 10 ms
0 to 31 us; dips to 0 V 29 to 110 us, to 0.3 V 22 to 92 us, to 0.5 V 22
to 42 us. Row 1 324.6 nA (ff; 401.5 nA in attempt 5), row 2
113.4 ppm/degC (ss; 113.9), row 3 0.780 %/V (ff; 1.559), row 4 28.11 dB
(sf; 25.60). Stretch row s4 (operation at 0.8 V): 0.86 to 0.91 V, missed
(gates nothing). At 125 C the zero-current state is not an equilibrium
(17.1 nA in the held copy's supply, pfet leakage; 21.9 nA in attempt
5); at -40 C it is one, and C1 starts the cell. No resistor is used, so no
figure rests on the combined library's res_xhigh_po without temperature
coefficient.

What is left: the sf, -40 C corner keeps the least regulation margin
(26 %): there the pfet diode's V_SG (0.885 V at 1.0 V), X, MN1's and MC's
V_DS take the whole supply; a wider pfet per I gives margin but weakens
C1's hold of PG (above). The capacitors are still 16 pF (row 6 not
measured: no layout of npcvr is built). Not run: a layout, Monte Carlo,
ramps slower than 10 ms.

Least branch current at 1.0 V and -40 C: 14.1 nA (ss, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 3.24606e-07 A | ff | met | `tclsh clasp.tcl bench npcvr_a6 tempco -sch xschem/attempts/npcvr_a6.sch` | 2026-12-18 |
| 2 | 113.369 ppm/degC | ss | met | `tclsh clasp.tcl bench npcvr_a6 tempco -sch xschem/attempts/npcvr_a6.sch` | 2026-12-18 |
| 3 | 0.780023 %/V | ff | met | `tclsh clasp.tcl bench npcvr_a6 supply -sch xschem/attempts/npcvr_a6.sch` | 2026-12-18 |
| 4 | 28.1072 dB | sf | met | `tclsh clasp.tcl bench npcvr_a6 psrr -sch xschem/attempts/npcvr_a6.sch` | 2026-12-18 |
| 5 | 1.45205e-04 s | sf | met | `tclsh clasp.tcl bench npcvr_a6 startup -sch xschem/attempts/npcvr_a6.sch` | 2026-12-18 |

## Regulation and start-up robustness of attempt 6 (2026-12-18)

From `tclsh clasp.tcl bench npcvr_a6 startup -sch
xschem/attempts/npcvr_a6.sch` (figures.csv of that run): VREF on the
regulating branch at 1.0 V against VREF at 1.8 V, and the ratio of their
difference to row 3's limit (computed here with VREF at 1.8 V in place of
VREF at 1.4 V, which figures.csv does not hold; the two differ by under
0.5 %).

| corner | -40 C: VREF 1.0 / 1.8 V | ratio | 125 C: VREF 1.0 / 1.8 V | ratio | row 5 -40 / 125 C |
|---|---|---|---|---|---|
| tt | 0.7248 / 0.7300 V | 0.45 | 0.7251 / 0.7304 V | 0.45 | 127.2 / 114.6 us |
| ff | 0.7078 / 0.7137 V | 0.51 | 0.7038 / 0.7090 V | 0.46 | 129.0 / 111.2 us |
| ss | 0.7406 / 0.7456 V | 0.42 | 0.7462 / 0.7523 V | 0.50 | 94.3 / 117.6 us |
| sf | 0.6829 / 0.6911 V | 0.74 | 0.6877 / 0.6918 V | 0.37 | 145.2 / 120.4 us |
| fs | 0.7640 / 0.7688 V | 0.40 | 0.7611 / 0.7689 V | 0.64 | 143.3 / 107.6 us |

Robustness (time after the supply is back at 1.0 V; recovers within
200 us), worst over the five corners: -40 C ramp 1 us 135.6 us, 1 ms
115.4 us, 10 ms 31.1 us, dip to 0 V 39.1 us, 0.3 V 26.2 us, 0.5 V 26.5 us;
125 C ramp 1 us 110.9 us, 1 ms 84.3 us, 10 ms 11.0 us, dip to 0 V
110.4 us, 0.3 V 92.3 us, 0.5 V 42.1 us. Every case recovers.

## The cell: attempt 6 (2026-12-18)

xschem/npcvr.sch is now attempt 6 (the same devices, sizes and nets as
`xschem/attempts/npcvr_a6.sch`; only the title text differs; the cell
keeps its name npcvr). The four benches on it, `tclsh clasp.tcl bench
npcvr tempco`, `... supply`, `... psrr` and `... startup` (five corners,
2026-12-18), gave at every corner the figures of the attempt's runs above
(their rows.csv compared line by line): row 1 324.6 nA (ff), row 2
113.4 ppm/degC (ss), row 3 0.780 %/V (ff), row 4 28.11 dB (sf), row 5
145.2 us (sf), every robustness case recovered, no finding. The planted
fault of the CLASP study brief (section "Proof": the start-up capacitor
disconnected), as tests/faults/npcvr-startup-cap-open.patch plants it
(C1 removed; its hunk updated to the new schematic), was run on the new
cell outside the tests, in a patched copy, `tclsh clasp.tcl bench npcvr startup -corners {tt}`,
2026-12-18: at -40 C the zero-current state is an equilibrium and the
cell does not start (VREF 0.027 V at 400 us); at 125 C it settles in
270.8 us (114.6 us with C1); row 5 fails. tests/startup.test itself was
not run.
