* A test cell of tests/states.test (tempco bench, tt): a cell whose operating
* state neither run finds at one temperature.
* The core: a self-biased subthreshold loop (the nfet pair XMN2/XMN1, 1:16,
* whose PTAT voltage sets the loop current through the nfet resistor XMR,
* gated by VREF; the pfet mirror XMP1/XMP2/XMP3) with no start-up, and a
* diode-connected nfet XMD that makes VREF.  A current-starved stage
* (XMB, XMK1, XMK2, XMI (W 0.42, L 10), XMYP, XMYN) senses VREF and switches a leg
* (XML1, XML2) onto VREF.  A test cell of the project's own, not a design:
* its coefficient is over 2000 ppm/C.
* In the tempco bench at tt and 1.2 V, with ngspice in the kit's mode
* "hsa" (each sweep point solved afresh), both runs fell into the loop's
* low-current state at 105 C (VREF 0.032 V at 6.4 pA) and found the
* operating state again at 110 C; the run down alone also at 80 C (seen
* 2026-12-18): the operating state at 105 C was not found.  With the
* benches' mode "a" (each point from the one before) neither run falls
* into it (seen 2026-12-18): the tests that want the excursion are listed
* misses.
.subckt states_excursion VDD VREF VSS
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMN2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 mult=1 m=1
XMN1 PG NG R VSS sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 mult=1 m=1
XMR R VREF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 mult=1 m=1
XMD VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 mult=1 m=1
XMB X PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMK1 K PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMK2 X Y K VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMI X VREF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 mult=1 m=1
XMYP Y X VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMYN Y X VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XML1 VREF Y LG VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XML2 LG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
.ends states_excursion
