* A test cell of tests/startup.test, not a reference: the diode stack of
* tests/cases/own-ref.spice with a MIM capacitor XC1 whose second plate is
* on a net of its own (plate), touched by nothing else.  No DC path reaches
* that net: ngspice's .op finds the matrix singular there, its gmin and
* source stepping fail, and it falls back to a "transient op" (seen in the
* bench's logs).  The test holds that the bench refuses such an .op.
.subckt startup_floating_plate VDD VREF VSS
XM1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XC1 VREF plate sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends startup_floating_plate
