* The reference of tests/cases/own-ref.spice drawn as a cell with
* sub-cells, for `bench ... -dut` on a netlist whose cell instantiates
* sub-cells: the diode-connected pfet and the diode-connected nfet each in
* a sub-cell of its own, the nfet's inside a second level.  The devices
* are those of own-ref.spice, so every bench must give its figures
* (tests/startup.test holds that for the start-up bench at tt).
.subckt ownref_hier VDD VREF VSS
XTOP VDD VREF pdiode
XBOT VREF VSS nstage
.ends ownref_hier
.subckt pdiode s d
XM1 d d s s sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends pdiode
.subckt nstage top bot
XD top bot ndiode
.ends nstage
.subckt ndiode d s
XM2 d d s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends ndiode
