# npvr: design attempts

npvr is the resistorless NMOS/PMOS reference with a double mirror: only
nfet_01v8 and pfet_01v8, no resistor and no capacitor in the cell. The
attempts below keep that class: a self-biased loop closed by a PMOS mirror
and an NMOS pair, whose current is set by a PTAT voltage (the difference of
two V_GS in weak inversion at unequal current densities) across an nfet used
as a resistor, and a VREF made of a weak-inversion V_GS (CTAT) plus that
PTAT voltage. Targets (schematic level, worst of the five corners tt ff ss
sf fs): row 1 at most 0.7 uA, row 2 at most 100 ppm/degC, row 3 at most
1 %/V, row 4 at least 30 dB, row 5 at most 100 us, every branch at least
1 nA at 1.0 V and -40 C; the specification's limits are 1 uA, 150 ppm/degC,
2 %/V, 20 dB and 200 us.

Method: device sweeps and candidate cells were run in plain ngspice decks in
a scratch folder (the kit's combined library, `.option gmin=1e-15
abstol=1e-15 reltol=1e-5`, no `.nodeset`, no `.ic` other than the all-zero
start); every figure in the tables below comes from CLASP's own four benches
at the five corners, run on the committed schematic with
`CLASP_BUILD=/tmp/npvr-design CLASP_JOBS=3` on 2026-12-17.

Headroom at 1.0 V and -40 C, analysed first. A diode-connected pfet at
2 nA, -40 C, W 20 / L 1 x 11 measured V_SG = 0.70 to 0.79 V over the five
corners (0.79 V the worst), against 0.94 V for W/L 40/2 at 10 nA (device
facts). So a branch with a pfet diode has room for only about 0.2 V more,
and the thesis form's branches (a pfet and two stacked nfets, VREF set near
VDD/3) cannot carry more than picoamperes there. The attempts therefore use
wide pfets (W 20 um, L 1 um, m 4 to 11) at a few nanoamperes, put only one
nfet (plus the small PTAT node S) under the pfet diode, and put the nfet
diode under a pfet mirror output, which needs only about 0.1 V.

## Attempt 1: thesis form

Schematic: `xschem/attempts/npvr_thesis.sch`

The cell as it stands in `xschem/npvr.sch` (M1/M3 and M2/M4 stacked nfets,
M5/M6 pfet cross mirror, M7 follower and M8 diode for VREF), copied and
benched unchanged. VREF follows about VDD/3, so row 3 is 90 to 107 %/V; at
1.0 V and -40 C the whole cell carries about a picoampere and VREF is still
0.9 to 1.3 mV at 400 us: it does not start at any corner, at -40 or at
125 C (9 to 16 mV at 400 us against 0.15 to 0.20 V). Rows 1, 2 and 4 are met.

Least branch current at 1.0 V and -40 C: 0.187 pA (ss, xm8)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.937e-07 A | ff | met | `tclsh clasp.tcl bench npvr_thesis tempco -sch xschem/attempts/npvr_thesis.sch` | 2026-12-17 |
| 2 | 107.7 ppm/degC | ss | met | `tclsh clasp.tcl bench npvr_thesis tempco -sch xschem/attempts/npvr_thesis.sch` | 2026-12-17 |
| 3 | 106.6 %/V | sf | missed | `tclsh clasp.tcl bench npvr_thesis supply -sch xschem/attempts/npvr_thesis.sch` | 2026-12-17 |
| 4 | 61.34 dB | ff | met | `tclsh clasp.tcl bench npvr_thesis psrr -sch xschem/attempts/npvr_thesis.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npvr_thesis startup -sch xschem/attempts/npvr_thesis.sch` | 2026-12-17 |

## Attempt 2: self-biased loop with an nfet resistor gated by VREF

Schematic: `xschem/attempts/npvr_a2.sch`

What changed: a new loop in the same class. MP1 (pfet diode, gate line PG)
feeds MN1 (nfet, W 10 / L 4 x 11) whose source is node S; MP2 copies the
current into MN2 (nfet diode W 1 / L 4, gate line NG), which drives MN1's
gate: the double mirror closed as a loop. MN1 is 110 times MN2 in W/L, so
V_S = V_GS(MN2) - V_GS(MN1) is a PTAT voltage of about V_T ln 110
(measured 0.10 V at -40 C, 0.157 V at 27 C, tt). V_S sits across MR (nfet
W 0.5 / L 20) whose gate is VREF, a node that does not move with VDD, so
the resistor does not move with VDD either. MP3 (2 x MP1) feeds the output
MD (nfet diode W 10 / L 20) whose source is S: VREF = V_S + V_GS(MD), the
CTAT V_GS of MD balanced by the PTAT V_S. The pfet diode's branch needs
V_SG(MP1) + V_DS(MN1) + V_S; the nfet diode's branch is under a pfet mirror
output. A start-up nfet MSU (VDD to VREF, gate PG) was added, since the
loop has a zero-current state (PG near VDD, NG and VREF near 0).

What the figures say: branches of 5 to 10 nA at 1.0 V and -40 C (least
7.06 nA, fs, MP2, read from the bench's .op; the bench's column shows MSU,
off by design), row 1 127 nA, row 2 93 ppm/degC, both met. Row 3: 2.6 %/V
at tt, ss and sf, 8.6 %/V at fs and 18.6 %/V at ff, where MSU conducts at
1.8 V (PG - VREF is about 0.55 V there): missed. Row 5: starts at 125 C only (282 to
350 us); at -40 C MSU can lift VREF only to PG minus its V_GS (0.39 to
0.44 V at 400 us), where MR is still too weak to pull S down and MN1 stays
off.

Least branch current at 1.0 V and -40 C: 3.92e-28 A (ss, xmsu)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 1.267e-07 A | ff | met | `tclsh clasp.tcl bench npvr_a2 tempco -sch xschem/attempts/npvr_a2.sch` | 2026-12-17 |
| 2 | 92.96 ppm/degC | ss | met | `tclsh clasp.tcl bench npvr_a2 tempco -sch xschem/attempts/npvr_a2.sch` | 2026-12-17 |
| 3 | 18.61 %/V | ff | missed | `tclsh clasp.tcl bench npvr_a2 supply -sch xschem/attempts/npvr_a2.sch` | 2026-12-17 |
| 4 | 22.74 dB | ff | met | `tclsh clasp.tcl bench npvr_a2 psrr -sch xschem/attempts/npvr_a2.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npvr_a2 startup -sch xschem/attempts/npvr_a2.sch` | 2026-12-17 |

## Attempt 3: inverter start-up

Schematic: `xschem/attempts/npvr_a3.sch`

What changed: MSU of attempt 2 replaced by a start-up path of three
transistors. MSP (long pfet W 0.42 / L 20, gate VREF) and MSN (nfet W 2 /
L 1, gate VREF) form an inverter on VREF whose output X drives MSU (nfet,
PG to VSS). In the zero-current state VREF is low, X rises and MSU pulls PG
to ground, which turns every pfet on; once VREF is up MSN holds X at 0 and
MSU is off. The three carry no current that reaches VREF once the cell
runs; MSP draws a static current at 1.8 V (row 1 rises from 127 to 215 nA).

What the figures say: row 5 at 125 C now 24.7 to 273 us. At -40 C the cell
leaves the zero state (VREF overshoots to 0.79 V near 52 us at tt) but
settles slowly and is still 0.45 to 0.59 V at 400 us against 0.62 to
0.69 V: "does not start" by the bench. Row 3 is 2.6 to 2.7 %/V at every
corner (missed). PSRR at 1 MHz 31.3 dB. Least branch of the reference's own
devices 7.06 nA (fs, MP2); the bench's column shows the start-up
transistor MSP, off by design.

Least branch current at 1.0 V and -40 C: 6.41e-18 A (ss, xmsp)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 2.146e-07 A | ff | met | `tclsh clasp.tcl bench npvr_a3 tempco -sch xschem/attempts/npvr_a3.sch` | 2026-12-17 |
| 2 | 92.76 ppm/degC | ss | met | `tclsh clasp.tcl bench npvr_a3 tempco -sch xschem/attempts/npvr_a3.sch` | 2026-12-17 |
| 3 | 2.68 %/V | fs | missed | `tclsh clasp.tcl bench npvr_a3 supply -sch xschem/attempts/npvr_a3.sch` | 2026-12-17 |
| 4 | 31.28 dB | sf | met | `tclsh clasp.tcl bench npvr_a3 psrr -sch xschem/attempts/npvr_a3.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npvr_a3 startup -sch xschem/attempts/npvr_a3.sch` | 2026-12-17 |

## Attempt 4: cascode on MN1 against the supply

Schematic: `xschem/attempts/npvr_a4.sch`

What changed: an nfet cascode MC (W 10 / L 2, gate VREF) between PG and
MN1's drain; MP3 from 8 to 11 units (W 20 / L 1). The analysis of
attempt 3 at 27 C (ngspice .op at 1.0, 1.4 and 1.8 V, tt): from 1.0 to
1.8 V, V_S rose 5 mV and the output current 20 %. MN1's V_DS (PG - S)
follows VDD one for one, and the nfet's subthreshold current rises about
11 %/V with V_DS; the loop amplifies it, since MR, gated by VREF at about
0.67 V against a threshold near 0.65 V, is in moderate inversion and its
current follows VREF almost as steeply as V_GS(MD) follows the current
(loop gain near 0.8). Longer pfets (L 2 to 8) did not help (they raise
V_SG and cost headroom at 1.0 V). With MC, MN1's drain sits at VREF minus
V_GS(MC) whatever VDD is; in plain decks row 3 fell from 2.6 to 0.9 to
1.1 %/V.

What the figures say: rows 1 to 4 met, row 3 0.98 %/V (target met), row 2
118 ppm/degC at fs (limit met, 100 ppm/degC target not), row 4 28.7 dB at
sf (limit met, 30 dB target not). Row 5: 23.6 to 377 us at 125 C; at -40 C
does not start. The -40 C transient at tt (the bench's own deck re-run
with the internal nodes written) shows two slow steps: X rises at only
3.5 mV/us because MSP carries picoamperes at V_SG of 0.77 V, so PG is
pulled down only at 175 us; then VREF overshoots to 0.67 V and drifts down
to 0.50 V at 400 us while NG climbs from 0.30 toward its .op value 0.54 V
at a few mV per 10 us: NG carries MN1's gate (W 10 / L 4 x 11, about
440 um2 of gate) and is charged by a few nanoamperes. Least branch of the
reference's own devices 5.78 nA (fs, MP2).

Least branch current at 1.0 V and -40 C: 2.77e-18 A (ss, xmsp)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 2.241e-07 A | ff | met | `tclsh clasp.tcl bench npvr_a4 tempco -sch xschem/attempts/npvr_a4.sch` | 2026-12-17 |
| 2 | 118 ppm/degC | fs | met | `tclsh clasp.tcl bench npvr_a4 tempco -sch xschem/attempts/npvr_a4.sch` | 2026-12-17 |
| 3 | 0.9776 %/V | fs | met | `tclsh clasp.tcl bench npvr_a4 supply -sch xschem/attempts/npvr_a4.sch` | 2026-12-17 |
| 4 | 28.66 dB | sf | met | `tclsh clasp.tcl bench npvr_a4 psrr -sch xschem/attempts/npvr_a4.sch` | 2026-12-17 |
| 5 | does not start | tt | missed | `tclsh clasp.tcl bench npvr_a4 startup -sch xschem/attempts/npvr_a4.sch` | 2026-12-17 |

## Attempt 5: small MN1, wider MR, start-up through a Z node

Schematic: `xschem/attempts/npvr_a5.sch`

What changed and why. The -40 C transients of attempt 4 (and of the
attempt-5 candidates in scratch decks) showed that the loop, once kicked,
drifted slowly down to a second, low operating point (at tt, 1.0 V, -40 C
an ngspice .op of one candidate found VREF 0.45 V with 30 pA per branch).
With MR in weak inversion, I(MR)/I(MD) = (W/L)_R/(W/L)_D exp(V_S/nV_T) does
not depend on the current, so the loop has almost no gain to fix its
current (0.05 x e^3.6 = 1.8 against the needed 1.36 at -40 C in attempt 4):
near neutral, it settles at a few mV per 10 us, and NG carried 440 um2 of
MN1 gate. Now MR is W 0.7 / L 10 (W/L 0.07 against 0.025), so the
weak-inversion ratio is about 2.8 times larger and the current grows until
MR is in moderate inversion (branches 2.3 times those of attempt 4); MN2 is
W 0.42 / L 4 and MN1 W 14.5 / L 4 x 2 (same L, ratio 138; 116 um2 of gate
instead of 440), which also adds PTAT slope to cancel the CTAT of MD.
Start-up: MSP (pfet W 0.42 / L 4, VDD to X) is now gated by a new node Z,
not by VREF. MSZ (pfet W 0.42 / L 4, gate PG) pulls Z to VDD once the cell
runs, so MSP is off and the start-up path carries leakage only;
MSL (nfet W 1 / L 0.5, gate at VSS) is an off-state leaker that pulls Z
down in the zero state (its leakage is larger than that of MSZ at V_SG near
0), so that state is not a DC equilibrium and every .op finds the running
cell; MSC is an nfet used as a capacitor (W 4 / L 4, gate Z, drain, source
and body at VSS; a transistor, no capacitor device) that holds Z low while
VDD ramps (without it, Z followed VDD by the gate capacitance of MSP).
MSN (gate VREF) and MSU (gate X, PG to VSS) are as in attempt 4. With
ngspice .op (ff and fs, 27 and 125 C, 1.0 and 1.8 V) the start-up devices
carry at most 42 pA (MSZ, ff, 125 C, 1.8 V) and 0.2 pA at 27 C: no static
current beyond leakage once the cell runs.

What the figures say (schematic): every row met at every corner; row 5
11 to 23 us (worst sf), at -40 C 11.3 to 22.5 us; row 1 513 nA (fs);
row 2 84 ppm/degC (sf); row 3 1.71 %/V (sf, worse than attempt 4's
0.98: more current in MR); row 4 25.7 dB (ss); PSRR at DC 14.7 dB (ss,
1.0 V). Least branch at 1.0 V and -40 C 17.7 nA.

Post-layout (in a clone, `git clone -q /work/main /tmp/x5 && cd /tmp/x5 &&
cp xschem/attempts/npvr_a5.sch xschem/npvr.sch && CLASP_BUILD=/tmp/x5/build
CLASP_JOBS=3 tclsh clasp.tcl signoff npvr`, 2026-12-17): layout
0.008615 mm2, DRC 0, LVS clean; row 1 512.6 nA (fs); row 2 84.3 ppm/degC
(sf; attempt 4: 213.7), met at every corner: the larger currents make the
junction leakage of the layout small beside the branches; row 4 22.5 dB
(ss); row 5 missed: 35 to 98 us at -40 C at tt ff ss fs, but does not
start at sf, -40 C (VREF 0.34 V at 400 us), and 133 to 232 us at 125 C;
row 3 not judged: the supply bench at ss found no DC operating point on
the extracted netlist (ngspice fell back to a transient op, which CLASP
refuses).

Least branch current at 1.0 V and -40 C: 17.7 nA (sf, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.128e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a5 tempco -sch xschem/attempts/npvr_a5.sch` | 2026-12-17 |
| 2 | 84.08 ppm/degC | sf | met | `tclsh clasp.tcl bench npvr_a5 tempco -sch xschem/attempts/npvr_a5.sch` | 2026-12-17 |
| 3 | 1.707 %/V | sf | met | `tclsh clasp.tcl bench npvr_a5 supply -sch xschem/attempts/npvr_a5.sch` | 2026-12-17 |
| 4 | 25.66 dB | ss | met | `tclsh clasp.tcl bench npvr_a5 psrr -sch xschem/attempts/npvr_a5.sch` | 2026-12-17 |
| 5 | 2.253e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a5 startup -sch xschem/attempts/npvr_a5.sch` | 2026-12-17 |

## Attempt 6: start-up that senses the loop current, nfet capacitor on VREF

Schematic: `xschem/attempts/npvr_a6.sch`

What changed and why. Attempt 5's post-layout start-up transients (the
signoff's own start-up decks re-run with the internal nodes written) showed
that its start-up was fooled by VREF. At sf, -40 C, the supply ramp coupled
VREF up to 0.35 V through the layout's capacitance (35.6 fF VDD to VREF,
33 fF VREF to PG, against only a few fF to VSS): MSN (gate VREF) came half
on and held X at 0.30 to 0.37 V, so MSU could not pull PG (0.93 V) down and
the cell stayed there for the 400 us. At 125 C the junction leakage of the
extracted MP3 drain (about 110 um2 of p+ on VREF) lifted VREF to 0.42 V
while PG was still 0.9 V, with the same effect: X at 0.06 V, PG pulled down
only after 190 us. Now MSN is gated by Z, the node that MSZ (a pfet copy of
the loop current, gate PG) pulls up only when the loop carries current: the
inverter MSP/MSN senses the loop current, not VREF. New device MCV, an
nfet used as a capacitor (W 30 / L 10 x 3, gate VREF, drain, source and
body at VSS; about 900 um2 of gate, a few pF): at 1 MHz the PSRR is about
the ratio of the VDD-to-VREF capacitance (the MP3 drain junction, its
gate-drain overlap, wiring) to the capacitance on VREF, and attempt 5 had
only the bench's 4 pF there. MCV carries no DC current, so rows 1 to 3 do
not move.

What the figures say (schematic): rows 1 to 5 as attempt 5 except row 4,
now 33.3 dB (ss; attempt 5: 25.7); start-up 16 to 30 us.

Post-layout (in a clone, `git clone -q /work/main /tmp/y && cd /tmp/y &&
cp xschem/attempts/npvr_a6.sch xschem/npvr.sch && CLASP_BUILD=/tmp/y/build
CLASP_JOBS=3 tclsh clasp.tcl signoff npvr`, 2026-12-17): layout 0.010704
mm2, DRC 0, LVS clean; row 1 512.6 nA (fs); row 2 84.3 ppm/degC (sf);
row 4 29.85 dB (ss; attempt 5: 22.5); row 5 met at every corner: 27 to
34 us at 125 C (attempt 5: 133 to 232 us) and 44 to 167 us at -40 C (sf
the slowest). The -40 C transient at sf shows why it is slow: MSP (W 0.42 /
L 4, V_SG 0.82 V) lifts X only to 0.43 to 0.50 V, so MSU (W 0.42 / L 1)
discharges PG, which carries the gates of all the pfets (about 380 um2),
from 0.94 to 0.25 V in about 100 us. Row 3 was not judged: at fs the supply
bench's first sweep point (VDD = 0 V) found no DC operating point by
ngspice's DC methods (transient op), so the signoff did not complete.

Least branch current at 1.0 V and -40 C: 17.7 nA (sf, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.128e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a6 tempco -sch xschem/attempts/npvr_a6.sch` | 2026-12-17 |
| 2 | 84.08 ppm/degC | sf | met | `tclsh clasp.tcl bench npvr_a6 tempco -sch xschem/attempts/npvr_a6.sch` | 2026-12-17 |
| 3 | 1.707 %/V | sf | met | `tclsh clasp.tcl bench npvr_a6 supply -sch xschem/attempts/npvr_a6.sch` | 2026-12-17 |
| 4 | 33.29 dB | ss | met | `tclsh clasp.tcl bench npvr_a6 psrr -sch xschem/attempts/npvr_a6.sch` | 2026-12-17 |
| 5 | 3.032e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a6 startup -sch xschem/attempts/npvr_a6.sch` | 2026-12-17 |

## Attempt 7: strong start-up inverter and pull-down

Schematic: `xschem/attempts/npvr_a7.sch`

What changed and why: MSP from W 0.42 / L 4 to W 1 / L 0.5 and MSU from
W 0.42 / L 1 to W 1 / L 0.5, so that in the zero state X goes to VDD and
MSU pulls PG down in well under a microsecond instead of the 100 us of
attempt 6 at sf, -40 C; MCV from W 30 to W 32 (L 10 x 3) for PSRR margin.
Both start-up devices are off once the cell runs (Z is near VDD, so MSP has
V_SG near 0 and X sits at 0 V through MSN). The core is that of attempt 5.

What the figures say (schematic): rows 1 to 5 met at every corner; row 5
13 to 30 us; row 4 33.6 dB (ss); row 2 84.3 ppm/degC (sf); row 3 1.707 %/V
(sf; limit met, the 1 %/V target not).

Post-layout (in a clone, `git clone -q /work/main /tmp/y && cd /tmp/y &&
cp xschem/attempts/npvr_a7.sch xschem/npvr.sch && CLASP_BUILD=/tmp/y/build
CLASP_JOBS=3 tclsh clasp.tcl signoff npvr`, 2026-12-17): the signoff
completes, every step passes, and no bench log holds "Transient op
started". Layout 104.27 x 104.87 um, 0.010934 mm2, DRC 0, LVS clean (port
order equal). Row 1 513.6 nA (fs); row 2 87.21 ppm/degC (sf; tt 54.8, ff
78.2, ss 51.3, fs 58.2); row 3 1.707 %/V (sf; tt 1.270, ff 1.119, ss 1.678,
fs 1.040); row 4 30.11 dB (ss, 1.0 V; tt 30.71, ff 31.56, sf 30.63, fs
30.92); row 5 68.6 us (sf, -40 C): at -40 C 22.8 (fs), 30.0 (ff), 35.7
(tt), 44.7 (ss), 68.6 us (sf); at 125 C 26.4 to 31.1 us; row 6 met.
Targets met post-layout: rows 1, 2, 4, 5 (at most 100 us); row 3 stays
over the 1 %/V target.

How robust the DC points are (plain ngspice decks with CLASP's options,
the supply bench's sweep 0 to 1.8 V in 10 mV on the extracted netlist of
that signoff, five corners, the netlist's device and capacitor lines in
the extracted order and in three shuffled orders): every run ended on the
running cell (VREF within 1 mV of the bench's figures at 1.0 and 1.8 V);
3 of the 20 runs fell back to a transient op at the first point, VDD = 0 V,
and nowhere else. The same netlist converges at 0 V with a plain `.op`,
with `.options noopiter`, or with gmin 1e-12: the point is the all-zero
state, and which of these runs fails follows the device order (the sparse
matrix's pivot order), not the circuit. A variant of this attempt with MCV
W 20 / L 15 x 4 (0.009815 mm2, row 4 31.4 dB, row 5 60.8 us) failed that
first point at ss as extracted, so it was not kept. The adopted cell
(attempt 4) ran all 20 without a fallback.

Row 3, analysed (plain .op at 27 C, sf): VREF moves 7.0 mV from 1.0 to
1.4 V and 2.4 mV from 1.4 to 1.8 V. At 1.0 V, PG is 0.21 V and S 0.13 V, so
MC (V_DS 15 mV) and MN1 (V_DS 64 mV) share 80 mV and neither is saturated;
above 1.4 V the rest is the channel-length modulation of MP2 and MP3
(L 1 um) and MC's own DIBL. Wider pfets raise PG at 1.0 V: pfets m 5/5/14
gave 1.44 to 1.48 %/V (sf), m 12/12/33 gave 1.13 %/V; L 2 um pfets lower
the upper part but raise V_SG and made row 3 worse (1.77 %/V). The
candidates with m 5/5/14 and a re-sized MD (W 7 / L 10, row 2 87 ppm/degC)
had a second DC state: in 2 of 4 line orders the supply sweep stayed at
VREF 0.10 to 0.16 V up to 1.8 V at every corner, with Z high (the start-up
disabled by MSZ's leakage against MSL) and the loop at picoamperes; the
start-up bench cannot see such a state (its proof holds the all-zero state
only). Those candidates were not recorded as attempts.

Least branch current at 1.0 V and -40 C: 17.7 nA (sf, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.129e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a7 tempco -sch xschem/attempts/npvr_a7.sch` | 2026-12-17 |
| 2 | 84.28 ppm/degC | sf | met | `tclsh clasp.tcl bench npvr_a7 tempco -sch xschem/attempts/npvr_a7.sch` | 2026-12-17 |
| 3 | 1.707 %/V | sf | met | `tclsh clasp.tcl bench npvr_a7 supply -sch xschem/attempts/npvr_a7.sch` | 2026-12-17 |
| 4 | 33.61 dB | ss | met | `tclsh clasp.tcl bench npvr_a7 psrr -sch xschem/attempts/npvr_a7.sch` | 2026-12-17 |
| 5 | 3e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a7 startup -sch xschem/attempts/npvr_a7.sch` | 2026-12-17 |

## Attempt 8: pfet gate line set through a level shift, self-cascode on MP2, start-up released by VREF

Schematic: `xschem/attempts/npvr_a8.sch`

Why. Under the corrected start-up bench (4 pF on VREF, the final value the
state the cell regulates to at 1.0 V, found by continuation from 1.8 V),
attempt 7 does not regulate at 1.0 V at -40 C at any corner: a continuation
of the .op from 1.8 V down to 1.0 V in plain ngspice decks (CLASP's
options, 2026-12-18) gave VREF 0.7010 V at 1.0 V against 0.7533 V at 1.8 V
at tt (6.97 % of VREF; sf 9.05 %, ss 9.49 %; the limit is 1.6 %). The
cause is headroom: MP1 is the pfet diode of the mirror, so PG = VDD -
V_SG(MP1), and V_SG of W 20 / L 1 pfets (4 units) at 20 to 40 nA is 0.84
to 0.95 V at -40 C (device sweeps at tt, sf and fs, and at five corners
for 20 nA); PG is then 0.11 to 0.15 V at 1.0 V, and the cascode MC and MN1
that hang from PG above the PTAT node S (0.09 to 0.13 V) share 16 to 31 mV
(the same decks). Short-channel pfets have a lower V_SG (W 20 / L 0.18 x 4
at 40 nA: 0.52 to 0.66 V at -40 C) but their current rises 170 %/V with
V_SD (L 1: 6.5 %/V), so they cannot be the mirror's outputs.

What changed. MP1's drain is no longer PG but a node Y, and PG is set one
short-channel pfet V_SG below Y: MPL (pfet W 5 / L 0.18, source Y, gate and
drain PG) carries a small current that MB (nfets in series, gate NG, from
PG to VSS) sinks. The loop Y -> MPL -> PG -> MP1 -> Y forces MP1 to carry
MC's current plus MB's, as the diode did, but Y sits at VDD - (V_SG(MP1) -
V_SG(MPL)), about 0.2 V below VDD (0.80 V at 1.0 V, tt, -40 C), so the
cascode MC (now W 20 / L 1, gate VREF) and MN1 hang from Y with about
0.68 V above S to share at 1.0 V and -40 C. MP1 from m 4 to m 5 (W 20 / L 1), since
it now carries MB's current as well. Line sensitivity analysed by a
sensitivity run on a precursor without MP2C (each core device's W 1 %
larger, .op at 1.4 V, tt, 27 C): MP2 moved VREF by 1.69 mV per 1 % of its
width, MP3 by 0.06 mV, so the
rise of MP2's current with its V_SD (about 5 % from 1.0 to 1.8 V at L 1)
was most of the remaining slope; MP2C (pfet W 20 / L 0.18, gate PG) is a
self-cascode on MP2 that holds MP2's V_SD at V_SG(MP1) - V_SG(MP2C)
whatever VDD is. MB is five nfets W 0.42 / L 4 in series (MN2's length):
one W 0.42 / L 20 device made a second DC state at ss (VREF at the
rail, 30 to 40 uA, found by plain .op at 1.8 V and kept by a .op from a
.nodeset there; at that bias the long device carried nearly MN2's current),
and W 0.42 / L 20 devices on nodes of high impedance made ngspice report a
singular matrix at -40 C. MCV as in attempt 7 (W 32 / L 10 x 3).

Start-up. The inverter, Z node and pull-down of attempt 7 are kept (MSZ
pfet W 4 / L 1 gate PG, MSL off-state leaker, MSC capacitor on Z, MSP pfet
W 2 / L 0.5, MSU), with two changes: MSN (nfet W 0.42 / L 1, gate Z) is in
series with MSNV (nfet W 0.42 / L 4, gate VREF), so that X, which drives
MSU, is released only once the loop runs (Z high) and VREF is up; and MSCX
(pfet W 4 / L 4 used as a capacitor, gate X, drain, source and body at VDD)
lifts X with every fast rise of the supply, so that the kick also comes
after a brown-out. With attempt 7's start-up unchanged on this core (scratch decks, tt,
-40 C) the kick ended as soon as the loop current appeared (VREF 0.44 V)
and the loop then drifted for about 350 us at a few nA (the charge of 4 pF
and MCV at that current); now the kick lasts until VREF turns MSNV on,
and row 5 is 20 to 50 us at -40 C.

Tried and dropped (scratch decks, 2026-12-18): start-ups whose kick node
was driven from VREF (an inverter on VREF through one or two more
inverters to MSU, with or without hysteresis): their transients started in
11 to 50 us at -40 C, but CLASP's start-up bench on two of them stopped at
-40 C (tt for one, ss for the other): its continuation from 1.8 V met
ngspice's transient-op fallback; a variant with a hysteresis pfet
on that node also had a DC state with the kick half on at sf, -40 C
(VREF 0.654 V at 1.0 V instead of 0.683 V). Driving MSU from attempt 7's Z
node and using VREF only in the release path (MSNV) gave a clean
continuation at every corner. A pull-down of Z gated by NG (a real current
to re-arm it) latched the kick half on (VREF 0.86 V at tt, -40 C, 1 uA).

What the figures say (schematic, CLASP's four benches at 8360c3d, each
sweep run both ways, 2026-12-18; the benches of 5d4fb25 gave the same
figures earlier that day): rows 1
to 5 met at every corner; at 1.0 V the cell regulates with |VREF(1.0) -
VREF(1.8)| at most 0.58 % of VREF at -40 C (sf) and 0.27 % at 125 C (ff),
against the 1.6 % of row 3's limit; row 3 0.356 %/V (sf); row 4 38.4 dB
(sf); row 5 49 us (sf, -40 C). Robustness: every ramp (1 us to 10 ms) and
the dip to 0 V recover at every corner and temperature; the dips to 0.3 and
0.5 V at -40 C do not recover at any corner (fs 0.3 V: 169 us). The
layout of this attempt (`tclsh clasp.tcl layout npvr` with it as
`xschem/npvr.sch`, 2026-12-18) is 148.7 x 114.9 um, 0.0171 mm2, over row
6's 0.012 mm2: the stacks of W 20 pfets (five units high) set the height.
It was not signed off.

Least branch current at 1.0 V and -40 C: 6.99 nA (sf, xmb5)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 4.893e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a8 tempco -sch xschem/attempts/npvr_a8.sch` | 2026-12-18 |
| 2 | 82.92 ppm/degC | fs | met | `tclsh clasp.tcl bench npvr_a8 tempco -sch xschem/attempts/npvr_a8.sch` | 2026-12-18 |
| 3 | 0.3561 %/V | sf | met | `tclsh clasp.tcl bench npvr_a8 supply -sch xschem/attempts/npvr_a8.sch` | 2026-12-18 |
| 4 | 38.37 dB | sf | met | `tclsh clasp.tcl bench npvr_a8 psrr -sch xschem/attempts/npvr_a8.sch` | 2026-12-18 |
| 5 | 4.904e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a8 startup -sch xschem/attempts/npvr_a8.sch` | 2026-12-18 |

## Attempt 9: attempt 8 drawn in less area (signed off)

Schematic: `xschem/attempts/npvr_a9.sch`

What changed: the circuit of attempt 8 with units of half the width, so
that no stack in the layout is more than about 55 um high: MP1 W 10 / L 1
x 10, MP2 x 8, MP3 x 22, MP2C W 10 / L 0.18 x 2, MC W 10 / L 1 x 2 (the
same W/L as attempt 8); MCV W 10 / L 10 x 5 (500 um2 of gate instead of 960:
row 4 had 12 dB of margin); MB two nfets W 0.42 / L 8 in series (instead of
five of L 4; the second DC state at ss of a single long MB was checked for
with a .op from a .nodeset at its node voltages at ss, tt and ff at -40, 27
and 125 C and 1.8 V, and a 3 us pull of PG to VSS at 1.8 V and 27 C at
every corner: each returned to the regulating state). The layout script
is unchanged: 151.56 x 63.06 um, 0.009558 mm2.

Devices (W / L in um, units): core MP1 10/1 x10, MPL 5/0.18, MB1 and MB2
0.42/8 in series, MP2 10/1 x8, MP2C 10/0.18 x2, MP3 10/1 x22, MN2 0.42/4,
MN1 14.5/4 x2, MD 10/20, MR 0.7/10, MC 10/1 x2, MCV 10/10 x5 (capacitor,
drain and source on VSS); start-up MSP pfet 2/0.5, MSN 0.42/1 in series
with MSNV 0.42/4, MSU 1/0.5, MSZ pfet 4/1, MSL 1/0.5 (off-state leaker),
MSC 4/4 (capacitor on Z), MSCX pfet 4/4 (capacitor from X to VDD).

What the figures say (schematic, CLASP's four benches at 8360c3d, each
sweep run both ways, 2026-12-18): rows 1 to 5 met at every corner; no
sweep point found another DC state, and the plain .op at 1.0 V lands on
the regulating state at every corner and temperature. Regulation at 1.0
V: |VREF(1.0) - VREF(1.8)| at most 0.75 % of VREF at -40 C (sf; tt 0.39,
ff 0.37, ss 0.48, fs 0.23 %) and 0.25 % at 125 C (sf), against the 1.6 %
of row 3's limit. Row 1 526.6 nA (fs); row 2 92.1 ppm/degC (fs; tt 70.6,
ff 57.7, ss 87.0, sf 49.6); row 3 0.356 %/V (sf); row 4 35.3 dB (ss); row 5
33.8 us (sf, -40 C; 20 to 34 us over every corner and temperature). PSRR at
DC 46.9 dB (sf). Least operating supply (stretch row) 0.83 V at sf
(missed).

Post-layout: `CLASP_BUILD=/tmp/npvr-build CLASP_JOBS=3 tclsh clasp.tcl
signoff npvr` on 2026-12-18 (this cell as `xschem/npvr.sch`, benches of
8360c3d), exit 0, every step passed: layout 151.56 x 63.06 um, GDS read
back, Magic's full DRC 0, KLayout's deck 0 items, extraction with no
warning, LVS circuits match uniquely with no property errors and the port
order equal; rows 1 to 6 met: row 1 531.3 nA (fs), row 2 92.0 ppm/degC
(fs), row 3 0.3557 %/V (sf), row 4 30.32 dB (ss, 1.0 V), row 5 35.0 us (sf,
-40 C; 20.6 to 35.0 us), row 6 0.009558 mm2. Stretch rows: 0.83 V (sf,
missed), PSRR at DC 46.9 dB (met). The supply bench on the extracted
netlist met transient-op fallbacks of ngspice at points between 0.09 and
0.31 V at every corner (void points, listed); row 3 stands on 1.0, 1.4 and
1.8 V, which converged. With the supply bench of 5d4fb25, which refused a
whole corner on any fallback, the same signoff stopped at tt (the first
run of this cell, 2026-12-18): in the extracted netlist of this layout (and
in about 40 other layouts under 0.012 mm2 tried with a sweep deck of the
same points: unit widths of MP3 from 7.5 to 13 um, MCV of 4 to 6 units,
two MB arrangements, the start-up of attempt 7, stacks limited to 40 to
80 um of gate width) ngspice
found points between 0.0 and 0.3 V by no DC method at one corner or more,
while the schematic's netlist in 6 shuffled device orders did not at any
corner; which points fail follows the netlist's device order.

Robustness post-layout: the table after this attempt's rows (section
"Start-up robustness of attempt 9 after layout").

At schematic level the same cell recovers from every ramp and from the dip
to 0 V at every corner and temperature (11.8 to 16.2 us at -40 C), and from
every dip at 125 C; the dips to 0.3 and 0.5 V at -40 C do not recover at
any corner (fs 0.3 V: 107 us). Why (transients of scratch variants of attempt 8's start-up with the
internal nodes written, tt, -40 C): during a dip to 0.3 or 0.5 V the loop
stops, VREF falls only to 0.50 to 0.60 V (4 pF and MCV, discharged through
MD and MR at picoamperes) and Z, the start-up's record that the loop ran,
stays at 0.5 to 0.7 V; when the supply is back, PG is lifted with it (the
pfets' gate capacitance is to their n-well), the loop is off, Z is above
the inverter's threshold so MSP does not pull X up, and the pulse that MSCX
puts on X is drained by MSN and MSNV within about 7 us because VREF is
still high. The cell then sits at tens of picoamperes with VREF falling slowly.
Pulling Z down in that state needs a transistor that conducts with PG at
0.58 V and VDD at 1.0 V but not in the running cell at 1.8 V, where PG is
0.9 to 1.25 V; an nfet gated by PG conducts in both (in strong inversion at
1.8 V it carries microamperes against MSZ's tens of nanoamperes), and a
pfet cannot pull Z below its own threshold (0.9 V at -40 C). Post-layout the
dip to 0 V at -40 C does not recover either at ss and fs, and takes
189.6 us at tt; that difference from the schematic was not analysed.
These cases stand on the unmet list as findings.

What did not work on the way to the area: MP3 drawn as W 10 x 22 (this
attempt) or W 7.5 to 13 made the low-supply points of the supply sweep on
the extracted netlist fail by ngspice's DC methods at one corner or more in
every layout tried, while the W 20 units of attempt 8 did not in that
layout; a layout script that folds W 20 stacks to at most 60 um high (0.0105
mm2) failed the same way, so the script was left as it was.

Least branch current at 1.0 V and -40 C: 11.5 nA (sf, xmpl)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 5.266e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a9 tempco -sch xschem/attempts/npvr_a9.sch` | 2026-12-18 |
| 2 | 92.11 ppm/degC | fs | met | `tclsh clasp.tcl bench npvr_a9 tempco -sch xschem/attempts/npvr_a9.sch` | 2026-12-18 |
| 3 | 0.3556 %/V | sf | met | `tclsh clasp.tcl bench npvr_a9 supply -sch xschem/attempts/npvr_a9.sch` | 2026-12-18 |
| 4 | 35.29 dB | ss | met | `tclsh clasp.tcl bench npvr_a9 psrr -sch xschem/attempts/npvr_a9.sch` | 2026-12-18 |
| 5 | 3.383e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a9 startup -sch xschem/attempts/npvr_a9.sch` | 2026-12-18 |

## Start-up robustness of attempt 9 after layout

From the start-up bench of the signoff of attempt 9 above (`tclsh clasp.tcl
signoff npvr`, 2026-12-18; time from the
supply back at 1.0 V; "no" = does not recover within 200 us):

| corner | temp | ramp 1 us | ramp 10 us | ramp 1 ms | ramp 10 ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 20.6 us | 20.1 us | 0 | 0 | 189.6 us | no | no |
| tt | 125 C | 21.2 us | 11.6 us | 0 | 0 | 20.8 us | 10.8 us | 19.8 us |
| ff | -40 C | 12.6 us | 12.1 us | 0 | 0 | 70.9 us | no | no |
| ff | 125 C | 21.2 us | 11.3 us | 0 | 0 | 20.9 us | 14.1 us | 16.4 us |
| ss | -40 C | 23.8 us | 23.2 us | 0 | 0 | no | no | no |
| ss | 125 C | 21.4 us | 12.1 us | 0 | 0 | 20.9 us | 13.8 us | 24.4 us |
| sf | -40 C | 25.6 us | 25.0 us | 0 | 0 | 36.2 us | no | no |
| sf | 125 C | 23.6 us | 13.0 us | 0 | 0 | 22.1 us | 30.3 us | 17.3 us |
| fs | -40 C | 14.9 us | 14.4 us | 0 | 0 | no | no | no |
| fs | 125 C | 18.3 us | 10.6 us | 0 | 0 | 18.4 us | 12.8 us | 29.9 us |

## Attempt 10: start-up latch that holds the kick until VREF has caught up and re-arms after a supply dip (on attempt 7's core)

Schematic: `xschem/attempts/npvr_a10.sch`

Where it comes from. This attempt was designed in parallel with attempts 8
and 9, in another worktree of this repository (branch `npvr-a8`, commit
61e2777, from 8d134b3), where it is numbered 8 and is that branch's
`xschem/npvr.sch`. It is recorded here as attempt 10: its schematic is
copied to `xschem/attempts/npvr_a10.sch` (cell npvr_a10; devices, sizes and
nets unchanged, the title text renamed). It was designed on attempt 7's
core, and its figures there come from that branch's benches, before the
start-up bench had the 4 pF load and the regulation check (issue 12); its
own decks ran ngspice with the kit's spinit, compatibility mode hsa. Its
record from that branch (the text from "Why" to "Not done there", and the
section "Start-up with 4 pF and robustness, attempt 10" after the row
table) is kept as written there, except for the headings, the words that
name that branch and worktree, and the row table, which holds this
repository's runs. The corrected bench's judgement follows that text.

Why. Plain ngspice decks on attempt 7's schematic netlist with 4 pF on
VREF (2026-12-18) found: at -40 C the 10 us ramp leaves VREF at 0.52 to
0.57 V at 400 us at tt, ff and fs; after a 1 ms or 10 ms ramp it stays at
0.07 to 0.27 V at every corner; after a 20 us dip to 0, 0.3 or 0.5 V it
does not come back (0.48 to 0.57 V 200 us later). The traces of those
decks (node voltages written) show three states the start-up of attempt 7
cannot see. (a) On a slow ramp the kick fires near VDD = 0.7 V, but the
pfets at V_SG = 0.7 V charge VREF to 0.2 V only; the kick ends as soon as
MSZ sees picoamperes, and then the cascode MC and MR, both gated by VREF,
are off: NG stays at 0.44 V, PG at 0.3 V, and nothing pulls PG down. (b)
After a dip PG comes back with VDD (the pfet gates are coupled to VDD),
VREF holds a stale 0.5 to 0.6 V on its 12 pF and NG decays through MN2;
the loop carries a few nA and decays to tens of pA. Node Z keeps about 0.6
V (only leakage discharges it), so the start-up never fires again. (c)
Between the kick and the operating point the loop is slow: holding VREF by
a source at 1.0 V and -40 C (tt), the current the cell pushes into VREF is
1.6 nA at VREF = 0.5 V, 6.3 nA at 0.55 V and 22 nA at 0.6 V, an e-fold
every 31 mV; 12 pF then take about C x 31 mV / I to climb, 230 us from 0.5
V and 17 us from 0.6 V. A start-up that releases when the loop carries
picoamperes leaves the cell in that slow region.

What changed. The core (MP1-MP3, MN1, MN2, MD, MR, MC) is that of attempt
7; MCV keeps its gate area (960 um2) but is drawn W 20 / L 12 x 4 instead
of W 32 / L 10 x 3, so that its stack is no taller than the pfet stacks
(the layout's height falls from 104.9 to 91.6 um). The start-up devices of
attempt 7 (MSP, MSN, MSU, MSZ, MSL, MSC) are replaced by a latch on node K
and a detector on node Z (all MS... devices; W / L in um):

- K latch. MSQ (pfet W 13 / L 1, gate PG, VDD to K) copies the current of
  MP3 (W/L ratio 0.06); MSR (nfet W 0.42 / L 5, gate VREF, K to R, 1.2
  times MR in W/L) copies MR with its drain at K, and through MSRZ (W 0.42
  / L 0.5, gate Z) or MSRK (W 0.42 / L 0.5, gate KK) goes to VSS. Two
  inverters, MSIN/MSIP and MSJN/MSJP (W 0.42 / L 1), turn K into KK, and
  MSU (nfet W 0.42 / L 2, gate KK) pulls PG down. In the kick PG is low,
  MSQ carries a large current and holds K high: the kick lasts until VREF
  has risen far enough for MSR to take MSQ's current, that is until VREF
  is near the value the kicked current sets, above the operating point at
  -40 C (states a and c). At any DC state MR carries the currents of MN1
  and MD (1.36 times MP3's), so MSR can sink more than twenty times what
  MSQ delivers and K is low. With VREF low and PG not at VDD (state a) MSQ
  wins and the kick starts again. MSU is long on purpose: with MSU W 1 / L
  0.5 or W 1 / L 1 the kick holds PG so low at 1.4 to 1.8 V that MP3
  leaves saturation and VREF rises to VDD, and that kicked state was a DC
  state (the supply sweeps up and down differed by up to 1.1 V at 1.4 to
  1.8 V).
- Z detector. MSZ (pfet W 34 / L 0.5, gate PG) copies MP1's current (0.85
  of it in W/L, more with its shorter L) into Z; MSL (nfet W 8 / L 4, gate
  NG, source S) copies MN1's current (0.28 of it, with S as its source, so
  that its static current is that fraction of the loop current). Running,
  MSZ wins and Z sits at VDD. After a dip (state b) PG is high or half-way
  up, MSZ carries little, NG still holds most of its value and MSL
  discharges Z. A low Z pulls K up through MSP (pfet W 0.84 / L 0.35, gate
  Z) and MSPE (pfet W 2 / L 0.5, gate KK), and cuts MSR off through MSRZ
  while no kick runs (MSRK off), so that K rises against nothing but
  leakage.
- Why MSPE and MSRK. In a kick, PG is pulled below MN1's drain, so the
  current of MD flows from S through MN1 and MC into PG and MSU; S falls
  to a few mV and MSL, which copies MN1 against S, sees a large current: Z
  falls in every kick. At 0.3 to 0.8 V and 27 C, where MSZ is weak, that
  held the kick through MSP at DC, and the supply sweeps up and down at 27
  C differed by 10 to 48 mV there (candidates without MSPE). MSPE (off
  while KK is high) lets Z start a kick but not hold one; MSRK keeps MSR
  working whenever a kick runs, so the release above does not depend on Z.

Why the sizes. The schematic candidates met every robustness case with
much smaller Z and K nodes than the layout draws: the extracted netlist of
one candidate had 52 to 55 fF on K and on Z (metal2 tracks 0.28 um apart
along the row, and the extracted gate couplings), against a few fF in the
schematic, and its dips at -40 C, sf, took 216 us. The inverters (a K of
about 0.4 V is enough to start a kick, whatever holds K), the cut of MSR
while Z is low, and a short MSP (a gate of 0.3 um2 on Z) brought the
extracted cell under 160 us. MSL and MSZ were made four times larger than
in the first candidates for the same reason (Z is discharged by a copy of
a stale current, tens of pA with W 2).

Static currents (plain .op, five corners, -40/27/125 C, 1.0 and 1.8 V):
MSL/MSZ carry at most 28 nA (fs, 125 C, 1.8 V; 7 to 19 nA at 1.0 V and -40
C), MSQ/MSR/MSRZ at most 16 nA (fs, 125 C, 1.8 V; 2.6 to 7.6 nA at 1.0 V
and -40 C); MSU, MSP, MSPE, the inverters and MSRK carry at most 42 pA.
They are in row 1. MSL's and MSQ's currents flow through S and MR, so the
loop current and VREF are slightly lower than in attempt 7 (tt, 27 C, 1.0
V, plain .op of the schematics: 0.729 V against 0.741 V), and row 3
improved (1.443 %/V against 1.707).

What the figures say (schematic, CLASP's benches of that branch, 2026-12-18):
every row met at every corner. Row 1 483.7 nA (fs); row 2 82.7 ppm/degC
(sf; tt 48.0, ff 73.1, ss 49.3, fs 55.6); row 3 1.443 %/V (sf; tt 1.089,
ff 0.992, ss 1.394, fs 0.908); row 4 34.52 dB (ss, 1.0 V); row 5, the
bench's ramp with no load on VREF (that branch's bench), 33.2 us (sf, -40
C), 18.7 to 33.2 us over all. The bench's least branch at 1.0 V and -40 C
is MP2, 14.8 nA at sf.

Post-layout (`CLASP_BUILD=/tmp/npvr8-build CLASP_JOBS=3 tclsh clasp.tcl
signoff npvr` in that worktree, /work/wt-npvr8, with this cell as its
`xschem/npvr.sch`, 2026-12-18): exit 0, every step passed:
layout 128.19 x 91.63 um, 0.011746 mm2; GDS read back with ports VDD VREF
VSS; Magic's full DRC of the GDS read back 0; KLayout's deck 0 items;
extraction with no warning; LVS: circuits match uniquely, no property
errors, port order equal; no bench log holds a transient op. Row 1 483.6
nA (fs); row 2 83.74 ppm/degC (sf; tt 48.7, ff 73.9, ss 49.4, fs 55.6);
row 3 1.443 %/V (sf); row 4 30.68 dB (ss, 1.0 V; 30.68 to 34.24); row 5
(no load) 43.7 us (sf, -40 C), 23.7 to 43.7 us; row 6 0.01175 mm2 (limit
0.012; attempt 7: 0.010934). Stretch rows: operation at 0.8 V 0.98 V (ss,
missed), PSRR at DC 16.98 dB (ss, met).

Start-up with 4 pF and robustness: see the next section (own decks, not
CLASP's benches).

DC states (own decks, 2026-12-18, the options above, one process per
sweep). A plain .op at 1.0 V and at 1.8 V lands on the regulating state at
every corner at -40, 27 and 125 C, and at 1.0 V it equals the value
continued from the 1.8 V operating point (schematic and extracted). The
supply swept 0 to 1.8 V and 1.8 to 0 V in 10 mV steps gives the same VREF
at every point at 27 C and at 125 C, schematic and extracted, five
corners, with no transient op; the temperature swept -40 to 125 C and back
in 5 C steps at 1.0, 1.2 and 1.8 V gives the same VREF at every point. At
-40 C the supply sweeps agree from 0.59 V up; below that ngspice falls
back to its transient op at many points in both directions (schematic and
extracted; attempt 7's schematic does too) and the two directions differ
at points up to 0.54 V (schematic) and 0.58 V (extracted), with supply
currents of the order of a microampere that no device at such a supply can
carry: a simulator artefact on which no figure rests. The CLASP benches
sweep the supply at 27 C only.

Mismatch (own deck, tt_mm, 4 pF, 30 samples: 20 at -40 C, 10 at 125 C;
setseed 21, 22, 23 and mc_source before each sample): every sample starts
and recovers from every dip; row 5 at most 33.1 us, dips at most 25.2 us
at -40 C and 43.4 us at 125 C.

Not done there: that branch's start-up bench ran without the 4 pF load
and without the regulation check; the robustness cases gated nothing.

Under the corrected start-up bench. Run on that worktree's schematic
(`tclsh clasp.tcl bench npvr_h1 startup -sch
/work/wt-npvr8/xschem/attempts/npvr_a8.sch -cell npvr_a8`, 2026-12-18,
compatibility mode a), the corrected bench (4 pF on VREF, the final value
by continuation from 1.8 V, the regulation check) judged this cell: it does
not regulate at 1.0 V at -40 C at any corner (VREF at 1.0 V against 1.8 V:
tt 0.6971/0.7403, ff 0.6819/0.7075, ss 0.7081/0.7719, sf 0.6270/0.6799, fs
0.7649/0.7983 V), the core's headroom at 1.0 V and -40 C analysed under
attempt 8; row 5 at 125 C is 24.9 to 29.1 us, and every ramp and every dip
recovers at every corner and temperature (worst 49.1 us, fs, 125 C, dip to
0.5 V). Its start-up is what attempt 11 takes over.

This repository's runs (the table below; `CLASP_BUILD=/tmp/npvr10-build
CLASP_JOBS=3`, the benches of f2282a6, each sweep run both ways,
2026-12-18) on `xschem/attempts/npvr_a10.sch` give the same: row 1 483.7 nA
(fs), row 2 82.74 ppm/degC (sf), row 3 1.443 %/V (sf), row 4 34.52 dB (ss,
1.0 V), no other DC state and no finding of the tempco, supply and PSRR
benches; row 5 "does not regulate" at -40 C at every corner, with the
VREF values above, and 24.9 to 29.1 us at 125 C; every ramp and dip
recovers, at most 49.1 us (fs, 125 C, dip to 0.5 V). The bench's least
branch at 1.0 V and -40 C is MP2, 14.8 nA at sf. This cell was not drawn
or signed off in this repository.

Least branch current at 1.0 V and -40 C: 14.8 nA (sf, xmp2)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 4.837e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a10 tempco -sch xschem/attempts/npvr_a10.sch` | 2026-12-18 |
| 2 | 82.74 ppm/degC | sf | met | `tclsh clasp.tcl bench npvr_a10 tempco -sch xschem/attempts/npvr_a10.sch` | 2026-12-18 |
| 3 | 1.443 %/V | sf | met | `tclsh clasp.tcl bench npvr_a10 supply -sch xschem/attempts/npvr_a10.sch` | 2026-12-18 |
| 4 | 34.52 dB | ss | met | `tclsh clasp.tcl bench npvr_a10 psrr -sch xschem/attempts/npvr_a10.sch` | 2026-12-18 |
| 5 | does not regulate | tt | missed | `tclsh clasp.tcl bench npvr_a10 startup -sch xschem/attempts/npvr_a10.sch` | 2026-12-18 |

## Start-up with 4 pF and robustness, attempt 10

Own decks, not CLASP's benches (2026-12-18): plain ngspice decks written
in a scratch folder, the kit's combined library at the corner's section,
`.option gmin=1e-15 abstol=1e-15 reltol=1e-5`, `.spiceinit` = the kit's
spinit plus `set num_threads=1`, no `.nodeset`, no `.ic`, at most three
ngspice processes at a time; 4 pF on VREF in every transient. The final
value of VREF is the one the cell regulates to at 1.0 V and that
temperature: a separate run steps the supply from the 1.8 V operating
point down to 1.0 V in 10 mV (a plain .op at 1.0 V gave the same value in
every case). Every transient starts from the .op at VDD = 0, in which
every node is at 0 V. A time is the one after which VREF stays within 1 %
of the final value up to the end of the run, which is at least 400 us
after the last supply edge; "not recovered" would mean VREF is outside
the band at the end. Row 5: VDD ramped 0 to 1.0 V in 10 us, time from the
start of the ramp. Ramps of 1 us, 1 ms and 10 ms: time after the end of
the ramp ("in band ... before the end": VREF is within the band before
VDD reaches 1.0 V and stays there). Dips: the cell started by the 10 us
ramp and running (within the band at 400 us in every case); VDD falls in
1 us to 0, 0.3 or 0.5 V, stays 20 us and rises in 1 us back to 1.0 V;
time after the end of the rise. Targets: row 5 at most 100 us, every
other case at most 200 us.

Schematic (the netlist of xschem/attempts/npvr_a8.sch), times in us:

| corner | temp (C) | row 5: 10 us ramp | ramp 1 us | ramp 1 ms | ramp 10 ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 28.9 | 19.5 | 0.7 | in band 84 us before the end | 19.4 | 17.6 | 16.5 |
| tt | 125 | 26.7 | 19.2 | in band 158 us before the end | in band 1567 us before the end | 19.1 | 18.8 | 42.3 |
| ff | -40 | 26.7 | 17.3 | in band 3 us before the end | in band 106 us before the end | 18.3 | 16.3 | 15.3 |
| ff | 125 | 26.2 | 19.5 | in band 178 us before the end | in band 1767 us before the end | 19.6 | 19.3 | 37.9 |
| ss | -40 | 35.6 | 26.1 | 1.2 | in band 73 us before the end | 24.6 | 23.0 | 21.8 |
| ss | 125 | 27.5 | 19.2 | in band 138 us before the end | in band 1373 us before the end | 19.1 | 18.7 | 34.8 |
| sf | -40 | 38.9 | 29.3 | 22.4 | in band 60 us before the end | 31.7 | 28.8 | 19.9 |
| sf | 125 | 29.1 | 21.7 | in band 138 us before the end | in band 1372 us before the end | 21.6 | 21.2 | 45.3 |
| fs | -40 | 21.7 | 12.4 | in band 6 us before the end | in band 106 us before the end | 11.0 | 10.8 | 10.1 |
| fs | 125 | 24.9 | 17.0 | in band 164 us before the end | in band 1619 us before the end | 17.0 | 16.7 | 49.1 |

Extracted netlist with parasitic capacitance (the signoff above), times in us:

| corner | temp (C) | row 5: 10 us ramp | ramp 1 us | ramp 1 ms | ramp 10 ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 33.0 | 23.5 | 1.2 | in band 83 us before the end | 36.8 | 40.2 | 35.5 |
| tt | 125 | 31.2 | 22.9 | in band 159 us before the end | in band 1573 us before the end | 23.0 | 22.7 | 40.1 |
| ff | -40 | 29.7 | 20.3 | in band 3 us before the end | in band 106 us before the end | 34.8 | 41.9 | 38.1 |
| ff | 125 | 30.8 | 23.4 | in band 179 us before the end | in band 1774 us before the end | 23.4 | 23.1 | 35.5 |
| ss | -40 | 38.4 | 28.9 | 5.1 | in band 73 us before the end | 40.1 | 42.4 | 36.1 |
| ss | 125 | 31.5 | 22.9 | in band 140 us before the end | in band 1379 us before the end | 23.1 | 22.7 | 45.5 |
| sf | -40 | 52.4 | 42.9 | 12.2 | in band 60 us before the end | 73.7 | 156.1 | 123.8 |
| sf | 125 | 34.2 | 25.7 | in band 140 us before the end | in band 1380 us before the end | 25.7 | 26.1 | 41.2 |
| fs | -40 | 29.6 | 20.1 | in band 6 us before the end | in band 106 us before the end | 24.3 | 21.0 | 18.4 |
| fs | 125 | 33.8 | 25.3 | in band 165 us before the end | in band 1621 us before the end | 25.3 | 24.8 | 46.3 |

Every case recovers, schematic and extracted. Schematic: row 5 at most
38.9 us (sf, -40 C), the other cases at most 49.1 us. Extracted: row 5 at
most 52.4 us (sf, -40 C); the slowest case is the dip to 0.3 V at sf,
-40 C, 156.1 us, then the dip to 0.5 V at the same corner, 123.8 us: at
sf the pfets are slow and the nfets fast, so after the dip MSL discharges
Z (with about 50 fF of extracted capacitance) slowly and MSP lifts K
slowly. The same decks at 1.8 V (ramps and dips to and from 1.8 V,
schematic) recover in at most 114.8 us. The same decks on attempt 7's
schematic with 4 pF at -40 C: row 5 not within the band at 400 us at tt,
ff and fs (VREF 0.52 to 0.58 V), 250 us at sf and 397 us at ss; the 1 ms
and 10 ms ramps not recovered at any corner (VREF 0.07 to 0.27 V); every
dip not recovered (0.42 to 0.53 V at the end).

## Attempt 11: attempt 9's core with attempt 10's re-arming start-up and a capacitor that lifts the latch when the supply comes back (signed off)

Schematic: `xschem/attempts/npvr_a11.sch`

Why. Attempt 9 regulates at 1.0 V at -40 C at every corner, but its
start-up does not re-arm after the dips to 0.3 and 0.5 V at -40 C (and,
post-layout, after the dip to 0 V at ss and fs). Attempt 10's start-up
re-arms after every dip at every corner and temperature, but it sits on
attempt 7's core, which does not regulate at 1.0 V at -40 C at any corner
under the corrected start-up bench. This attempt puts the second on the
first.

What changed. The core is attempt 9's, unchanged (its devices, sizes and
nets; the schematic's lines of MP1 to MC are those of `npvr_a9.sch`).
Attempt 9's start-up (MSP, MSN, MSNV, MSU, MSZ, MSL, MSC, MSCX) is replaced
by attempt 10's, with attempt 10's sizes, and one device is added, MSCK. Devices (W / L in
um, units): core MP1 10/1 x10, MPL 5/0.18, MB1 and MB2 0.42/8 in series,
MP2 10/1 x8, MP2C 10/0.18 x2, MP3 10/1 x22, MN2 0.42/4, MN1 14.5/4 x2, MD
10/20, MR 0.7/10, MC 10/1 x2, MCV 10/10 x5 (capacitor on VREF); start-up:

- MSQ, pfet W 13 / L 1 x 1, VDD to K, gate PG: copies MP3's current into K;
- MSR, nfet W 0.42 / L 5 x 1, K to R, gate VREF: takes K down once VREF is up;
- MSRZ, nfet W 0.42 / L 0.5 x 1, R to VSS, gate Z: lets MSR work while Z is high;
- MSRK, nfet W 0.42 / L 0.5 x 1, R to VSS, gate KK: lets MSR work while a kick runs;
- MSIN and MSIP, nfet and pfet W 0.42 / L 1 x 1: inverter K to KB;
- MSJN and MSJP, nfet and pfet W 0.42 / L 1 x 1: inverter KB to KK;
- MSU, nfet W 0.42 / L 2 x 1, PG to VSS, gate KK: the kick;
- MSZ, pfet W 34 / L 0.5 x 1, VDD to Z, gate PG: copies MP1's current into Z;
- MSL, nfet W 8 / L 4 x 1, Z to S, gate NG: copies MN1's current out of Z;
- MSP, pfet W 0.84 / L 0.35 x 1, P to K, gate Z: a low Z pulls K up ...
- MSPE, pfet W 2 / L 0.5 x 1, VDD to P, gate KK: ... only while no kick runs;
- MSCK (new), pfet W 4 / L 4 x 1 used as a capacitor, gate K, drain,
  source and body at VDD: lifts K when the supply comes back.

Sizes. On this core the copies keep their ratios: MSQ is 13/220 of MP3's
W/L (attempt 10: 13/220), MSZ 68/100 of MP1's (attempt 10: 68/80), MSL
0.28 of MN1's (the same MN1). Running at 1.8 V, tt, -40 C (plain .op), K
sits at 2.6 mV and Z at 6 mV below VDD; the plain .op at 1.0 V lands on the
regulating state at every corner and temperature (start-up bench below),
and the sweeps found no other state, so attempt 10's sizes were kept.
Static currents (plain .op, five corners, -40/27/125 C, 1.0 and 1.8 V,
scratch deck sucur.sh, 2026-12-18): MSZ/MSL at most 27.5 nA (fs, 125 C,
1.8 V; 11.7 to 21.0 nA at 1.0 V and -40 C), MSQ/MSR/MSRZ at most 15.0 nA
(fs, 125 C, 1.0 V; 6.3 to 11.5 nA at 1.0 V and -40 C); MSU, MSP, MSPE,
MSRK and the inverters at most 42 pA. They are in row 1. MSL's current
flows into S and MR, so VREF is 10 to 11 mV lower than attempt 9's (tt,
-40 C, 1.0 V: 0.7443 against 0.7546 V), row 3 falls from 0.356 to 0.293
%/V and row 2 rises from 92.1 to 97.3 ppm/degC (fs).

How it was found (scratch decks in /tmp/npvr10, 2026-12-18: plain ngspice
with the kit's combined library, CLASP's options, a .spiceinit made as
clasp::spiceinit makes it (mode a, one thread), no .nodeset, no .ic, 4 pF
on VREF; rb.sh/all.sh: the final value by continuation from 1.8 V, a plain
.op at 1.0 V, row 5, the ramps and the dips of the start-up bench, five
corners at -40 and 125 C; post-layout: the candidate drawn by
`layout/npvr.tcl` and extracted by clasp::lvs::extract, lay.sh):

- Attempt 10's start-up as it is, on this core: every case recovers in the
  schematic, but the dips to 0.3 V at 125 C take 140.8 us (ff) and 147.6 us
  (sf). Traces (tr.sh, ff, 125 C): after the dip VREF is down to 0.33 V; when
  the supply comes back Z is lifted to 0.74 V by its coupling to VDD (the
  drain of MSZ, W 34, in its n-well; the gates on PG) and MSZ, on at 125 C,
  takes it to VDD before MSL can pull it down, so no kick starts and the
  loop climbs from 0.33 V by itself.
- An nfet capacitor on Z (MSC, gate Z, as in attempt 9): W 10 / L 10 left
  the dip to 0.5 V at -40 C unrecovered at tt, ff, ss and sf, and the dip
  to 0.3 V at sf (Z keeps its charge through a dip at -40 C and MSL,
  copying a stale current, discharges it slowly); W 4 / L 4 brought the schematic to at most 66 us, but after
  layout the dips at sf, -40 C took 188 to 266 us (dip to 0 V 266 us, to
  0.5 V 241 us) and at ss 134 us: the layout adds about 48 fF on Z (11 fF
  to K, 8 fF to P, 6 fF to VDD in the extraction).
- MSCK instead (a pfet W 4 / L 4 used as a capacitor from K to VDD, 16 um2
  of gate): when the supply comes back, the rising edge lifts K through
  MSCK, and once K is past the first inverter's threshold the kick starts
  without waiting for MSL to pull Z down; it then holds (MSQ against MSR,
  as in attempt 10) until VREF has caught up. Schematic: every case at
  most 36.9 us; after layout (its first drawing, below) at most 97.4 us
  (ss, -40 C, dip to 0 V). With MSC as well, 79.8 us (sf, -40 C, dip to
  0.5 V); MSCK W 4 / L 8 with MSC, about the same: MSC was dropped. After
  a dip to 0 V, K is pushed below VSS by the falling edge (-0.32 V, ss,
  -40 C, first drawing), the rising edge brings it back to 0.37 V only,
  and the kick waits for MSL to pull Z down: after layout that case takes
  42 to 100 us at -40 C. The slowest case after layout, the dip to 0.3 V
  at sf, -40 C (101.4 us), was not traced.
- The signoff of the first drawing of this cell (start-up devices in the
  order of attempt 10's schematic, MSCK last) stopped at the start-up bench: "ss, -40
  C: ngspice found no operating point by its DC methods and fell back to a
  transient op" (in the continuation, at 1.78 V). The DC part of the
  bench's deck on its own (dcchk.sh: the held copy, xop at 1.0 V, xcont
  swept from 1.8 to 1.0 V, x1 at VDD = 0) on that extracted netlist fell
  back at sf, -40 C (the first .op) and at ss, -40 C (the sweep); the same
  netlist with its device lines in two shuffled orders did not fall back at
  any corner and temperature, a third shuffle did once (sf, -40 C); the
  schematic's netlist did not. Analysed on one copy of the schematic's
  netlist: from 1.8 V at -40 C the sweep needs gmin stepping at its first
  two points at every corner, attempt 9's at the first only; removing
  start-up devices one group at a time, the second one comes with MSU,
  that is when the latch's loop (PG, MSQ, K, KB, KK, MSU, PG) is closed (MSU
  with its gate on VSS, or with its drain off PG: first point only). MSU L
  1 or 4, MSJN W 1 / L 0.5, MSJP L 4, MSR L 2, MSIN and MSIP L 4, MSQ W 6.5:
  no change. So the order of the start-up devices in the schematic, which
  sets their order in the layout and in the extracted netlist, was varied:
  of four random orders, two passed the DC part at every corner and
  temperature; the one kept (MSJP, MSCK, MSP, MSU, MSL, MSRK, MSRZ, MSR,
  MSIN, MSZ, MSIP, MSPE, MSQ, MSJN after the core) recovered from every
  post-layout case within 101.2 us in the scratch decks (the other within
  112.1 us). That the extracted netlist converges at -40 C rests on this
  order, as in attempt 9 (whose supply sweep's low points failed or not
  with the device order); a later change of the layout or the schematic
  order can bring the fallback back.

What the figures say (schematic, CLASP's four benches on this schematic,
runs in the table, CLASP_BUILD=/tmp/npvr10-build CLASP_JOBS=3, each sweep
run both ways, 2026-12-18): rows 1 to 5 met at every corner; no sweep point
found another DC state and the benches wrote no finding; the plain .op at
1.0 V lands on the regulating state at every corner and temperature.
Regulation at 1.0 V: |VREF(1.0) - VREF(1.8)| at most 0.56 % of VREF at -40
C (sf; tt 0.29, ff 0.28, ss 0.35, fs 0.17 %) and 0.22 % at 125 C (sf),
against the 1.6 % of row 3's limit. Row 1 497.3 nA (fs); row 2 97.3
ppm/degC (fs; tt 74.2, ff 56.5, ss 96.3, sf 44.1); row 3 0.293 %/V (sf; tt
0.222, ff 0.245, ss 0.213, fs 0.172); row 4 35.44 dB (sf, 1.0 V; 35.4 to
36.5); row 5 28.2 us (sf, -40 C; 20.9 to 28.2 us over every corner and
temperature). Robustness: every ramp and every dip recovers at every corner
and temperature, at most 36.9 us (fs, 125 C, dip to 0.5 V); table below.
PSRR at DC 47.97 dB (sf); least operating supply (stretch row) 0.83 V at sf
(missed). Least branch at 1.0 V and -40 C 9.89 nA (sf, MB1).

Post-layout: `CLASP_BUILD=/tmp/npvr10-build CLASP_JOBS=3 tclsh clasp.tcl
signoff npvr` on 2026-12-18 with this cell as `xschem/npvr.sch`: exit 0,
every step passed: layout 170.13 x 64.26 um, 0.010933 mm2 (attempt 9:
0.009558); GDS read back with ports VDD VREF VSS; Magic's full DRC 0;
KLayout's deck 0 items; extraction with no warning; LVS circuits match
uniquely, no property errors, port order equal. Rows 1 to 6 met: row 1
502.2 nA (fs); row 2 96.94 ppm/degC (fs; tt 74.1, ff 56.5, ss 95.6, sf
58.6); row 3 0.2933 %/V (sf); row 4 30.45 dB (ss, 1.0 V; 30.45 to 31.15);
row 5 48.9 us (sf, -40 C; 29.5 to 37.5 us at the other corners at -40 C,
24.7 to 31.1 us at 125 C); row 6 0.010933 mm2. Stretch rows: 0.83 V (sf,
missed), PSRR at DC 47.97 dB (met). The supply bench on the extracted
netlist met ngspice's transient-op fallback at points between 0.09 and
0.22 V at tt, ff, ss and fs (void points at ff, ss and fs, listed as
findings); row 3 stands on 1.0, 1.4 and 1.8 V, which converged. Every
start-up case recovers after layout, at most 101.4 us (sf, -40 C, dip to
0.3 V); the unmet list carries no start-up finding for npvr. Table: the
section after this attempt's rows.

Least branch current at 1.0 V and -40 C: 9.89 nA (sf, xmb1)

| row | worst figure | worst corner | status | run | date |
|---|---|---|---|---|---|
| 1 | 4.973e-07 A | fs | met | `tclsh clasp.tcl bench npvr_a11 tempco -sch xschem/attempts/npvr_a11.sch` | 2026-12-18 |
| 2 | 97.27 ppm/degC | fs | met | `tclsh clasp.tcl bench npvr_a11 tempco -sch xschem/attempts/npvr_a11.sch` | 2026-12-18 |
| 3 | 0.2932 %/V | sf | met | `tclsh clasp.tcl bench npvr_a11 supply -sch xschem/attempts/npvr_a11.sch` | 2026-12-18 |
| 4 | 35.44 dB | sf | met | `tclsh clasp.tcl bench npvr_a11 psrr -sch xschem/attempts/npvr_a11.sch` | 2026-12-18 |
| 5 | 2.82e-05 s | sf | met | `tclsh clasp.tcl bench npvr_a11 startup -sch xschem/attempts/npvr_a11.sch` | 2026-12-18 |

## Start-up robustness of attempt 11, schematic and after layout

From the start-up bench on the schematic (`tclsh clasp.tcl bench npvr_a11
startup -sch xschem/attempts/npvr_a11.sch`) and from the start-up bench of
the signoff above (`tclsh clasp.tcl signoff npvr`), both 2026-12-18; time
from the supply back at 1.0 V; every case recovers within 200 us.

Schematic:

| corner | temp | ramp 1 us | ramp 10 us | ramp 1 ms | ramp 10 ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 11.5 us | 10.9 us | 0 | 0 | 17.3 us | 21.0 us | 17.5 us |
| tt | 125 C | 17.6 us | 14.6 us | 0 | 0 | 21.8 us | 21.6 us | 27.9 us |
| ff | -40 C | 17.6 us | 17.0 us | 0 | 0 | 18.0 us | 20.1 us | 18.3 us |
| ff | 125 C | 17.7 us | 13.8 us | 0 | 0 | 17.8 us | 17.6 us | 22.8 us |
| ss | -40 C | 13.0 us | 12.4 us | 0 | 0 | 18.1 us | 22.2 us | 11.7 us |
| ss | 125 C | 22.6 us | 15.8 us | 0 | 0 | 22.6 us | 22.2 us | 34.9 us |
| sf | -40 C | 18.7 us | 18.2 us | 0 | 0 | 14.3 us | 23.3 us | 17.7 us |
| sf | 125 C | 20.5 us | 17.1 us | 0 | 0 | 20.6 us | 20.4 us | 23.6 us |
| fs | -40 C | 15.4 us | 14.6 us | 0 | 0 | 18.4 us | 17.6 us | 14.9 us |
| fs | 125 C | 18.9 us | 12.9 us | 0 | 0 | 19.0 us | 18.7 us | 36.9 us |

After layout (extracted netlist with parasitic capacitance):

| corner | temp | ramp 1 us | ramp 10 us | ramp 1 ms | ramp 10 ms | dip to 0 V | dip to 0.3 V | dip to 0.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 26.8 us | 26.4 us | 0 | 0 | 78.5 us | 65.2 us | 37.7 us |
| tt | 125 C | 19.0 us | 17.4 us | 0 | 0 | 19.0 us | 19.0 us | 25.2 us |
| ff | -40 C | 26.9 us | 26.5 us | 0 | 0 | 62.9 us | 52.9 us | 39.6 us |
| ff | 125 C | 19.2 us | 17.0 us | 0 | 0 | 19.1 us | 19.2 us | 20.6 us |
| ss | -40 C | 27.9 us | 27.5 us | 0 | 0 | 100.4 us | 93.6 us | 38.6 us |
| ss | 125 C | 19.3 us | 17.8 us | 0 | 0 | 19.2 us | 19.1 us | 31.3 us |
| sf | -40 C | 39.3 us | 38.9 us | 0 | 0 | 63.1 us | 101.4 us | 89.9 us |
| sf | 125 C | 22.5 us | 21.1 us | 0 | 0 | 22.5 us | 22.6 us | 20.6 us |
| fs | -40 C | 20.0 us | 19.5 us | 0 | 0 | 42.1 us | 62.3 us | 26.8 us |
| fs | 125 C | 16.3 us | 14.7 us | 0 | 0 | 16.3 us | 16.1 us | 32.8 us |
