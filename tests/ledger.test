# The ledger of rows once met (ledger/met-rows.csv) holds against a design
# that loses a row: the redesign's key device undone in a copy of the
# sources (tests/faults/npvr-cascode-removed.patch: npvr's cascode MC
# removed, as in design attempt 3), `tclsh clasp.tcl signoff npvr` run in
# that copy at the five corners, then `tclsh clasp.tcl unmet` with the
# copy's own (unchanged) ledger.  Row 3 (line sensitivity), met
# post-layout and in the ledger, must be missed and the unmet list must exit
# 1 naming it.
#
#   tclsh tests/ledger.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build ledger]
source [file join $root tcl common.tcl]

# the ledger's npvr rows, read from the repository's ledger
set ledger_rows {}
foreach r [testlib::read_csv [file join $root ledger met-rows.csv]] {
    if {[dict get $r rival] eq "npvr"} { lappend ledger_rows [dict get $r row] }
}
test ledger-holds-row3 {the ledger holds npvr's row 3 (met post-layout by the redesigned cell), the row the fault below must lose} -body {
    expr {3 in $ledger_rows}
} -result 1

set copy [testlib::patched_copy npvr-cascode-removed]
lassign [testlib::run_patched npvr-cascode-removed signoff npvr] scode sout serr fbuild
set saved $::env(CLASP_BUILD)
set ::env(CLASP_BUILD) $fbuild
lassign [testlib::clasp_in $copy unmet] ucode uout uerr
set ::env(CLASP_BUILD) $saved

# The signoff of that copy either judges row 3 failing or stops before it
# judges any row: on design attempt 7 with MC removed, ngspice finds no DC
# point of the supply sweep at fs near VDD = 0 by its DC methods, falls back
# to a transient op, and the bench refuses it (seen 2026-12-17); the run is
# then kept in signoff.failed and no row is judged.  Either way row 3 is
# not met in that build.
set fdir [file join $fbuild npvr signoff]
if {![file exists [file join $fdir steps.csv]]} { set fdir $fdir.failed }
test ledger-fault-signoff-row3 {npvr with its cascode removed: signoff exits 1, DRC and LVS pass, and row 3 is not met (judged failing, or not judged because a bench stopped)} -body {
    set st [dict create]
    foreach r [testlib::read_csv [file join $fdir steps.csv]] { dict set st [dict get $r step] [dict get $r status] }
    list $scode [expr {[dict get $st {row 3}] in {fail error}}] [dict get $st lvs] [dict get $st drc]
} -result {1 1 pass pass}
test ledger-fault-unmet-exits-1 {the unmet list of that build exits 1 on the ledger, naming npvr row 3 as once met and now not met} -body {
    list $ucode [regexp -line {^  FAIL: npvr row 3 was met on \S+ \(run: [^)]*\) and is (missed|not judged) in this build} $uout] \
        [regexp {rows once met are not met now: [^\n]*npvr row 3} $uerr]
} -result {1 1 1}
cleanupTests
