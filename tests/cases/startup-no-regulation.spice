* A test cell of tests/startup.test, not a reference: it starts, but it does
* not regulate at 1.0 V, like a reference that needs a higher supply.
* Core in npvr's class as in startup-op-low.spice (pfet
* mirror MP1-MP3 on PG, nfet pair MN2/MN1, MR gated by VREF, cascode MC, MD
* from VREF to S), with small, long pfets (W 0.42 / L 4, x 1, 1, 3) and a
* shorter MR (L 5); start-up of the kind of npvr design attempt 3
* (xschem/attempts/npvr_a3.sch), sized anew: XMSP/XMSN invert VREF onto X and
* XMSU (gate X) pulls PG down while VREF is low.  Its VREF falls away below
* about 1.3 V.
* Plain decks, 2026-12-18 (the kit's combined library at tt, .option
* gmin=1e-15 abstol=1e-15 reltol=1e-5, the kit's spinit, no .nodeset or
* .ic), dc of VDD 1.8 -> 1.0 V in -10 mV steps, one branch: VREF 0.7751,
* 0.7742, 0.7711, 0.7312, 0.5819 V at 1.8, 1.4, 1.3, 1.2, 1.0 V at -40 C
* (24.9 % below its 1.8 V value at 1.0 V), 0.7759, 0.7750, 0.7741, 0.7654,
* 0.6501 V at 125 C (16.2 % below), against row 3's limit of 2 %/V x 0.8 V x
* VREF(1.4 V) = 12.4 mV.  A plain .op at 1.0 V gives the same state, 0.5819 V
* at 13.70 nA (-40 C) and 0.6501 V at 218.5 nA (125 C), and the start-up
* transient (VDD 0 to 1.0 V in 10 us, 4 pF) settles within 1 % of it from
* 127.2 us (-40 C) and 20.7 us (125 C): with a final value from a plain .op
* at 1.0 V it would meet row 5.
* The bench, tclsh clasp.tcl bench startup_no_regulation startup -dut
* tests/cases/startup-no-regulation.spice -cell startup_no_regulation
* -corners {tt} (2026-12-18): row 5 "does not regulate" at -40 and 125 C
* (VREF 0.5819 V against 0.7751 V at 1.8 V, and 0.6501 V against 0.7759 V;
* settling 126.9 and 20.6 us), row 5 at tt "does not regulate", fail; not an
* equilibrium (3.77 nA and 30.8 nA held); at -40 C the dip to 0 V does not
* recover.
.subckt startup_no_regulation VDD VREF VSS
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 mult=3 m=3
XMN2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMC PG VREF Y VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 mult=1 m=1
XMN1 Y NG S VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 mult=2 m=2
XMD VREF VREF S VSS sky130_fd_pr__nfet_01v8 L=10 W=4 nf=1 mult=1 m=1
XMR S VREF VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 mult=1 m=1
XMSP X VREF VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XMSN X VREF VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 mult=1 m=1
XMSU PG X VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
.ends startup_no_regulation
