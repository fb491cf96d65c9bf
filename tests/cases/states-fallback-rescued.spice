* A test cell of tests/states.test (supply bench, tt): a fallback that the
* other run stands in for.  A two-transistor self-biased subthreshold
* reference (XM1, gate at VSS, leaks into VREF; XM2 diode-connected) with a
* MIM capacitor XC1 whose second plate is on a net of its own (as in
* startup-floating-plate.spice): at VDD = 0 V, the first point of the supply
* sweep's run up, ngspice finds the matrix singular there and falls back to
* its transient op; the run down reaches 0 V by continuation without it and
* agrees (seen 2026-12-18).  Row 3 and s4 stand on the run down there.
.subckt states_fallback_rescued VDD VREF VSS
XM1 VDD VSS VREF VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1 nf=1 mult=1 m=1
XC1 VREF plate sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends states_fallback_rescued
