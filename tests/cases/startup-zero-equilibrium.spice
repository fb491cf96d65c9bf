* A test cell of tests/startup.test, not a reference: its all-zero state is
* an equilibrium, for the start-up bench's equilibrium proof to tell apart
* from a cell whose all-zero state is not one (tests/cases/own-ref.spice).
* The operating supply current flows only through XM1, a diode-connected
* nfet straight from VDD to VSS, which touches no held node.  Every device
* that touches a held node (VREF or n1) is an nfet whose gate is at 0 V when
* every node but VDD and VSS is held at 0 V, so it is off: XM2 (gate and
* source on n1), XM3 (gate and source on VREF), XM4 (gate on VSS).  VREF's
* DC value comes only from the leakage of these off devices (in the bench at
* tt: 0.97 V at 125 C, 2 uV at -40 C); VREF is no reference value.
.subckt startup_zero_eq VDD VREF VSS
XM1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XM2 VDD n1 n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=10 m=10
XM3 n1 VREF VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=10 m=10
XM4 VREF VSS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
.ends startup_zero_eq
