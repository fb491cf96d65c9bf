v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anvr_a5: attempt 4's loop with short, wide pfet mirrors (less V_SG at -40 C) and C1 from pb to VSS} -60 -200 0 0 0.4 0.4 {}
T {Stacked weak-inversion nfet pair N1/N1c (1 unit) and N2/N2c (8 units) over poly R1 sets a PTAT current; VREF = V_GS(N3) + 4I R2 (R2/R1 a ratio)} -60 -160 0 0 0.25 0.25 {}
T {Self-cascoded pfet mirror, gate pb: top P1-P3 W 30 / L 0.5 (1, 1, 4 per branch), bottom P1c-P3c W 20 / L 0.25 (3, 3, 12): the diode's V_SG at -40 C falls by about 0.12 V, so the pb branch (pfet diode over N2c, N2 and R1) stays in regulation at 1.0 V} -60 -130 0 0 0.25 0.25 {}
T {C1 (4 units of 1 pF, pb to VSS) holds the pfet gates low during the supply ramp, so every mirror branch conducts and the 4 pF on VREF is charged by the output branch} -60 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=P1 W=30 L=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
N 20 150 40 150 {lab=p1}
C {lab_pin.sym} 40 150 2 0 {name=l1 sig_type=std_logic lab=p1}
N -40 120 -20 120 {lab=pb}
C {lab_pin.sym} -40 120 0 0 {name=l2 sig_type=std_logic lab=pb}
N 20 90 40 90 {lab=VDD}
C {lab_pin.sym} 40 90 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 120 40 120 {lab=VDD}
C {lab_pin.sym} 40 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=P1c W=20 L=0.25 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
N 320 150 340 150 {lab=pb}
C {lab_pin.sym} 340 150 2 0 {name=l5 sig_type=std_logic lab=pb}
N 260 120 280 120 {lab=pb}
C {lab_pin.sym} 260 120 0 0 {name=l6 sig_type=std_logic lab=pb}
N 320 90 340 90 {lab=p1}
C {lab_pin.sym} 340 90 2 0 {name=l7 sig_type=std_logic lab=p1}
N 320 120 340 120 {lab=VDD}
C {lab_pin.sym} 340 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=P2 W=30 L=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
N 620 150 640 150 {lab=p2}
C {lab_pin.sym} 640 150 2 0 {name=l9 sig_type=std_logic lab=p2}
N 560 120 580 120 {lab=pb}
C {lab_pin.sym} 560 120 0 0 {name=l10 sig_type=std_logic lab=pb}
N 620 90 640 90 {lab=VDD}
C {lab_pin.sym} 640 90 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 620 120 640 120 {lab=VDD}
C {lab_pin.sym} 640 120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=P2c W=20 L=0.25 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
N 920 150 940 150 {lab=nb}
C {lab_pin.sym} 940 150 2 0 {name=l13 sig_type=std_logic lab=nb}
N 860 120 880 120 {lab=pb}
C {lab_pin.sym} 860 120 0 0 {name=l14 sig_type=std_logic lab=pb}
N 920 90 940 90 {lab=p2}
C {lab_pin.sym} 940 90 2 0 {name=l15 sig_type=std_logic lab=p2}
N 920 120 940 120 {lab=VDD}
C {lab_pin.sym} 940 120 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=P3 W=30 L=0.5 mult=4 nf=1 model=pfet_01v8 spiceprefix=X}
N 1220 150 1240 150 {lab=p3}
C {lab_pin.sym} 1240 150 2 0 {name=l17 sig_type=std_logic lab=p3}
N 1160 120 1180 120 {lab=pb}
C {lab_pin.sym} 1160 120 0 0 {name=l18 sig_type=std_logic lab=pb}
N 1220 90 1240 90 {lab=VDD}
C {lab_pin.sym} 1240 90 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 1220 120 1240 120 {lab=VDD}
C {lab_pin.sym} 1240 120 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=P3c W=20 L=0.25 mult=12 nf=1 model=pfet_01v8 spiceprefix=X}
N 20 350 40 350 {lab=VREF}
C {lab_pin.sym} 40 350 2 0 {name=l21 sig_type=std_logic lab=VREF}
N -40 320 -20 320 {lab=pb}
C {lab_pin.sym} -40 320 0 0 {name=l22 sig_type=std_logic lab=pb}
N 20 290 40 290 {lab=p3}
C {lab_pin.sym} 40 290 2 0 {name=l23 sig_type=std_logic lab=p3}
N 20 320 40 320 {lab=VDD}
C {lab_pin.sym} 40 320 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=N1c W=20 L=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 320 350 340 350 {lab=n1}
C {lab_pin.sym} 340 350 2 0 {name=l25 sig_type=std_logic lab=n1}
N 260 320 280 320 {lab=nb}
C {lab_pin.sym} 260 320 0 0 {name=l26 sig_type=std_logic lab=nb}
N 320 290 340 290 {lab=nb}
C {lab_pin.sym} 340 290 2 0 {name=l27 sig_type=std_logic lab=nb}
N 320 320 340 320 {lab=VSS}
C {lab_pin.sym} 340 320 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=N1 W=0.5 L=8 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 620 350 640 350 {lab=VSS}
C {lab_pin.sym} 640 350 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 560 320 580 320 {lab=nb}
C {lab_pin.sym} 560 320 0 0 {name=l30 sig_type=std_logic lab=nb}
N 620 290 640 290 {lab=n1}
C {lab_pin.sym} 640 290 2 0 {name=l31 sig_type=std_logic lab=n1}
N 620 320 640 320 {lab=VSS}
C {lab_pin.sym} 640 320 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=N2c W=20 L=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 920 350 940 350 {lab=n2}
C {lab_pin.sym} 940 350 2 0 {name=l33 sig_type=std_logic lab=n2}
N 860 320 880 320 {lab=nb}
C {lab_pin.sym} 860 320 0 0 {name=l34 sig_type=std_logic lab=nb}
N 920 290 940 290 {lab=pb}
C {lab_pin.sym} 940 290 2 0 {name=l35 sig_type=std_logic lab=pb}
N 920 320 940 320 {lab=VSS}
C {lab_pin.sym} 940 320 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=N2 W=0.5 L=8 mult=8 nf=1 model=nfet_01v8 spiceprefix=X}
N 1220 350 1240 350 {lab=r}
C {lab_pin.sym} 1240 350 2 0 {name=l37 sig_type=std_logic lab=r}
N 1160 320 1180 320 {lab=nb}
C {lab_pin.sym} 1160 320 0 0 {name=l38 sig_type=std_logic lab=nb}
N 1220 290 1240 290 {lab=n2}
C {lab_pin.sym} 1240 290 2 0 {name=l39 sig_type=std_logic lab=n2}
N 1220 320 1240 320 {lab=VSS}
C {lab_pin.sym} 1240 320 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 520 0 0 {name=R1 L=790 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 490 20 490 {lab=r}
C {lab_pin.sym} 20 490 2 0 {name=l41 sig_type=std_logic lab=r}
N 0 550 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 2 0 {name=l42 sig_type=std_logic lab=VSS}
N -40 520 -20 520 {lab=VSS}
C {lab_pin.sym} -40 520 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 520 0 0 {name=R2 L=495 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 490 320 490 {lab=VREF}
C {lab_pin.sym} 320 490 2 0 {name=l44 sig_type=std_logic lab=VREF}
N 300 550 320 550 {lab=d3}
C {lab_pin.sym} 320 550 2 0 {name=l45 sig_type=std_logic lab=d3}
N 260 520 280 520 {lab=VSS}
C {lab_pin.sym} 260 520 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=N3 W=1 L=4 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 620 550 640 550 {lab=VSS}
C {lab_pin.sym} 640 550 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 560 520 580 520 {lab=d3}
C {lab_pin.sym} 560 520 0 0 {name=l48 sig_type=std_logic lab=d3}
N 620 490 640 490 {lab=d3}
C {lab_pin.sym} 640 490 2 0 {name=l49 sig_type=std_logic lab=d3}
N 620 520 640 520 {lab=VSS}
C {lab_pin.sym} 640 520 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
N 900 490 920 490 {lab=pb}
C {lab_pin.sym} 920 490 2 0 {name=l51 sig_type=std_logic lab=pb}
N 900 550 920 550 {lab=VSS}
C {lab_pin.sym} 920 550 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
