# Tests of the KLayout DRC step: tcl/drc_klayout.tcl (the kit's deck
# libs.tech/klayout/drc/sky130A_mr.drc on the GDS, feol beol offgrid on).
#
#   tclsh tests/klayout.test        (from the repository root)
#
# Runs xschem, Magic and KLayout in its own build folder (CLASP_BUILD set by
# testlib::fresh_build).
#   parse-*   the report parser on reports of the deck: a clean report
#             (tests/cases/klayout-clean.lyrdb, written by the deck on the
#             npvr GDS) and copies of it edited here: one item added; the
#             <items> section removed; an item of a category or in a cell the
#             report does not define; cut in the middle; an empty file; text
#             that is not XML; a mismatched tag; an unknown entity; another
#             top cell; a second <items> section; the floating-metal rules
#             run; the BEOL rules missing; and the report the deck writes
#             when run without its group switches
#             (tests/cases/klayout-noswitch.lyrdb: no category, no item)
#   gate-*    0 items passes; 1 item (just past the limit of zero) fails
#   run-*     KLayout on the npvr GDS drawn at run time by
#             `tclsh clasp.tcl layout npvr` (0 items, the categories of the
#             feol, beol and offgrid groups present); the deck run without
#             its switches (KLayout exits 0 with an empty report: the step
#             fails it) and with offgrid alone; a missing, empty or non-GDS
#             input; a top cell the GDS does not hold (KLayout exits 1 with
#             no report); a stand-in klayout that writes no report, exits 3,
#             logs no rule group or reports another top cell; a failed run
#             that must leave the earlier report in place; klayout not on
#             PATH
#   fault-*   the planted fault tests/faults/klayout-offgrid.patch.  Kind:
#             an off-grid shape.  Why: Magic keeps every shape on its own
#             internal grid (5 nm here) and snaps a GDS coordinate off that
#             grid onto it when it reads the file, and its full deck has no
#             grid rule, so a shape 2 nm off the manufacturing grid is a
#             violation that KLayout's deck (x.1b, m2_OFFGRID) reports and
#             Magic's cannot see.  The tests show KLayout counting items in
#             m2_OFFGRID on the GDS of the patched copy, and Magic's full DRC
#             of that GDS read back counting 0 (its read-back log says it
#             snapped the input to its grid).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build klayout]
source [file join $root tcl common.tcl]
source [file join $root tcl layout.tcl]
source [file join $root tcl drc.tcl]
source [file join $root tcl drc_klayout.tcl]
set cases [file join $root tests cases]

namespace import testlib::gate
proc case {name} { return [testlib::slurp [file join $::cases $name]] }

# clean_with old new: the clean report with the first `old` replaced by `new`
proc clean_with {old new} {
    set t [case klayout-clean.lyrdb]
    set i [string first $old $t]
    if {$i < 0} { error "clean_with: '$old' not in the clean report" }
    return [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}

# an item as the deck writes it (category names with a dot are quoted)
proc item {category {cell npvr}} {
    return "  <item>\n   <tags/>\n   <category>$category</category>\n   <cell>$cell</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment/>\n   <image/>\n   <values>\n    <value>edge-pair: (107.852,86.83;107.852,86.83)/(107.852,86.83;107.852,86.83)</value>\n   </values>\n  </item>\n"
}
set noitems " <items>\n </items>\n"

# ---- parse -------------------------------------------------------------------

test parse-clean {the clean report: 0 items, no category with items, the rule categories of the three groups} -body {
    set r [clasp::klayout::parse [case klayout-clean.lyrdb] npvr]
    set rules [dict get $r rules]
    list [dict get $r items] [dict get $r categories] [dict get $r top_cell] [llength $rules] \
        [expr {"poly.1a" in $rules}] [expr {"m1.1" in $rules}] [expr {"m2_OFFGRID" in $rules}]
} -result {0 {} npvr 236 1 1 1}

test parse-one-item {one item of m2_OFFGRID (a name without a dot) is counted in its category} -body {
    set r [clasp::klayout::parse [clean_with $noitems " <items>\n[item m2_OFFGRID] </items>\n"] npvr]
    list [dict get $r items] [dict get $r categories]
} -result {1 {{m2_OFFGRID 1}}}

test parse-quoted-category {an item of 'm1.1' (quoted, as KLayout writes a name with a dot) is counted in m1.1} -body {
    set r [clasp::klayout::parse [clean_with $noitems " <items>\n[item 'm1.1'][item 'm1.1'][item m2_OFFGRID] </items>\n"] npvr]
    list [dict get $r items] [dict get $r categories]
} -result {3 {{m1.1 2} {m2_OFFGRID 1}}}

test parse-noswitch-report-fails {the report of the deck run without -rd feol/beol/offgrid (no category, no item) fails} -body {
    set t [case klayout-noswitch.lyrdb]
    list [regexp -all {<item>} $t] [regexp -all {<category>} $t] \
        [gate { clasp::klayout::parse $t npvr }]
} -result {0 0 {gate: KLayout DRC report: no rule category: the deck ran no rule group (it passes silently without -rd feol=1 -rd beol=1 -rd offgrid=1)}}

test parse-no-items-section-fails {a report without its <items> section fails} -body {
    gate { clasp::klayout::parse [clean_with $noitems ""] npvr }
} -result {gate: KLayout DRC report: no <items> section (the report is not complete)}

test parse-unknown-category-fails {an item whose category the report does not define fails} -body {
    gate { clasp::klayout::parse [clean_with $noitems " <items>\n[item m2_OFFGRID][item 'm9.9'] </items>\n"] npvr }
} -result {gate: KLayout DRC report: item 2 is of category 'm9.9', which the report does not define}

test parse-unknown-cell-fails {an item in a cell the report does not list fails} -body {
    gate { clasp::klayout::parse [clean_with $noitems " <items>\n[item m2_OFFGRID ghost] </items>\n"] npvr }
} -result {gate: KLayout DRC report: item 1 is in cell 'ghost', which the report does not list}

test parse-truncated-fails {the clean report cut in the middle fails} -body {
    set t [case klayout-clean.lyrdb]
    gate { clasp::klayout::parse [string range $t 0 [expr {[string length $t] / 2}]] npvr }
} -match glob -result {gate: KLayout DRC report: file ends inside*(truncated)}

test parse-truncated-after-items-fails {the clean report without its closing line fails} -body {
    set t [case klayout-clean.lyrdb]
    gate { clasp::klayout::parse [string map {</report-database> ""} $t] npvr }
} -result {gate: KLayout DRC report: file ends inside <report-database> (truncated)}

test parse-empty-fails {an empty file fails} -body {
    gate { clasp::klayout::parse "" npvr }
} -result {gate: KLayout DRC report: empty file}

test parse-not-xml-fails {text that is not XML fails} -body {
    gate { clasp::klayout::parse "No errors found.\n" npvr }
} -result {gate: KLayout DRC report: no XML declaration at the start (not a report database)}

test parse-mismatched-tag-fails {a closing tag that does not match fails} -body {
    gate { clasp::klayout::parse [clean_with "<name>m1.1</name>" "<name>m1.1</nome>"] npvr }
} -result {gate: KLayout DRC report: closing </nome> where <name> is open}

test parse-bad-entity-fails {a stray '&' fails} -body {
    gate { clasp::klayout::parse [clean_with "<name>m1.1</name>" "<name>m1.1 & m1.2</name>"] npvr }
} -match glob -result {gate: KLayout DRC report: unparsed entity in '& m1.2*}

test parse-other-top-cell-fails {a report of another top cell fails} -body {
    gate { clasp::klayout::parse [clean_with "<top-cell>npvr</top-cell>" "<top-cell>other</top-cell>"] npvr }
} -result {gate: KLayout DRC report: top cell is 'other', not 'npvr'}

test parse-two-items-sections-fails {a second <items> section fails} -body {
    gate { clasp::klayout::parse [clean_with $noitems "$noitems$noitems"] npvr }
} -result {gate: KLayout DRC report: 2 <items> sections, expected 1}

test parse-beol-missing-fails {a report without the BEOL categories (the deck run without -rd beol=1) fails} -body {
    set t [case klayout-clean.lyrdb]
    foreach name {m1.1 m2.1} {
        set t [string map [list "<name>$name</name>" "<name>${name}_renamed</name>"] $t]
    }
    gate { clasp::klayout::parse $t npvr }
} -result {gate: KLayout DRC report: the beol rules did not run (no category m1.1, m2.1; -rd beol=1)}

test parse-floating-met-fails {a report holding the floating-metal categories (a check CLASP runs off) fails} -body {
    set cat "  <category>\n   <name>m1.x</name>\n   <description>floating met1</description>\n   <categories>\n   </categories>\n  </category>\n"
    gate { clasp::klayout::parse [clean_with " <categories>\n" " <categories>\n$cat"] npvr }
} -result {gate: KLayout DRC report: the floating_met rules ran (categories m1.x); CLASP runs them off}

# ---- gate --------------------------------------------------------------------

test gate-zero-passes {0 items passes the gate} -body {
    gate { clasp::klayout::gate [clasp::klayout::parse [case klayout-clean.lyrdb] npvr] }
} -result pass

test gate-one-fails {1 item, just past zero, fails the gate and names its category and count} -body {
    gate { clasp::klayout::gate [clasp::klayout::parse [clean_with $noitems " <items>\n[item m2_OFFGRID] </items>\n"] npvr] }
} -result {gate: KLayout DRC: 1 items on sky130A_mr.drc (m2_OFFGRID 1)}

test gate-no-count-fails {a result without an item count fails the gate} -body {
    gate { clasp::klayout::gate [dict create categories {}] }
} -result {gate: KLayout DRC result has no item count}

# ---- run: KLayout on the npvr GDS and on damaged inputs ---------------------------

set gds [file join $build npvr layout npvr.gds]
test run-layout-builds {the npvr layout is drawn at run time by `tclsh clasp.tcl layout npvr`} -body {
    set r [testlib::clasp layout npvr]
    list [lindex $r 0] [file exists $gds]
} -result {0 1}

set clean ""
set t0 [clock milliseconds]
test run-npvr-zero {KLayout's deck on the npvr GDS: 0 items, gate passes, the feol, beol and offgrid categories present} -body {
    set clean [clasp::klayout::drc npvr $gds [file join $build kdrc]]
    set rules [dict get $clean rules]
    set groups {}
    dict for {g spec} [dict get [clasp::klayout::groups] required] {
        set in [llength [lmap r [dict get $spec cats] { expr {$r in $rules ? $r : [continue]} }]]
        lappend groups $g [expr {$in == [llength [dict get $spec cats]]}]
    }
    list [dict get $clean items] [dict get $clean categories] [dict get $clean top_cell] \
        [expr {[llength $rules] > 200}] $groups [gate { clasp::klayout::gate $clean }]
} -result {0 {} npvr 1 {feol 1 beol 1 offgrid 1} pass}
set clean_ms [expr {[clock milliseconds] - $t0}]

test run-npvr-switches {the run passes feol, beol and offgrid on, seal and floating_met off, no density or fill switch} -body {
    set s [dict get $clean switches]
    list [dict get $s feol] [dict get $s beol] [dict get $s offgrid] [dict get $s seal] \
        [dict get $s floating_met] [dict get $s top_cell] \
        [llength [lsearch -all -regexp [dict keys $s] {dens|fill}]] [file tail [dict get $clean deck]]
} -result {1 1 1 0 0 npvr 0 sky130A_mr.drc}

test run-npvr-report {the report and log are on disk under their final names, no temporary file left} -body {
    set out [file join $build kdrc]
    set log [testlib::slurp [dict get $clean log]]
    list [file tail [dict get $clean report]] [regexp -all {<item>} [testlib::slurp [dict get $clean report]]] \
        [regexp -line {^FEOL section$} $log] [regexp -line {^BEOL section$} $log] [regexp -line {^OFFGRID-ANGLES section$} $log] \
        [llength [glob -nocomplain -directory $out *.tmp*]]
} -result {klayout-drc.lyrdb 0 1 1 1 0}

test run-no-switches-silent {the deck without -rd feol/beol/offgrid exits 0 with a report of no item and no category} -body {
    set out [file join $build kdrc-raw]
    file mkdir $out
    set rep [file join $out raw.lyrdb]
    set rc [clasp::run_tool [list [clasp::need_tool klayout] -b -r [clasp::klayout::deck] -rd input=$gds -rd report=$rep -rd top_cell=npvr] \
        [file join $out raw.log] $out]
    set t [testlib::slurp $rep]
    list $rc [regexp -all {<item>} $t] [regexp -all {<category>} $t]
} -result {0 0 0}

test run-no-switches-fails {the step run without the group switches does not pass: one line} -body {
    gate { clasp::klayout::run_deck npvr $gds [file join $build kdrc-noswitch] {top_cell npvr} }
} -result {gate: KLayout DRC report: no rule category: the deck ran no rule group (it passes silently without -rd feol=1 -rd beol=1 -rd offgrid=1)}

test run-offgrid-only-fails {the step run with offgrid alone (feol, beol off) fails on the missing FEOL rules} -body {
    gate { clasp::klayout::run_deck npvr $gds [file join $build kdrc-offgrid] {top_cell npvr offgrid 1} }
} -match glob -result {gate: KLayout DRC report: the feol rules did not run (no category nwell.1, *; -rd feol=1)}

test run-missing-gds-fails {a GDS that does not exist fails} -body {
    gate { clasp::klayout::drc npvr [file join $build nowhere npvr.gds] [file join $build kdrc-missing] }
} -match glob -result {gate: GDS missing or empty: *nowhere/npvr.gds}

test run-empty-gds-fails {an empty GDS fails} -body {
    set f [testlib::write [file join $build damaged empty.gds] ""]
    gate { clasp::klayout::drc npvr $f [file join $build kdrc-empty] }
} -match glob -result {gate: GDS missing or empty: *empty.gds}

test run-not-gds-fails {a file that is not GDSII fails} -body {
    set f [testlib::write [file join $build damaged text.gds] "garbled text\n"]
    gate { clasp::klayout::drc npvr $f [file join $build kdrc-text] }
} -match glob -result {gate: *text.gds is not a GDSII file (no HEADER record)}

test run-unknown-top-cell-fails {a top cell the GDS does not hold: KLayout exits 1 with no report, the step fails} -body {
    gate { clasp::klayout::drc nosuch $gds [file join $build kdrc-nosuch] }
} -match glob -result {gate: KLayout DRC of nosuch exited 1 with no report (see *)}

# stand-in klayout on PATH: CLASP_STUB_MODE noreport (exit 0, no report),
# exit3 (exit 3, no report), copy (copies CLASP_STUB_REPORT to the report
# path, logs nothing)
set stubdir [file join $build stubbin]
testlib::write [file join $stubdir klayout] {#!/bin/sh
report=""
for a in "$@"; do case "$a" in report=*) report="${a#report=}";; esac; done
case "$CLASP_STUB_MODE" in
  noreport) exit 0 ;;
  exit3) exit 3 ;;
  copy) cp "$CLASP_STUB_REPORT" "$report"; exit 0 ;;
esac
exit 99
}
file attributes [file join $stubdir klayout] -permissions 0755
# a copy of the clean report naming this kit's deck (the fixture names the
# deck's path on the machine that wrote it)
set stubrep [testlib::write [file join $build stub-clean.lyrdb] \
    [regsub {<generator>[^<]*</generator>} [case klayout-clean.lyrdb] "<generator>drc: script='[clasp::klayout::deck]'</generator>"]]

proc with_stub {mode script} {
    set saved $::env(PATH)
    set ::env(PATH) "$::stubdir:$saved"
    set ::env(CLASP_STUB_MODE) $mode
    set ::env(CLASP_STUB_REPORT) $::stubrep
    unset -nocomplain ::auto_execs
    set r [uplevel 1 [list gate $script]]
    set ::env(PATH) $saved
    unset ::env(CLASP_STUB_MODE) ::env(CLASP_STUB_REPORT)
    unset -nocomplain ::auto_execs
    return $r
}

test run-stub-no-report-fails {a klayout that exits 0 and writes no report fails} -body {
    with_stub noreport { clasp::klayout::drc npvr $gds [file join $build kdrc-stub1] }
} -match glob -result {gate: KLayout DRC of npvr wrote no report (see *)}

test run-stub-exit-fails {a klayout that exits 3 with no report fails} -body {
    with_stub exit3 { clasp::klayout::drc npvr $gds [file join $build kdrc-stub2] }
} -match glob -result {gate: KLayout DRC of npvr exited 3 with no report (see *)}

test run-stub-log-without-groups-fails {a clean report with a log that shows no rule group fails} -body {
    with_stub copy { clasp::klayout::drc npvr $gds [file join $build kdrc-stub3] }
} -match glob -result {gate: KLayout DRC log has no 'FEOL section' line: the feol rules did not run (see *)}

test run-stub-other-top-cell-fails {a report whose top cell is not the cell asked for fails} -body {
    with_stub copy { clasp::klayout::drc other $gds [file join $build kdrc-stub4] }
} -result {gate: KLayout DRC report: top cell is 'npvr', not 'other'}

test run-failed-keeps-earlier-report {a run that fails leaves the earlier report of its folder in place} -body {
    set out [file join $build kdrc-keep]
    set first [clasp::klayout::drc npvr $gds $out]
    set before [testlib::slurp [dict get $first report]]
    set r [with_stub noreport { clasp::klayout::drc npvr $gds $out }]
    list [string match "gate: *" $r] [expr {[testlib::slurp [file join $out klayout-drc.lyrdb]] eq $before}] \
        [llength [glob -nocomplain -directory $out *.tmp*]]
} -result {1 1 0}

test run-missing-tool-fails {without klayout on PATH the check cannot run: usage error (exit 2 class)} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $build nopath]
    unset -nocomplain ::auto_execs
    set c [catch { clasp::klayout::drc npvr $gds [file join $build kdrc-notool] } msg opts]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    list $c [dict get $opts -errorcode] $msg
} -result {1 {CLASP USAGE} {required tool 'klayout' not found on PATH}}

# ---- planted fault: a metal2 shape 2 nm off the manufacturing grid -----------------

# readback: Magic reads gds in a process of its own and saves the cells as
# .mag files into dir (what Magic's full DRC then checks); returns the log
proc readback {gds dir} {
    file delete -force $dir
    file mkdir $dir
    set script [testlib::write [file join $::build readback.tcl] {
set rc [catch {
    cd $::env(RB_DIR)
    gds read $::env(RB_GDS)
    load $::env(RB_CELL)
    writeall force $::env(RB_CELL) {*}[cellname list children $::env(RB_CELL)]
} err]
if {$rc} { puts "READBACK-ERROR: $err"; exit 1 }
puts CLASP-MAGIC-DONE
quit -noprompt
}]
    set log [file join $dir readback.log]
    clasp::magic_run $script $log $dir [list RB_DIR $dir RB_GDS $gds RB_CELL npvr] 300
    return [testlib::slurp $log]
}

set fgds ""
test fault-offgrid-applies {the planted fault applies to a copy, its layout builds and the off-grid shape is written} -body {
    testlib::patched_copy klayout-offgrid
    set r [testlib::run_patched klayout-offgrid layout npvr]
    set fdir [file join [lindex $r 3] npvr layout]
    set fgds [file join $fdir npvr.gds]
    list [lindex $r 0] [file exists $fgds] \
        [regexp -line {^CLASP-OFFGRID-PLANTED \S+ \S+ \S+\.\d\d[1-46-9] \S+$} [testlib::slurp [file join $fdir klayout-offgrid.log]]]
} -result {0 1 1}

set fres ""
test fault-offgrid-caught {KLayout's DRC counts items on the patched GDS, all in m2_OFFGRID, and the gate fails naming it} -body {
    set fres [clasp::klayout::drc npvr $fgds [file join $build kdrc-fault]]
    set cats [dict get $fres categories]
    list [expr {[dict get $fres items] > 0}] [lsort -unique [lmap c $cats {lindex $c 0}]] \
        [string match "gate: KLayout DRC: * items on sky130A_mr.drc (m2_OFFGRID *)" [gate { clasp::klayout::gate $fres }]]
} -result {1 m2_OFFGRID 1}

test fault-offgrid-magic-clean {Magic's full DRC of the patched GDS read back counts 0: Magic snapped the shape onto its grid} -body {
    set log [readback $fgds [file join $build readback-fault]]
    set d [clasp::drc::run npvr [file join $build readback-fault] [file join $build mdrc-fault]]
    list [regexp {Input off lambda grid by \d+/\d+; snapped to grid} $log] [dict get $d count] \
        [gate { clasp::drc::gate $d }]
} -result {1 0 pass}

test fault-offgrid-control {the clean GDS read back by Magic needs no snapping, and its Magic DRC also counts 0} -body {
    set log [readback $gds [file join $build readback-clean]]
    set d [clasp::drc::run npvr [file join $build readback-clean] [file join $build mdrc-clean]]
    list [regexp {off lambda grid} $log] [dict get $d count]
} -result {0 0}

# metal2: the metal2 rectangles of a read-back cell, in order
proc metal2 {dir} {
    set t [testlib::slurp [file join $dir npvr.mag]]
    if {![regexp {<< metal2 >>\n((?:rect [^\n]*\n)+)} $t -> rects]} { return "" }
    return $rects
}

test fault-offgrid-magic-same-metal2 {Magic reads the patched GDS with the same metal2 as the clean one: the 2 nm extension is gone} -body {
    set f [metal2 [file join $build readback-fault]]
    list [expr {[llength [split [string trim $f] \n]] > 0}] [expr {$f eq [metal2 [file join $build readback-clean]]}]
} -result {1 1}

puts "klayout.test: the KLayout DRC of the clean npvr GDS took $clean_ms ms"
cleanupTests
