# signoff: the layout of one rival taken through every gate.
#
#   tclsh clasp.tcl signoff <rival> ?-corners {tt ff ss sf fs}?
#
# Steps, each with its own verdict: layout (Magic Tcl, GDS at run time);
# DRC (Magic's full deck, zero errors); extraction (Magic, one process per
# netlist: LVS netlist and a netlist with parasitic capacitance); LVS (netgen
# with the kit's setup, port order seen through a parent cell); every bench
# (tempco, supply, psrr, startup: tcl/bench.tcl) re-run on the extracted
# netlist at every corner; rows 1 to 5 of the specification judged on the
# post-layout figures, the stretch rows s4 and s5 recorded; row 6 (area)
# judged on the bounding box of the layout.
#
# A run in which every step reached a verdict is published to
# <build>/<rival>/signoff (figures.csv, steps.csv, report.md) and its report is
# copied to reports/<rival>-signoff.md and its datasheet to docs/<rival>.md; a run in which a step could not run is
# kept in <build>/<rival>/signoff.failed and overwrites nothing.  The exit code
# is 0 only when every step passed.

foreach f {measure spec bench layout drc drc_klayout gds lvs} {
    source [file join [file dirname [info script]] $f.tcl]
}

namespace eval clasp::signoff {}

proc clasp::cmd::signoff {args} {
    set usage "signoff <rival> ?-corners {tt ff ss sf fs}?"
    if {[llength $args] < 1} { clasp::usage_error "usage: tclsh clasp.tcl $usage" }
    set rival [clasp::rival [lindex $args 0] layout]
    set rest [lrange $args 1 end]
    set opts [clasp::getopts rest {
        {corners.arg {tt ff ss sf fs} "process corners of the post-layout bench"}
    } $usage]
    if {[llength $rest] > 0} { clasp::usage_error "unexpected argument '[lindex $rest 0]' (usage: $usage)" }
    set corners [clasp::corners [dict get $opts corners]]
    foreach tool {xschem magic netgen ngspice klayout} { clasp::need_tool $tool }
    clasp::kit_root

    set run "tclsh clasp.tcl signoff $rival"
    if {$corners ne [clasp::corners_all]} { append run " -corners {$corners}" }
    set final [file join [clasp::build_dir] $rival signoff]
    set stage [clasp::stage_dir $final]
    set res [clasp::signoff::flow $rival $corners $stage $run]
    # every path that names the run's private folder names the folder it is
    # moved to (signoff/, or signoff.failed/ for a run that stopped), in what
    # is printed and in the run's own text files
    set where [expr {[dict get $res complete] ? $final : "$final.failed"}]
    foreach f {steps.csv report.md datasheet.md} {
        set p [file join $stage $f]
        if {[file exists $p]} { clasp::write_file $p [string map [list $stage $where] [clasp::read_file $p]] }
    }
    dict set res failed [string map [list $stage $where] [dict get $res failed]]
    puts [string map [list $stage $where] [dict get $res text]]
    if {[dict get $res complete]} {
        # the run folder of the build: every complete run, clean or not (the
        # unmet list reads its steps and figures)
        clasp::publish $stage $final
        file delete -force $final.failed
        puts "results: $final"
        if {[dict get $res checks_passed]} {
            file mkdir [file join $clasp::root reports]
            file copy -force [file join $final report.md] [file join $clasp::root reports $rival-signoff.md]
            file mkdir [file join $clasp::root docs]
            file copy -force [file join $final datasheet.md] [file join $clasp::root docs $rival.md]
            puts "report: reports/$rival-signoff.md; datasheet: docs/$rival.md"
        } else {
            puts "docs/$rival.md and reports/$rival-signoff.md are left as they were: the layout checks of this run did not all pass ([join [dict get $res checks_failed] {, }])"
        }
    } else {
        file delete -force $final.failed
        file rename -force $stage $final.failed
        set last [expr {[file exists [file join $final steps.csv]] ? "the last complete run is kept in $final" : "no complete run yet"}]
        puts "results of this incomplete run: $final.failed ($last); docs/$rival.md and reports/$rival-signoff.md are left as they were"
    }
    if {![dict get $res passed]} {
        clasp::gate_fail "signoff $rival: [join [dict get $res failed] {, }]"
    }
    return 0
}

# step: runs body (a script in the caller) and records its verdict in the
# caller's `steps` dict: pass, fail (the gate missed) or error (could not run).
proc clasp::signoff::step {name body} {
    upvar 1 steps steps
    set code [catch {uplevel 1 $body} res opts]
    # a body may end with `return {verdict detail}`
    if {$code == 2} { set code 0 }
    if {$code == 0} {
        lassign $res verdict detail
        dict set steps $name [list $verdict $detail]
        return [expr {$verdict eq "pass"}]
    }
    set first [lindex [split $res \n] 0]
    dict set steps $name [list error $first]
    return 0
}

proc clasp::signoff::flow {rival corners stage run} {
    set steps [dict create]
    set date [clasp::today]
    set lay ""; set ext ""; set benches [dict create]

    set rb ""
    step layout {
        set lay [clasp::layout::build $rival [file join $stage layout]]
        list pass [format "%.2f x %.2f um, %.6f mm2" [dict get $lay width_um] [dict get $lay height_um] [dict get $lay area_mm2]]
    }
    # every check below reads the GDS, the file that would go to a foundry:
    # a fresh Magic process reads it back (nothing else) for Magic's DRC and
    # the extraction; KLayout's deck reads the same GDS
    if {$lay ne ""} {
        # KLayout reads the GDS itself: it runs whether or not Magic could
        # read the GDS back
        step "drc klayout" {
            set k [clasp::klayout::drc $rival [dict get $lay gds] [file join $stage drc-klayout]]
            set detail "[dict get $k items] items"
            set cats [lmap c [dict get $k categories] { expr {[lindex $c 1] > 0 ? "[lindex $c 0] ([lindex $c 1])" : [continue]} }]
            if {[llength $cats]} { append detail ": [join $cats {; }]" }
            list [expr {[dict get $k items] == 0 ? "pass" : "fail"}] "$detail (sky130A_mr.drc, feol beol offgrid)"
        }
        step gds {
            set rb [clasp::gds::readback $rival [dict get $lay gds] [file join $stage gds]]
            lassign [dict get $rb bbox] x1 y1 x2 y2
            set detail [format "%s read back: %.2f x %.2f um, ports %s" [file tail [dict get $lay gds]] \
                [expr {$x2 - $x1}] [expr {$y2 - $y1}] [join [lsort -unique [lmap p [dict get $rb ports] {lindex $p 0}]] " "]]
            if {[llength [dict get $rb duplicate_ports]]} {
                append detail "; port labels given more than once: [join [dict get $rb duplicate_ports] {, }]"
            }
            list pass $detail
        }
    }
    if {$rb ne ""} {
        step drc {
            set d [clasp::drc::run $rival [dict get $rb magdir] [file join $stage drc]]
            list [expr {[dict get $d count] == 0 ? "pass" : "fail"}] [clasp::drc::summary $d]
        }
        step extraction {
            set ext [clasp::lvs::extract $rival [dict get $rb magdir] [file join $stage ext] [dict get $lay netlist]]
            list pass "of the GDS read back: [file tail [dict get $ext lvs]], [file tail [dict get $ext pex]], no warning"
        }
    }
    if {$ext ne ""} {
        step lvs {
            set l [clasp::lvs::compare [dict get $ext lvs] [dict get $lay netlist] $rival [file join $stage lvs]]
            if {[dict get $l verdict] eq "pass"} {
                list pass "circuits match uniquely, no property errors, port order equal"
            } else {
                list fail [join [dict get $l reasons] "; "]
            }
        }
        # every bench re-run on the extracted netlist with parasitic capacitance
        foreach b [clasp::bench::names] {
            step "bench $b" {
                set params [clasp::bench::params $b [signoff_bench_options $b]]
                set r [clasp::bench::run_bench $b $rival $rival [dict get $ext pex] $corners \
                    [file join $stage bench $b] $params $run extracted]
                dict set benches $b $r
                list pass "$b on the extracted netlist, [llength $corners] corners"
            }
        }
    }
    # the figures of each row, per corner: row 6 from the layout's bounding
    # box (the whole cell, devices and any capacitor; one figure, the same at
    # every corner of the row), rows 1 to 5 and the stretch rows s4 and s5
    # from the post-layout benches
    set tables [dict create]
    if {$lay ne ""} {
        set area [dict get $lay area_mm2]
        foreach c [dict get [clasp::spec::row 6] corners] { dict set tables 6 $c $area }
    }
    dict for {b r} $benches {
        dict for {row per} [dict get $r rows] { dict set tables $row $per }
    }
    # the layout checks: when one did not pass, no row is judged (the
    # figures come from a layout that is not the one checked clean)
    set checks_failed {}
    foreach s [check_steps] {
        if {![dict exists $steps $s]} {
            lappend checks_failed "$s not run"
        } elseif {[lindex [dict get $steps $s] 0] ne "pass"} {
            lappend checks_failed "$s [lindex [dict get $steps $s] 0]"
        }
    }
    # each binding row is a step; every figure goes to figures.csv
    set figs {}
    foreach row [clasp::spec::rows] {
        if {![dict exists $tables $row]} continue
        set per [dict get $tables $row]
        if {[dict get [clasp::spec::row $row] kind] eq "binding"} {
            step "row $row" {
                if {[llength $checks_failed]} {
                    return [list fail "not judged: the layout checks did not pass ([join $checks_failed {, }])"]
                }
                set j [clasp::spec::judge_corners $row $per]
                set detail "worst [dict get $j worst_corner] [clasp::spec::figure_text $row [dict get $j worst_value]], specification [clasp::spec::limit_text $row]"
                if {$row == 6} { set detail "bounding box $detail" }
                if {[llength [dict get $j failing]]} { append detail "; failing: [join [dict get $j failing] {, }]" }
                if {[dict get $j undecided]} { append detail "; undecided: not every corner of the row was run" }
                list [dict get $j verdict] $detail
            }
        }
        dict for {c v} $per {
            lappend figs [list $rival $row $c $v [dict get [clasp::spec::row $row] unit] \
                [clasp::spec::judge $row $v] $run $date]
        }
    }
    # every step of the flow must have reached a verdict
    set expected [expected_steps]
    set complete 1
    set failed {}
    foreach s $expected {
        if {![dict exists $steps $s]} {
            dict set steps $s [list error "not run: an earlier step could not run"]
        }
        lassign [dict get $steps $s] v d
        if {$v eq "error"} { set complete 0 }
        if {$v ne "pass"} { lappend failed "$s $v" }
    }
    # the steps in the flow's order, whatever order they reached a verdict in
    set ordered [dict create]
    foreach s $expected { dict set ordered $s [dict get $steps $s] }
    set steps $ordered
    write_steps [file join $stage steps.csv] $steps
    write_figures [file join $stage figures.csv] $figs
    set text [text $rival $steps $benches $run $date]
    clasp::write_file [file join $stage report.md] [report $rival $steps $benches $run $date $lay]
    clasp::write_file [file join $stage datasheet.md] [datasheet $rival $figs $benches $run $date $checks_failed]
    return [dict create complete $complete passed [expr {[llength $failed] == 0}] \
        failed $failed steps $steps text $text checks_passed [expr {[llength $checks_failed] == 0}] \
        checks_failed $checks_failed]
}

# check_steps: the steps that check the layout and the runs on it; a row is
# judged only when every one passed, and only such a run rewrites the docs.
proc clasp::signoff::check_steps {} {
    set out [clasp::layout_checks]
    foreach b [clasp::bench::names] { lappend out "bench $b" }
    return $out
}

# expected_steps: every step of a signoff, in order: the layout, its checks,
# one step per bench re-run on the extracted netlist, one per binding row.
proc clasp::signoff::expected_steps {} {
    set out [check_steps]
    foreach row [clasp::spec::rows binding] { lappend out "row $row" }
    return $out
}

# signoff_bench_options: the options each bench runs with in signoff (each
# bench's defaults).
proc clasp::signoff::signoff_bench_options {bench} {
    set d [dict create]
    foreach o [clasp::bench::options $bench] {
        dict set d [lindex [split [lindex $o 0] .] 0] [lindex $o 1]
    }
    return $d
}

proc clasp::signoff::csv_line {fields} {
    package require csv
    return [csv::join $fields]
}

proc clasp::signoff::write_steps {path steps} {
    set lines [list "step,status,detail"]
    dict for {s vd} $steps { lappend lines [csv_line [list $s {*}$vd]] }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::signoff::write_figures {path figs} {
    set lines [list "rival,row,corner,value,unit,verdict,run,date"]
    foreach f $figs {
        if {[string is double -strict [lindex $f 3]]} { lset f 3 [format %.6g [lindex $f 3]] }
        lappend lines [csv_line $f]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::signoff::text {rival steps benches run date} {
    set out "signoff $rival ($run, $date)\n"
    dict for {s vd} $steps {
        lassign $vd v d
        append out [format "  %-14s %-5s %s\n" $s [string toupper $v] $d]
    }
    if {[dict size $benches]} {
        append out "post-layout figures (extracted netlist with parasitic capacitance):\n"
        dict for {b r} $benches { append out [clasp::bench::text $r] }
    }
    return $out
}

proc clasp::signoff::report {rival steps benches run date lay} {
    set out "# $rival signoff report\n\nMade by `$run` on $date. The layout was drawn by layout/$rival.tcl at run time and written to GDS; a fresh Magic process read that GDS back for Magic's full DRC deck and the extraction, KLayout's deck (sky130A_mr.drc) checked the same GDS, and the figures below come from the benches ([join [clasp::bench::names] {, }]) run on the netlist extracted from the GDS read back, with parasitic capacitance.\n\n"
    append out "| step | status | detail |\n|---|---|---|\n"
    dict for {s vd} $steps {
        lassign $vd v d
        append out "| $s | $v | [string map {| /} $d] |\n"
    }
    if {[dict size $benches]} {
        append out "\n## Post-layout figures\n"
        dict for {b r} $benches {
            # each bench's own Markdown table, its title one level down
            set md [clasp::read_file [file join [dict get $r dir] $b.md]]
            append out "\n#[string trimleft $md]"
        }
    }
    append out "\nNot run by this step: the Monte Carlo stretch rows (s1 to s3; the mc command is not built yet, it stands on the unmet list).\n"
    return $out
}

# conditions: a row's conditions as the datasheet prints them.
proc clasp::signoff::conditions {id} {
    set r [clasp::spec::row $id]
    set cond {}
    if {[dict get $r supply] ne ""} { lappend cond "[join [dict get $r supply] ..] V" }
    if {[dict get $r bench] eq "psrr"} {
        lappend cond "VDD [join $clasp::spec::psrr_supplies /] V (the project's), $clasp::spec::psrr_temp C"
    }
    if {[dict get $r temps] ne ""} {
        lappend cond "[join [dict get $r temps] [expr {[dict get $r temp_kind] eq "points" ? " and " : ".."}]] C"
    }
    if {[dict get $r freq] ne ""} {
        lappend cond [expr {[dict get $r freq] == 0 ? "read at $clasp::spec::psrr_dc_freq Hz" : "[dict get $r freq] Hz"}]
    }
    if {[dict get $r load] ne ""} { lappend cond "load [dict get $r load] F" }
    if {[dict get $r bench] eq "startup"} {
        lappend cond "load [clasp::spec::startup_load] F (row 4's), final value the regulating state (continuation from 1.8 V)"
    }
    if {[llength [dict get $r corners]]} { lappend cond [join [dict get $r corners] /] }
    return [join $cond {, }]
}

# datasheet: one table per rival, Parameter / conditions / Min, Typ, Max
# limit / value / status, from this run's post-layout figures; each row that
# this run did not measure says why.
proc clasp::signoff::datasheet {rival figs benches run date {checks_failed {}}} {
    set out "# $rival datasheet\n\nFigures from `$run` on $date: post-layout (netlist extracted from the GDS read back, with parasitic capacitance), each at the worst of the corners named. Limits are the specification's (CLASP study brief, binding and stretch rows of the specification).\n\n"
    if {[llength $checks_failed]} {
        append out "This run's layout checks did not all pass ([join $checks_failed {, }]): no row is judged, and no figure below is a verdict.\n\n"
    }
    append out "| Parameter | Conditions | Min | Typ | Max | Value | Status |\n|---|---|---|---|---|---|---|\n"
    if {[dict exists $benches tempco figures tt]} {
        set v [dict get $benches tempco figures tt vref_27]
        append out [format "| VREF | 27 C, %s V, tt | | | | %.4f V | no limit (reported) |\n" \
            [lindex [clasp::bench::tempco_supplies] 0] $v]
    }
    foreach id [clasp::spec::rows] {
        set r [clasp::spec::row $id]
        set lim "[dict get $r limit] [dict get $r unit]"
        lassign [expr {[dict get $r sense] eq "min" ? [list $lim ""] : [list "" $lim]}] mn mx
        set per [dict create]
        foreach f $figs {
            if {[lindex $f 1] eq $id} { dict set per [lindex $f 2] [lindex $f 3] }
        }
        set title [dict get $r title]
        if {[dict get $r kind] eq "stretch"} { append title " (stretch)" }
        if {[dict size $per] == 0} {
            set value "not measured"
            set status [expr {[dict get $r kind] eq "stretch" ? "not measured (stretch row: gates nothing)" : "unmet: not measured by this run"}]
        } else {
            set j [clasp::spec::judge_table $id $per]
            set value [clasp::spec::figure_text $id [dict get $j worst_value]]
            if {[llength [lsort -unique [dict values $per]]] > 1} { append value " ([dict get $j worst_corner])" }
            set status [expr {[dict get $j verdict] eq "pass" ? "met" : "missed"}]
            if {[llength $checks_failed]} { set status "not judged: the layout checks did not pass" }
            if {[dict get $r kind] eq "stretch"} { append status " (stretch row: gates nothing)" }
        }
        append out "| $title | [conditions $id] | $mn | | $mx | $value | $status |\n"
    }
    append out "\nRows not measured by this run stand on the unmet list (`tclsh clasp.tcl unmet`) with the reason: the Monte Carlo rows' command (mc) is not built yet.\n"
    return $out
}
