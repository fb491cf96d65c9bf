# Each gate of the flow made to always pass, in a copy of the sources, must
# make the tests that guard it fail: the DRC count forced to zero, every LVS
# reason to fail dropped, every signoff step recorded as passed, and the
# least supply current reported for the greatest; and gmin set back to
# ngspice's default, which the gmin check must catch.  Each planted bug is a
# patch in tests/faults/ (gate-*.patch, gmin-default.patch); the copy's own
# test file is run and the names of the tests that failed there are checked.
#
#   tclsh tests/gates.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build gates]

proc has {failed pattern} {
    foreach f $failed { if {[string match $pattern $f]} { return 1 } }
    return "no failed test matches $pattern among: $failed"
}

test gates-drc-count-zero {DRC count forced to zero: the spacing-cut fault is no longer caught} -body {
    has [testlib::run_mutant gate-drc-count-zero.patch drc.test] *spacing*
} -result 1
test gates-lvs-always-pass {LVS reasons dropped: the damaged netlists are no longer caught} -body {
    set f [testlib::run_mutant gate-lvs-always-pass.patch lvs.test]
    list [has $f lvs-ports-swapped-fails] [has $f lvs-w-*-past] [has $f parse-final-line-removed-fails]
} -result {1 1 1}
test gates-signoff-step-pass {signoff steps forced to pass: the planted layout faults are no longer caught} -body {
    set f [testlib::run_mutant gate-signoff-step-pass.patch signoff.test]
    list [has $f signoff-fault-layout-spacing-cut] [has $f signoff-fault-layout-short-vref]
} -result {1 1}
test gates-bench-least-current {least current reported for the greatest: the .meas comparison fails} -body {
    set f [testlib::run_mutant gate-bench-least-current.patch bench.test]
    list [has $f bench-up-isup_max_a] [has $f bench-down-isup_max_a]
} -result {1 1}
test gates-gmin-default {gmin set back to 1e-12 S: the gmin check fails on the thesis-form cell (a move, not a run that broke)} -body {
    set f [testlib::run_mutant gmin-default.patch gmin.test]
    list [has $f gmin-thesis-form-moves] [expr {"gmin-thesis-form-runs" ni $f}] [expr {"gmin-thesis-form-decks" ni $f}]
} -result {1 1 1}
test gates-missing-patch {a planted fault that is not there is an error, never a pass} -body {
    list [catch {testlib::run_mutant gate-no-such-fault.patch drc.test} msg] [string match "planted fault missing*" $msg]
} -result {1 1}

cleanupTests
