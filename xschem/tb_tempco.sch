v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tempco bench: VREF and supply current over the temperature sweep of rows 1 and 2} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; sweep.spice the sweep and the two supplies, from the specification.} -200 -230 0 0 0.3 0.3 {}
C {dut.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=VREF}
C {gnd.sym} 120 20 0 0 {name=l1 lab=GND}
C {vsource.sym} -40 20 0 0 {name=Vdd value=1.2 savecurrent=false}
C {lab_pin.sym} -40 -10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {gnd.sym} -40 50 0 0 {name=l2 lab=GND}
C {code_shown.sym} -200 140 0 0 {name=bench only_toplevel=false value="
.include corner.spice
.include sweep.spice
.control
  * row 2: VREF over the temperature sweep at the supply of row 2
  alter vdd dc=$&vdd_tc
  dc temp $&tsweep_start $&tsweep_stop $&tsweep_step
  let isup = -i(vdd)
  wrdata tempco_1v2.txt v(vref) isup
  meas dc vref_max max v(vref)
  meas dc vref_min min v(vref)
  meas dc vref_27 find v(vref) at=27
  let tc_ppm = (vref_max - vref_min) / (vref_27 * abs(tsweep_stop - tsweep_start)) * 1e6
  echo CLASP-MEAS 1v2 vref_max $&vref_max
  echo CLASP-MEAS 1v2 vref_min $&vref_min
  echo CLASP-MEAS 1v2 vref_27 $&vref_27
  echo CLASP-MEAS 1v2 tc_ppm $&tc_ppm
  * row 1: supply current over the same sweep at the supply of row 1
  alter vdd dc=$&vdd_current
  dc temp $&tsweep_start $&tsweep_stop $&tsweep_step
  let isup = -i(vdd)
  wrdata tempco_1v8.txt v(vref) isup
  meas dc isup_max max isup
  meas dc isup_min min isup
  meas dc vref_27 find v(vref) at=27
  echo CLASP-MEAS 1v8 isup_max $&isup_max
  echo CLASP-MEAS 1v8 isup_min $&isup_min
  echo CLASP-MEAS 1v8 vref_27 $&vref_27
  echo CLASP-BENCH-DONE
.endc
"}
