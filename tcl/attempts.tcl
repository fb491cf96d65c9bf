# The record of design attempts of each rival, docs/<rival>-attempts.md, as
# tcl/unmet.tcl reads it.  Format (every part required unless said):
#
#   ## Attempt <N>: <title>                  N = 1, 2, 3, ... in order
#   Schematic: `<path of the .sch in the repository>`   (the file must exist)
#   Least branch current at 1.0 V and -40 C: <number> <pA|nA|uA|A> (...)
#   | row | worst figure | worst corner | status | run | date |
#   |---|---|---|---|---|---|
#   | <row> | <figure> | <corner> | met|missed | `<command>` | YYYY-MM-DD |
#       one line for each of rows 1 to 5; the figure is "<number> <unit>"
#       in the specification's base unit of the row (A, ppm/degC, %/V, dB,
#       s), or "does not start" for row 5; the status must be the
#       specification's verdict on the figure
#   ## Why row <N> is out of reach           optional, once per row: the
#                                            analysis of a row every
#                                            attempt missed
#
# Free text may stand anywhere else; other "## " headings are free too,
# except a heading that starts with "Attempt" or "Why row" and does not
# parse, which is an error (as is every line of a table that does not).

namespace eval clasp::attempts {
    variable header {| row | worst figure | worst corner | status | run | date |}
    # the rows an attempt records (row 6, the area, is a layout figure)
    variable rows {1 2 3 4 5}
    # the number of attempts that make a row out of reach, with an analysis
    variable needed 3
}

proc clasp::attempts::path {rival} {
    return [file join $clasp::root docs $rival-attempts.md]
}

# figure: a figure of the table as a value in the row's base unit, or the
# "does not start" word for row 5.
proc clasp::attempts::figure {id text where} {
    set text [string trim $text]
    if {[clasp::spec::is_no_start $id $text]} { return $text }
    set unit [dict get [clasp::spec::row $id] unit]
    if {![regexp {^(\S+) (\S+)$} $text -> v u] || ![string is double -strict $v]
        || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "$where: figure '$text' is not '<number> $unit'"
    }
    if {$u ne $unit} { error "$where: figure '$text' is not in $unit, the specification's unit of row $id" }
    return $v
}

# read: the attempts of one rival: dict with
#   attempts  dict N -> {title T schematic S least L rows {id {value V corner C status S run R date D}}}
#   why       list of rows with a "Why row N is out of reach" section
proc clasp::attempts::read {rival} {
    variable header
    variable rows
    set p [path $rival]
    if {![file exists $p]} { error "missing file: docs/$rival-attempts.md" }
    set f [open $p r]
    fconfigure $f -encoding utf-8
    set lines [split [string map {\r ""} [::read $f]] \n]
    close $f
    set attempts [dict create]
    set why {}
    set cur ""
    set n 0
    set intable 0
    foreach line $lines {
        incr n
        set where "docs/$rival-attempts.md line $n"
        set t [string trim $line]
        if {[string match "## *" $t]} {
            set intable 0
            set h [string range $t 3 end]
            if {[string match "Attempt*" $h]} {
                if {![regexp {^Attempt (\d+): (\S.*)$} $h -> num title]} { error "$where: unparsed heading '$t'" }
                if {$num != [dict size $attempts] + 1} { error "$where: attempt $num out of order" }
                set cur $num
                dict set attempts $cur [dict create title $title schematic "" least "" rows {}]
            } elseif {[string match "Why row*" $h]} {
                if {![regexp {^Why row (\S+) is out of reach$} $h -> id] || $id ni $rows} {
                    error "$where: unparsed heading '$t'"
                }
                if {$id in $why} { error "$where: a second analysis of row $id" }
                lappend why $id
                set cur ""
            } else {
                set cur ""
            }
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^Schematic:} $t]} {
            if {![regexp {^Schematic: `([^`]+)`$} $t -> s]} { error "$where: unparsed line '$t'" }
            if {![file isfile [file join $clasp::root $s]]} { error "$where: schematic $s is not in the repository" }
            dict set attempts $cur schematic $s
            continue
        }
        if {[regexp {^Least branch current} $t]} {
            if {![regexp {^Least branch current at 1\.0 V and -40 C: (\S+) (pA|nA|uA|A)\M} $t -> v u]
                || ![string is double -strict $v]} {
                error "$where: unparsed line '$t'"
            }
            dict set attempts $cur least [expr {$v * [dict get {pA 1e-12 nA 1e-9 uA 1e-6 A 1} $u]}]
            continue
        }
        if {[string index $t 0] ne "|"} { set intable 0; continue }
        if {!$intable} {
            if {[regsub -all {\s+} $t " "] ne $header} { error "$where: table header is '$t', expected '$header'" }
            set intable 1
            continue
        }
        if {[regexp {^\|(\s*-+\s*\|)+$} $t]} continue
        set cells [lrange [split $t |] 1 end-1]
        if {[llength $cells] != 6} { error "$where: [llength $cells] cells, expected 6" }
        lassign [lmap c $cells {string trim $c}] id fig corner status run date
        if {$id ni $rows} { error "$where: row '$id' (rows 1 to 5 only)" }
        if {[dict exists $attempts $cur rows $id]} { error "$where: row $id twice in attempt $cur" }
        set v [figure $id $fig $where]
        if {$corner ni [clasp::corners_all]} { error "$where: corner '$corner'" }
        if {$status ni {met missed}} { error "$where: status '$status' (met or missed)" }
        set verdict [expr {[clasp::spec::judge $id $v] eq "pass" ? "met" : "missed"}]
        if {$verdict ne $status} { error "$where: status '$status' for $fig, the specification says $verdict" }
        if {![regexp {^`(tclsh clasp\.tcl [^`]+)`$} $run -> cmd]} { error "$where: run '$run' is not a clasp.tcl command in backquotes" }
        if {![regexp {^\d{4}-\d{2}-\d{2}$} $date]} { error "$where: date '$date'" }
        dict set attempts $cur rows $id [dict create value $v corner $corner status $status run $cmd date $date]
    }
    if {[dict size $attempts] == 0} { error "docs/$rival-attempts.md: no attempt" }
    dict for {num a} $attempts {
        foreach k {schematic least} {
            if {[dict get $a $k] eq ""} { error "docs/$rival-attempts.md: attempt $num has no '[expr {$k eq "least" ? "Least branch current" : "Schematic:"}]' line" }
        }
        foreach id $rows {
            if {![dict exists $a rows $id]} { error "docs/$rival-attempts.md: attempt $num has no figure of row $id" }
        }
    }
    return [dict create attempts $attempts why $why]
}

# row_state: what the attempts say of one row: dict with
#   missed   the number of attempts that missed it
#   best     {attempt value corner run date} of the best figure over the
#            attempts (a number before "does not start")
#   reach    out (missed by at least `needed` attempts, every attempt, and
#            analysed in a "Why row" section) | unmet
proc clasp::attempts::row_state {rec id} {
    variable needed
    set missed 0
    set per [dict create]
    dict for {num a} [dict get $rec attempts] {
        set r [dict get $a rows $id]
        if {[dict get $r status] eq "missed"} { incr missed }
        dict set per $num [dict get $r value]
    }
    # the best figure: the worst of the negated sense
    set sense [dict get [clasp::spec::row $id] sense]
    set numbers [dict create]
    dict for {k v} $per { if {![clasp::spec::is_no_start $id $v]} { dict set numbers $k $v } }
    if {[dict size $numbers] == 0} {
        set bn [lindex [dict keys $per] 0]
    } else {
        lassign [clasp::measure::worst $numbers [expr {$sense eq "max" ? "min" : "max"}]] bn -
    }
    set r [dict get $rec attempts $bn rows $id]
    set all [dict size [dict get $rec attempts]]
    set reach [expr {$missed >= $needed && $missed == $all && $id in [dict get $rec why] ? "out" : "unmet"}]
    return [dict create missed $missed best [list $bn [dict get $r value] [dict get $r corner] [dict get $r run] [dict get $r date]] reach $reach]
}
