* A test cell of tests/startup.test, not a reference: its start-up path draws
* current in the zero-current state, from one held node into another, so the
* start-up bench's equilibrium proof finds "not an equilibrium" with the
* greatest current in a holding source, not in the held copy's supply.
* Core as in startup-op-low.spice (npvr's class: pfet
* mirror MP1-MP3 on PG, nfet pair MN2/MN1, MR gated by VREF, cascode MC, MD
* from VREF to S), without its latch and capacitors.  Start-up as npvr design
* attempt 7 (xschem/attempts/npvr_a7.sch) with MSP's source on PG instead of
* VDD and MSC 8 x 8 um instead of 4 x 4: XMSZ (pfet, gate PG) pulls Z up once
* the loop runs, XMSL (nfet, gate at VSS) leaks Z down when it does not, XMSC
* (nfet MOS capacitor) holds Z low during the supply ramp, XMSP/XMSN invert Z
* onto X and XMSU (gate X) pulls PG down.  The proof holds PG at VDD (pfet
* gates only) and Z and X at VSS, so XMSP conducts from PG's holding source
* into X's; in operation Z is high and XMSP is off.
* Plain decks, 2026-12-18 (the kit's combined library at tt, .option
* gmin=1e-15 abstol=1e-15 reltol=1e-5, the kit's spinit, no .nodeset or
* .ic): .op at 1.0 V 0.6425 V at 22.89 nA (-40 C), 0.5981 V at 37.17 nA
* (125 C); dc of VDD 1.8 -> 1.0 V in -10 mV steps, one branch: 0.6509,
* 0.6479, 0.6425 V at 1.8, 1.4, 1.0 V (-40 C), 0.6058, 0.6025, 0.5981 V
* (125 C), inside row 3's limit; start-up (VDD 0 to 1.0 V in 10 us, 4 pF):
* within 1 % from 67.9 us (-40 C) and 109.0 us (125 C).
* The bench, tclsh clasp.tcl bench startup_path_draws startup -dut
* tests/cases/startup-path-draws.spice -cell startup_path_draws -corners {tt}
* (2026-12-18): not an equilibrium at both temperatures, greatest held
* current 107.6 nA (-40 C) and 3.880 uA (125 C) in PG's holding source
* (hold node PG; the held copy's supply 0.19 and 1.2 pA) against operating
* currents of 22.89 and 37.17 nA; regulates; row 5 67.8 us (-40 C), 108.8 us
* (125 C).  Robustness: ramps of 1 and 10 us recover at both temperatures;
* at -40 C the 10 ms ramp and the three dips do not recover, at 125 C the
* dip to 0 V recovers late (384.2 us) and the dip to 0.3 V does not.
.subckt startup_path_draws VDD VREF VSS
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=4 m=4
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=4 m=4
XMP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=11 m=11
XMN2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMC PG VREF Y VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 mult=1 m=1
XMN1 Y NG S VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 mult=4 m=4
XMD VREF VREF S VSS sky130_fd_pr__nfet_01v8 L=20 W=10 nf=1 mult=1 m=1
XMR S VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XMSP X Z PG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMSN X Z VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMSU PG X VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMSZ Z PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMSL Z VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMSC VSS Z VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 mult=1 m=1
.ends startup_path_draws
