* npvr-thesis-form.spice: the npvr cell as landed on 2026-12-17, kept as a
* test case for tests/gmin.test.
*
* What it is: the simulation netlist (`.subckt npvr VDD VREF VSS`) that xschem
* writes in batch from xschem/npvr.sch as that schematic stood on 2026-12-17
* (clasp::xschem_netlist with kind sim); the lines below the comment are
* xschem's output, with only its "sch_path" comment line left out.  The
* resistorless NMOS/PMOS reference with a double mirror of the thesis,
* section 3.3, sized by hand for 1.2 V.
*
* Why it is kept: at 1.2 V and -40 C the branch currents of this cell are a
* few picoamperes (an ngspice .op on the kit's combined model library with
* gmin 1e-15 S, run on 2026-12-17, gave 1.8 to 7.4 pA per branch and 7 to 20
* pA from the supply over tt ff ss sf fs), as large as the current that
* ngspice's default gmin of 1e-12 S carries across a junction.  Its figures
* therefore move with gmin, and tests/gmin.test runs the tempco bench on it
* so that the gmin check always has a cell it must catch, after npvr itself
* is redesigned.  Do not re-size it: a change here weakens that check.
.subckt npvr VDD VREF VSS
*.PININFO VDD:B VREF:B VSS:B
XM1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=27 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 n3 n3 n1 VSS sky130_fd_pr__nfet_01v8 L=8 W=0.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 n3 n5 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=27 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 n5 n3 n2 VSS sky130_fd_pr__nfet_01v8 L=8 W=0.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 n5 n5 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 VDD n3 VREF VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
