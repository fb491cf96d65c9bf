v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up bench at 1.0 V and one temperature, with row 4's 4 pF on VREF: the equilibrium proof (a held copy), the regulating state (continuation from 1.8 V down to 1.0 V), a plain .op at 1.0 V, the transient from all nodes at 0 V with a 10 us supply ramp (row 5) and the robustness cases} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; bench.spice the conditions of this bench, from tcl/spec.tcl.} -200 -230 0 0 0.3 0.3 {}
T {held.spice (written by CLASP from the cell's netlist) holds a copy of the cell with each node held where its zero-current state puts it, on its own supply vdd_held; robust.spice (written by CLASP) the robustness cases.} -200 -200 0 0 0.3 0.3 {}
C {dut.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=VREF}
C {gnd.sym} 120 20 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -40 -10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {gnd.sym} -40 50 0 0 {name=l2 lab=GND}
C {vsource.sym} -40 20 0 0 {name=Vdd value="pwl(0 0 \{tramp\} \{vdd_final\})" savecurrent=false}
C {capa.sym} 320 40 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {gnd.sym} 320 70 0 0 {name=l7 lab=GND}
C {dut.sym} 200 300 0 0 {name=xop}
C {lab_pin.sym} 120 280 0 0 {name=l8 sig_type=std_logic lab=VDD_OP}
C {lab_pin.sym} 280 300 2 0 {name=l9 sig_type=std_logic lab=VREF_OP}
C {gnd.sym} 120 320 0 0 {name=l10 lab=GND}
C {vsource.sym} -40 320 0 0 {name=Vdd_op value="dc \{vdd_final\}" savecurrent=false}
C {lab_pin.sym} -40 290 0 0 {name=l11 sig_type=std_logic lab=VDD_OP}
C {gnd.sym} -40 350 0 0 {name=l12 lab=GND}
C {dut.sym} 600 300 0 0 {name=xcont}
C {lab_pin.sym} 520 280 0 0 {name=l13 sig_type=std_logic lab=VDD_CONT}
C {lab_pin.sym} 680 300 2 0 {name=l14 sig_type=std_logic lab=VREF_CONT}
C {gnd.sym} 520 320 0 0 {name=l15 lab=GND}
C {vsource.sym} 360 320 0 0 {name=Vdd_cont value="dc \{cont_hi\}" savecurrent=false}
C {lab_pin.sym} 360 290 0 0 {name=l16 sig_type=std_logic lab=VDD_CONT}
C {gnd.sym} 360 350 0 0 {name=l17 lab=GND}
C {code_shown.sym} -200 440 0 0 {name=bench only_toplevel=false value="
.include corner.spice
.include bench.spice
.include held.spice
.control
  * one .op: the held copy (equilibrium proof), xop at vdd_final (a plain
  * .op), xcont at cont_hi (the top of the continuation), x1 at VDD = 0
  * (all nodes at 0 V)
  op
  print all > op_all.txt
  let vref_plain = v(vref_op)
  let isup_plain = -i(vdd_op)
  echo CLASP-MEAS op vref_plain $&vref_plain
  echo CLASP-MEAS op isup_plain $&isup_plain
  * the regulating state: xcont's supply stepped down from cont_hi to
  * vdd_final, each point from the one before (continuation)
  dc vdd_cont $&cont_hi $&vdd_final $&cont_step
  let isup_cont = -i(vdd_cont)
  set wr_vecnames
  set wr_singlescale
  wrdata cont_all.txt all
  unset wr_vecnames
  unset wr_singlescale
  meas dc vref_final find v(vref_cont) at=$&vdd_final
  meas dc isup_final find isup_cont at=$&vdd_final
  echo CLASP-MEAS cont vref_final $&vref_final
  echo CLASP-MEAS cont isup_final $&isup_final
  set vfin = $&vref_final
  * row 5: the transient from that all-zero state, VDD ramped 0 to
  * vdd_final in tramp, with the load on VREF
  tran $&tran_step $&tran_stop 0 $&tran_max
  wrdata startup.txt v(vref)
  let dev = abs(v(vref) - $vfin)
  let band = settle * $vfin
  meas tran t_settle when dev=band cross=last
  echo CLASP-MEAS tran t_settle $&t_settle
.endc
* the robustness cases: a second .control block written by CLASP; it ends
* with CLASP-BENCH-DONE
.include robust.spice
"}
