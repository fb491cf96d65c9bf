v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {anvr: stacked subthreshold NMOS forming a PTAT voltage across a poly resistor, self-biased (design attempt 4, docs/anvr-attempts.md)} -60 -160 0 0 0.4 0.4 {}
T {Same devices as attempt 3 (stacked weak-inversion nfet pair N1/N1c, N2/N2c over poly R1 sets a PTAT current; self-cascoded pfet mirror P1..P3; VREF = V_GS(N3) + I3 R2; MIM C1 from VDD to nb kicks start-up).} -60 -130 0 0 0.3 0.3 {}
T {R1 and R2 re-chosen by a five-corner scan of the box coefficient at 1.2 V; the ff DC temperature sweep of attempt 3 held one non-converged point (VREF -1788 V at 80 C), this sizing converges at every point.} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=P1 W=4.0 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 230 40 230 {lab=p1}
C {lab_pin.sym} 40 230 2 0 {name=l1 sig_type=std_logic lab=p1}
N -20 200 -40 200 {lab=pb}
C {lab_pin.sym} -40 200 0 0 {name=l2 sig_type=std_logic lab=pb}
N 20 170 40 170 {lab=VDD}
C {lab_pin.sym} 40 170 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=P1c W=16.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 230 340 230 {lab=pb}
C {lab_pin.sym} 340 230 2 0 {name=l5 sig_type=std_logic lab=pb}
N 280 200 260 200 {lab=pb}
C {lab_pin.sym} 260 200 0 0 {name=l6 sig_type=std_logic lab=pb}
N 320 170 340 170 {lab=p1}
C {lab_pin.sym} 340 170 2 0 {name=l7 sig_type=std_logic lab=p1}
N 320 200 340 200 {lab=VDD}
C {lab_pin.sym} 340 200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=P2 W=4.0 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 230 640 230 {lab=p2}
C {lab_pin.sym} 640 230 2 0 {name=l9 sig_type=std_logic lab=p2}
N 580 200 560 200 {lab=pb}
C {lab_pin.sym} 560 200 0 0 {name=l10 sig_type=std_logic lab=pb}
N 620 170 640 170 {lab=VDD}
C {lab_pin.sym} 640 170 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 620 200 640 200 {lab=VDD}
C {lab_pin.sym} 640 200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=P2c W=16.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 230 940 230 {lab=nb}
C {lab_pin.sym} 940 230 2 0 {name=l13 sig_type=std_logic lab=nb}
N 880 200 860 200 {lab=pb}
C {lab_pin.sym} 860 200 0 0 {name=l14 sig_type=std_logic lab=pb}
N 920 170 940 170 {lab=p2}
C {lab_pin.sym} 940 170 2 0 {name=l15 sig_type=std_logic lab=p2}
N 920 200 940 200 {lab=VDD}
C {lab_pin.sym} 940 200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=P3 W=4.0 L=1.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
N 1220 230 1240 230 {lab=p3}
C {lab_pin.sym} 1240 230 2 0 {name=l17 sig_type=std_logic lab=p3}
N 1180 200 1160 200 {lab=pb}
C {lab_pin.sym} 1160 200 0 0 {name=l18 sig_type=std_logic lab=pb}
N 1220 170 1240 170 {lab=VDD}
C {lab_pin.sym} 1240 170 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 1220 200 1240 200 {lab=VDD}
C {lab_pin.sym} 1240 200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=P3c W=16.0 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
N 20 430 40 430 {lab=VREF}
C {lab_pin.sym} 40 430 2 0 {name=l21 sig_type=std_logic lab=VREF}
N -20 400 -40 400 {lab=pb}
C {lab_pin.sym} -40 400 0 0 {name=l22 sig_type=std_logic lab=pb}
N 20 370 40 370 {lab=p3}
C {lab_pin.sym} 40 370 2 0 {name=l23 sig_type=std_logic lab=p3}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=N1c W=20.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 370 340 370 {lab=nb}
C {lab_pin.sym} 340 370 2 0 {name=l25 sig_type=std_logic lab=nb}
N 280 400 260 400 {lab=nb}
C {lab_pin.sym} 260 400 0 0 {name=l26 sig_type=std_logic lab=nb}
N 320 430 340 430 {lab=n1}
C {lab_pin.sym} 340 430 2 0 {name=l27 sig_type=std_logic lab=n1}
N 320 400 340 400 {lab=VSS}
C {lab_pin.sym} 340 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=N1 W=0.5 L=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 370 640 370 {lab=n1}
C {lab_pin.sym} 640 370 2 0 {name=l29 sig_type=std_logic lab=n1}
N 580 400 560 400 {lab=nb}
C {lab_pin.sym} 560 400 0 0 {name=l30 sig_type=std_logic lab=nb}
N 620 430 640 430 {lab=VSS}
C {lab_pin.sym} 640 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 620 400 640 400 {lab=VSS}
C {lab_pin.sym} 640 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=N2c W=20.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 370 940 370 {lab=pb}
C {lab_pin.sym} 940 370 2 0 {name=l33 sig_type=std_logic lab=pb}
N 880 400 860 400 {lab=nb}
C {lab_pin.sym} 860 400 0 0 {name=l34 sig_type=std_logic lab=nb}
N 920 430 940 430 {lab=n2}
C {lab_pin.sym} 940 430 2 0 {name=l35 sig_type=std_logic lab=n2}
N 920 400 940 400 {lab=VSS}
C {lab_pin.sym} 940 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=N2 W=0.5 L=8.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 1220 370 1240 370 {lab=n2}
C {lab_pin.sym} 1240 370 2 0 {name=l37 sig_type=std_logic lab=n2}
N 1180 400 1160 400 {lab=nb}
C {lab_pin.sym} 1160 400 0 0 {name=l38 sig_type=std_logic lab=nb}
N 1220 430 1240 430 {lab=r}
C {lab_pin.sym} 1240 430 2 0 {name=l39 sig_type=std_logic lab=r}
N 1220 400 1240 400 {lab=VSS}
C {lab_pin.sym} 1240 400 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=R1 L=790.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 570 20 570 {lab=r}
C {lab_pin.sym} 20 570 2 0 {name=l41 sig_type=std_logic lab=r}
N 0 630 20 630 {lab=VSS}
C {lab_pin.sym} 20 630 2 0 {name=l42 sig_type=std_logic lab=VSS}
N -20 600 -40 600 {lab=VSS}
C {lab_pin.sym} -40 600 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 600 0 0 {name=R2 L=495.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 570 320 570 {lab=VREF}
C {lab_pin.sym} 320 570 2 0 {name=l44 sig_type=std_logic lab=VREF}
N 300 630 320 630 {lab=d3}
C {lab_pin.sym} 320 630 2 0 {name=l45 sig_type=std_logic lab=d3}
N 280 600 260 600 {lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=N3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 570 640 570 {lab=d3}
C {lab_pin.sym} 640 570 2 0 {name=l47 sig_type=std_logic lab=d3}
N 580 600 560 600 {lab=d3}
C {lab_pin.sym} 560 600 0 0 {name=l48 sig_type=std_logic lab=d3}
N 620 630 640 630 {lab=VSS}
C {lab_pin.sym} 640 630 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 620 600 640 600 {lab=VSS}
C {lab_pin.sym} 640 600 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C1 model=cap_mim_m3_1 W=20.0 L=20.0 MF=1 spiceprefix=X}
N 900 570 920 570 {lab=VDD}
C {lab_pin.sym} 920 570 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 900 630 920 630 {lab=nb}
C {lab_pin.sym} 920 630 2 0 {name=l52 sig_type=std_logic lab=nb}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
