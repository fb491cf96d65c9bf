* A test cell of tests/startup.test, not a reference: it does not start
* within the start-up bench's 400 us.  A tiny current (a long, narrow
* diode-connected pfet from VDD) charges a large capacitor (a 300 x 300 um
* MIM capacitor, about 180 pF, from VREF to VSS); a diode-connected nfet of
* the same size sets the DC value (in the bench at tt: 0.326 V at -40 C,
* 0.344 V at 125 C).  At 400 us VREF had reached 0.008 V (-40 C) and 0.054 V
* (125 C).
.subckt startup_no_start VDD VREF VSS
XM1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XM2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=300 L=300 MF=1 m=1
.ends startup_no_start
