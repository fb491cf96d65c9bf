v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npcvr_thesis (copy of xschem/npcvr.sch): npvr with a MIM start-up capacitor C1 (VDD to n3) and a 4 pF MIM output capacitor C2 (VREF to VSS)} -60 -160 0 0 0.4 0.4 {}
T {C1, C2: kit model 2 fF/um2 x (W+0.15)(L+0.15) per unit, m units: 22.21 x 22.21 gives 0.99994 pF; C2 is 4 such units, 3.9998 pF (ngspice .ac at 1 MHz gave the same).} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=18.9 L=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
N 20 370 40 370 {lab=n1}
C {lab_pin.sym} 40 370 2 0 {name=l1 sig_type=std_logic lab=n1}
N -20 400 -40 400 {lab=n1}
C {lab_pin.sym} -40 400 0 0 {name=l2 sig_type=std_logic lab=n1}
N 20 430 40 430 {lab=VSS}
C {lab_pin.sym} 40 430 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=18.9 L=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
N 20 170 40 170 {lab=n3}
C {lab_pin.sym} 40 170 2 0 {name=l5 sig_type=std_logic lab=n3}
N -20 200 -40 200 {lab=n3}
C {lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=n3}
N 20 230 40 230 {lab=n1}
C {lab_pin.sym} 40 230 2 0 {name=l7 sig_type=std_logic lab=n1}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 W=20 L=0.5 nf=1 mult=17 model=pfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=n3}
C {lab_pin.sym} 40 30 2 0 {name=l9 sig_type=std_logic lab=n3}
N -20 0 -40 0 {lab=n5}
C {lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=n5}
N 20 -30 40 -30 {lab=VDD}
C {lab_pin.sym} 40 -30 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2 W=18.9 L=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
N 320 370 340 370 {lab=n2}
C {lab_pin.sym} 340 370 2 0 {name=l13 sig_type=std_logic lab=n2}
N 280 400 260 400 {lab=n1}
C {lab_pin.sym} 260 400 0 0 {name=l14 sig_type=std_logic lab=n1}
N 320 430 340 430 {lab=VSS}
C {lab_pin.sym} 340 430 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 400 340 400 {lab=VSS}
C {lab_pin.sym} 340 400 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 W=18.9 L=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
N 320 170 340 170 {lab=n5}
C {lab_pin.sym} 340 170 2 0 {name=l17 sig_type=std_logic lab=n5}
N 280 200 260 200 {lab=n3}
C {lab_pin.sym} 260 200 0 0 {name=l18 sig_type=std_logic lab=n3}
N 320 230 340 230 {lab=n2}
C {lab_pin.sym} 340 230 2 0 {name=l19 sig_type=std_logic lab=n2}
N 320 200 340 200 {lab=VSS}
C {lab_pin.sym} 340 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 W=20 L=0.5 nf=1 mult=17 model=pfet_01v8 spiceprefix=X}
N 320 30 340 30 {lab=n5}
C {lab_pin.sym} 340 30 2 0 {name=l21 sig_type=std_logic lab=n5}
N 280 0 260 0 {lab=n5}
C {lab_pin.sym} 260 0 0 0 {name=l22 sig_type=std_logic lab=n5}
N 320 -30 340 -30 {lab=VDD}
C {lab_pin.sym} 340 -30 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 320 0 340 0 {lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=18.2 L=16 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
N 620 170 640 170 {lab=VDD}
C {lab_pin.sym} 640 170 2 0 {name=l25 sig_type=std_logic lab=VDD}
N 580 200 560 200 {lab=n3}
C {lab_pin.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=n3}
N 620 230 640 230 {lab=VREF}
C {lab_pin.sym} 640 230 2 0 {name=l27 sig_type=std_logic lab=VREF}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M8 W=19.7 L=0.5 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
N 620 370 640 370 {lab=VREF}
C {lab_pin.sym} 640 370 2 0 {name=l29 sig_type=std_logic lab=VREF}
N 580 400 560 400 {lab=VREF}
C {lab_pin.sym} 560 400 0 0 {name=l30 sig_type=std_logic lab=VREF}
N 620 430 640 430 {lab=VSS}
C {lab_pin.sym} 640 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 620 400 640 400 {lab=VSS}
C {lab_pin.sym} 640 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
N 900 70 920 70 {lab=VDD}
C {lab_pin.sym} 920 70 2 0 {name=l33 sig_type=std_logic lab=VDD}
N 900 130 920 130 {lab=n3}
C {lab_pin.sym} 920 130 2 0 {name=l34 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
N 900 270 920 270 {lab=VREF}
C {lab_pin.sym} 920 270 2 0 {name=l35 sig_type=std_logic lab=VREF}
N 900 330 920 330 {lab=VSS}
C {lab_pin.sym} 920 330 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
