v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npvr_a11: core of attempt 9 (pfet gate line set by MPL and MB1/MB2, cascode MC, self-cascode MP2C, MCV W10 L10 m5) with the re-arming start-up of attempt 10 (latch on K: MSQ, MSR, MSRZ, MSRK, inverters MSIN/MSIP and MSJN/MSJP, MSU; dip detector on Z: MSZ, MSL, MSP, MSPE) and MSCK, a pfet capacitor from K to VDD that lifts K when the supply comes back} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=10 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=Y}
C {lab_pin.sym} 40 30 2 0 {name=l1 sig_type=std_logic lab=Y}
N 20 -30 40 -30 {lab=VDD}
C {lab_pin.sym} 40 -30 2 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=PG}
C {lab_pin.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPL W=5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 30 340 30 {lab=PG}
C {lab_pin.sym} 340 30 2 0 {name=l5 sig_type=std_logic lab=PG}
N 320 -30 340 -30 {lab=Y}
C {lab_pin.sym} 340 -30 2 0 {name=l6 sig_type=std_logic lab=Y}
N 320 0 340 0 {lab=VDD}
C {lab_pin.sym} 340 0 2 0 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 260 0 {lab=PG}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -30 640 -30 {lab=PG}
C {lab_pin.sym} 640 -30 2 0 {name=l9 sig_type=std_logic lab=PG}
N 620 30 640 30 {lab=B1}
C {lab_pin.sym} 640 30 2 0 {name=l10 sig_type=std_logic lab=B1}
N 620 0 640 0 {lab=VSS}
C {lab_pin.sym} 640 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 580 0 560 0 {lab=NG}
C {lab_pin.sym} 560 0 0 0 {name=l12 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 -30 940 -30 {lab=B1}
C {lab_pin.sym} 940 -30 2 0 {name=l13 sig_type=std_logic lab=B1}
N 920 30 940 30 {lab=VSS}
C {lab_pin.sym} 940 30 2 0 {name=l14 sig_type=std_logic lab=VSS}
N 920 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 880 0 860 0 {lab=NG}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=NG}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP2 W=10 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
N 20 280 40 280 {lab=Q}
C {lab_pin.sym} 40 280 2 0 {name=l17 sig_type=std_logic lab=Q}
N 20 220 40 220 {lab=VDD}
C {lab_pin.sym} 40 220 2 0 {name=l18 sig_type=std_logic lab=VDD}
N 20 250 40 250 {lab=VDD}
C {lab_pin.sym} 40 250 2 0 {name=l19 sig_type=std_logic lab=VDD}
N -20 250 -40 250 {lab=PG}
C {lab_pin.sym} -40 250 0 0 {name=l20 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP2C W=10 L=0.18 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
N 320 280 340 280 {lab=NG}
C {lab_pin.sym} 340 280 2 0 {name=l21 sig_type=std_logic lab=NG}
N 320 220 340 220 {lab=Q}
C {lab_pin.sym} 340 220 2 0 {name=l22 sig_type=std_logic lab=Q}
N 320 250 340 250 {lab=VDD}
C {lab_pin.sym} 340 250 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 280 250 260 250 {lab=PG}
C {lab_pin.sym} 260 250 0 0 {name=l24 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP3 W=10 L=1 nf=1 mult=22 model=pfet_01v8 spiceprefix=X}
N 620 280 640 280 {lab=VREF}
C {lab_pin.sym} 640 280 2 0 {name=l25 sig_type=std_logic lab=VREF}
N 620 220 640 220 {lab=VDD}
C {lab_pin.sym} 640 220 2 0 {name=l26 sig_type=std_logic lab=VDD}
N 620 250 640 250 {lab=VDD}
C {lab_pin.sym} 640 250 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 580 250 560 250 {lab=PG}
C {lab_pin.sym} 560 250 0 0 {name=l28 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 220 940 220 {lab=NG}
C {lab_pin.sym} 940 220 2 0 {name=l29 sig_type=std_logic lab=NG}
N 920 280 940 280 {lab=VSS}
C {lab_pin.sym} 940 280 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 920 250 940 250 {lab=VSS}
C {lab_pin.sym} 940 250 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 880 250 860 250 {lab=NG}
C {lab_pin.sym} 860 250 0 0 {name=l32 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN1 W=14.5 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 20 470 40 470 {lab=YC}
C {lab_pin.sym} 40 470 2 0 {name=l33 sig_type=std_logic lab=YC}
N 20 530 40 530 {lab=S}
C {lab_pin.sym} 40 530 2 0 {name=l34 sig_type=std_logic lab=S}
N 20 500 40 500 {lab=VSS}
C {lab_pin.sym} 40 500 2 0 {name=l35 sig_type=std_logic lab=VSS}
N -20 500 -40 500 {lab=NG}
C {lab_pin.sym} -40 500 0 0 {name=l36 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MD W=10 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 470 340 470 {lab=VREF}
C {lab_pin.sym} 340 470 2 0 {name=l37 sig_type=std_logic lab=VREF}
N 320 530 340 530 {lab=S}
C {lab_pin.sym} 340 530 2 0 {name=l38 sig_type=std_logic lab=S}
N 320 500 340 500 {lab=VSS}
C {lab_pin.sym} 340 500 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 280 500 260 500 {lab=VREF}
C {lab_pin.sym} 260 500 0 0 {name=l40 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MR W=0.7 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 470 640 470 {lab=S}
C {lab_pin.sym} 640 470 2 0 {name=l41 sig_type=std_logic lab=S}
N 620 530 640 530 {lab=VSS}
C {lab_pin.sym} 640 530 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 620 500 640 500 {lab=VSS}
C {lab_pin.sym} 640 500 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 580 500 560 500 {lab=VREF}
C {lab_pin.sym} 560 500 0 0 {name=l44 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MC W=10 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 920 470 940 470 {lab=Y}
C {lab_pin.sym} 940 470 2 0 {name=l45 sig_type=std_logic lab=Y}
N 920 530 940 530 {lab=YC}
C {lab_pin.sym} 940 530 2 0 {name=l46 sig_type=std_logic lab=YC}
N 920 500 940 500 {lab=VSS}
C {lab_pin.sym} 940 500 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 880 500 860 500 {lab=VREF}
C {lab_pin.sym} 860 500 0 0 {name=l48 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MCV W=10 L=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
N 20 720 40 720 {lab=VSS}
C {lab_pin.sym} 40 720 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 20 780 40 780 {lab=VSS}
C {lab_pin.sym} 40 780 2 0 {name=l50 sig_type=std_logic lab=VSS}
N 20 750 40 750 {lab=VSS}
C {lab_pin.sym} 40 750 2 0 {name=l51 sig_type=std_logic lab=VSS}
N -20 750 -40 750 {lab=VREF}
C {lab_pin.sym} -40 750 0 0 {name=l52 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MSJP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 720 340 720 {lab=VDD}
C {lab_pin.sym} 340 720 2 0 {name=l53 sig_type=std_logic lab=VDD}
N 320 780 340 780 {lab=KK}
C {lab_pin.sym} 340 780 2 0 {name=l54 sig_type=std_logic lab=KK}
N 320 750 340 750 {lab=VDD}
C {lab_pin.sym} 340 750 2 0 {name=l55 sig_type=std_logic lab=VDD}
N 280 750 260 750 {lab=KB}
C {lab_pin.sym} 260 750 0 0 {name=l56 sig_type=std_logic lab=KB}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MSCK W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 720 640 720 {lab=VDD}
C {lab_pin.sym} 640 720 2 0 {name=l57 sig_type=std_logic lab=VDD}
N 620 780 640 780 {lab=VDD}
C {lab_pin.sym} 640 780 2 0 {name=l58 sig_type=std_logic lab=VDD}
N 620 750 640 750 {lab=VDD}
C {lab_pin.sym} 640 750 2 0 {name=l59 sig_type=std_logic lab=VDD}
N 580 750 560 750 {lab=K}
C {lab_pin.sym} 560 750 0 0 {name=l60 sig_type=std_logic lab=K}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MSP W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 720 940 720 {lab=P}
C {lab_pin.sym} 940 720 2 0 {name=l61 sig_type=std_logic lab=P}
N 920 780 940 780 {lab=K}
C {lab_pin.sym} 940 780 2 0 {name=l62 sig_type=std_logic lab=K}
N 920 750 940 750 {lab=VDD}
C {lab_pin.sym} 940 750 2 0 {name=l63 sig_type=std_logic lab=VDD}
N 880 750 860 750 {lab=Z}
C {lab_pin.sym} 860 750 0 0 {name=l64 sig_type=std_logic lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSU W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 970 40 970 {lab=PG}
C {lab_pin.sym} 40 970 2 0 {name=l65 sig_type=std_logic lab=PG}
N 20 1030 40 1030 {lab=VSS}
C {lab_pin.sym} 40 1030 2 0 {name=l66 sig_type=std_logic lab=VSS}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 2 0 {name=l67 sig_type=std_logic lab=VSS}
N -20 1000 -40 1000 {lab=KK}
C {lab_pin.sym} -40 1000 0 0 {name=l68 sig_type=std_logic lab=KK}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MSL W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 970 340 970 {lab=Z}
C {lab_pin.sym} 340 970 2 0 {name=l69 sig_type=std_logic lab=Z}
N 320 1030 340 1030 {lab=S}
C {lab_pin.sym} 340 1030 2 0 {name=l70 sig_type=std_logic lab=S}
N 320 1000 340 1000 {lab=VSS}
C {lab_pin.sym} 340 1000 2 0 {name=l71 sig_type=std_logic lab=VSS}
N 280 1000 260 1000 {lab=NG}
C {lab_pin.sym} 260 1000 0 0 {name=l72 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSRK W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 970 640 970 {lab=R}
C {lab_pin.sym} 640 970 2 0 {name=l73 sig_type=std_logic lab=R}
N 620 1030 640 1030 {lab=VSS}
C {lab_pin.sym} 640 1030 2 0 {name=l74 sig_type=std_logic lab=VSS}
N 620 1000 640 1000 {lab=VSS}
C {lab_pin.sym} 640 1000 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 580 1000 560 1000 {lab=KK}
C {lab_pin.sym} 560 1000 0 0 {name=l76 sig_type=std_logic lab=KK}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSRZ W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 970 940 970 {lab=R}
C {lab_pin.sym} 940 970 2 0 {name=l77 sig_type=std_logic lab=R}
N 920 1030 940 1030 {lab=VSS}
C {lab_pin.sym} 940 1030 2 0 {name=l78 sig_type=std_logic lab=VSS}
N 920 1000 940 1000 {lab=VSS}
C {lab_pin.sym} 940 1000 2 0 {name=l79 sig_type=std_logic lab=VSS}
N 880 1000 860 1000 {lab=Z}
C {lab_pin.sym} 860 1000 0 0 {name=l80 sig_type=std_logic lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MSR W=0.42 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1220 40 1220 {lab=K}
C {lab_pin.sym} 40 1220 2 0 {name=l81 sig_type=std_logic lab=K}
N 20 1280 40 1280 {lab=R}
C {lab_pin.sym} 40 1280 2 0 {name=l82 sig_type=std_logic lab=R}
N 20 1250 40 1250 {lab=VSS}
C {lab_pin.sym} 40 1250 2 0 {name=l83 sig_type=std_logic lab=VSS}
N -20 1250 -40 1250 {lab=VREF}
C {lab_pin.sym} -40 1250 0 0 {name=l84 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MSIN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1220 340 1220 {lab=KB}
C {lab_pin.sym} 340 1220 2 0 {name=l85 sig_type=std_logic lab=KB}
N 320 1280 340 1280 {lab=VSS}
C {lab_pin.sym} 340 1280 2 0 {name=l86 sig_type=std_logic lab=VSS}
N 320 1250 340 1250 {lab=VSS}
C {lab_pin.sym} 340 1250 2 0 {name=l87 sig_type=std_logic lab=VSS}
N 280 1250 260 1250 {lab=K}
C {lab_pin.sym} 260 1250 0 0 {name=l88 sig_type=std_logic lab=K}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MSZ W=34 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 1220 640 1220 {lab=VDD}
C {lab_pin.sym} 640 1220 2 0 {name=l89 sig_type=std_logic lab=VDD}
N 620 1280 640 1280 {lab=Z}
C {lab_pin.sym} 640 1280 2 0 {name=l90 sig_type=std_logic lab=Z}
N 620 1250 640 1250 {lab=VDD}
C {lab_pin.sym} 640 1250 2 0 {name=l91 sig_type=std_logic lab=VDD}
N 580 1250 560 1250 {lab=PG}
C {lab_pin.sym} 560 1250 0 0 {name=l92 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MSIP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 1220 940 1220 {lab=VDD}
C {lab_pin.sym} 940 1220 2 0 {name=l93 sig_type=std_logic lab=VDD}
N 920 1280 940 1280 {lab=KB}
C {lab_pin.sym} 940 1280 2 0 {name=l94 sig_type=std_logic lab=KB}
N 920 1250 940 1250 {lab=VDD}
C {lab_pin.sym} 940 1250 2 0 {name=l95 sig_type=std_logic lab=VDD}
N 880 1250 860 1250 {lab=K}
C {lab_pin.sym} 860 1250 0 0 {name=l96 sig_type=std_logic lab=K}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSPE W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 1470 40 1470 {lab=VDD}
C {lab_pin.sym} 40 1470 2 0 {name=l97 sig_type=std_logic lab=VDD}
N 20 1530 40 1530 {lab=P}
C {lab_pin.sym} 40 1530 2 0 {name=l98 sig_type=std_logic lab=P}
N 20 1500 40 1500 {lab=VDD}
C {lab_pin.sym} 40 1500 2 0 {name=l99 sig_type=std_logic lab=VDD}
N -20 1500 -40 1500 {lab=KK}
C {lab_pin.sym} -40 1500 0 0 {name=l100 sig_type=std_logic lab=KK}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MSQ W=13 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 1470 340 1470 {lab=VDD}
C {lab_pin.sym} 340 1470 2 0 {name=l101 sig_type=std_logic lab=VDD}
N 320 1530 340 1530 {lab=K}
C {lab_pin.sym} 340 1530 2 0 {name=l102 sig_type=std_logic lab=K}
N 320 1500 340 1500 {lab=VDD}
C {lab_pin.sym} 340 1500 2 0 {name=l103 sig_type=std_logic lab=VDD}
N 280 1500 260 1500 {lab=PG}
C {lab_pin.sym} 260 1500 0 0 {name=l104 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MSJN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 1470 640 1470 {lab=KK}
C {lab_pin.sym} 640 1470 2 0 {name=l105 sig_type=std_logic lab=KK}
N 620 1530 640 1530 {lab=VSS}
C {lab_pin.sym} 640 1530 2 0 {name=l106 sig_type=std_logic lab=VSS}
N 620 1500 640 1500 {lab=VSS}
C {lab_pin.sym} 640 1500 2 0 {name=l107 sig_type=std_logic lab=VSS}
N 580 1500 560 1500 {lab=KB}
C {lab_pin.sym} 560 1500 0 0 {name=l108 sig_type=std_logic lab=KB}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
