# DRC of a saved layout with the kit's full Magic deck.
#
#   clasp::drc::run cell magdir outdir
#       one Magic process (layout/drc.tcl) loads magdir/<cell>.mag, runs
#       drc(full) and writes its report; returns
#       {count N report <path> rules {{rule boxes} ...}}.  The report is
#       written beside as drc.rpt.tmp<pid> and renamed to outdir/drc.rpt only
#       once it parsed, so a run that could not finish leaves an earlier
#       report in place.
#   clasp::drc::parse text
#       the count and the rules of a report; a report without exactly one
#       integer count line, without its end line, its cell, the full style or
#       a non-empty bounding box, with a line it does not know, or whose
#       count and rules disagree, fails.
#   clasp::drc::gate result
#       gate_fail unless the count is 0.
#
# A DRC that cannot run fails: a missing layout, tool or report, a report
# without its count, a crash or a time-out is never read as zero errors.

namespace eval clasp::drc {}

proc clasp::drc::script {} {
    return [file join $::clasp::root layout drc.tcl]
}

proc clasp::drc::parse {text} {
    set count ""
    set ncount 0
    set cell ""
    set style ""
    set bbox ""
    set rules {}
    set ended 0
    set lineno 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {$ended} { clasp::gate_fail "DRC report: line $lineno after DRC-END: '$t'" }
        set key [lindex [regexp -inline {^\S+} $t] 0]
        set rest [string trim [string range $t [string length $key] end]]
        switch -exact -- $key {
            DRC-CELL {
                if {$cell ne "" || $rest eq "" || [llength $rest] != 1} {
                    clasp::gate_fail "DRC report: bad or repeated DRC-CELL line $lineno: '$t'"
                }
                set cell $rest
            }
            DRC-STYLE {
                if {$style ne ""} { clasp::gate_fail "DRC report: repeated DRC-STYLE line $lineno" }
                set style $rest
            }
            DRC-BBOX {
                set nums [regexp -all -inline {\S+} $rest]
                set ok [expr {$bbox eq "" && [llength $nums] == 4}]
                foreach v $nums { if {![string is double -strict $v]} { set ok 0 } }
                if {$ok} {
                    lassign $nums x1 y1 x2 y2
                    # Magic reads a file it cannot parse as an empty cell
                    # with a box of one grid unit: under 0.5 um is not a cell
                    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} { set ok 0 }
                }
                if {!$ok} { clasp::gate_fail "DRC report: bad, empty or repeated DRC-BBOX line $lineno: '$t'" }
                set bbox $nums
            }
            DRC-RULE {
                if {![regexp {^([0-9]+)\s+(\S.*)$} $rest -> n rule] || [scan $n %d] < 1} {
                    clasp::gate_fail "DRC report: unparsed DRC-RULE line $lineno: '$t'"
                }
                lappend rules [list $rule [scan $n %d] 0]
            }
            DRC-BOX {
                set nums [regexp -all -inline {\S+} $rest]
                set ok [expr {[llength $nums] == 4}]
                foreach v $nums { if {![string is double -strict $v]} { set ok 0 } }
                if {!$ok} { clasp::gate_fail "DRC report: unparsed DRC-BOX line $lineno: '$t'" }
                if {[llength $rules] == 0} { clasp::gate_fail "DRC report: DRC-BOX before any DRC-RULE (line $lineno)" }
                lset rules end 2 [expr {[lindex $rules end 2] + 1}]
            }
            DRC-NOTE { }
            DRC-COUNT {
                incr ncount
                if {$ncount > 1} { clasp::gate_fail "DRC report: more than one DRC-COUNT line (line $lineno)" }
                if {![regexp {^[0-9]+$} $rest]} {
                    clasp::gate_fail "DRC report: count is not a whole number: '$t'"
                }
                set count [scan $rest %d]
            }
            DRC-END { set ended 1 }
            default { clasp::gate_fail "DRC report: unparsed line $lineno: '$t'" }
        }
    }
    if {$ncount == 0} { clasp::gate_fail "DRC report has no DRC-COUNT line: the check did not report its count" }
    if {!$ended} { clasp::gate_fail "DRC report has no DRC-END line (truncated)" }
    if {$cell eq ""} { clasp::gate_fail "DRC report has no DRC-CELL line" }
    if {$bbox eq ""} { clasp::gate_fail "DRC report has no DRC-BBOX line (the cell was not seen)" }
    if {$style ne "drc(full)"} { clasp::gate_fail "DRC report: style is '$style', not the full deck drc(full)" }
    foreach r $rules {
        lassign $r rule n got
        if {$n != $got} { clasp::gate_fail "DRC report: rule '$rule' claims $n boxes and lists $got" }
    }
    if {$count == 0 && [llength $rules] > 0} {
        clasp::gate_fail "DRC report: count 0 with [llength $rules] rules listed"
    }
    if {$count > 0 && [llength $rules] == 0} {
        clasp::gate_fail "DRC report: count $count with no rule listed"
    }
    return [dict create count $count cell $cell style $style bbox $bbox \
        rules [lmap r $rules {lrange $r 0 1}]]
}

proc clasp::drc::run {cell magdir outdir} {
    set magdir [file normalize $magdir]
    set outdir [file normalize $outdir]
    set mag [file join $magdir $cell.mag]
    if {![file exists $mag] || [file size $mag] == 0} { clasp::gate_fail "layout missing or empty: $mag" }
    set head [clasp::read_file $mag]
    if {![regexp {^magic\s*\n} $head] || ![regexp -line {^<< end >>\s*$} $head]} {
        clasp::gate_fail "layout $mag is not a complete Magic file (no 'magic' header or no '<< end >>')"
    }
    file mkdir $outdir
    set report [file join $outdir drc.rpt]
    set tmp $report.tmp[pid]
    file delete -force $tmp
    set log [file join $outdir magic-drc.log]
    clasp::magic_run [script] $log $outdir \
        [list CLASP_CELL $cell CLASP_MAGDIR $magdir CLASP_REPORT $tmp] 900
    if {![file exists $tmp]} { clasp::gate_fail "Magic DRC of $cell wrote no report (see $log)" }
    set res [parse [clasp::read_file $tmp]]
    if {[dict get $res cell] ne $cell} {
        clasp::gate_fail "DRC report is of cell '[dict get $res cell]', not '$cell'"
    }
    file rename -force $tmp $report
    dict set res report $report
    dict set res log $log
    return $res
}

proc clasp::drc::gate {result} {
    if {![dict exists $result count] || ![regexp {^[0-9]+$} [dict get $result count]]} {
        clasp::gate_fail "DRC result has no count"
    }
    set n [dict get $result count]
    if {$n != 0} {
        set names [lmap r [dict get $result rules] {lindex $r 0}]
        clasp::gate_fail "DRC: $n errors on the full deck ([join $names {; }])"
    }
    return pass
}

# summary: Magic's own count beside the number of error boxes the report
# lists and the rules they break, e.g. "Magic's count 1; 8 error boxes
# over 1 rule: Metal1 spacing < 0.14um (met1.2) (8 boxes)".  Magic's count
# is not the number of boxes (it gave 1 for 8 met1.1 boxes).
proc clasp::drc::summary {result} {
    set n [dict get $result count]
    set boxes 0
    set parts {}
    foreach r [dict get $result rules] {
        lassign $r rule k
        incr boxes $k
        lappend parts "$rule ($k [expr {$k == 1 ? "box" : "boxes"}])"
    }
    set nr [llength [dict get $result rules]]
    set out "Magic's count $n; $boxes error [expr {$boxes == 1 ? "box" : "boxes"}] over $nr [expr {$nr == 1 ? "rule" : "rules"}]"
    if {$nr} { append out ": [join $parts {; }]" }
    return $out
}
