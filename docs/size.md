# size: the hand analysis

The method of `tclsh clasp.tcl size`; the runs of each rival's thesis form
are in `docs/anvr-sizing.md`, `docs/npvr-sizing.md` and
`docs/npcvr-sizing.md`. The thesis forms are now the first design attempts
(`xschem/attempts/<rival>_thesis.sch`, analysed with `-sch`); on the
redesigned cells (`docs/<rival>-attempts.md`) size says, term by term, that
the thesis's equations do not cover them and gives no hand figure.

`tclsh clasp.tcl size <rival> ?-vdd 1.2? ?-itotal 200n? ?-corner tt?`
(`tcl/size.tcl`, `tcl/devparams.tcl`, `tcl/weakinv.tcl`):

1. Device parameters from the kit. Each device geometry of the rival (one
   unit: W, L, nf 1) is swept alone in ngspice on the kit's combined model
   library at the corner, at -40, 27 and 125 C and at source-body voltages
   from 0 to 1.5 V in steps of 0.1 V: drain tied to gate (a diode, as the
   stacked devices are), V_GS from 0 to 1.8 V in 10 mV steps, with the
   current of a second unit held off on the same voltage (its junction
   leakage) taken off; and V_DS swept at fixed V_GS for the Early voltage.
   From each curve: the local slope factor n = 1/(V_T dlnI/dV_GS) at the
   device's own operating current; the specific current Is (the current at
   which the local n has risen to n/0.618, inversion coefficient 1 of the
   EKV interpolation); the threshold Vth such that the weak-inversion law
   I = Is exp((V_GS - Vth)/(n V_T)) (the thesis's (3-2), Is = I_S P) holds
   at the operating point; and its temperature slope s = dVth/dT between
   -40 and 125 C, with n and Is held at their 27 C values as the thesis's
   (3-15) holds them. A curve without a weak-inversion region (under a
   decade of current with n within 20 % of its least) stops `size` with one
   line. The sweeps are cached per corner in `<build>/size/params/`.
2. The thesis's equations, each device with its own n (with one n they
   reduce to the thesis's form), solved until the parameters and the
   operating point agree. The terms of each equation are printed.
3. Sizing: the schematic's lengths and ratios are kept; widths (and units
   m of at most 20 um, at most 40 units) are scaled so that the branch
   currents sum to -itotal at -vdd and 27 C, in equal shares as the thesis
   takes them (section 3.2.1 for anvr, 3.3.1 for npvr), and one device sets
   the PTAT ratio so that the temperature slope of VREF, (3-14) or (3-25),
   is zero (M4 for anvr, the ratio Is7/Is8 of M7 and M8 for npvr and
   npcvr). A device at a size limit is named in a note. The limits are
   the project's: units from 0.42 um (the kit's least width) to 20 um wide
   (the widest unit the layout script has drawn), at most 40 units, and a
   resistor from 0.5 to 200 um long; lengths are the schematic's.
4. What the analysis implies for rows 1, 3, 4 and 5 of the specification,
   beside each row's limit. Row 3 from the small-signal supply gain at
   -vdd: gain / VREF x 100 %/V. The supply bench (`bench <rival> supply`)
   measures row 3 by the specification's range instead, the formula of
   `tcl/spec.tcl` (clasp::spec::line_sensitivity):

       LS = |VREF(1.8 V) - VREF(1.0 V)| / VREF(1.4 V) / 0.8 V x 100 %/V

   at 27 C, each corner, from a DC sweep of VDD from 0 to 1.8 V; the two
   agree in kind (both near 100 %/V for these cells) but not in figure,
   since the gain is a slope at one supply and LS a secant over 0.8 V.
5. The cross-check: ngspice on the sized netlist, .op at -40, 27 and 125 C
   (the slope of V_PTAT, the supply current and VREF at 27 C) and .ac at
   1 Hz (the supply gain). Each hand figure must lie within 20 % of
   ngspice's (the study brief, section on what stands behind `size`); a
   pair that does not is a miss on the unmet list and `size` exits 1.

The supply gain compared is the first-order gain of the large-signal
equations: (3-24) for npvr and npcvr ("about 1/3"), (3-10) with (3-13) for
anvr. The small-signal form of (3-32) with each device's own gm and ro is
printed beside it; for these cells it gives 0.39 to 0.49 against ngspice's
0.31, a miss, because the ro of the short M1 and the long pfets differ by a
factor of 5 to 10 while the thesis's "about 1/3" takes them equal.

Signs. Solving (3-9) gives V_GS1 = VDD/2 - (n V_T/2) ln(P1/P3) + (Vth1 -
Vth3)/2; (3-10) as printed in the thesis, and in the study brief, carries
-(Vth1 - Vth3)/2. Likewise solving (3-22) gives +(Vth8 - Vth7)/2 where
(3-23) prints -(Vth8 - Vth7)/2, and the sign runs on into (3-13), (3-14),
(3-24) and (3-25). `size` computes with the solved form and prints the
printed form of (3-10) beside it. For anvr at 1.2 V, 27 C and tt
(`tclsh clasp.tcl size anvr`, 2026-12-17) the solved form gives V_PTAT =
V_GS1 = 464.5 mV, ngspice's .op of the same run 464.4 mV at node n1, the
printed form 512.6 mV.

