# Items of the CLASP study brief that the code alone cannot show as built or
# not: layout features, planted faults, Monte Carlo runs, proofs and the next
# release.  `tclsh clasp.tcl unmet` prints each one whose test says it is not
# built.  (Commands, rivals, rivals' layouts and benches are read from the
# code itself: clasp::commands, $clasp::rivals_built, $clasp::rivals_layout,
# clasp::bench::names.)
#
# Each item: {kind title test}.  test is a Tcl script run by tcl/unmet.tcl in
# namespace clasp::unmet; it returns 1 when the item is built.  Helpers it may
# use:
#   fault_present GLOB ...   a patch in tests/faults/ whose name matches
#   command_built NAME       the command's file exists under tcl/
#   file_matches PATH RE     a file of the repository holds a match of RE
#   tests_match RE           some tests/*.test holds a match of RE
# An item with the test {expr 0} is not built; whoever builds it replaces the
# test with one that reads the code.

namespace eval clasp::backlog {}

# Titles of the benches the specification rows name (tcl/spec.tcl).
proc clasp::backlog::bench_titles {} {
    return [dict create \
        tempco  "temperature sweep from -40 to 125 degC" \
        supply  "supply sweep from 0 to 1.8 V" \
        psrr    "PSRR" \
        startup "start-up from all nodes at 0 V with a 10 us supply ramp"]
}

proc clasp::backlog::items {} {
    return {
        {layout "PTAT pair and mirrors drawn common-centroid"
            {expr 0}}
        {layout "dummy devices beside the PTAT pair and mirrors"
            {expr 0}}
        {layout "guard ring around the central block"
            {expr 0}}
        {layout "check that the guard ring is closed"
            {expr 0}}
        {fault "PTAT pair ratio set to 1: the temperature-coefficient row must fail"
            {expr {[fault_present npvr-ptat-ratio-1.patch] && [tests_match {npvr-ptat-ratio-1}]}}}
        {fault "start-up capacitor disconnected: the start-up row must fail at some corner"
            {expr {[fault_present npcvr-startup-cap-open.patch] && [tests_match {npcvr-startup-cap-open}]}}}
        {fault "VREF shorted to a neighbouring net in the layout: LVS must fail"
            {expr {[fault_present layout-short-vref.patch] && [tests_match {layout-short-vref}]}}}
        {fault "one guard-ring segment deleted: the layout check must fail"
            {fault_present *guard*ring*}}
        {fault "key device mis-sized in the layout: a check must fail"
            {expr {[fault_present layout-missized-device.patch] && [tests_match {test fault-missized-device-netgen-property-error}]}}}
        {fault "net opened in the layout: LVS must fail"
            {expr {[fault_present layout-open-net.patch] && [tests_match {test fault-open-net-lvs-fails}]}}}
        {fault "spacing cut in the layout: DRC must fail"
            {expr {[fault_present layout-spacing-cut.patch] && [tests_match {layout-spacing-cut}]}}}
        {fault "one device's W or L just past the LVS tolerance: LVS alone must fail"
            {tests_match {test lvs-\$param-\$side-\$where}}}
        {fault "two ports swapped in the subcircuit line: LVS alone must fail"
            {tests_match {test lvs-ports-swapped-fails}}}
        {mc "Monte Carlo in CI: 40 samples at a fixed seed"
            {expr {[command_built mc] && [tests_match {mc \S+ .*-runs 40}]}}}
        {mc "Monte Carlo make target: 300 samples"
            {expr {[command_built mc] && [file_matches Makefile {clasp\.tcl mc .*-runs 300}]}}}
        {proof "worst-corner selection checked against ngspice .meas over the corners"
            {tests_match {test bench-\$name-worst-row2}}}
        {proof "start-up bench shows by .op that the all-zero state is an equilibrium"
            {tests_match {test startup-equilibrium-}}}
        {proof "anvr's temperature figures with res_xhigh_po's temperature coefficient (ngspice leaves it out of the combined library's behavioural resistor: size anvr prints both libraries' slopes)"
            {expr 0}}
        {finding "the shared note sky130-flow-facts.md gives KLayout's top-cell switch as -rd topcell; sky130A_mr.drc reads top_cell (tcl/drc_klayout.tcl passes top_cell; a name not in the GDS makes KLayout exit 1): the note is not the project's to edit"
            {expr 0}}
        {finding "the shared note sky130-flow-facts.md says to copy the kit's spinit (ngbehavior=hsa) beside each deck; in that mode ngspice 45 solves each point of a DC sweep afresh, restarting most by gmin stepping (23 to 255 restarts per bench deck, 0 to 2 in mode a, 2026-12-18), so a sweep is no continuation; CLASP writes mode a (clasp::spiceinit) and refuses nf other than 1: the note is not the project's to edit"
            {expr 0}}
        {finding "supply bench: a transient-op fallback of ngspice at one sweep point (seen near VDD = 0 on npvr attempt 6 at fs and in shuffled netlist orders of attempt 7) voids only the figures that rest on that point, located per point (tcl/sweeps.tcl)"
            {expr {[tests_match {test states-fallback-}] && [file_matches tcl/sweeps.tcl {proc clasp::sweeps::}]}}}
        {proof "another DC state looked for: the tempco and supply sweeps run both ways (a point where they differ by more than 0.5 % is printed and listed), and the start-up bench holds a plain .op at 1.0 V against the regulating state found by continuation from 1.8 V"
            {expr {[tests_match {test states-low-}] && [tests_match {test startup-op-low-two-states}]}}}
        {release "smart temperature sensor that compares V_PTAT with VREF (next release)"
            {expr 0}}
        {release "LEF and Verilog-A views of the chosen reference (next release)"
            {expr 0}}
        {release "trimmed second-ring variant (next release)"
            {expr 0}}
    }
}
