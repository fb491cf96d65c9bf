# Tests of the full-deck DRC: tcl/drc.tcl and layout/drc.tcl.
#
#   tclsh tests/drc.test        (from the repository root)
#
# Runs xschem and Magic in its own build folder (CLASP_BUILD set by
# testlib::fresh_build).
#   parse-*   the report parser on hand-written reports (tests/cases/drc-*.rpt):
#             a clean report, one error, and reports whose count line is
#             missing, garbled, empty, negative, repeated or unparsed, that are
#             cut, empty, hold a line the format does not know, ran another
#             style, lack or shrink the bounding box, or whose count and rules
#             disagree
#   gate-*    count 0 passes; count 1 (just past the limit of zero) fails
#   run-*     Magic on the npvr layout drawn at run time (count 0), on a
#             missing, empty, cut or garbled layout, with a DRC script that
#             stops before its end mark, and a failed run that must leave the
#             earlier report in place
#   fault-*   the planted fault tests/faults/layout-spacing-cut.patch (metal2
#             track spacing 0.135 um, under the 0.14 um rule) must give a
#             count above 0; the same copy with the spacing at 0.14 um, on
#             the rule, must give 0

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build drc]
source [file join $root tcl common.tcl]
source [file join $root tcl layout.tcl]
source [file join $root tcl drc.tcl]
set cases [file join $root tests cases]

# gate: runs script; returns "pass" or "gate: <message>" for a gate_fail;
# any other error propagates (and fails the test).
namespace import testlib::gate
proc case {name} { return [testlib::slurp [file join $::cases $name]] }

# ---- parse -------------------------------------------------------------------

test parse-clean {a clean report gives count 0 and no rule} -body {
    set r [clasp::drc::parse [case drc-clean.rpt]]
    list [dict get $r count] [dict get $r rules] [dict get $r cell] [dict get $r style]
} -result {0 {} npvr drc(full)}

test parse-one {a report with one error gives count 1 and its rule} -body {
    set r [clasp::drc::parse [case drc-one.rpt]]
    list [dict get $r count] [dict get $r rules]
} -result {1 {{{Metal2 spacing < 28 (met2.2)} 1}}}

foreach {name file pattern} {
    nocount          drc-nocount.rpt            {gate: DRC report has no DRC-COUNT line*}
    count-garbled    drc-count-garbled.rpt      {gate: DRC report: count is not a whole number*}
    count-empty      drc-count-empty.rpt        {gate: DRC report: count is not a whole number*}
    count-negative   drc-count-negative.rpt     {gate: DRC report: count is not a whole number*}
    count-twice      drc-count-twice.rpt        {gate: DRC report: more than one DRC-COUNT line*}
    count-unparsed   drc-count-unparsed.rpt     {gate: DRC report: unparsed line*DRC-COUNT-UNPARSED*}
    noend            drc-noend.rpt              {gate: DRC report has no DRC-END line*}
    unknown-line     drc-unknown-line.rpt       {gate: DRC report: unparsed line*No errors found.*}
    style-fast       drc-style-fast.rpt         {gate: DRC report: style is 'drc(fast)'*}
    zero-with-rule   drc-zero-with-rule.rpt     {gate: DRC report: count 0 with 1 rules listed}
    count-no-rule    drc-count-without-rule.rpt {gate: DRC report: count 3 with no rule listed}
    nobbox           drc-nobbox.rpt             {gate: DRC report has no DRC-BBOX line*}
    bbox-tiny        drc-bbox-tiny.rpt          {gate: DRC report: bad, empty or repeated DRC-BBOX*}
    box-missing      drc-box-missing.rpt        {gate: DRC report: rule * claims 2 boxes and lists 1}
    empty            drc-empty.rpt              {gate: DRC report has no DRC-COUNT line*}
} {
    test parse-$name-fails "report [file rootname $file] fails to parse" -body {
        gate { clasp::drc::parse [case $file] }
    } -match glob -result $pattern
}

# ---- gate --------------------------------------------------------------------

test gate-zero-passes {count 0 passes the gate} -body {
    gate { clasp::drc::gate [clasp::drc::parse [case drc-clean.rpt]] }
} -result pass

test gate-one-fails {count 1, just past zero, fails the gate and names the rule} -body {
    gate { clasp::drc::gate [clasp::drc::parse [case drc-one.rpt]] }
} -match glob -result {gate: DRC: 1 errors on the full deck (Metal2 spacing < 28 (met2.2))}

test gate-no-count-fails {a result without a count fails the gate} -body {
    gate { clasp::drc::gate [dict create rules {}] }
} -match glob -result {gate: DRC result has no count}

# ---- run: Magic on real and damaged layouts ------------------------------------

set lay ""
test run-layout-builds {the npvr layout is drawn at run time} -body {
    set lay [clasp::layout::build npvr [file join $build layout]]
    list [file exists [dict get $lay mag]] [file exists [dict get $lay gds]]
} -result {1 1}

set clean ""
test run-npvr-zero {full DRC of the npvr layout counts 0 errors and passes the gate} -body {
    set clean [clasp::drc::run npvr [dict get $lay dir] [file join $build drc]]
    list [dict get $clean count] [dict get $clean rules] [dict get $clean style] \
        [gate { clasp::drc::gate $clean }]
} -result {0 {} drc(full) pass}

test run-npvr-report {the report on disk holds the count line and the cell's box (the box the layout script printed, within 0.005 um)} -body {
    set t [testlib::slurp [dict get $clean report]]
    regexp -line {^CLASP-LAYOUT-BBOX\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} [testlib::slurp [dict get $lay log]] -> lx1 ly1 lx2 ly2
    set same 0
    if {[regexp -line {^DRC-BBOX (\S+) (\S+) (\S+) (\S+)$} $t -> x1 y1 x2 y2]} {
        set same [expr {abs($x1-$lx1) <= 0.005 && abs($y1-$ly1) <= 0.005 && abs($x2-$lx2) <= 0.005 && abs($y2-$ly2) <= 0.005}]
    }
    list [regexp -line {^DRC-COUNT 0$} $t] $same \
        [llength [glob -nocomplain -directory [file join $build drc] drc.rpt.tmp*]]
} -result {1 1 0}

# copy_magdir: the layout's .mag files copied into a scratch folder
proc copy_magdir {name} {
    set d [file join $::build damaged $name]
    file delete -force $d
    file mkdir $d
    foreach f [glob -directory [dict get $::lay dir] *.mag] { file copy $f $d }
    return $d
}

test run-missing-layout-fails {a layout folder without npvr.mag fails} -body {
    set d [copy_magdir missing]
    file delete [file join $d npvr.mag]
    gate { clasp::drc::run npvr $d [file join $build drc-missing] }
} -match glob -result {gate: layout missing or empty*}

test run-empty-layout-fails {an empty npvr.mag fails} -body {
    set d [copy_magdir empty]
    testlib::write [file join $d npvr.mag] ""
    gate { clasp::drc::run npvr $d [file join $build drc-empty] }
} -match glob -result {gate: layout missing or empty*}

test run-cut-layout-fails {npvr.mag cut in the middle (no end line) fails} -body {
    set d [copy_magdir cut]
    set t [testlib::slurp [file join $d npvr.mag]]
    testlib::write [file join $d npvr.mag] [string range $t 0 [expr {[string length $t] / 2}]]
    gate { clasp::drc::run npvr $d [file join $build drc-cut] }
} -match glob -result {gate: layout * is not a complete Magic file*}

test run-garbled-layout-fails {npvr.mag with a header and end line but nothing Magic can read as the cell fails} -body {
    set d [copy_magdir garbled]
    testlib::write [file join $d npvr.mag] "magic\ngarbled text\n<< end >>\n"
    gate { clasp::drc::run npvr $d [file join $build drc-garbled] }
} -match glob -result {gate: Magic script drc.tcl did not finish*}

test run-missing-device-cells-fails {a layout whose device cells are missing does not pass silently} -body {
    set d [copy_magdir nodevices]
    foreach f [glob -directory $d sky130_fd_pr__*.mag] { file delete $f }
    set r [gate { set res [clasp::drc::run npvr $d [file join $build drc-nodevices]] }]
    if {$r eq "pass"} { set r "count [dict get $res count]" }
    # Magic loads the missing cells as empty ones: the routing left without
    # its devices breaks rules (count above 0), or the run fails
    expr {$r ne "count 0"}
} -result 1

test run-script-without-end-mark-fails {a DRC script that stops before printing its end mark fails} -body {
    set bad [file join $build damaged-script drc.tcl]
    set t [testlib::slurp [clasp::drc::script]]
    set i [string first "puts CLASP-MAGIC-DONE" $t]
    testlib::write $bad "[string range $t 0 [expr {$i - 1}]]quit -noprompt\n"
    rename clasp::drc::script clasp::drc::script_orig
    proc clasp::drc::script {} { return $::bad }
    set ::bad $bad
    set r [gate { clasp::drc::run npvr [dict get $lay dir] [file join $build drc-noend] }]
    rename clasp::drc::script {}
    rename clasp::drc::script_orig clasp::drc::script
    set r
} -match glob -result {gate: Magic script drc.tcl did not finish*}

test run-failed-keeps-earlier-report {a run that fails leaves the earlier report of its folder in place} -body {
    set out [file join $build drc-keep]
    set first [clasp::drc::run npvr [dict get $lay dir] $out]
    set before [testlib::slurp [dict get $first report]]
    set d [copy_magdir keep]
    testlib::write [file join $d npvr.mag] "magic\ngarbled text\n<< end >>\n"
    set r [gate { clasp::drc::run npvr $d $out }]
    list [string match "gate: *" $r] [expr {[testlib::slurp [file join $out drc.rpt]] eq $before}]
} -result {1 1}

test run-missing-tool-fails {without magic on PATH the DRC cannot run: usage error (exit 2 class)} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $build nopath]
    # auto_execok keeps what it found before: forget it
    unset -nocomplain ::auto_execs
    set c [catch { clasp::drc::run npvr [dict get $lay dir] [file join $build drc-notool] } msg opts]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    list $c [dict get $opts -errorcode] $msg
} -match glob -result {1 {CLASP USAGE} {required tool 'magic' not found on PATH}}

# ---- planted fault: a spacing cut just below the rule ---------------------------

set fcount ""
test fault-spacing-cut-applies {the planted fault applies to a copy and its layout builds} -body {
    set copy [testlib::patched_copy layout-spacing-cut]
    set r [testlib::run_patched layout-spacing-cut layout npvr]
    set fbuild [lindex $r 3]
    list [lindex $r 0] [file exists [file join $fbuild npvr layout npvr.mag]]
} -result {0 1}

test fault-spacing-cut-caught {the full DRC counts errors on the layout with the cut spacing, on met2.2} -body {
    set res [clasp::drc::run npvr [file join $fbuild npvr layout] [file join $build drc-fault]]
    set fcount [dict get $res count]
    list [expr {$fcount > 0}] [string match *met2.2* [dict get $res rules]] \
        [string match "gate: DRC: * errors*" [gate { clasp::drc::gate $res }]]
} -result {1 1 1}

test fault-spacing-on-rule-passes {the same copy with the track spacing at the rule (0.14 um) counts 0 errors} -body {
    testlib::edit [file join $copy layout npvr.tcl] "set trackp    0.455" "set trackp    0.46"
    set r [testlib::run_patched layout-spacing-cut layout npvr]
    set res [clasp::drc::run npvr [file join [lindex $r 3] npvr layout] [file join $build drc-onrule]]
    list [lindex $r 0] [dict get $res count] [gate { clasp::drc::gate $res }]
} -result {0 0 pass}

cleanupTests
