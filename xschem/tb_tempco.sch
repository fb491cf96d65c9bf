v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tempco bench: VREF and supply current over the temperature sweep of rows 1 and 2} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; sweep.spice the sweep, the two supplies (from the specification) and which way runs first. Each sweep runs both ways (tcl/sweeps.tcl).} -200 -230 0 0 0.3 0.3 {}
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
* transient-op marker, no part of the cell: 1 V across 1 ohm into 1 H.  At a
* DC solution the inductor is a short and carries 1 A; at a sweep point that
* ngspice reached only by its transient-op fallback it carries what the
* transient left, less than 1 A (CLASP locates each fallback by it).
vclasp_mark clasp_mark_a 0 dc 1
rclasp_mark clasp_mark_a clasp_mark_b 1
lclasp_mark clasp_mark_b 0 1
.control
  * rows 1 and 2: at the supply of row 2 (vdd_tc) and of row 1 (vdd_current)
  * the temperature is swept both ways, up (tsweep_lo to tsweep_hi) and down;
  * sweep_first (1: up, -1: down) says which way runs first.  Each sweep is
  * announced by a CLASP-SWEEP line; ngspice's own .meas of each follow it.
  foreach vs $&vdd_tc $&vdd_current
    alter vdd dc=$vs
    foreach k 1 -1
      let d = $k * sweep_first
      if d > 0
        set dn = up
        echo CLASP-SWEEP $vs $dn
        dc temp $&tsweep_lo $&tsweep_hi $&tsweep_step
      else
        set dn = down
        echo CLASP-SWEEP $vs $dn
        dc temp $&tsweep_hi $&tsweep_lo $&tsweep_nstep
      end
      let isup = -i(vdd)
      let mk = -i(vclasp_mark)
      wrdata tempco_\{$vs\}_\{$dn\}.txt v(vref) isup mk
      meas dc vref_max max v(vref)
      meas dc vref_min min v(vref)
      meas dc vref_27 find v(vref) at=27
      meas dc isup_max max isup
      let tc_ppm = (vref_max - vref_min) / (vref_27 * (tsweep_hi - tsweep_lo)) * 1e6
      echo CLASP-MEAS \{$vs\}_\{$dn\} vref_max $&vref_max
      echo CLASP-MEAS \{$vs\}_\{$dn\} vref_min $&vref_min
      echo CLASP-MEAS \{$vs\}_\{$dn\} vref_27 $&vref_27
      echo CLASP-MEAS \{$vs\}_\{$dn\} tc_ppm $&tc_ppm
      echo CLASP-MEAS \{$vs\}_\{$dn\} isup_max $&isup_max
    end
  end
  echo CLASP-BENCH-DONE
.endc
"}
