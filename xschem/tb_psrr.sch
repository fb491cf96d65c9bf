v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSRR bench: 1 V of AC on VDD, 4 pF on VREF, at each supply of the project's list (tcl/spec.tcl), 27 C (row 4 at 1 MHz, stretch row on PSRR at DC at 1 Hz)} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; bench.spice the conditions of this bench, from tcl/spec.tcl.} -200 -230 0 0 0.3 0.3 {}
C {dut.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=VREF}
C {gnd.sym} 120 20 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -40 -10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {gnd.sym} -40 50 0 0 {name=l2 lab=GND}
C {vsource.sym} -40 20 0 0 {name=Vdd value="dc 1.2 ac 1" savecurrent=false}
C {capa.sym} 320 40 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {gnd.sym} 320 70 0 0 {name=l7 lab=GND}
C {code_shown.sym} -200 140 0 0 {name=bench only_toplevel=false value="
.include corner.spice
.include bench.spice
.control
  * one AC run at each of the three supplies: v(vref) and v(vdd) written
  * for CLASP (which takes PSRR = -20 log10 |v(vref) / v(vdd)|), and
  * ngspice's own PSRR from .meas of vdb(vdd) - vdb(vref) at 1 MHz and 1 Hz
  alter vdd dc=$&psrr_v1
  ac dec $&psrr_ppd $&psrr_fstart $&psrr_fstop
  wrdata psrr_1.txt v(vref) v(vdd)
  meas ac vref_db_hf find vdb(vref) at=$&psrr_fhf
  meas ac vdd_db_hf find vdb(vdd) at=$&psrr_fhf
  meas ac vref_db_dc find vdb(vref) at=$&psrr_fdc
  meas ac vdd_db_dc find vdb(vdd) at=$&psrr_fdc
  let psrr_hf = vdd_db_hf - vref_db_hf
  let psrr_dc = vdd_db_dc - vref_db_dc
  echo CLASP-MEAS 1 psrr_hf $&psrr_hf
  echo CLASP-MEAS 1 psrr_dc $&psrr_dc
  alter vdd dc=$&psrr_v2
  ac dec $&psrr_ppd $&psrr_fstart $&psrr_fstop
  wrdata psrr_2.txt v(vref) v(vdd)
  meas ac vref_db_hf find vdb(vref) at=$&psrr_fhf
  meas ac vdd_db_hf find vdb(vdd) at=$&psrr_fhf
  meas ac vref_db_dc find vdb(vref) at=$&psrr_fdc
  meas ac vdd_db_dc find vdb(vdd) at=$&psrr_fdc
  let psrr_hf = vdd_db_hf - vref_db_hf
  let psrr_dc = vdd_db_dc - vref_db_dc
  echo CLASP-MEAS 2 psrr_hf $&psrr_hf
  echo CLASP-MEAS 2 psrr_dc $&psrr_dc
  alter vdd dc=$&psrr_v3
  ac dec $&psrr_ppd $&psrr_fstart $&psrr_fstop
  wrdata psrr_3.txt v(vref) v(vdd)
  meas ac vref_db_hf find vdb(vref) at=$&psrr_fhf
  meas ac vdd_db_hf find vdb(vdd) at=$&psrr_fhf
  meas ac vref_db_dc find vdb(vref) at=$&psrr_fdc
  meas ac vdd_db_dc find vdb(vdd) at=$&psrr_fdc
  let psrr_hf = vdd_db_hf - vref_db_hf
  let psrr_dc = vdd_db_dc - vref_db_dc
  echo CLASP-MEAS 3 psrr_hf $&psrr_hf
  echo CLASP-MEAS 3 psrr_dc $&psrr_dc
  echo CLASP-BENCH-DONE
.endc
"}
