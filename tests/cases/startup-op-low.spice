* A test cell of tests/startup.test, not a reference: at tt and 125 C a plain
* ngspice .op at VDD = 1.0 V lands in a second, low DC state, while the state
* followed down from 1.8 V and the start-up transient are the regulating one
*.  The core is in npvr's class: pfet mirror MP1-MP3 on
* the gate line PG; nfet pair MN2 (diode, W 0.42 / L 4) and MN1 (W 10 / L 4
* x 4), whose source S sits on MR, an nfet "resistor" gated by VREF; MC
* (gate VREF) cascodes MN1; MD, a diode from VREF to S, sets VREF.  XMSP and
* XMSN invert VREF onto X and XMSK (gate X) pulls NG down while VREF is low,
* a latch that holds the loop off (the core alone, without the XMS devices
* and the capacitors, gave a plain .op at 1.0 V, 125 C, of 0.5977 V).  XC1 (MIM,
* VDD to VREF) and XC2 (MIM, PG to VSS) kick the loop during the supply ramp
* and carry no DC current.
* Plain decks, 2026-12-18 (the kit's combined library at tt, .option
* gmin=1e-15 abstol=1e-15 reltol=1e-5, the kit's spinit, one cell, no
* .nodeset or .ic), 125 C: .op at 1.0 V: VREF 0.2434 V at 2.470 nA (PG
* 0.803 V, NG 0.062 V, X 0.050 V); .op at 1.8 V: 0.6052 V at 135 nA.
* dc of VDD from 1.8 to 1.0 V in -10 mV steps: with the kit's spinit
* (ngbehavior=hsa) ngspice solves each point afresh, and the points fall on
* either state (between 0.186 and 0.605 V; 0.2434 V at 1.0 V); the same
* sweep with that line taken out of .spiceinit follows one branch, 0.6052 V
* at 1.8 V, 0.6019 V at 1.4 V, 0.5975 V at 36.87 nA at 1.0 V (inside row 3's
* limit), as does a transient with VDD ramped from 1.8 to 1.0 V in 2 ms
* (0.5975 V at 1.0 V).  Start-up (all nodes at 0 V, VDD 0 to 1.0 V in 10 us,
* 4 pF on VREF, 400 us): VREF within 1 % of 0.5975 V from 50.4 us on; it
* never comes near 0.2434 V.  A transient held at 1.0 V from the 0.2434 V
* .op stayed there for 1 ms; a +/-1 nA, 10 us current pulse into VREF moved
* it by about 1 mV and it drifted back (0.2445 and 0.2424 V at 1 ms).
* -40 C: one state seen (.op at 1.0 V 0.6425 V at 22.89 nA, at 1.8 V
* 0.6509 V; both sweeps end at 0.6425 V); the start-up transient does not
* start (VREF 0.471 V at 400 us).
* The bench (ngspice in compatibility mode "a", clasp::spiceinit), tclsh
* clasp.tcl bench startup_op_low startup -dut tests/cases/startup-op-low.spice
* -corners {tt} (2026-12-18): at 125 C the plain .op 0.2434 V at 2.47 nA and
* the regulating state 0.5975 V at 36.87 nA, both printed, "another DC
* state" a finding, row 5 50.1 us; at -40 C one state (0.6425 V), row 5
* "does not start".  (With the kit's mode "hsa" the bench's continuation
* landed on either state and stopped at -40 C on a jump from 0.6508 V at
* 1.78 V to 0.2318 V at 1.77 V: the measurement that led to mode "a".)
.subckt startup_op_low VDD VREF VSS
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=4 m=4
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=4 m=4
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=11 m=11
XMN2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMC PG VREF Y VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 mult=1 m=1
XMN1 Y NG S VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 mult=4 m=4
XMD VREF VREF S VSS sky130_fd_pr__nfet_01v8 L=20 W=10 nf=1 mult=1 m=1
XMR S VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XMSP X VREF VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XMSN X VREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XMSK NG X VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 mult=1 m=1
XC1 VDD VREF sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
XC2 PG VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
.ends startup_op_low
