* A reference of the user's own, as a netlist for
*   tclsh clasp.tcl bench ownref <bench> -dut tests/cases/own-ref.spice -cell ownref
* (tests/startup.test runs it through tempco, supply, psrr and startup at tt).
* A pfet/nfet diode stack: a diode-connected pfet from VDD into VREF and a
* diode-connected nfet from VREF to VSS.  It meets none of the
* specification's rows; it is here to run the benches on a cell of the
* user's own.  With VREF held at 0 V the pfet conducts, so its all-zero
* state is not an equilibrium.
.subckt ownref VDD VREF VSS
XM1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends ownref
