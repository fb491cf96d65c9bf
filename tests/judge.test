# Tests of the judge in tcl/spec.tcl: one figure against a row's limit, and a
# five-corner table against a row.  For each row: a figure just past the
# limit fails and one just inside passes ("at most" and "at least" rows).
# For each binding row and each corner in turn: a table in which that corner
# alone is just past the limit fails, and one in which it is just inside
# passes; a missing or an extra corner fails (undecided).  Worst-corner
# picks run on unequal tables in both orders.  Planted faults in a copy of
# tcl/spec.tcl must be caught.
#
#   tclsh tests/judge.test       (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
testlib::fresh_build judge
source [file join $root tcl common.tcl]
source [file join $root tcl spec.tcl]

# just past / just inside: 0.1 % beyond or within the limit, on the side the
# row's sense makes failing or passing; well inside: 10 % within.
proc past {id}   { set r [clasp::spec::row $id]; expr {[dict get $r limit] * ([dict get $r sense] eq "max" ? 1.001 : 0.999)} }
proc inside {id} { set r [clasp::spec::row $id]; expr {[dict get $r limit] * ([dict get $r sense] eq "max" ? 0.999 : 1.001)} }
proc well {id}   { set r [clasp::spec::row $id]; expr {[dict get $r limit] * ([dict get $r sense] eq "max" ? 0.9 : 1.1)} }
namespace import testlib::failcode
proc table {id corner value} {
    set t {}
    foreach c [clasp::corners_all] { dict set t $c [expr {$c eq $corner ? $value : [well $id]}] }
    return $t
}

# ---- one figure: rows 1, 2 ("at most") and 4 ("at least") by hand ------------------
test judge-row1-1 {row 1: 1.001 uA fails} -body { clasp::spec::judge 1 1.001e-6 } -result fail
test judge-row1-2 {row 1: 0.999 uA passes} -body { clasp::spec::judge 1 0.999e-6 } -result pass
test judge-row1-3 {row 1: exactly 1 uA passes (at most)} -body { clasp::spec::judge 1 1e-6 } -result pass
test judge-row1-4 {row 1: 1 A is not taken for 1 uA} -body { clasp::spec::judge 1 1 } -result fail
test judge-row2-1 {row 2: 150.15 ppm/degC fails} -body { clasp::spec::judge 2 150.15 } -result fail
test judge-row2-2 {row 2: 149.85 ppm/degC passes} -body { clasp::spec::judge 2 149.85 } -result pass
test judge-row2-3 {row 2: exactly 150 ppm/degC passes} -body { clasp::spec::judge 2 150 } -result pass
test judge-row4-1 {row 4 (at least): 19.98 dB fails} -body { clasp::spec::judge 4 19.98 } -result fail
test judge-row4-2 {row 4 (at least): 20.02 dB passes} -body { clasp::spec::judge 4 20.02 } -result pass
test judge-row4-3 {row 4 (at least): exactly 20 dB passes} -body { clasp::spec::judge 4 20 } -result pass
test judge-row4-4 {row 4 (at least): a large PSRR passes, a negative one fails} -body {
    list [clasp::spec::judge 4 60] [clasp::spec::judge 4 -5]
} -result {pass fail}

# ---- one figure: every row, each side -----------------------------------------------
test judge-all-1 {every row: just past the limit fails} -body {
    lmap id [clasp::spec::rows] { clasp::spec::judge $id [past $id] }
} -result {fail fail fail fail fail fail fail fail fail fail fail}
test judge-all-2 {every row: just inside the limit passes} -body {
    lmap id [clasp::spec::rows] { clasp::spec::judge $id [inside $id] }
} -result {pass pass pass pass pass pass pass pass pass pass pass}

# ---- garbled figures ---------------------------------------------------------------------
test judge-bad-1 {a non-number figure fails the gate} -body { failcode {clasp::spec::judge 2 abc} } -result {1 {CLASP GATE}}
test judge-bad-2 {nan fails the gate} -body { failcode {clasp::spec::judge 2 nan} } -result {1 {CLASP GATE}}
test judge-bad-3 {an empty figure fails the gate} -body { failcode {clasp::spec::judge 4 {}} } -result {1 {CLASP GATE}}
test judge-bad-4 {-inf fails the gate (never passes an at-most row)} -body { failcode {clasp::spec::judge 1 -Inf} } -result {1 {CLASP GATE}}
test judge-bad-5 {an unknown row is bad input} -body { failcode {clasp::spec::judge 7 1} } -result {1 {CLASP USAGE}}

# ---- five-corner tables ------------------------------------------------------------------
# For each binding row and each corner: that corner alone just past -> fail,
# failing {corner}, worst corner that corner; just inside -> pass.
foreach id [clasp::spec::rows binding] {
    foreach c [clasp::corners_all] {
        test judge-corners-$id-$c-past "row $id: $c alone just past the limit fails" -body {
            set d [clasp::spec::judge_corners $id [table $id $c [past $id]]]
            list [dict get $d verdict] [dict get $d failing] [dict get $d worst_corner] [dict get $d undecided]
        } -result [list fail $c $c 0]
        test judge-corners-$id-$c-inside "row $id: $c alone just inside the limit, the rest well inside, passes" -body {
            set d [clasp::spec::judge_corners $id [table $id $c [inside $id]]]
            list [dict get $d verdict] [dict get $d failing] [dict get $d worst_corner] [dict get $d undecided]
        } -result [list pass {} $c 0]
        test judge-corners-$id-$c-missing "row $id: corner $c missing, the rest passing, fails (undecided)" -body {
            set d [clasp::spec::judge_corners $id [dict remove [table $id "" 0] $c]]
            list [dict get $d verdict] [dict get $d missing] [dict get $d undecided]
        } -result [list fail $c 1]
    }
}
test judge-corners-extra-1 {row 2: a sixth corner that is not the row's fails (undecided)} -body {
    set d [clasp::spec::judge_corners 2 [dict merge [table 2 "" 0] {ll 10}]]
    list [dict get $d verdict] [dict get $d extra] [dict get $d undecided]
} -result {fail ll 1}
test judge-corners-extra-2 {row 4: a mismatch-corner figure in place of tt fails (undecided)} -body {
    set d [clasp::spec::judge_corners 4 [dict merge [dict remove [table 4 "" 0] tt] {tt_mm 30}]]
    list [dict get $d verdict] [dict get $d missing] [dict get $d extra]
} -result {fail tt tt_mm}
test judge-corners-empty {an empty table fails (undecided), never passes} -body {
    set d [clasp::spec::judge_corners 1 {}]
    list [dict get $d verdict] [dict get $d missing] [dict get $d worst_corner]
} -result {fail {tt ff ss sf fs} {}}
test judge-corners-bad-1 {a garbled figure in a table fails the gate} -body {
    failcode {clasp::spec::judge_corners 2 {tt 100 ff 100 ss x sf 100 fs 100}}
} -result {1 {CLASP GATE}}
test judge-corners-bad-2 {a table that is not a dict fails the gate} -body {
    failcode {clasp::spec::judge_corners 2 {tt 100 ff}}
} -result {1 {CLASP GATE}}
test judge-corners-bad-3 {a stretch row is not judged per corner} -body {
    failcode {clasp::spec::judge_corners s1 {tt 0.5}}
} -result {1 {CLASP GATE}}

# ---- worst corner on unequal tables, both orders ------------------------------------------
test judge-worst-1 {row 2 (at most): the greatest figure is the worst, in one order} -body {
    set d [clasp::spec::judge_corners 2 {tt 90 ff 120 ss 140 sf 60 fs 110}]
    list [dict get $d verdict] [dict get $d worst_corner] [dict get $d worst_value]
} -result {pass ss 140}
test judge-worst-2 {row 2 (at most): same figures, reverse order} -body {
    set d [clasp::spec::judge_corners 2 {fs 110 sf 60 ss 140 ff 120 tt 90}]
    list [dict get $d verdict] [dict get $d worst_corner] [dict get $d worst_value]
} -result {pass ss 140}
test judge-worst-3 {row 4 (at least): the least figure is the worst, in one order} -body {
    set d [clasp::spec::judge_corners 4 {tt 35 ff 22 ss 41 sf 28 fs 30}]
    list [dict get $d verdict] [dict get $d worst_corner] [dict get $d worst_value]
} -result {pass ff 22}
test judge-worst-4 {row 4 (at least): same figures, reverse order} -body {
    set d [clasp::spec::judge_corners 4 {fs 30 sf 28 ss 41 ff 22 tt 35}]
    list [dict get $d verdict] [dict get $d worst_corner] [dict get $d worst_value]
} -result {pass ff 22}
test judge-worst-5 {two failing corners: both listed, the worse one is worst} -body {
    set d [clasp::spec::judge_corners 1 {tt 0.5e-6 ff 1.2e-6 ss 0.4e-6 sf 1.5e-6 fs 0.9e-6}]
    list [dict get $d verdict] [dict get $d failing] [dict get $d worst_corner]
} -result {fail {ff sf} sf}

# ---- planted faults in a copy of tcl/spec.tcl ----------------------------------------------
# run_mutant: testlib::run_mutant (a patched copy of the sources, the test
# file run there; returns the names of the tests that failed in it).
proc run_mutant {patch testfile} { testlib::run_mutant $patch $testfile }
test judge-fault-1 {planted fault: "at most" and "at least" swapped in the judge is caught} -body {
    set f [run_mutant judge-sense-swapped.patch judge.test]
    list [expr {"judge-row1-1" in $f}] [expr {"judge-row4-1" in $f}] [expr {"judge-all-1" in $f}]
} -result {1 1 1}
test judge-fault-2 {planted fault: a figure equal to the limit failing is caught} -body {
    set f [run_mutant judge-limit-excluded.patch judge.test]
    list [expr {"judge-row1-3" in $f}] [expr {"judge-row4-3" in $f}]
} -result {1 1}
test judge-fault-3 {planted fault: missing corners ignored is caught} -body {
    set f [run_mutant judge-missing-corner-ignored.patch judge.test]
    list [expr {"judge-corners-2-ss-missing" in $f}] [expr {"judge-corners-empty" in $f}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
file delete -force $::env(CLASP_BUILD)
cleanupTests
exit [expr {$failed > 0}]
