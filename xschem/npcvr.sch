v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npcvr: resistorless self-biased NMOS/PMOS loop with a double mirror, MIM start-up capacitor C1 and 4 pF output capacitor C2 (design attempt 6, docs/npcvr-attempts.md)} -60 -200 0 0 0.4 0.4 {}
T {MN1 (12 units, 3I) over MN2 (1 unit, I): V(X) = VT ln 4 across MR (three parallel stacks of three W 0.5 / L 20, 3I); MB (one stack, 3I) shares NR: rho = 3, so NR sits about 0.1 V lower than in attempt 5 and the NR and VREF branches keep their pfets saturated at 1.0 V and 125 C} -60 -160 0 0 0.25 0.25 {}
T {MP1-MP4 (top, W 5 / L 0.5, 4 per I) with MQ1-MQ4 (bottom, W 20 / L 0.25, 5 per I), gate PG; branches 3I (PG), I (NG), 3I (NR), 4.5I (VREF); MC (12 x W 5 / L 0.5) self-cascode on MN1} -60 -130 0 0 0.25 0.25 {}
T {C1 (12 units of 1 pF, PG to VSS) holds PG low during the supply ramp; C2 4 pF on VREF; MO output diode stack (five levels of five W 0.5 / L 18.5) fed 4.5I, VREF = Vth + PTAT overdrive} -60 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1 W=5 L=0.5 mult=12 nf=1 model=pfet_01v8 spiceprefix=X}
N 20 150 40 150 {lab=PS1}
C {lab_pin.sym} 40 150 2 0 {name=l1 sig_type=std_logic lab=PS1}
N -40 120 -20 120 {lab=PG}
C {lab_pin.sym} -40 120 0 0 {name=l2 sig_type=std_logic lab=PG}
N 20 90 40 90 {lab=VDD}
C {lab_pin.sym} 40 90 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 120 40 120 {lab=VDD}
C {lab_pin.sym} 40 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=MQ1 W=20 L=0.25 mult=15 nf=1 model=pfet_01v8 spiceprefix=X}
N 320 150 340 150 {lab=PG}
C {lab_pin.sym} 340 150 2 0 {name=l5 sig_type=std_logic lab=PG}
N 260 120 280 120 {lab=PG}
C {lab_pin.sym} 260 120 0 0 {name=l6 sig_type=std_logic lab=PG}
N 320 90 340 90 {lab=PS1}
C {lab_pin.sym} 340 90 2 0 {name=l7 sig_type=std_logic lab=PS1}
N 320 120 340 120 {lab=VDD}
C {lab_pin.sym} 340 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MP2 W=5 L=0.5 mult=4 nf=1 model=pfet_01v8 spiceprefix=X}
N 620 150 640 150 {lab=PS2}
C {lab_pin.sym} 640 150 2 0 {name=l9 sig_type=std_logic lab=PS2}
N 560 120 580 120 {lab=PG}
C {lab_pin.sym} 560 120 0 0 {name=l10 sig_type=std_logic lab=PG}
N 620 90 640 90 {lab=VDD}
C {lab_pin.sym} 640 90 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 620 120 640 120 {lab=VDD}
C {lab_pin.sym} 640 120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=MQ2 W=20 L=0.25 mult=5 nf=1 model=pfet_01v8 spiceprefix=X}
N 920 150 940 150 {lab=NG}
C {lab_pin.sym} 940 150 2 0 {name=l13 sig_type=std_logic lab=NG}
N 860 120 880 120 {lab=PG}
C {lab_pin.sym} 860 120 0 0 {name=l14 sig_type=std_logic lab=PG}
N 920 90 940 90 {lab=PS2}
C {lab_pin.sym} 940 90 2 0 {name=l15 sig_type=std_logic lab=PS2}
N 920 120 940 120 {lab=VDD}
C {lab_pin.sym} 940 120 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MP3 W=5 L=0.5 mult=12 nf=1 model=pfet_01v8 spiceprefix=X}
N 1220 150 1240 150 {lab=PS3}
C {lab_pin.sym} 1240 150 2 0 {name=l17 sig_type=std_logic lab=PS3}
N 1160 120 1180 120 {lab=PG}
C {lab_pin.sym} 1160 120 0 0 {name=l18 sig_type=std_logic lab=PG}
N 1220 90 1240 90 {lab=VDD}
C {lab_pin.sym} 1240 90 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 1220 120 1240 120 {lab=VDD}
C {lab_pin.sym} 1240 120 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MQ3 W=20 L=0.25 mult=15 nf=1 model=pfet_01v8 spiceprefix=X}
N 20 350 40 350 {lab=NR}
C {lab_pin.sym} 40 350 2 0 {name=l21 sig_type=std_logic lab=NR}
N -40 320 -20 320 {lab=PG}
C {lab_pin.sym} -40 320 0 0 {name=l22 sig_type=std_logic lab=PG}
N 20 290 40 290 {lab=PS3}
C {lab_pin.sym} 40 290 2 0 {name=l23 sig_type=std_logic lab=PS3}
N 20 320 40 320 {lab=VDD}
C {lab_pin.sym} 40 320 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MP4 W=5 L=0.5 mult=18 nf=1 model=pfet_01v8 spiceprefix=X}
N 320 350 340 350 {lab=PS4}
C {lab_pin.sym} 340 350 2 0 {name=l25 sig_type=std_logic lab=PS4}
N 260 320 280 320 {lab=PG}
C {lab_pin.sym} 260 320 0 0 {name=l26 sig_type=std_logic lab=PG}
N 320 290 340 290 {lab=VDD}
C {lab_pin.sym} 340 290 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 320 320 340 320 {lab=VDD}
C {lab_pin.sym} 340 320 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MQ4 W=20 L=0.25 mult=23 nf=1 model=pfet_01v8 spiceprefix=X}
N 620 350 640 350 {lab=VREF}
C {lab_pin.sym} 640 350 2 0 {name=l29 sig_type=std_logic lab=VREF}
N 560 320 580 320 {lab=PG}
C {lab_pin.sym} 560 320 0 0 {name=l30 sig_type=std_logic lab=PG}
N 620 290 640 290 {lab=PS4}
C {lab_pin.sym} 640 290 2 0 {name=l31 sig_type=std_logic lab=PS4}
N 620 320 640 320 {lab=VDD}
C {lab_pin.sym} 640 320 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MC W=5 L=0.5 mult=12 nf=1 model=nfet_01v8 spiceprefix=X}
N 920 350 940 350 {lab=Y}
C {lab_pin.sym} 940 350 2 0 {name=l33 sig_type=std_logic lab=Y}
N 860 320 880 320 {lab=NG}
C {lab_pin.sym} 860 320 0 0 {name=l34 sig_type=std_logic lab=NG}
N 920 290 940 290 {lab=PG}
C {lab_pin.sym} 940 290 2 0 {name=l35 sig_type=std_logic lab=PG}
N 920 320 940 320 {lab=VSS}
C {lab_pin.sym} 940 320 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MN1 W=1 L=4 mult=12 nf=1 model=nfet_01v8 spiceprefix=X}
N 1220 350 1240 350 {lab=X}
C {lab_pin.sym} 1240 350 2 0 {name=l37 sig_type=std_logic lab=X}
N 1160 320 1180 320 {lab=NG}
C {lab_pin.sym} 1160 320 0 0 {name=l38 sig_type=std_logic lab=NG}
N 1220 290 1240 290 {lab=Y}
C {lab_pin.sym} 1240 290 2 0 {name=l39 sig_type=std_logic lab=Y}
N 1220 320 1240 320 {lab=VSS}
C {lab_pin.sym} 1240 320 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN2 W=1 L=4 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 20 550 40 550 {lab=VSS}
C {lab_pin.sym} 40 550 2 0 {name=l41 sig_type=std_logic lab=VSS}
N -40 520 -20 520 {lab=NG}
C {lab_pin.sym} -40 520 0 0 {name=l42 sig_type=std_logic lab=NG}
N 20 490 40 490 {lab=NG}
C {lab_pin.sym} 40 490 2 0 {name=l43 sig_type=std_logic lab=NG}
N 20 520 40 520 {lab=VSS}
C {lab_pin.sym} 40 520 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MRa W=0.5 L=20 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
N 320 550 340 550 {lab=mr_1}
C {lab_pin.sym} 340 550 2 0 {name=l45 sig_type=std_logic lab=mr_1}
N 260 520 280 520 {lab=NR}
C {lab_pin.sym} 260 520 0 0 {name=l46 sig_type=std_logic lab=NR}
N 320 490 340 490 {lab=X}
C {lab_pin.sym} 340 490 2 0 {name=l47 sig_type=std_logic lab=X}
N 320 520 340 520 {lab=VSS}
C {lab_pin.sym} 340 520 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MRb W=0.5 L=20 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
N 620 550 640 550 {lab=mr_2}
C {lab_pin.sym} 640 550 2 0 {name=l49 sig_type=std_logic lab=mr_2}
N 560 520 580 520 {lab=NR}
C {lab_pin.sym} 560 520 0 0 {name=l50 sig_type=std_logic lab=NR}
N 620 490 640 490 {lab=mr_1}
C {lab_pin.sym} 640 490 2 0 {name=l51 sig_type=std_logic lab=mr_1}
N 620 520 640 520 {lab=VSS}
C {lab_pin.sym} 640 520 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MRc W=0.5 L=20 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
N 920 550 940 550 {lab=VSS}
C {lab_pin.sym} 940 550 2 0 {name=l53 sig_type=std_logic lab=VSS}
N 860 520 880 520 {lab=NR}
C {lab_pin.sym} 860 520 0 0 {name=l54 sig_type=std_logic lab=NR}
N 920 490 940 490 {lab=mr_2}
C {lab_pin.sym} 940 490 2 0 {name=l55 sig_type=std_logic lab=mr_2}
N 920 520 940 520 {lab=VSS}
C {lab_pin.sym} 940 520 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MBa W=0.5 L=20 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 1220 550 1240 550 {lab=mb_1}
C {lab_pin.sym} 1240 550 2 0 {name=l57 sig_type=std_logic lab=mb_1}
N 1160 520 1180 520 {lab=NR}
C {lab_pin.sym} 1160 520 0 0 {name=l58 sig_type=std_logic lab=NR}
N 1220 490 1240 490 {lab=NR}
C {lab_pin.sym} 1240 490 2 0 {name=l59 sig_type=std_logic lab=NR}
N 1220 520 1240 520 {lab=VSS}
C {lab_pin.sym} 1240 520 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MBb W=0.5 L=20 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 20 750 40 750 {lab=mb_2}
C {lab_pin.sym} 40 750 2 0 {name=l61 sig_type=std_logic lab=mb_2}
N -40 720 -20 720 {lab=NR}
C {lab_pin.sym} -40 720 0 0 {name=l62 sig_type=std_logic lab=NR}
N 20 690 40 690 {lab=mb_1}
C {lab_pin.sym} 40 690 2 0 {name=l63 sig_type=std_logic lab=mb_1}
N 20 720 40 720 {lab=VSS}
C {lab_pin.sym} 40 720 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MBc W=0.5 L=20 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
N 320 750 340 750 {lab=VSS}
C {lab_pin.sym} 340 750 2 0 {name=l65 sig_type=std_logic lab=VSS}
N 260 720 280 720 {lab=NR}
C {lab_pin.sym} 260 720 0 0 {name=l66 sig_type=std_logic lab=NR}
N 320 690 340 690 {lab=mb_2}
C {lab_pin.sym} 340 690 2 0 {name=l67 sig_type=std_logic lab=mb_2}
N 320 720 340 720 {lab=VSS}
C {lab_pin.sym} 340 720 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MOa W=0.5 L=18.5 mult=5 nf=1 model=nfet_01v8 spiceprefix=X}
N 620 750 640 750 {lab=mo_1}
C {lab_pin.sym} 640 750 2 0 {name=l69 sig_type=std_logic lab=mo_1}
N 560 720 580 720 {lab=VREF}
C {lab_pin.sym} 560 720 0 0 {name=l70 sig_type=std_logic lab=VREF}
N 620 690 640 690 {lab=VREF}
C {lab_pin.sym} 640 690 2 0 {name=l71 sig_type=std_logic lab=VREF}
N 620 720 640 720 {lab=VSS}
C {lab_pin.sym} 640 720 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MOb W=0.5 L=18.5 mult=5 nf=1 model=nfet_01v8 spiceprefix=X}
N 920 750 940 750 {lab=mo_2}
C {lab_pin.sym} 940 750 2 0 {name=l73 sig_type=std_logic lab=mo_2}
N 860 720 880 720 {lab=VREF}
C {lab_pin.sym} 860 720 0 0 {name=l74 sig_type=std_logic lab=VREF}
N 920 690 940 690 {lab=mo_1}
C {lab_pin.sym} 940 690 2 0 {name=l75 sig_type=std_logic lab=mo_1}
N 920 720 940 720 {lab=VSS}
C {lab_pin.sym} 940 720 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MOc W=0.5 L=18.5 mult=5 nf=1 model=nfet_01v8 spiceprefix=X}
N 1220 750 1240 750 {lab=mo_3}
C {lab_pin.sym} 1240 750 2 0 {name=l77 sig_type=std_logic lab=mo_3}
N 1160 720 1180 720 {lab=VREF}
C {lab_pin.sym} 1160 720 0 0 {name=l78 sig_type=std_logic lab=VREF}
N 1220 690 1240 690 {lab=mo_2}
C {lab_pin.sym} 1240 690 2 0 {name=l79 sig_type=std_logic lab=mo_2}
N 1220 720 1240 720 {lab=VSS}
C {lab_pin.sym} 1240 720 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MOd W=0.5 L=18.5 mult=5 nf=1 model=nfet_01v8 spiceprefix=X}
N 20 950 40 950 {lab=mo_4}
C {lab_pin.sym} 40 950 2 0 {name=l81 sig_type=std_logic lab=mo_4}
N -40 920 -20 920 {lab=VREF}
C {lab_pin.sym} -40 920 0 0 {name=l82 sig_type=std_logic lab=VREF}
N 20 890 40 890 {lab=mo_3}
C {lab_pin.sym} 40 890 2 0 {name=l83 sig_type=std_logic lab=mo_3}
N 20 920 40 920 {lab=VSS}
C {lab_pin.sym} 40 920 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MOe W=0.5 L=18.5 mult=5 nf=1 model=nfet_01v8 spiceprefix=X}
N 320 950 340 950 {lab=VSS}
C {lab_pin.sym} 340 950 2 0 {name=l85 sig_type=std_logic lab=VSS}
N 260 920 280 920 {lab=VREF}
C {lab_pin.sym} 260 920 0 0 {name=l86 sig_type=std_logic lab=VREF}
N 320 890 340 890 {lab=mo_4}
C {lab_pin.sym} 340 890 2 0 {name=l87 sig_type=std_logic lab=mo_4}
N 320 920 340 920 {lab=VSS}
C {lab_pin.sym} 340 920 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 920 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=12 spiceprefix=X}
N 600 890 620 890 {lab=PG}
C {lab_pin.sym} 620 890 2 0 {name=l89 sig_type=std_logic lab=PG}
N 600 950 620 950 {lab=VSS}
C {lab_pin.sym} 620 950 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 920 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
N 900 890 920 890 {lab=VREF}
C {lab_pin.sym} 920 890 2 0 {name=l91 sig_type=std_logic lab=VREF}
N 900 950 920 950 {lab=VSS}
C {lab_pin.sym} 920 950 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
