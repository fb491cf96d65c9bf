v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply bench: VREF and supply current with VDD swept from 0 to 1.8 V and back at 27 C (row 3, stretch row on 0.8 V operation)} -200 -300 0 0 0.4 0.4 {}
T {The cell comes in through dut.sym as dut.spice, written by CLASP for each run: a rival's schematic or extracted view, or a netlist of the user's own; ports VDD VREF VSS.} -200 -260 0 0 0.3 0.3 {}
T {corner.spice holds the kit library line of one corner; bench.spice the conditions of this bench, from tcl/spec.tcl.} -200 -230 0 0 0.3 0.3 {}
C {dut.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=VREF}
C {gnd.sym} 120 20 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -40 -10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {gnd.sym} -40 50 0 0 {name=l2 lab=GND}
C {vsource.sym} -40 20 0 0 {name=Vdd value=1.8 savecurrent=false}
C {code_shown.sym} -200 140 0 0 {name=bench only_toplevel=false value="
.include corner.spice
.include bench.spice
* transient-op marker, no part of the cell: 1 V across 1 ohm into 1 H.  At a
* DC solution the inductor is a short and carries 1 A; at a sweep point that
* ngspice reached only by its transient-op fallback it carries what the
* transient left, less than 1 A (CLASP locates each fallback by it).
vclasp_mark clasp_mark_a 0 dc 1
rclasp_mark clasp_mark_a clasp_mark_b 1
lclasp_mark clasp_mark_b 0 1
.control
  * VDD swept both ways at the temperature of row 3, up (vsweep_lo to
  * vsweep_hi) and down; sweep_first (1: up, -1: down) says which way runs
  * first.  Each sweep is announced by a CLASP-SWEEP line; ngspice's own
  * .meas of row 3 (VREF at the ends and the middle of its range) follow it.
  foreach k 1 -1
    let d = $k * sweep_first
    if d > 0
      set dn = up
      echo CLASP-SWEEP supply $dn
      dc vdd $&vsweep_lo $&vsweep_hi $&vsweep_step
    else
      set dn = down
      echo CLASP-SWEEP supply $dn
      dc vdd $&vsweep_hi $&vsweep_lo $&vsweep_nstep
    end
    let isup = -i(vdd)
    let mk = -i(vclasp_mark)
    wrdata supply_\{$dn\}.txt v(vref) isup mk
    meas dc vref_lo find v(vref) at=$&ls_lo
    meas dc vref_mid find v(vref) at=$&ls_mid
    meas dc vref_hi find v(vref) at=$&ls_hi
    let ls_pct = abs(vref_hi - vref_lo) / vref_mid / (ls_hi - ls_lo) * 100
    echo CLASP-MEAS supply_\{$dn\} vref_lo $&vref_lo
    echo CLASP-MEAS supply_\{$dn\} vref_mid $&vref_mid
    echo CLASP-MEAS supply_\{$dn\} vref_hi $&vref_hi
    echo CLASP-MEAS supply_\{$dn\} ls_pct $&ls_pct
  end
  echo CLASP-BENCH-DONE
.endc
"}
