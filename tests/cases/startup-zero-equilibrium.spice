* A test cell of tests/startup.test, not a reference: its VREF is set only
* by the leakage of off devices.  It was drawn (2026-12-17) as a cell whose
* all-zero state is an equilibrium under the start-up bench's first reading
* of the brief's proof (every node but VDD and VSS held at 0 V: the
* operating current flows only through XM1, a diode-connected nfet straight
* from VDD to VSS, which touches no held node).  Under the reading of
* 2026-12-18 (the zero-current state: every branch, the held copy's supply
* too, under 1 % of the operating current) XM1's branch conducts, so it is
* no equilibrium; and its VREF at the end of the continuation from 1.8 V
* down to 1.0 V is leakage-set (2 uV at tt, -40 C, in `tclsh clasp.tcl bench
* startup_zero_eq startup -dut tests/cases/startup-zero-equilibrium.spice
* -corners {tt}` on 2026-12-18), so the bench refuses it: no regulating
* state to start into.  XM2 (gate and source on n1), XM3 (gate and source on
* VREF) and XM4 (gate on VSS) are nfets held off.
.subckt startup_zero_eq VDD VREF VSS
XM1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XM2 VDD n1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=10 m=10
XM3 n1 VREF VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=10 m=10
XM4 VREF VSS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
.ends startup_zero_eq
