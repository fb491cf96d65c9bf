* A test cell of tests/startup.test, not a reference: its VREF overshoots.
* VREF is a high-impedance node: the MIM capacitor XC1 from VDD to VREF
* couples the start-up bench's 10 us supply ramp onto it and pushes it above
* its final value; a long res_xhigh_po from VDD (about 20 Mohm) and a
* diode-connected nfet to VSS set the DC value (in the bench at tt: 0.544 V
* at -40 C, 0.398 V at 125 C).  VREF enters the 1 % band on its way up during
* the ramp (about 4 to 6 us), leaves it above, and is back in it for good
* later (about 16 to 18 us): the first entry comes well before the last.
* A pfet/nfet diode stack in place of the resistor carried 33 pA at tt -40 C
* and did not settle within 400 us there; the resistor's current depends
* little on temperature, so the cell settles at both temperatures.
.subckt startup_overshoot VDD VREF VSS
XR1 VDD VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=3000 mult=1 m=1
XM1 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XC1 VDD VREF sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends startup_overshoot
