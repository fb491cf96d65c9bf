# tclsh clasp.tcl unmet ?-ledger FILE? ?-listed FILE?
#
# Prints the one list the CLASP study brief asks CI to print (section "CI"):
#  (a) each binding row not met, per built rival (clasp::rivals_built), with
#      the figure of this build at its worst corner and the run that made
#      it, read from the figures files the signoff step writes
#      (<build>/<rival>/signoff/figures.csv); a row with no figure is
#      "not measured in this build", a row no bench measures yet, or a row
#      of a rival whose layout is not built (the rows are judged
#      post-layout, on the signoff's figures), "not built" with the reason;
#      stretch rows follow, printed only;
#  (b) each command, rival, rival's layout, bench, layout feature, planted
#      fault, Monte Carlo run, proof and next-release item of the brief not
#      yet built;
#  (c) the listed misses: tests that fail and stay in (tests/listed-misses.txt).
# Each binding row in (a) ends with "unmet", or "out of reach by analysis and
# three recorded attempts" with the best figure of docs/<rival>-attempts.md
# (tcl/attempts.tcl) when every recorded attempt, at least three, missed it
# and the doc holds the analysis; a missing or garbled attempts doc of a
# drawn rival makes the command exit 1.
# Then it holds the ledger of rows once met (ledger/met-rows.csv): a row in it
# that is missed, undecided or not measured in this build makes the command
# exit 1.  A figures file that cannot be read whole (a missing field, an
# unparsed number, a unit or verdict that is not the specification's) also
# exits 1: it is never read as empty.  Otherwise the list exits 0.

package require csv

source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] backlog.tcl]
source [file join [file dirname [file normalize [info script]]] size.tcl]
source [file join [file dirname [file normalize [info script]]] attempts.tcl]

namespace eval clasp::unmet {
    variable figures_header {rival row corner value unit verdict run date}
    variable ledger_header {rival row first_met_date run}
    variable crosscheck_header {rival quantity hand ngspice difference verdict run date}
}

# ---- reading CSV files ----------------------------------------------------------
# csv_rows: the rows of a CSV file after its header, each a list of fields;
# the header must be exactly want.  Every line must split into as many fields
# as the header; a blank line inside the file is an unparsed line.
proc clasp::unmet::csv_rows {path want} {
    if {![file exists $path]} { clasp::gate_fail "missing file: $path" }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    set lines [split [string map {\r ""} $text] \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    if {[llength $lines] == 0} { error "$path: empty file (no header)" }
    set header [csv::split [lindex $lines 0]]
    if {$header ne $want} { error "$path: header is '[join $header ,]', expected '[join $want ,]'" }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} { error "$path line $n: blank line" }
        if {[catch {csv::split $line} fields]} { error "$path line $n: unparsed line" }
        if {[llength $fields] != [llength $want]} {
            error "$path line $n: [llength $fields] fields, expected [llength $want]"
        }
        lappend out [list $n $fields]
    }
    return $out
}

proc clasp::unmet::iso_date {s} {
    if {![regexp {^\d{4}-\d{2}-\d{2}$} $s]} { return 0 }
    if {[catch {clock scan $s -format %Y-%m-%d} t]} { return 0 }
    return [expr {[clock format $t -format %Y-%m-%d] eq $s}]
}

# read_figures: the figures file of one rival, checked line by line.  Returns
# a dict row -> {corner {value V run R date D} ...}.  Any line that does not
# hold to the format and to the specification is an error.
proc clasp::unmet::read_figures {path rival} {
    variable figures_header
    set rows [csv_rows $path $figures_header]
    if {[llength $rows] == 0} { error "$path: no figures (header only)" }
    set out [dict create]
    foreach item $rows {
        lassign $item n fields
        lassign $fields rv row corner value unit verdict run date
        set where "$path line $n"
        if {$rv ne $rival} { error "$where: rival '$rv' in the figures of $rival" }
        if {$row ni [clasp::spec::rows]} { error "$where: unknown row '$row'" }
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} { error "$where: bad corner '$corner'" }
        if {[catch {clasp::spec::finite $row $value}]} {
            error "$where: figure '$value' is not a finite number"
        }
        set want [dict get [clasp::spec::row $row] unit]
        if {$unit ne $want} { error "$where: unit '$unit', the specification's row $row is in '$want'" }
        if {$verdict ni {pass fail}} { error "$where: verdict '$verdict' is neither pass nor fail" }
        if {$verdict ne [clasp::spec::judge $row $value]} {
            error "$where: verdict '$verdict' for $value $unit disagrees with the specification ([clasp::spec::limit_text $row])"
        }
        if {[string trim $run] eq ""} { error "$where: no run" }
        if {![iso_date $date]} { error "$where: date '$date' is not an ISO date" }
        if {[dict exists $out $row $corner]} { error "$where: second figure for row $row at $corner" }
        dict set out $row $corner [dict create value $value run $run date $date]
    }
    return $out
}

# schematic_figures: the rows that the benches of this build measured on a
# rival's schematic (<build>/<rival>/bench/<bench>/schematic/rows.csv, the
# format of the figures file), merged: dict row -> corner -> {value run
# date}.  A file that cannot be read is an error.
proc clasp::unmet::schematic_figures {build rival} {
    set out [dict create]
    foreach b [bench_names] {
        set path [file join $build $rival bench $b schematic rows.csv]
        if {![file exists $path]} continue
        dict for {row per} [read_figures $path $rival] { dict set out $row $per }
    }
    return $out
}

# schematic_text: ", schematic figure of this build: ..." for a row, or "".
proc clasp::unmet::schematic_text {sch id} {
    if {![dict exists $sch $id]} { return "" }
    set values [dict create]
    dict for {c d} [dict get $sch $id] { dict set values $c [dict get $d value] }
    set j [clasp::spec::judge_table $id $values]
    set wc [dict get $j worst_corner]
    set d [dict get $sch $id $wc]
    set v [expr {[dict get $j verdict] eq "pass" ? "met" : "missed"}]
    if {[dict get $j undecided]} { set v "undecided" }
    return "; schematic level in this build: [clasp::spec::figure_text $id [dict get $j worst_value]] (worst corner $wc), $v, run: [dict get $d run] ([dict get $d date])"
}

# read_crosscheck: the cross-check table that `size` writes
# (<build>/<rival>/size/crosscheck.csv), checked line by line: each of the
# four quantities once, finite figures, a difference that is the figures'
# and a verdict that is the 20 % limit's.  Returns a list of
# {quantity hand ngspice difference verdict run date}.
proc clasp::unmet::read_crosscheck {path rival} {
    variable crosscheck_header
    set want {}
    foreach {k label scale unit} [clasp::size::quantities] { lappend want $k }
    set out {}
    set seen {}
    foreach item [csv_rows $path $crosscheck_header] {
        lassign $item n fields
        lassign $fields rv q hand sim diff verdict run date
        set where "$path line $n"
        if {$rv ne $rival} { error "$where: rival '$rv' in the results of $rival" }
        if {$q ni $want} { error "$where: unknown quantity '$q'" }
        if {$q in $seen} { error "$where: quantity $q twice" }
        lappend seen $q
        foreach v [list $hand $sim $diff] {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "$where: '$v' is not a finite number"
            }
        }
        if {$verdict ni {pass miss}} { error "$where: verdict '$verdict' is neither pass nor miss" }
        if {[catch {clasp::size::compare $q $hand $sim} cmp]} { error "$where: $cmp" }
        lassign $cmp d v
        if {abs($d - $diff) > 1e-3} { error "$where: difference $diff is not that of the figures ([format %.4f $d])" }
        if {$v ne $verdict} { error "$where: verdict '$verdict' disagrees with the 20 % limit" }
        if {[string trim $run] eq ""} { error "$where: no run" }
        if {![iso_date $date]} { error "$where: date '$date' is not an ISO date" }
        lappend out [list $q $hand $sim $diff $verdict $run $date]
    }
    foreach q $want {
        if {$q ni $seen} { error "$path: no line for $q" }
    }
    return $out
}

# read_coverage: size's coverage.csv (a cell the hand analysis does not
# cover): the reason and the run, or an error for a file that does not read.
proc clasp::unmet::read_coverage {path rival} {
    set rows [csv_rows $path {rival covered reason run date}]
    if {[llength $rows] != 1} { error "$path: [llength $rows] lines, expected 1" }
    lassign [lindex $rows 0 1] rv covered reason run date
    if {$rv ne $rival} { error "$path: rival '$rv' in the results of $rival" }
    if {$covered ne "no"} { error "$path: covered '$covered'" }
    if {[string trim $reason] eq "" || [string trim $run] eq "" || ![iso_date $date]} { error "$path: a field is empty or not a date" }
    return "$reason (run: $run, $date)"
}

# read_ledger: list of {rival row first_met_date run}.
proc clasp::unmet::read_ledger {path} {
    variable ledger_header
    set out {}
    set seen {}
    foreach item [csv_rows $path $ledger_header] {
        lassign $item n fields
        lassign $fields rival row date run
        set where "$path line $n"
        if {$rival ni $clasp::rivals_all} { error "$where: unknown rival '$rival'" }
        if {$row ni [clasp::spec::rows binding] && ![dict exists [ledger_checks] $row]} {
            error "$where: '$row' is neither a binding row nor a signoff check ([join [dict keys [ledger_checks]] {, }])"
        }
        if {![iso_date $date]} { error "$where: date '$date' is not an ISO date" }
        if {[string trim $run] eq ""} { error "$where: no run" }
        if {"$rival/$row" in $seen} { error "$where: row $row of $rival listed twice" }
        lappend seen $rival/$row
        lappend out $fields
    }
    return $out
}

# ledger_checks: the signoff checks the ledger may hold (like the rows: once
# clean, a check that fails again fails the list), each with the signoff
# steps it stands for (a glob).
proc clasp::unmet::ledger_checks {} {
    return [dict create gds {gds} drc {drc} drc-klayout {{drc klayout}} extraction {extraction} \
        lvs {lvs} bench {{bench *}}]
}

# signoff check steps whose failure leaves a run's rows not judged (those
# of tcl/signoff.tcl, clasp::signoff::check_steps: clasp::layout_checks
# and every bench)
proc clasp::unmet::check_globs {} {
    return [list {*}[clasp::layout_checks] {bench *}]
}

# read_steps: a signoff's steps.csv: dict step -> {status detail}; a status
# other than pass, fail or error, or a file that does not read, is an error.
proc clasp::unmet::read_steps {path} {
    set out [dict create]
    foreach item [csv_rows $path {step status detail}] {
        lassign $item n fields
        lassign $fields st status detail
        if {$status ni {pass fail error}} { error "$path line $n: status '$status'" }
        if {[dict exists $out $st]} { error "$path line $n: step '$st' twice" }
        dict set out $st [list $status $detail]
    }
    if {[dict size $out] == 0} { error "$path: no step" }
    return $out
}

# latest_signoff: the latest signoff run of a rival in the build, complete
# (signoff/) or not (signoff.failed/), by the time its steps.csv was
# written: dict {dir D complete 0|1 steps {...} run R}, or "" when neither
# exists.
proc clasp::unmet::latest_signoff {build rv} {
    set best ""
    set bt -1
    foreach {sub complete} {signoff 1 signoff.failed 0} {
        set p [file join $build $rv $sub steps.csv]
        if {[file exists $p] && [file mtime $p] > $bt} {
            set bt [file mtime $p]
            set best [list $sub $complete $p]
        }
    }
    if {$best eq ""} { return "" }
    lassign $best sub complete p
    return [dict create dir [file join $build $rv $sub] complete $complete steps [read_steps $p]]
}

# checks_failing: the check steps of a run that did not pass, as "step status".
proc clasp::unmet::checks_failing {steps} {
    set out {}
    foreach g [check_globs] {
        set hit 0
        dict for {st vd} $steps {
            if {[string match $g $st]} {
                set hit 1
                if {[lindex $vd 0] ne "pass"} { lappend out "$st [lindex $vd 0]" }
            }
        }
        if {!$hit} { lappend out "$g missing" }
    }
    return $out
}

# read_findings: a bench's findings.csv (clasp::bench::write_findings),
# checked line by line: the header, the rival, a known bench, a view, and no
# empty field.  Returns a list of {bench view corner condition finding run
# date}; a file that does not read is an error (never an empty list).
proc clasp::unmet::read_findings {path rival} {
    set out {}
    foreach item [csv_rows $path {rival bench view corner condition finding run date}] {
        lassign $item n fields
        lassign $fields rv bench view corner condition finding run date
        set where "$path line $n"
        if {$rv ne $rival} { error "$where: rival '$rv' in the findings of $rival" }
        if {$bench ni [bench_names]} { error "$where: unknown bench '$bench'" }
        if {$view ni {schematic extracted dut}} { error "$where: unknown view '$view'" }
        foreach k {corner condition finding run} {
            if {[string trim [set $k]] eq ""} { error "$where: no $k" }
        }
        if {![iso_date $date]} { error "$where: date '$date' is not an ISO date" }
        lappend out [list $bench $view $corner $condition $finding $run $date]
    }
    return $out
}

# findings_paths: the findings files of a rival in this build: its schematic
# benches, then the benches of its latest signoff (so, a dict signoff entry
# or "").
proc clasp::unmet::findings_paths {build rival so} {
    set out {}
    foreach b [bench_names] {
        set p [file join $build $rival bench $b schematic findings.csv]
        if {[file exists $p]} { lappend out $p }
    }
    if {$so ne ""} {
        foreach b [bench_names] {
            set p [file join [dict get $so dir] bench $b findings.csv]
            if {[file exists $p]} { lappend out $p }
        }
    }
    return $out
}

# read_listed: tests/listed-misses.txt: one test name and its reason a line;
# blank lines and lines starting with # are ignored.  Returns {name reason ...}.
proc clasp::unmet::read_listed {path} {
    if {![file exists $path]} { clasp::gate_fail "missing file: $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            clasp::gate_fail "$path line $n: a listed miss needs a test name and a reason"
        }
        if {[dict exists $out $name]} { clasp::gate_fail "$path line $n: $name listed twice" }
        dict set out $name $reason
    }
    return $out
}

# ---- what is built ------------------------------------------------------------------
proc clasp::unmet::command_built {name} {
    set cmds [clasp::commands]
    if {![dict exists $cmds $name]} { return 0 }
    set file [dict get $cmds $name]
    return [expr {$file ne "" && [file exists [file join $clasp::root tcl $file]]}]
}

proc clasp::unmet::fault_present {args} {
    set dir [file join $clasp::root tests faults]
    foreach pat $args {
        foreach f [glob -nocomplain -tails -directory $dir *] {
            if {[string match -nocase $pat $f]} { return 1 }
        }
    }
    return 0
}

proc clasp::unmet::file_matches {path re} {
    set p [file join $clasp::root $path]
    if {![file exists $p]} { return 0 }
    return [regexp -line -- $re [clasp::read_file $p]]
}

proc clasp::unmet::tests_match {re} {
    foreach f [glob -nocomplain -directory [file join $clasp::root tests] *.test] {
        if {[regexp -line -- $re [clasp::read_file $f]]} { return 1 }
    }
    return 0
}

# bench_names: the benches tcl/bench.tcl builds (clasp::bench::names); until
# that procedure exists, the temperature-sweep bench alone.
proc clasp::unmet::bench_names {} {
    set file [file join $clasp::root tcl bench.tcl]
    if {[info commands ::clasp::bench::names] eq "" && [file exists $file]} {
        if {[catch {uplevel #0 [list source $file]} err]} {
            clasp::gate_fail "tcl/bench.tcl could not be read: [lindex [split $err \n] 0]"
        }
    }
    if {[info commands ::clasp::bench::names] ne ""} { return [clasp::bench::names] }
    return {tempco}
}

# row_built: a bench row is built when its bench is; the area row when the
# layout command is; a Monte Carlo row when the mc command is.
proc clasp::unmet::row_built {id benches} {
    set r [clasp::spec::row $id]
    switch -- [dict get $r step] {
        bench  { return [expr {[dict get $r bench] in $benches}] }
        layout { return [command_built layout] }
        mc     { return [command_built mc] }
    }
    return 0
}

proc clasp::unmet::not_built_why {id} {
    set r [clasp::spec::row $id]
    switch -- [dict get $r step] {
        bench  { return "not built: no bench '[dict get $r bench]' measures it yet" }
        layout { return "not built: the layout command is not built yet" }
        mc     { return "not built: the mc command is not built yet" }
    }
}

proc clasp::unmet::layout_built {rival} {
    return [expr {$rival in $clasp::rivals_layout}]
}

# row_reason: why row id of rival has no figure in this build when it cannot
# have one: "not built: ..." naming each part that is missing (the bench or
# command that measures the row, the rival's layout, on which the signoff
# measures every row); "" when the row could be measured.
proc clasp::unmet::row_reason {rival id benches} {
    set why {}
    if {![row_built $id $benches]} {
        lappend why [string range [not_built_why $id] [string length "not built: "] end]
    }
    if {![layout_built $rival]} {
        if {[dict get [clasp::spec::row $id] kind] eq "binding"} {
            lappend why "the layout of $rival is not built yet (binding rows are judged post-layout)"
        } else {
            lappend why "the layout of $rival is not built yet (its figures come from its signoff)"
        }
    }
    if {[llength $why] == 0} { return "" }
    return "not built: [join $why {; }]"
}

# reach_text: the end of an unmet row's line: "; unmet" or, for a row that
# every recorded attempt (at least three) missed and whose analysis stands in
# the attempts doc, "; out of reach by analysis and three recorded
# attempts" with the best figure over the attempts and the doc's section.
proc clasp::unmet::reach_text {attempts rv id} {
    if {![dict exists $attempts $rv] || $id ni $clasp::attempts::rows} { return "; unmet" }
    set st [clasp::attempts::row_state [dict get $attempts $rv] $id]
    if {[dict get $st reach] ne "out"} {
        return "; unmet ([dict get $st missed] of [dict size [dict get $attempts $rv attempts]] recorded attempts missed it at schematic level)"
    }
    lassign [dict get $st best] n v c run date
    return "; out of reach by analysis and three recorded attempts: best figure [clasp::spec::figure_text $id $v] (attempt $n, $c), run: $run ($date); docs/$rv-attempts.md, section \"Why row $id is out of reach\""
}

# ---- the command ------------------------------------------------------------------------
proc clasp::cmd::unmet {args} {
    set opts [clasp::getopts args {
        {ledger.arg "" "ledger of rows once met (default ledger/met-rows.csv)"}
        {listed.arg "" "listed misses (default tests/listed-misses.txt)"}
    } "tclsh clasp.tcl unmet ?-ledger FILE? ?-listed FILE?"]
    if {[llength $args] > 0} {
        clasp::usage_error "unmet takes no arguments, got '[join $args]' (usage: tclsh clasp.tcl unmet ?-ledger FILE? ?-listed FILE?)"
    }
    set ledger_path [dict get $opts ledger]
    if {$ledger_path eq ""} { set ledger_path [file join $clasp::root ledger met-rows.csv] }
    set listed_path [dict get $opts listed]
    if {$listed_path eq ""} { set listed_path [file join $clasp::root tests listed-misses.txt] }
    foreach p [list $ledger_path $listed_path] {
        if {![file exists $p]} { clasp::usage_error "missing file: $p" }
    }
    return [clasp::unmet::run $ledger_path $listed_path]
}

proc clasp::unmet::run {ledger_path listed_path} {
    set build [clasp::build_dir]
    set problems {}     ;# each makes the command exit 1
    set benches [bench_names]

    # figures of every rival that is built or has a figures file
    set figs [dict create]
    set bad [dict create]
    set rivals {}
    # the latest signoff of each rival: its steps; a run whose layout checks
    # did not all pass (or that stopped) judges no row
    set signoffs [dict create]
    set unjudged [dict create]
    foreach rv $clasp::rivals_all {
        if {[catch {latest_signoff $build $rv} so]} {
            lappend problems "signoff steps of $rv cannot be read: $so"
            dict set unjudged $rv "its steps file cannot be read"
            continue
        }
        if {$so eq ""} continue
        dict set signoffs $rv $so
        set cf [checks_failing [dict get $so steps]]
        if {![dict get $so complete]} {
            dict set unjudged $rv "the latest signoff stopped ([file tail [dict get $so dir]]: [join $cf {, }])"
        } elseif {[llength $cf]} {
            dict set unjudged $rv "the latest signoff's layout checks did not pass: [join $cf {, }]"
        }
    }
    foreach rv $clasp::rivals_all {
        set path [file join $build $rv signoff figures.csv]
        if {$rv ni $clasp::rivals_built && ![file exists $path]} continue
        lappend rivals $rv
        if {![file exists $path] || [dict exists $unjudged $rv]} continue
        if {[catch {read_figures $path $rv} res]} {
            dict set bad $rv $res
            lappend problems "figures of $rv cannot be read: $res"
        } else {
            dict set figs $rv $res
        }
    }

    # figures the benches measured on each rival's schematic in this build
    set schem [dict create]
    foreach rv $rivals {
        if {[catch {schematic_figures $build $rv} res]} {
            lappend problems "schematic bench figures of $rv cannot be read: $res"
        } else {
            dict set schem $rv $res
        }
    }

    # the design attempts of each drawn rival (docs/<rival>-attempts.md)
    set attempts [dict create]
    foreach rv $clasp::rivals_built {
        if {[catch {clasp::attempts::read $rv} res]} {
            lappend problems "design attempts of $rv cannot be read: $res"
        } else {
            dict set attempts $rv $res
        }
    }

    puts "CLASP unmet list"
    puts "build folder: $build"
    puts ""
    puts "(a) binding rows not met (post-layout, all five corners; the specification's limits)"
    # status of each rival/row: met | missed | undecided | absent | garbled | notbuilt
    set status [dict create]
    set reason [dict create]
    set nlisted 0
    set nmet 0
    foreach rv $rivals {
        foreach id [clasp::spec::rows binding] {
            set head "  $rv row $id [dict get [clasp::spec::row $id] title] ([clasp::spec::limit_text $id])"
            if {[dict exists $bad $rv]} {
                dict set status $rv $id garbled
                puts "$head: figures file cannot be read: [dict get $bad $rv][reach_text $attempts $rv $id]"
                incr nlisted
                continue
            }
            if {[dict exists $unjudged $rv]} {
                dict set status $rv $id unjudged
                dict set reason $rv $id [dict get $unjudged $rv]
                puts "$head: not judged in this build: [dict get $unjudged $rv][reach_text $attempts $rv $id]"
                incr nlisted
                continue
            }
            if {![dict exists $figs $rv $id]} {
                set why [row_reason $rv $id $benches]
                if {$why eq ""} {
                    dict set status $rv $id absent
                    puts "$head: not measured in this build[reach_text $attempts $rv $id]"
                } else {
                    dict set status $rv $id notbuilt
                    dict set reason $rv $id $why
                    set st ""
                    if {[dict exists $schem $rv]} { set st [schematic_text [dict get $schem $rv] $id] }
                    puts "$head: $why$st[reach_text $attempts $rv $id]"
                }
                incr nlisted
                continue
            }
            set table [dict get $figs $rv $id]
            set values [dict create]
            dict for {c d} $table { dict set values $c [dict get $d value] }
            set j [clasp::spec::judge_corners $id $values]
            if {[dict get $j verdict] eq "pass"} {
                dict set status $rv $id met
                incr nmet
                continue
            }
            set wc [dict get $j worst_corner]
            set wv [dict get $j worst_value]
            if {[dict get $j undecided]} {
                dict set status $rv $id undecided
                set why {}
                if {[llength [dict get $j missing]]} { lappend why "no figure at [join [dict get $j missing] {, }]" }
                if {[llength [dict get $j extra]]} { lappend why "figures at corners not the row's: [join [dict get $j extra] {, }]" }
                set line "$head: undecided ([join $why {; }])"
            } else {
                dict set status $rv $id missed
                set line "$head: missed at [join [dict get $j failing] {, }]"
            }
            if {$wc ne ""} {
                set d [dict get $table $wc]
                append line "; best figure of this build [clasp::spec::figure_text $id $wv] (worst corner $wc), run: [dict get $d run] ([dict get $d date])"
            }
            append line [reach_text $attempts $rv $id]
            puts $line
            incr nlisted
        }
    }
    if {[llength $rivals] == 0} { puts "  (no rival is built)" }
    puts "  binding rows met in this build: $nmet; listed above: $nlisted"

    puts ""
    puts "hand analysis against ngspice (size: each quantity within 20 %, the study brief's limit)"
    set uncovered {}
    foreach rv $clasp::rivals_built {
        set path [file join $build $rv size crosscheck.csv]
        set cov [file join $build $rv size coverage.csv]
        if {![file exists $path] && [file exists $cov]} {
            if {[catch {read_coverage $cov $rv} why]} {
                lappend problems "size results of $rv cannot be read: $why"
                puts "  $rv: size results cannot be read: $why"
            } else {
                puts "  $rv: not covered: $why"
                lappend uncovered $rv
            }
            continue
        }
        if {![file exists $path]} {
            puts "  $rv: size not run in this build"
            continue
        }
        if {[catch {read_crosscheck $path $rv} rows]} {
            lappend problems "size results of $rv cannot be read: $rows"
            puts "  $rv: size results cannot be read: $rows"
            continue
        }
        set misses 0
        foreach r $rows {
            lassign $r q hand sim diff verdict run date
            if {$verdict eq "miss"} {
                incr misses
                puts "  $rv $q: hand [format %.4g $hand], ngspice [format %.4g $sim], difference [format %.1f [expr {$diff * 100}]] %: miss (run: $run, $date)"
            }
        }
        if {$misses == 0} { puts "  $rv: every quantity within 20 % (run: [lindex $rows 0 5], [lindex $rows 0 6])" }
    }

    puts ""
    puts "stretch rows (measured and printed, gate nothing)"
    foreach rv $rivals {
        foreach id [clasp::spec::rows stretch] {
            set head "  $rv row $id [dict get [clasp::spec::row $id] title] ([clasp::spec::limit_text $id])"
            if {[dict exists $bad $rv]} { puts "$head: figures file cannot be read"; continue }
            if {![dict exists $figs $rv $id]} {
                set why [row_reason $rv $id $benches]
                set st ""
                if {[dict exists $schem $rv]} { set st [schematic_text [dict get $schem $rv] $id] }
                puts "$head: [expr {$why eq "" ? "not measured in this build" : $why}]$st"
                continue
            }
            set values [dict create]
            dict for {c d} [dict get $figs $rv $id] { dict set values $c [dict get $d value] }
            lassign [clasp::spec::worst_of $id $values] wc wv
            # a corner without a figure (a stretch row voided there, e.g. by a
            # transient-op fallback: its reason stands among the findings)
            set gone {}
            foreach c [clasp::corners_all] { if {![dict exists $values $c]} { lappend gone $c } }
            set note [expr {[llength $gone] ? "; not measured at [join $gone {, }] (see the findings)" : ""}]
            puts "$head: [clasp::spec::figure_text $id $wv] at $wc, [expr {[clasp::spec::judge $id $wv] eq "pass" ? "met" : "missed"}]$note"
        }
    }

    puts ""
    puts "(b) items of the study brief not yet built"
    set nb 0
    foreach c {size bench mc layout signoff compare} {
        if {![command_built $c]} { puts "  command $c: not built"; incr nb }
    }
    foreach rv $clasp::rivals_all {
        if {$rv ni $clasp::rivals_built} {
            puts "  rival $rv: not built"; incr nb
        } elseif {![layout_built $rv]} {
            puts "  layout of $rv: not built"; incr nb
        }
    }
    set titles [clasp::backlog::bench_titles]
    foreach b [clasp::spec::benches] {
        if {$b ni $benches} {
            set t [expr {[dict exists $titles $b] ? [dict get $titles $b] : $b}]
            puts "  bench $b ($t): not built"
            incr nb
        }
    }
    foreach item [clasp::backlog::items] {
        lassign $item kind title test
        if {[catch {namespace eval ::clasp::unmet $test} built] || ![string is boolean -strict $built]} {
            lappend problems "backlog item '$title': its test did not run: $built"
            puts "  $kind: $title: cannot tell (its test failed: $built)"
            incr nb
            continue
        }
        if {!$built} { puts "  $kind: $title: not built"; incr nb }
    }
    foreach rv $uncovered {
        puts "  hand analysis of $rv's cell (size covers the thesis's form only; see above): not built"
        incr nb
    }
    if {$nb == 0} { puts "  (none)" }

    puts ""
    puts "findings of this build's benches (another DC state, a start-up case that does not recover, a figure voided by ngspice's transient-op fallback; each stands here until a design attempt or a repair removes it)"
    set nf 0
    foreach rv $rivals {
        set so [expr {[dict exists $signoffs $rv] ? [dict get $signoffs $rv] : ""}]
        foreach p [findings_paths $build $rv $so] {
            if {[catch {read_findings $p $rv} items]} {
                lappend problems "findings of $rv cannot be read: $items"
                puts "  $rv: findings cannot be read: $items"
                incr nf
                continue
            }
            foreach it $items {
                lassign $it bench view corner condition finding run date
                puts "  $rv $bench ($view), $corner, $condition: $finding (run: $run, $date)"
                incr nf
            }
        }
    }
    if {$nf == 0} { puts "  (none)" }

    puts ""
    puts "(c) listed misses (tests that fail and stay in; they do not fail CI)"
    set listed [read_listed $listed_path]
    if {[dict size $listed] == 0} { puts "  (none)" }
    dict for {name lreason} $listed { puts "  $name: $lreason" }

    puts ""
    puts "ledger of rows once met ([file tail $ledger_path])"
    if {[catch {read_ledger $ledger_path} ledger]} {
        lappend problems "ledger cannot be read: $ledger"
        puts "  FAIL: ledger cannot be read: $ledger"
        set ledger {}
    }
    set lost {}
    foreach entry $ledger {
        lassign $entry rv id date run
        if {[dict exists [ledger_checks] $id]} {
            # a signoff check once clean: the latest run's steps of it
            if {![dict exists $signoffs $rv]} {
                set why "no signoff in this build"
            } else {
                set why ""
                set hit 0
                foreach g [dict get [ledger_checks] $id] {
                    dict for {st vd} [dict get $signoffs $rv steps] {
                        if {[string match $g $st]} {
                            set hit 1
                            if {[lindex $vd 0] ne "pass"} { lappend why "$st [lindex $vd 0]: [lindex $vd 1]" }
                        }
                    }
                }
                set why [join $why "; "]
                if {!$hit} { set why "the latest signoff has no step $id" }
            }
            if {$why eq ""} continue
            puts "  FAIL: $rv signoff check $id was clean on $date (run: $run) and is not in this build: $why"
            lappend lost "$rv check $id"
            continue
        }
        set st [expr {[dict exists $status $rv $id] ? [dict get $status $rv $id] : "absent"}]
        if {$st eq "met"} continue
        if {$st eq "notbuilt"} {
            set why "not measured in this build ([dict get $reason $rv $id])"
        } elseif {$st eq "unjudged"} {
            set why "not judged in this build ([dict get $reason $rv $id])"
        } else {
            set why [dict get {missed "missed in this build" undecided "undecided in this build"
                absent "not measured in this build" garbled "its figures file cannot be read"} $st]
        }
        puts "  FAIL: $rv row $id was met on $date (run: $run) and is $why"
        lappend lost "$rv row $id"
    }
    if {[llength $lost]} {
        lappend problems "rows once met are not met now: [join $lost {, }]"
    } elseif {[llength $ledger]} {
        puts "  every row of the ledger ([llength $ledger]) is still met"
    } else {
        puts "  (no row met yet)"
    }
    if {[llength $problems]} {
        clasp::gate_fail [join $problems {; }]
    }
    return 0
}
