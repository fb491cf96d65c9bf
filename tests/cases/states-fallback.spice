* A test cell of tests/states.test (tempco and supply benches, tt): a cell at
* whose sweep points ngspice falls back to its transient op.
* The core: a self-biased subthreshold loop (the nfet pair XMN2/XMN1, 1:16,
* whose PTAT voltage sets the loop current through the nfet resistor XMR,
* gated by VREF; the pfet mirror XMP1/XMP2/XMP3) with no start-up, and a
* diode-connected nfet XMD that makes VREF.  A current-starved stage
* (XMB, XMK1, XMK2, XMI (W 1, L 1), XMYP, XMYN) senses VREF and switches a leg
* (XML1, XML2) onto VREF.  A test cell of the project's own, not a design:
* its coefficient is over 2000 ppm/C.
* With the sensing nfet XMI this short the cell barely regulates (VREF 0.1
* to 0.25 V), and at sweep points Newton, gmin stepping and source
* stepping all fail: ngspice falls back to its transient op.  With ngspice
* in the kit's mode "hsa" that happened e.g. at -40 C (1.2 V) and 25 C
* (1.8 V) in both runs of the tempco bench and at 1.4 V in both runs of the
* supply bench; with the benches' mode "a", in both runs of the supply bench
* at 0.69, 0.77 and 1.19 V and in the run up at 1.47 V (seen 2026-12-18).
.subckt states_fallback VDD VREF VSS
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
XMI X VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMYP Y X VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMYN Y X VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XML1 VREF Y LG VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XML2 LG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
.ends states_fallback
