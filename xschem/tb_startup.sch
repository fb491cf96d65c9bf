v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up bench at 1.0 V and one temperature: the equilibrium proof (every node of a held copy at 0 V), the final value (a separate copy at 1.0 V DC) and the transient from all nodes at 0 V with a 10 us supply ramp (row 5)} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; bench.spice the conditions of this bench, from tcl/spec.tcl.} -200 -230 0 0 0.3 0.3 {}
T {held.spice (written by CLASP from the cell's netlist) holds a copy of the cell with every node but VDD and VSS held at 0 V by a source vhold_N, on its own supply vdd_held.} -200 -200 0 0 0.3 0.3 {}
C {dut.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=VREF}
C {gnd.sym} 120 20 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -40 -10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {gnd.sym} -40 50 0 0 {name=l2 lab=GND}
C {vsource.sym} -40 20 0 0 {name=Vdd value="pwl(0 0 \{tramp\} \{vdd_final\})" savecurrent=false}
C {dut.sym} 200 300 0 0 {name=xop}
C {lab_pin.sym} 120 280 0 0 {name=l8 sig_type=std_logic lab=VDD_OP}
C {lab_pin.sym} 280 300 2 0 {name=l9 sig_type=std_logic lab=VREF_OP}
C {gnd.sym} 120 320 0 0 {name=l10 lab=GND}
C {vsource.sym} -40 320 0 0 {name=Vdd_op value="dc \{vdd_final\}" savecurrent=false}
C {lab_pin.sym} -40 290 0 0 {name=l11 sig_type=std_logic lab=VDD_OP}
C {gnd.sym} -40 350 0 0 {name=l12 lab=GND}
C {code_shown.sym} -200 440 0 0 {name=bench only_toplevel=false value="
.include corner.spice
.include bench.spice
.include held.spice
.control
  * one .op: the held copy (equilibrium proof), the copy at vdd_final DC
  * (final value and operating current), and x1 at VDD = 0 (all nodes at 0 V)
  op
  print all > op_all.txt
  let vref_final = v(vref_op)
  let isup_final = -i(vdd_op)
  echo CLASP-MEAS op vref_final $&vref_final
  echo CLASP-MEAS op isup_final $&isup_final
  * the transient from that all-zero state, VDD ramped 0 to vdd_final in tramp
  tran $&tran_step $&tran_stop 0 $&tran_max
  wrdata startup.txt v(vref)
  let dev = abs(v(vref) - op1.vref_final)
  let band = settle * op1.vref_final
  meas tran t_settle when dev=band cross=last
  echo CLASP-MEAS tran t_settle $&t_settle
  echo CLASP-BENCH-DONE
.endc
"}
