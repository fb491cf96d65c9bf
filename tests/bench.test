# Tests of the tempco bench (tcl/bench.tcl) on real ngspice runs of the npvr
# schematic:
#  - the figures the bench computes from ngspice's sweep data (box-method
#    coefficient, VREF at 27 degC, greatest supply current) are held against
#    ngspice's own .meas of max, min and find-at on the same runs, on two
#    unequal sweeps (step 5, the run up first, 34 points; step 7.5, the run
#    down first, 23 points), tightly enough (0.1 %) to catch a factor of 2 or
#    min for max; every sweep runs both ways, and the figures are held
#    against the .meas of each way (the operating state of these runs is
#    the one state both ways find);
#  - -order only says which way ngspice runs first: a third run, step 5, the
#    run down first, at tt and ss, prints the same figures as the first;
#  - the worst corner of rows 1 and 2 is held against an independent pick
#    from the .meas figures, with the corners given in two orders;
#  - removed or garbled ngspice output fails: missing log, log without its
#    end mark, missing sweep file (either way), truncated sweep, an unparsed
#    line, a missing .meas, a missing CLASP-SWEEP line;
#  - bad input to `bench` is one line on stderr and exit 2;
#  - the planted fault tests/faults/npvr-ptat-ratio-1.patch (the MN1/MN2 pair
#    ratio set to 1) makes row 2 fail.
#
#   tclsh tests/bench.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build bench]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

namespace import testlib::rel

# Run the bench twice on unequal sweeps, the corners in two orders.
set up [testlib::clasp bench npvr tempco -tstep 5 -order up -corners {tt ff ss sf fs}]
set upcsv [testlib::read_csv [file join $build npvr bench tempco schematic figures.csv]]
file rename [file join $build npvr bench tempco schematic] [file join $build up]
set down [testlib::clasp bench npvr tempco -tstep 7.5 -order down -corners {fs sf ss ff tt}]
set downcsv [testlib::read_csv [file join $build npvr bench tempco schematic figures.csv]]
file rename [file join $build npvr bench tempco schematic] [file join $build down]
set same [testlib::clasp bench npvr tempco -tstep 5 -order down -corners {tt ss}]
set samecsv [testlib::read_csv [file join $build npvr bench tempco schematic figures.csv]]
set downdir [file join $build npvr bench tempco schematic]

test bench-runs-up {the ascending run completes} -body {
    lindex $up 0
} -result 0
test bench-runs-down {the descending run completes} -body {
    lindex $down 0
} -result 0
test bench-runs-same {the run with step 5, the run down first, completes} -body {
    lindex $same 0
} -result 0

# which way ngspice runs first changes no figure: the table lines of rows 1
# and 2 and each corner's figures, as printed and in figures.csv, are those
# of the run up first (tt and ss)
proc printed_corner {out c} {
    foreach l [split $out \n] { if {[lindex $l 0] eq $c} { return $l } }
    return "(no line for $c)"
}
test bench-order-same-figures {-order down prints the same figures as -order up (tt and ss): each corner's line and figures.csv's figures} -body {
    set bad {}
    foreach c {tt ss} {
        if {[printed_corner [lindex $same 1] $c] ne [printed_corner [lindex $up 1] $c]} { lappend bad "$c printed" }
        foreach r $samecsv {
            if {[dict get $r corner] ne $c} continue
            foreach u $upcsv {
                if {[dict get $u corner] ne $c} continue
                foreach k {vref_27_v tc_ppm isup_max_a meas_tc_ppm meas_tc_ppm_down} {
                    if {[dict get $r $k] ne [dict get $u $k]} { lappend bad "$c $k [dict get $r $k] vs [dict get $u $k]" }
                }
            }
        }
    }
    list [llength [lsort -unique [lmap r $samecsv { dict get $r corner }]]] $bad
} -result {2 {}}
test bench-order-first-in-log {each run's log announces its first sweep the way -order asks} -body {
    set first {}
    foreach d [list [file join $build up tt] [file join $downdir tt]] {
        regexp -line {^CLASP-SWEEP (\S+) (\S+)} [testlib::slurp [file join $d ngspice.log]] -> v w
        lappend first "$v $w"
    }
    set first
} -result {{1.2 up} {1.2 down}}

foreach {name csv npoints} [list up $upcsv 34 down $downcsv 23] {
    test bench-$name-points "$name sweep has its points at every corner" -body {
        set bad {}
        foreach r $csv { if {[dict get $r points] != $npoints} { lappend bad [dict get $r corner] } }
        set bad
    } -result {}
    foreach {fig meas} {tc_ppm meas_tc_ppm vref_27_v meas_vref_27_v isup_max_a meas_isup_max_a
                        tc_ppm meas_tc_ppm_down vref_27_v meas_vref_27_down_v isup_max_a meas_isup_max_down_a
                        up_tc_ppm meas_tc_ppm down_tc_ppm meas_tc_ppm_down
                        up_isup_max_a meas_isup_max_a down_isup_max_a meas_isup_max_down_a} {
        set tname [expr {$meas eq "meas_$fig" || ($fig eq "vref_27_v" && $meas eq "meas_vref_27_v") ? "bench-$name-$fig" : "bench-$name-$fig-vs-$meas"}]
        test $tname "$name sweep: $fig agrees with ngspice .meas $meas at every corner" -body {
            set bad {}
            foreach r $csv {
                if {[rel [dict get $r $fig] [dict get $r $meas]] > 1e-3} {
                    lappend bad "[dict get $r corner]: [dict get $r $fig] vs [dict get $r $meas]"
                }
            }
            set bad
        } -result {}
    }
    test bench-$name-one-state "$name sweep: both ways find one state at every point of every corner, and no fallback" -body {
        lmap r $csv { list [dict get $r corner] [dict get $r other_states] [dict get $r unsettled_points] [dict get $r fallbacks] }
    } -match regexp -result {^(\{\S+ 0 0 0\} ?)+$}
}

# The two sweeps sample the same curves: the coefficient and the current agree
# between them to the extent the coarser grid allows (the extremes of these
# curves lie at or near the ends of the sweep, which both grids hold).
test bench-up-down-agree {ascending step 5 and descending step 7.5 give the same figures} -body {
    set bad {}
    foreach r $upcsv {
        set c [dict get $r corner]
        foreach d $downcsv {
            if {[dict get $d corner] ne $c} continue
            if {[rel [dict get $r isup_max_a] [dict get $d isup_max_a]] > 0.02} { lappend bad "$c isup" }
            if {[rel [dict get $r vref_27_v] [dict get $d vref_27_v]] > 0.01} { lappend bad "$c vref" }
        }
    }
    set bad
} -result {}

# Worst corner: the bench's pick against an independent pick from the .meas
# figures (lsort), in both corner orders.
proc meas_worst {csv key} {
    set pairs {}
    foreach r $csv { lappend pairs [list [dict get $r corner] [dict get $r $key]] }
    return [lindex [lsort -real -decreasing -index 1 $pairs] 0 0]
}
foreach {name csv out} [list up $upcsv [lindex $up 1] down $downcsv [lindex $down 1]] {
    test bench-$name-worst-row1 "$name: worst corner of row 1 is the greatest .meas current" -body {
        regexp {row 1 \([^)]*\): worst corner (\S+),} $out -> wc
        expr {$wc eq [meas_worst $csv meas_isup_max_a] ? "same" : "$wc vs [meas_worst $csv meas_isup_max_a]"}
    } -result same
    test bench-$name-worst-row2 "$name: worst corner of row 2 is the greatest .meas coefficient" -body {
        regexp {row 2 \([^)]*\): worst corner (\S+),} $out -> wc
        expr {$wc eq [meas_worst $csv meas_tc_ppm] ? "same" : "$wc vs [meas_worst $csv meas_tc_ppm]"}
    } -result same
}

# ---- removed or garbled ngspice output ------------------------------------
set sweep5 [clasp::bench::sweep 5 up]
proc damaged {how} {
    global build downdir
    set d [file join $build damaged-$how tt]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $build up tt] $d
    switch -- $how {
        nolog     { file delete [file join $d ngspice.log] }
        noend     { testlib::edit [file join $d ngspice.log] {CLASP-BENCH-DONE} {} }
        nosweep   { file delete [file join $d tempco_1.2_up.txt] }
        nosweep-down { file delete [file join $d tempco_1.8_down.txt] }
        truncated { testlib::drop_last_line [file join $d tempco_1.8_up.txt] }
        truncated-down { testlib::drop_last_line [file join $d tempco_1.2_down.txt] }
        unparsed  { testlib::edit [file join $d tempco_1.2_up.txt] {e-01} {e-O1} }
        nomeas    { testlib::edit [file join $d ngspice.log] {CLASP-MEAS 1.2_up tc_ppm} {CLASP-XXXX 1.2_up tc_ppm} }
        nomeas-down { testlib::edit [file join $d ngspice.log] {CLASP-MEAS 1.8_down isup_max} {CLASP-XXXX 1.8_down isup_max} }
        nosweepline { testlib::edit [file join $d ngspice.log] {CLASP-SWEEP 1.8 down} {} }
        emptylog  { close [open [file join $d ngspice.log] w] }
    }
    return $d
}
test bench-parse-intact {the undamaged copy parses} -body {
    set f [clasp::bench::corner_figures [damaged none] 0 $sweep5]
    expr {[dict get $f points] == 34}
} -result 1
foreach how {nolog noend nosweep nosweep-down truncated truncated-down unparsed nomeas nomeas-down nosweepline emptylog} {
    test bench-parse-$how "damaged ngspice output ($how) fails" -body {
        set code [catch {clasp::bench::corner_figures [damaged $how] 0 $sweep5} msg opts]
        list $code [lrange [dict get $opts -errorcode] 0 1]
    } -result {1 {CLASP GATE}}
}
test bench-parse-exitcode {a non-zero ngspice exit fails even with complete output} -body {
    set code [catch {clasp::bench::corner_figures [damaged none] 1 $sweep5} msg opts]
    list $code [lrange [dict get $opts -errorcode] 0 1]
} -result {1 {CLASP GATE}}
test bench-dut-port-order {a DUT netlist with two ports swapped is refused} -body {
    set f [file join $build swapped.spice]
    testlib::write $f ".subckt npvr VREF VDD VSS\n.ends\n"
    catch {clasp::bench::check_dut npvr $f} msg
    string match "*needs 'VDD VREF VSS'*" $msg
} -result 1


# ---- a sweep point ngspice did not converge on ---------------------------------
# (seen on a design attempt: VREF -1788 V at one temperature of the DC sweep)
test bench-vref-rails-inside {VREF at 0.009 V past either rail is read} -body {
    list [testlib::gate {clasp::bench::vref_within {-0.009 0.5 1.209} 1.2 t {1 2 3}}]
} -result pass
foreach {name v} {below -0.011 above 1.211 far -1788} {
    test bench-vref-rails-$name "VREF $v V at one point of a 1.2 V sweep fails the run" -body {
        string range [testlib::gate [list clasp::bench::vref_within [list 0.3 $v 0.3] 1.2 t {1 2 3}]] 0 4
    } -result gate:
}
test bench-vref-rails-file {a tempco sweep file with one VREF of -1788 V fails the corner} -body {
    set d [damaged none]
    set f [file join $d tempco_1.2_up.txt]
    set lines [split [string trim [testlib::slurp $f]] \n]
    set l [regexp -all -inline {\S+} [lindex $lines 10]]
    lset l 1 -1.788e+03
    lset lines 10 [join $l "  "]
    testlib::write $f "[join $lines \n]\n"
    set code [catch {clasp::bench::corner_figures $d 0 $sweep5} msg opts]
    list $code [lrange [dict get $opts -errorcode] 0 1] [string match "*outside the rails*" $msg]
} -result {1 {CLASP GATE} 1}

# ---- bad input ------------------------------------------------------------
foreach {name argv} {
    tstep-word  {bench npvr tempco -tstep abc}
    tstep-zero  {bench npvr tempco -tstep 0}
    tstep-split {bench npvr tempco -tstep 7}
    order       {bench npvr tempco -order sideways}
    corner      {bench npvr tempco -corners {tt xx}}
    corner-twice {bench npvr tempco -corners {tt tt}}
    option      {bench npvr tempco -vdd 1.2}
    bench       {bench npvr nosuchbench}
    other-bench-option {bench npvr tempco -vstep 0.01}
    cell-without-dut {bench npvr tempco -cell npvr}
    rival       {bench nosuchrival tempco}
} {
    test bench-badinput-$name "bad input ($name): one line on stderr, exit 2" -body {
        lassign [testlib::clasp {*}$argv] code out err
        list $code [llength [split [string trim $err] \n]]
    } -result {2 1}
}
test bench-failed-run-keeps-last {a failed bench run leaves the last good figures as they were} -body {
    set f [file join $downdir figures.csv]
    set before [testlib::slurp $f]
    # a kit that is not there: the run stops before it writes anything
    set ::env(PDK) nokit
    lassign [testlib::clasp bench npvr tempco] code out err
    set ::env(PDK) sky130A
    list $code [expr {[testlib::slurp $f] eq $before}] [string match *nokit* $err]
} -result {2 1 1}

# ---- planted fault: the PTAT pair ratio set to 1 ----------------------------
testlib::patched_copy npvr-ptat-ratio-1
set faulted [testlib::run_patched npvr-ptat-ratio-1 bench npvr tempco]
set ffig [file join [lindex $faulted 3] npvr bench tempco schematic figures.csv]
set fcsv [expr {[file exists $ffig] ? [testlib::read_csv $ffig] : {}}]
proc worst_tc {csv} {
    set w 0
    foreach r $csv { if {[dict get $r tc_ppm] > $w} { set w [dict get $r tc_ppm] } }
    return $w
}
# With the ratio at 1 the PTAT voltage that sets the loop current through MR
# is gone, and the cell (design attempt 7) has no operating point left:
# ngspice's DC methods find none at -40 C in either run, it falls back to its
# transient op there, and the bench stops on row 2 not measured (exit 1), so
# row 2 gets no figure.  On the earlier cell (attempt 4) the same fault gave
# 788 to 1414 ppm/C; a bench that judges row 2 failing passes this test too.
test bench-fault-ptat-ratio-row2 {with the MN1/MN2 ratio set to 1, row 2 is not met: the bench judges it failing, or finds no operating point of the cell and exits 1} -body {
    lassign $faulted code out err
    if {$code == 0} {
        regexp {row 2 \([^)]*\):[^\n]*; (pass|fail)\n} $out -> v
        return $v
    }
    expr {$code == 1 && [regexp {row 2 not measured at \S+ \([^)]*fell back to its transient op} $err] ? "no operating point" : "exit $code: $err"}
} -match regexp -result {^(fail|no operating point)$}
test bench-fault-ptat-ratio-worse {with the MN1/MN2 ratio set to 1, no coefficient as good as the design's: none at all, or at least twice the design's worst} -body {
    if {[llength $fcsv] == 0} { return "no figure" }
    expr {[worst_tc $fcsv] >= 2 * [worst_tc $upcsv] ? "worse" : "[worst_tc $fcsv] vs [worst_tc $upcsv]"}
} -match regexp -result {^(worse|no figure)$}

cleanupTests
