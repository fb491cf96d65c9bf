v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npvr: resistorless NMOS/PMOS subthreshold reference with a double mirror} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=27 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 370 40 370 {lab=n1}
C {lab_pin.sym} 40 370 2 0 {name=l1 sig_type=std_logic lab=n1}
N -20 400 -40 400 {lab=n1}
C {lab_pin.sym} -40 400 0 0 {name=l2 sig_type=std_logic lab=n1}
N 20 430 40 430 {lab=VSS}
C {lab_pin.sym} 40 430 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=0.6 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 170 40 170 {lab=n3}
C {lab_pin.sym} 40 170 2 0 {name=l5 sig_type=std_logic lab=n3}
N -20 200 -40 200 {lab=n3}
C {lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=n3}
N 20 230 40 230 {lab=n1}
C {lab_pin.sym} 40 230 2 0 {name=l7 sig_type=std_logic lab=n1}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 W=0.5 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=n3}
C {lab_pin.sym} 40 30 2 0 {name=l9 sig_type=std_logic lab=n3}
N -20 0 -40 0 {lab=n5}
C {lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=n5}
N 20 -30 40 -30 {lab=VDD}
C {lab_pin.sym} 40 -30 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2 W=27 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 370 340 370 {lab=n2}
C {lab_pin.sym} 340 370 2 0 {name=l13 sig_type=std_logic lab=n2}
N 280 400 260 400 {lab=n1}
C {lab_pin.sym} 260 400 0 0 {name=l14 sig_type=std_logic lab=n1}
N 320 430 340 430 {lab=VSS}
C {lab_pin.sym} 340 430 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 400 340 400 {lab=VSS}
C {lab_pin.sym} 340 400 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 W=0.6 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 170 340 170 {lab=n5}
C {lab_pin.sym} 340 170 2 0 {name=l17 sig_type=std_logic lab=n5}
N 280 200 260 200 {lab=n3}
C {lab_pin.sym} 260 200 0 0 {name=l18 sig_type=std_logic lab=n3}
N 320 230 340 230 {lab=n2}
C {lab_pin.sym} 340 230 2 0 {name=l19 sig_type=std_logic lab=n2}
N 320 200 340 200 {lab=VSS}
C {lab_pin.sym} 340 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 W=0.5 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 30 340 30 {lab=n5}
C {lab_pin.sym} 340 30 2 0 {name=l21 sig_type=std_logic lab=n5}
N 280 0 260 0 {lab=n5}
C {lab_pin.sym} 260 0 0 0 {name=l22 sig_type=std_logic lab=n5}
N 320 -30 340 -30 {lab=VDD}
C {lab_pin.sym} 340 -30 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 320 0 340 0 {lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 170 640 170 {lab=VDD}
C {lab_pin.sym} 640 170 2 0 {name=l25 sig_type=std_logic lab=VDD}
N 580 200 560 200 {lab=n3}
C {lab_pin.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=n3}
N 620 230 640 230 {lab=VREF}
C {lab_pin.sym} 640 230 2 0 {name=l27 sig_type=std_logic lab=VREF}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M8 W=5 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 370 640 370 {lab=VREF}
C {lab_pin.sym} 640 370 2 0 {name=l29 sig_type=std_logic lab=VREF}
N 580 400 560 400 {lab=VREF}
C {lab_pin.sym} 560 400 0 0 {name=l30 sig_type=std_logic lab=VREF}
N 620 430 640 430 {lab=VSS}
C {lab_pin.sym} 640 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 620 400 640 400 {lab=VSS}
C {lab_pin.sym} 640 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
