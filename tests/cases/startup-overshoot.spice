* A test cell of tests/startup.test, not a reference: its VREF overshoots.
* VREF is a high-impedance node: the MIM capacitor XC1 (60 x 60 um, about
* 7 pF) from VDD to VREF couples the start-up bench's 10 us supply ramp onto
* it, against the bench's 4 pF load, and pushes it above its final value; a
* long res_xhigh_po from VDD (about 20 Mohm) and a diode-connected nfet to
* VSS set the DC value (0.544 V at -40 C, 0.398 V at 125 C).  VREF enters
* the 1 % band on its way up during the ramp, leaves it above (0.63 V at
* -40 C, 0.57 V at 125 C at the end of the ramp) and is back in it for good
* later: in `tclsh clasp.tcl bench startup_overshoot startup -dut
* tests/cases/startup-overshoot.spice -corners {tt}` on 2026-12-18 the first
* entry came at 8.5 us (-40 C) and 6.5 us (125 C), the last at 46 and
* 62 us.  (With XC1 of 30 x 30 um, the cell's size before the bench put
* 4 pF on VREF, it no longer overshot.)  A pfet/nfet diode stack in place
* of the resistor carried 33 pA at tt -40 C and did not settle within
* 400 us there; the resistor's current depends little on temperature, so
* the cell settles at both temperatures.  It does not regulate (row 5 "does
* not regulate"): the tests read its settling time.
.subckt startup_overshoot VDD VREF VSS
XR1 VDD VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=3000 mult=1 m=1
XM1 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XC1 VDD VREF sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1
.ends startup_overshoot
