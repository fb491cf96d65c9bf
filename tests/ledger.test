# The ledger of rows once met (ledger/met-rows.csv) holds against a design
# that loses a row: the redesign's key device undone in a copy of the
# sources (tests/faults/npvr-cascode-removed.patch: npvr's cascode MC
# removed, as in design attempt 3), `tclsh clasp.tcl signoff npvr` run in
# that copy at the five corners, then `tclsh clasp.tcl unmet` with the
# copy's own (unchanged) ledger.  Row 3 (line sensitivity), met
# post-layout and in the ledger, must be missed and the unmet list must exit
# 1 naming it; rows the fault does not touch stay met.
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

test ledger-fault-signoff-row3 {npvr with its cascode removed: signoff runs to its end and row 3 fails post-layout} -body {
    set steps [testlib::read_csv [file join $fbuild npvr signoff steps.csv]]
    set st [dict create]
    foreach r $steps { dict set st [dict get $r step] [dict get $r status] }
    list $scode [dict get $st {row 3}] [dict get $st lvs] [dict get $st drc]
} -result {1 fail pass pass}
test ledger-fault-unmet-exits-1 {the unmet list of that build exits 1 on the ledger, naming npvr row 3 as once met and now missed} -body {
    list $ucode [regexp -line {^  FAIL: npvr row 3 was met on \S+ \(run: [^)]*\) and is missed in this build$} $uout] \
        [regexp {rows once met are not met now: [^\n]*npvr row 3} $uerr]
} -result {1 1 1}
test ledger-fault-other-rows {rows of the ledger the fault does not touch (1, 4 and 6 where the ledger holds them) are not named} -body {
    set named {}
    foreach row {1 4 6} {
        if {$row in $ledger_rows && [regexp "FAIL: npvr row $row was met" $uout]} { lappend named $row }
    }
    set named
} -result {}

cleanupTests
