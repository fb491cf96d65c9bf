# Tests of tcl/measure.tcl: the box-method temperature coefficient, greatest
# and least, interpolation and the worst-corner pick.  Every check runs on
# unequal inputs in both orders, with the extreme values inside the sweep, so
# that swapping greatest and least (or vmax and vmin), a factor of 2 in the
# coefficient or an order-dependent pick fails.  The box-method figure is
# also held against ngspice's own .meas of max, min and the value at 27 degC
# on a circuit whose output follows a known function of temperature.
#
#   tclsh tests/measure.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
testlib::fresh_build measure
source [file join $root tcl common.tcl]
source [file join $root tcl measure.tcl]

proc near {a b {rel 1e-9}} {
    expr {abs($a - $b) <= $rel * max(abs($a), abs($b)) ? "near" : "$a != $b"}
}
# sweep: temperatures from t0 to t1 by step (negative step: descending)
proc sweep {t0 t1 step} {
    set out {}
    set n [expr {int(round(($t1 - $t0) / double($step)))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$t0 + $i * $step}] }
    return $out
}
# a curve with its maximum and minimum inside the sweep, not at its ends:
# v = 0.6 + 1e-3 sin(2 pi (T + 40) / 165)
proc curve {temps} {
    set out {}
    foreach t $temps { lappend out [expr {0.6 + 1e-3 * sin(($t + 40) / 165.0 * 6.283185307179586)}] }
    return $out
}
namespace import testlib::failcode

# ---- greatest, least ----------------------------------------------------------
test measure-greatest-1 {greatest and least on unequal values, extremes inside} -body {
    list [clasp::measure::greatest {3 7 -2 5}] [clasp::measure::least {3 7 -2 5}]
} -result {7 -2}
test measure-greatest-2 {greatest and least on the same values in reverse order} -body {
    list [clasp::measure::greatest {5 -2 7 3}] [clasp::measure::least {5 -2 7 3}]
} -result {7 -2}
test measure-greatest-3 {a single value is both greatest and least} -body {
    list [clasp::measure::greatest {0.5}] [clasp::measure::least {0.5}]
} -result {0.5 0.5}
test measure-greatest-4 {a non-number fails, never read as zero} -body {
    failcode {clasp::measure::greatest {1 abc 3}}
} -result {1 {CLASP GATE}}
test measure-greatest-5 {nan fails} -body {
    failcode {clasp::measure::least {1 nan 3}}
} -result {1 {CLASP GATE}}
test measure-greatest-6 {an empty list fails} -body {
    failcode {clasp::measure::greatest {}}
} -result {1 {CLASP GATE}}
test measure-greatest-7 {inf fails} -body {
    failcode {clasp::measure::greatest {1 Inf 3}}
} -result {1 {CLASP GATE}}

# ---- value_at -------------------------------------------------------------------
test measure-value-at-1 {interpolation between two points, ascending} -body {
    near [clasp::measure::value_at {20 35 50} {1.0 2.5 4.0} 27] 1.7
} -result near
test measure-value-at-2 {interpolation between two points, descending} -body {
    near [clasp::measure::value_at {50 35 20} {4.0 2.5 1.0} 27] 1.7
} -result near
test measure-value-at-3 {a point outside the sweep fails} -body {
    failcode {clasp::measure::value_at {20 35 50} {1 2 3} 60}
} -result {1 {CLASP GATE}}
test measure-value-at-4 {unequal lengths fail} -body {
    failcode {clasp::measure::value_at {20 35 50} {1 2} 27}
} -result {1 {CLASP GATE}}

# ---- box_tc on hand-made sweeps ---------------------------------------------------
# Sweep A: -40..125 by 5 (34 points); sweep B: -40..125 by 15 (12 points, 27
# degC between two points).  Each in both orders.
set tA [sweep -40 125 5]
set tB [sweep -40 125 15]
set vA [curve $tA]
set vB [curve $tB]

# expected figure computed here from the definition, by sorting (not by the
# procedures under test)
proc expected {temps volts} {
    set s [lsort -real $volts]
    set vmax [lindex $s end]
    set vmin [lindex $s 0]
    set p [lsort -real -index 0 [lmap t $temps v $volts {list $t $v}]]
    foreach a [lrange $p 0 end-1] b [lrange $p 1 end] {
        lassign $a t0 v0; lassign $b t1 v1
        if {$t0 <= 27 && 27 <= $t1} { set vnom [expr {$v0 + ($v1 - $v0) * (27 - $t0) / double($t1 - $t0)}]; break }
    }
    list [expr {($vmax - $vmin) / ($vnom * 165.0) * 1e6}] $vmax $vmin $vnom
}

test measure-box-1 {sweep A ascending: coefficient, vmax, vmin, vnom} -body {
    set d [clasp::measure::box_tc $tA $vA]
    lassign [expected $tA $vA] tc vmax vmin vnom
    list [near [dict get $d tc_ppm] $tc] [near [dict get $d vmax] $vmax] [near [dict get $d vmin] $vmin] [near [dict get $d vnom] $vnom]
} -result {near near near near}
test measure-box-2 {sweep A descending gives the same figure} -body {
    set d1 [clasp::measure::box_tc $tA $vA]
    set d2 [clasp::measure::box_tc [lreverse $tA] [lreverse $vA]]
    near [dict get $d1 tc_ppm] [dict get $d2 tc_ppm]
} -result near
test measure-box-3 {sweep B (other point count) ascending and descending} -body {
    lassign [expected $tB $vB] tc
    list [near [dict get [clasp::measure::box_tc $tB $vB] tc_ppm] $tc] \
         [near [dict get [clasp::measure::box_tc [lreverse $tB] [lreverse $vB]] tc_ppm] $tc]
} -result {near near}
test measure-box-4 {the figure is positive and vmax > vmin (catches greatest/least swapped)} -body {
    set d [clasp::measure::box_tc [lreverse $tB] [lreverse $vB]]
    list [expr {[dict get $d tc_ppm] > 0}] [expr {[dict get $d vmax] > [dict get $d vmin]}]
} -result {1 1}
test measure-box-5 {a known figure: 1 mV peak-to-peak over 165 degC at 0.5 V is 12.1212 ppm/degC (catches a factor of 2)} -body {
    # flat 0.5 V except one interior point at 0.501 V, in both orders
    set t {-40 0 27 60 125}
    set v {0.5 0.5 0.5 0.501 0.5}
    list [near [dict get [clasp::measure::box_tc $t $v] tc_ppm] [expr {1e-3 / (0.5 * 165) * 1e6}] 1e-12] \
         [format %.4f [dict get [clasp::measure::box_tc [lreverse $t] [lreverse $v]] tc_ppm]]
} -result {near 12.1212}
test measure-box-6 {a dip instead of a peak gives the same figure (vmin found inside the sweep)} -body {
    set t {125 60 27 0 -40}
    set v {0.5 0.499 0.5 0.5 0.5}
    format %.4f [dict get [clasp::measure::box_tc $t $v] tc_ppm]
} -result 12.1212
test measure-box-7 {vnom is the value at 27 degC, not at an end of the sweep} -body {
    set t {-40 27 125}
    set v {0.4 0.5 0.6}
    list [dict get [clasp::measure::box_tc $t $v] vnom] [format %.4f [dict get [clasp::measure::box_tc [lreverse $t] [lreverse $v]] tc_ppm]]
} -result {0.5 2424.2424}
test measure-box-8 {tmin and tmax are the ends of the sweep in either order} -body {
    set d [clasp::measure::box_tc [lreverse $tB] [lreverse $vB]]
    list [dict get $d tmin] [dict get $d tmax]
} -result {-40 125}

# ---- box_tc on garbled input: each must fail ----------------------------------------
test measure-box-bad-1 {a non-number in the voltages fails} -body {
    failcode {clasp::measure::box_tc {-40 27 125} {0.5 x 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-2 {nan in the voltages fails} -body {
    failcode {clasp::measure::box_tc {-40 27 125} {0.5 nan 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-3 {a missing point (unequal lengths) fails} -body {
    failcode {clasp::measure::box_tc {-40 27 125} {0.5 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-4 {a sweep ending at 120 degC fails} -body {
    failcode {clasp::measure::box_tc {-40 27 120} {0.5 0.5 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-5 {a sweep starting at -35 degC fails} -body {
    failcode {clasp::measure::box_tc {-35 27 125} {0.5 0.5 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-6 {two points fail} -body {
    failcode {clasp::measure::box_tc {-40 125} {0.5 0.5}}
} -result {1 {CLASP GATE}}
test measure-box-bad-7 {an empty sweep fails} -body {
    failcode {clasp::measure::box_tc {} {}}
} -result {1 {CLASP GATE}}
test measure-box-bad-8 {VREF of zero at 27 degC fails} -body {
    failcode {clasp::measure::box_tc {-40 27 125} {0.1 0 0.1}}
} -result {1 {CLASP GATE}}
test measure-box-bad-9 {a non-number temperature fails} -body {
    failcode {clasp::measure::box_tc {-40 abc 125} {0.5 0.5 0.5}}
} -result {1 {CLASP GATE}}

# ---- worst ----------------------------------------------------------------------------
test measure-worst-1 {max sense: the greatest is worst, corners in one order} -body {
    clasp::measure::worst {tt 0.8 ff 1.3 ss 0.4 sf 0.9 fs 1.1} max
} -result {ff 1.3}
test measure-worst-2 {max sense: same figures, corners in reverse order} -body {
    clasp::measure::worst {fs 1.1 sf 0.9 ss 0.4 ff 1.3 tt 0.8} max
} -result {ff 1.3}
test measure-worst-3 {min sense: the least is worst, corners in one order} -body {
    clasp::measure::worst {tt 25 ff 31 ss 19.5 sf 22 fs 40} min
} -result {ss 19.5}
test measure-worst-4 {min sense: same figures, corners in reverse order} -body {
    clasp::measure::worst {fs 40 sf 22 ss 19.5 ff 31 tt 25} min
} -result {ss 19.5}
test measure-worst-5 {worst at the first and at the last position} -body {
    list [clasp::measure::worst {tt 9 ff 1 ss 2} max] [clasp::measure::worst {tt 2 ff 1 ss 9} max] \
         [clasp::measure::worst {tt 1 ff 9 ss 2} min] [clasp::measure::worst {tt 2 ff 9 ss 1} min]
} -result {{tt 9} {ss 9} {tt 1} {ss 1}}
test measure-worst-6 {negative figures: the greatest is the one nearest zero} -body {
    list [clasp::measure::worst {tt -3 ff -1 ss -2} max] [clasp::measure::worst {ss -2 ff -1 tt -3} min]
} -result {{ff -1} {tt -3}}
test measure-worst-bad-1 {an empty table fails} -body {
    failcode {clasp::measure::worst {} max}
} -result {1 {CLASP GATE}}
test measure-worst-bad-2 {a non-number figure fails} -body {
    failcode {clasp::measure::worst {tt 1 ff abc} max}
} -result {1 {CLASP GATE}}
test measure-worst-bad-3 {nan fails} -body {
    failcode {clasp::measure::worst {tt 1 ff NaN} min}
} -result {1 {CLASP GATE}}
test measure-worst-bad-4 {a bad sense is an error} -body {
    catch {clasp::measure::worst {tt 1 ff 2} most}
} -result 1

# ---- box_tc held against ngspice .meas ---------------------------------------------------
# The circuit's output follows the curve above through temper; ngspice sweeps
# temperature, measures max, min and the value at 27 degC with .meas, and
# writes the sweep; box_tc on the written sweep must agree with the figure
# built from ngspice's .meas values.  ngspice keeps .meas results to 7
# significant digits, which bounds the agreement to about 1e-4 of the figure
# (2e-4 is allowed: still far tighter than a factor of 2 or a swap of max
# and min, which change the sign).
proc ngspice_box {name t0 t1 step} {
    set dir [file join $::env(CLASP_BUILD) ng-$name]
    file mkdir $dir
    set ngspice [clasp::need_tool ngspice]
    clasp::write_file [file join $dir t.cir] [string map [list @T0 $t0 @T1 $t1 @STEP $step] {* box-method check
B1 out 0 V = 0.6 + 1e-3*sin((temper+40)/165*6.283185307179586)
R1 out 0 1k
.control
set numdgt=12
dc temp @T0 @T1 @STEP
meas dc vmax max v(out)
meas dc vmin min v(out)
meas dc vnom find v(out) at=27
print vmax vmin vnom
wrdata sweep.txt v(out)
.endc
.end
}]
    set rc [clasp::run_tool [list $ngspice -b t.cir] [file join $dir log.txt] $dir [list HOME $dir] 60]
    set log [clasp::read_file [file join $dir log.txt]]
    foreach k {vmax vmin vnom} {
        if {![regexp -line "^$k = (\\S+)\$" $log -> $k]} { error "ngspice printed no $k (exit $rc)" }
    }
    set temps {}; set volts {}
    foreach line [split [clasp::read_file [file join $dir sweep.txt]] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} { error "unparsed sweep line: $line" }
        lappend temps [lindex $line 0]; lappend volts [lindex $line 1]
    }
    set meas [expr {($vmax - $vmin) / ($vnom * 165.0) * 1e6}]
    return [list [llength $temps] [dict get [clasp::measure::box_tc $temps $volts] tc_ppm] $meas]
}
test measure-ngspice-1 {box_tc agrees with ngspice .meas on an ascending 34-point sweep} -body {
    lassign [ngspice_box up5 -40 125 5] n tc meas
    list $n [near $tc $meas 2e-4]
} -result {34 near}
test measure-ngspice-2 {box_tc agrees with ngspice .meas on a descending 12-point sweep} -body {
    lassign [ngspice_box down15 125 -40 -15] n tc meas
    list $n [near $tc $meas 2e-4]
} -result {12 near}

# ---- planted faults: each patch in tests/faults/ applied to a copy ------------------
# run_mutant: testlib::run_mutant (a patched copy of the sources, the test
# file run there; returns the names of the tests that failed in it).
proc run_mutant {patch testfile} { testlib::run_mutant $patch $testfile }
test measure-fault-1 {planted fault: vmax and vmin swapped in box_tc is caught} -body {
    set f [run_mutant measure-box-minmax-swapped.patch measure.test]
    list [expr {"measure-box-1" in $f}] [expr {"measure-box-4" in $f}] [expr {"measure-ngspice-1" in $f}] [expr {"measure-ngspice-2" in $f}]
} -result {1 1 1 1}
test measure-fault-2 {planted fault: worst picks the other end is caught in both senses} -body {
    set f [run_mutant measure-worst-sense-swapped.patch measure.test]
    list [expr {"measure-worst-1" in $f}] [expr {"measure-worst-2" in $f}] [expr {"measure-worst-3" in $f}] [expr {"measure-worst-4" in $f}]
} -result {1 1 1 1}
test measure-fault-3 {planted fault: twice the coefficient is caught} -body {
    set f [run_mutant measure-box-factor-2.patch measure.test]
    list [expr {"measure-box-5" in $f}] [expr {"measure-ngspice-1" in $f}] [expr {"measure-ngspice-2" in $f}]
} -result {1 1 1}
test measure-fault-4 {a planted fault that is missing fails, never passes} -body {
    list [catch {run_mutant no-such-fault.patch measure.test} r] [string match "planted fault missing:*" $r]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
file delete -force $::env(CLASP_BUILD)
cleanupTests
exit [expr {$failed > 0}]
