v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anvr: all-NMOS subthreshold reference with a poly resistor (V_PTAT = VDD - V_GS3 at n1)} -60 -160 0 0 0.4 0.4 {}
T {After the thesis section 3.2.2 (equations 3-8 to 3-14): M3 and M1 set V(n1) = V_GS1 = VDD - V_GS3; M4, R1 and M2 give VREF = VDD - V_GS4 - I_D2 R1.} -60 -120 0 0 0.3 0.3 {}
T {Sizes are placeholders: a first operating point at 1.2 V, 27 C, tt (about 64 nA per branch, VREF 0.550 V in an ngspice .op); the size command is to replace them.} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.66 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -30 40 -30 {lab=VDD}
C {lab_pin.sym} 40 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 40 30 {lab=n1}
C {lab_pin.sym} 40 30 2 0 {name=l3 sig_type=std_logic lab=n1}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=6.29 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 170 40 170 {lab=n1}
C {lab_pin.sym} 40 170 2 0 {name=l5 sig_type=std_logic lab=n1}
N -20 200 -40 200 {lab=n1}
C {lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=n1}
N 20 230 40 230 {lab=VSS}
C {lab_pin.sym} 40 230 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=5.54 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -30 340 -30 {lab=VDD}
C {lab_pin.sym} 340 -30 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 280 0 260 0 {lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 320 30 340 30 {lab=n4}
C {lab_pin.sym} 340 30 2 0 {name=l11 sig_type=std_logic lab=n4}
N 320 0 340 0 {lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 120 0 0 {name=R1 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 320 90 340 90 {lab=n4}
C {lab_pin.sym} 340 90 2 0 {name=l13 sig_type=std_logic lab=n4}
N 320 150 340 150 {lab=VREF}
C {lab_pin.sym} 340 150 2 0 {name=l14 sig_type=std_logic lab=VREF}
N 300 120 280 120 {lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 W=6.29 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 270 340 270 {lab=VREF}
C {lab_pin.sym} 340 270 2 0 {name=l16 sig_type=std_logic lab=VREF}
N 280 300 260 300 {lab=n1}
C {lab_pin.sym} 260 300 0 0 {name=l17 sig_type=std_logic lab=n1}
N 320 330 340 330 {lab=VSS}
C {lab_pin.sym} 340 330 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 320 300 340 300 {lab=VSS}
C {lab_pin.sym} 340 300 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
