* tests/startup.test: tests/cases/own-ref.spice with the ports VDD and VREF
* swapped in the .subckt line; every bench must refuse it.
.subckt ownref VREF VDD VSS
XM1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends ownref
