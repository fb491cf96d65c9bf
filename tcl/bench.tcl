# bench: xschem test benches netlisted in batch and run by ngspice on the
# kit's combined sky130.lib.spice, one ngspice process (one model load, one
# thread) per corner (per corner and temperature for start-up), at most
# CLASP_JOBS (default 5) at once.
#
#   tclsh clasp.tcl bench <rival> <bench> ?-corners {tt ff ss sf fs}? ?options?
#   tclsh clasp.tcl bench <name> <bench> -dut FILE ?-cell CELL? ?-corners ...? ?options?
#   tclsh clasp.tcl bench <name> <bench> -sch FILE.sch ?-cell CELL? ?-corners ...? ?options?
#
# Benches: tempco (rows 1 and 2), supply (row 3, stretch row s4), psrr (row
# 4, stretch row s5), startup (row 5, with the equilibrium proof); each is
# xschem/tb_<bench>.sch.  Every bench instantiates xschem/dut.sym, whose
# netlist is `.include dut.spice`: CLASP writes dut.spice for each run as a
# wrapper `.subckt dut VDD VREF VSS` around the cell under test, so one bench
# runs a rival's schematic view (netlisted from xschem/<rival>.sch), its
# extracted view (from signoff) or a netlist of the user's own (-dut FILE,
# -cell CELL, schematic view only; or an xschem schematic of the user's
# own, -sch FILE.sch, netlisted in batch like a rival's, e.g. a design
# attempt), always with the port order VDD VREF VSS.
#
# Results go to <build>/<name>/bench/<bench>/<view> (view: schematic for a
# rival or -sch, dut for -dut): figures.csv (the bench's figures and ngspice's own
# .meas of the same runs), rows.csv (each row the bench measures, per
# corner, judged against the specification) and <bench>.md.  A run that
# cannot complete is kept in <view>.failed and overwrites nothing.  The exit
# code is 0 when the bench ran and every figure was read; the rows' verdicts
# are printed (the rows gate the design post-layout, in signoff).

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spec.tcl]
if {[info commands ::clasp::lvs::subckts] eq ""} {
    source [file join [file dirname [info script]] lvs.tcl]
}

namespace eval clasp::bench {}

# The benches, in the order of the rows they measure.
proc clasp::bench::names {} { return {tempco supply psrr startup} }

foreach clasp::bench::f {bench_supply bench_psrr bench_startup} {
    source [file join [file dirname [info script]] $clasp::bench::f.tcl]
}

# The temperature sweep and supplies of rows 1 and 2, taken from the
# specification (tcl/spec.tcl): row 2 at its supply, row 1 at its own.
proc clasp::bench::tempco_range {} {
    set t1 [dict get [clasp::spec::row 1] temps]
    set t2 [dict get [clasp::spec::row 2] temps]
    if {$t1 ne $t2} { error "rows 1 and 2 have different temperature ranges: $t1, $t2" }
    return $t2
}
proc clasp::bench::tempco_supplies {} {
    return [list [dict get [clasp::spec::row 2] supply] [dict get [clasp::spec::row 1] supply]]
}

# options of each bench beside -corners, -dut and -cell (clasp::getopts form)
proc clasp::bench::options {bench} {
    switch -- $bench {
        tempco {
            return {
                {tstep.arg 5 "temperature step, degC"}
                {order.arg up "sweep order: up (-40 to 125) or down (125 to -40)"}
            }
        }
        supply  { return [supply::options] }
        psrr    { return [psrr::options] }
        startup { return [startup::options] }
    }
    error "no bench $bench"
}

proc clasp::bench::usage {} {
    return "bench <rival> <bench> ?-corners {tt ff ss sf fs}? ?options? | bench <name> <bench> -dut FILE|-sch FILE.sch ?-cell CELL? ?options? (benches: [join [names] {, }]; tempco: -tstep 5 -order up|down; supply: -vstep 0.01 -order up|down; psrr: -ppd 10; startup: -tmax 0.5u)"
}

proc clasp::cmd::bench {args} {
    set usage [clasp::bench::usage]
    if {[llength $args] < 2} { clasp::usage_error "usage: tclsh clasp.tcl $usage" }
    set name [lindex $args 0]
    set bench [lindex $args 1]
    if {$bench ni [clasp::bench::names]} {
        clasp::usage_error "unknown bench '$bench' (known: [join [clasp::bench::names] {, }])"
    }
    set rest [lrange $args 2 end]
    set optlist [list \
        {corners.arg {tt ff ss sf fs} "process corners"} \
        {dut.arg "" "SPICE netlist of a reference of the user's own (schematic view)"} \
        {sch.arg "" "xschem schematic of a reference of the user's own (netlisted in batch)"} \
        {cell.arg "" "its subcircuit, ports VDD VREF VSS (default: the name)"} \
        {*}[clasp::bench::options $bench]]
    set opts [clasp::getopts rest $optlist $usage]
    if {[llength $rest] > 0} { clasp::usage_error "unexpected argument '[lindex $rest 0]' (usage: $usage)" }
    set corners [clasp::corners [dict get $opts corners]]
    set params [clasp::bench::params $bench $opts]
    set dutfile [dict get $opts dut]
    set schfile [dict get $opts sch]
    set cell [dict get $opts cell]
    if {$dutfile ne "" && $schfile ne ""} { clasp::usage_error "give -dut FILE or -sch FILE, not both" }
    if {$schfile ne ""} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            clasp::usage_error "bad name '$name' (letters, digits and _, a letter first)"
        }
        if {![file isfile $schfile] || [file extension $schfile] ne ".sch"} {
            clasp::usage_error "missing file: $schfile (an xschem .sch)"
        }
        set schfile [file normalize $schfile]
        if {$cell eq ""} { set cell [file rootname [file tail $schfile]] }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} { clasp::usage_error "bad cell name '$cell'" }
        set view schematic
    } elseif {$dutfile eq ""} {
        if {$cell ne ""} { clasp::usage_error "-cell needs -dut FILE or -sch FILE" }
        set rival [clasp::rival $name]
        set cell $rival
        set view schematic
    } else {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            clasp::usage_error "bad name '$name' (letters, digits and _, a letter first)"
        }
        if {![file isfile $dutfile]} { clasp::usage_error "missing file: $dutfile" }
        set dutfile [file normalize $dutfile]
        if {$cell eq ""} { set cell $name }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} { clasp::usage_error "bad cell name '$cell'" }
        # a netlist without the cell, or with other ports, is bad input:
        # refused before any folder is made
        if {[catch {clasp::bench::check_cell $cell $dutfile} msg]} { clasp::usage_error $msg }
        set view dut
    }
    clasp::need_tool ngspice
    clasp::need_tool xschem
    clasp::kit_root

    set run "tclsh clasp.tcl bench $name $bench"
    if {$view eq "dut"} { append run " -dut [file tail $dutfile] -cell $cell" }
    if {$schfile ne ""} {
        append run " -sch [string map [list $clasp::root/ {}] $schfile]"
        if {$cell ne [file rootname [file tail $schfile]]} { append run " -cell $cell" }
    }
    append run " -corners {$corners}[dict get $params run]"
    set final [file join [clasp::build_dir] $name bench $bench $view]
    set stage [clasp::stage_dir $final]
    set code [catch {
        if {$schfile ne ""} {
            # the schematic's folder joins xschem's library path (its symbols)
            set dutfile [clasp::xschem_netlist $schfile [file join $stage netlist] $cell.spice sim]
        } elseif {$view eq "schematic"} {
            set dutfile [clasp::xschem_netlist [file join $clasp::root xschem $name.sch] \
                [file join $stage netlist] $name.spice sim]
        }
        clasp::bench::run_bench $bench $name $cell $dutfile $corners $stage $params $run $view
    } res opts2]
    if {$code} {
        # keep the failed run's folder for reading, beside the last good one;
        # every path of the message names the folder as it is after the run
        file delete -force $final.failed
        file rename -force $stage $final.failed
        set res [string map [list $stage $final.failed] $res]
        if {[dict get $opts2 -errorcode] ne "NONE" && [lrange [dict get $opts2 -errorcode] 0 1] eq {CLASP GATE}} {
            set last [expr {[file exists $final] ? "the last complete run is kept in $final" : "no complete run yet"}]
            clasp::gate_fail "$res (this run: $final.failed; $last)"
        }
        return -options $opts2 $res
    }
    clasp::publish $stage $final
    puts [clasp::bench::text $res]
    puts "figures: [file join $final figures.csv]"
    puts "rows:    [file join $final rows.csv]"
    puts "table:   [file join $final $bench.md]"
    return 0
}

# params: a bench's validated options as a dict, with "run": the options as
# they are written into the run's command line.
proc clasp::bench::params {bench opts} {
    switch -- $bench {
        tempco {
            set sweep [sweep [dict get $opts tstep] [dict get $opts order]]
            dict set sweep run " -tstep [dict get $sweep step] -order [dict get $sweep order]"
            return $sweep
        }
        supply  { return [supply::params $opts] }
        psrr    { return [psrr::params $opts] }
        startup { return [startup::params $opts] }
    }
}

# run_bench: one bench on the cell `cell` of netlist dut, results in outdir;
# returns the bench's result dict (rival, bench, corners, figures, rows, run,
# date, dut, findings, ...).  rows.csv, findings.csv and <bench>.md are
# written for every bench.  view: schematic (a rival's or -sch), dut (-dut)
# or extracted (signoff), written into findings.csv.
proc clasp::bench::run_bench {bench name cell dut corners outdir params run {view schematic}} {
    if {$bench eq "tempco"} {
        set res [tempco $name $corners $dut $outdir $params $run $cell]
    } else {
        set res [${bench}::run $name $cell $dut $corners $outdir $params $run]
    }
    dict set res bench $bench
    dict set res dir $outdir
    dict set res view $view
    if {![dict exists $res findings]} { dict set res findings {} }
    write_rows [file join $outdir rows.csv] $res
    write_findings [file join $outdir findings.csv] $res [dict get $res findings]
    return $res
}

# sweep: validated temperature sweep -40..125 degC; the step must divide the
# span so that both ends are points of the sweep.
proc clasp::bench::sweep {step order} {
    clasp::number -tstep $step 0.1 165
    lassign [tempco_range] t0 t1
    set n [expr {($t1 - $t0) / double($step)}]
    if {abs($n - round($n)) > 1e-9} {
        clasp::usage_error "-tstep $step does not divide the span $t0..$t1 degC"
    }
    switch -- $order {
        up   { set start $t0; set stop $t1; set signed $step }
        down { set start $t1; set stop $t0; set signed [expr {-$step}] }
        default { clasp::usage_error "bad -order '$order' (up or down)" }
    }
    return [dict create step $step order $order start $start stop $stop signed $signed \
        points [expr {int(round($n)) + 1}]]
}

# ---- the device under test -----------------------------------------------------
# check_cell: the netlist must define .subckt <cell> with the ports VDD VREF
# VSS in that order (the bench's port order).  Returns the subcircuit
# (clasp::lvs::subckts form: ports, cards).
proc clasp::bench::check_cell {cell dut} {
    if {![file isfile $dut]} { clasp::gate_fail "missing DUT netlist: $dut" }
    if {[catch {clasp::lvs::subckts [clasp::read_file $dut]} subs]} {
        clasp::gate_fail "DUT netlist $dut cannot be read: [lindex [split $subs \n] 0]"
    }
    set found ""
    dict for {n d} $subs { if {[string equal -nocase $n $cell]} { set found $n } }
    if {$found eq ""} { clasp::gate_fail "DUT netlist $dut has no .subckt $cell" }
    set ports [string toupper [join [dict get $subs $found ports]]]
    if {$ports ne "VDD VREF VSS"} {
        clasp::gate_fail "DUT netlist $dut has ports '$ports', the bench needs 'VDD VREF VSS'"
    }
    return [dict get $subs $found]
}
proc clasp::bench::check_dut {rival dut} { check_cell $rival $dut; return }

# dut_files: writes into folder dir the cell's netlist (cell.spice, a copy of
# dut) and the wrapper dut.spice that the bench's dut.sym includes.
proc clasp::bench::dut_files {cell dut dir} {
    file copy -force $dut [file join $dir cell.spice]
    clasp::write_file [file join $dir dut.spice] \
"* device under test of this run: cell $cell of [file tail $dut] (copied to cell.spice)
.include cell.spice
.subckt dut VDD VREF VSS
xcell VDD VREF VSS $cell
.ends dut
"
}

# spice_params: .param and .csparam lines (the control block reads the
# latter as vectors) for a dict name -> value.
proc clasp::bench::spice_params {d} {
    set out ""
    dict for {k v} $d { append out ".param $k=$v\n.csparam $k=$k\n" }
    return $out
}

# prepare_jobs: one run folder per job.  jobs: list of {name corner files}
# where files is a dict filename -> text; each folder gets the bench netlist,
# the cell and its wrapper, the corner's model lines and a .spiceinit.
# Returns the flat list run_parallel takes.
proc clasp::bench::prepare_jobs {bench cell dut outdir jobs} {
    set ngspice [clasp::need_tool ngspice]
    set tb [clasp::xschem_netlist [file join $clasp::root xschem tb_$bench.sch] \
        [file join $outdir netlist] tb_$bench.spice top]
    set out {}
    foreach j $jobs {
        lassign $j name corner files
        set d [file join $outdir $name]
        file mkdir $d
        file copy -force $tb [file join $d tb_$bench.spice]
        dut_files $cell $dut $d
        clasp::write_file [file join $d corner.spice] [clasp::model_lines $corner]
        dict for {fn text} $files { clasp::write_file [file join $d $fn] $text }
        clasp::spiceinit $d
        lappend out $name [list $ngspice -b tb_$bench.spice] $d
    }
    return $out
}

# run_per_corner: the part that the benches with one ngspice run per corner
# (supply, psrr) share: runs the jobs (one per corner, named by the corner),
# reads each corner with <bench>::corner_figures, takes each row's figure
# per corner from the key rowkeys names ({row key ...}), and writes
# figures.csv and <bench>.md with the bench's own writers.  Returns the
# result dict.
proc clasp::bench::run_per_corner {bench rival cell dut corners outdir params run jobs rowkeys} {
    set codes [run_parallel [prepare_jobs $bench $cell $dut $outdir $jobs]]
    set figs [dict create]
    foreach c $corners {
        dict set figs $c [${bench}::corner_figures [file join $outdir $c] [dict get $codes $c] $params]
    }
    set rows [dict create]
    foreach {row key} $rowkeys {
        foreach c $corners { dict set rows $row $c [dict get $figs $c $key] }
    }
    set res [dict create rival $rival cell $cell bench $bench corners $corners figures $figs \
        rows $rows run $run date [clasp::today] dut $dut params $params]
    ${bench}::write_csv [file join $outdir figures.csv] $res
    clasp::write_file [file join $outdir $bench.md] [${bench}::table_md $res]
    return $res
}

# finished: the log of one job must exist, hold the bench's end mark, and
# ngspice must have exited 0 without falling back to a transient op;
# returns the log text.
proc clasp::bench::finished {dir code what} {
    set logf [file join $dir ngspice.log]
    if {![file exists $logf]} { clasp::gate_fail "$what: ngspice wrote no log" }
    set log [clasp::read_file $logf]
    if {$code != 0 || ![string match *CLASP-BENCH-DONE* $log]} {
        clasp::gate_fail "$what: ngspice did not finish the bench (exit $code, see $logf)"
    }
    # When gmin and source stepping both fail, ngspice falls back to a
    # "transient op" and carries on: that point is not a solution of the
    # circuit's DC equations, and no figure may rest on it.
    if {[string match "*Transient op started*" $log]} {
        clasp::gate_fail "$what: ngspice found no operating point by its DC methods and fell back to a transient op (see $logf)"
    }
    return $log
}

# read_columns: an ngspice wrdata file with ncol columns a line, every
# value a finite number; returns a list of rows (each a list of numbers).
proc clasp::bench::read_columns {path ncol} {
    set text [clasp::read_file $path]
    set rows {}
    set n 0
    foreach line [split [string trim $text] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $ncol} { clasp::gate_fail "[file tail $path] line $n: unparsed line '$line'" }
        foreach v $f {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                clasp::gate_fail "[file tail $path] line $n: unparsed value '$v'"
            }
        }
        lappend rows $f
    }
    if {[llength $rows] == 0} { clasp::gate_fail "[file tail $path]: no data" }
    return $rows
}

# need_meas: the values of the named CLASP-MEAS entries of a log ("key name"
# pairs); a missing one fails.
proc clasp::bench::need_meas {meas keys what} {
    set out {}
    foreach k $keys {
        if {![dict exists $meas $k]} { clasp::gate_fail "$what: ngspice .meas '$k' missing" }
        lappend out [dict get $meas $k]
    }
    return $out
}

# ---- findings ------------------------------------------------------------------
# A finding is what a bench saw that gates no row but must stand on the unmet
# list until a design attempt or a repair removes it: another DC state at a
# sweep point, a start-up case that does not recover, a figure voided by
# ngspice's transient-op fallback.  Every bench writes findings.csv (the
# header alone when it found nothing); `tclsh clasp.tcl unmet` prints each
# line of each rival's schematic benches and of its latest signoff's benches.
namespace eval clasp::bench {
    variable findings_header {rival bench view corner condition finding run date}
}

# write_findings: findings.csv of a bench run.  items: a list of dicts with
# the keys corner, condition (e.g. "-40 C, brown-out to 0 V" or "VDD 0.34 V")
# and finding (one sentence).  view: schematic, extracted or dut.
proc clasp::bench::write_findings {path res items} {
    package require csv
    variable findings_header
    set lines [list [join $findings_header ,]]
    set view [expr {[dict exists $res view] ? [dict get $res view] : "schematic"}]
    foreach it $items {
        foreach k {corner condition finding} {
            if {![dict exists $it $k] || [string trim [dict get $it $k]] eq ""} {
                error "write_findings: a finding without its $k: $it"
            }
        }
        lappend lines [csv::join [list [dict get $res rival] [dict get $res bench] $view \
            [dict get $it corner] [dict get $it condition] [dict get $it finding] \
            [dict get $res run] [dict get $res date]]]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

# ---- rows ----------------------------------------------------------------------
# rows_of: the rows a bench measures, in the specification's order.
proc clasp::bench::rows_of {bench} {
    set out {}
    foreach id [clasp::spec::rows] {
        if {[dict get [clasp::spec::row $id] bench] eq $bench} { lappend out $id }
    }
    return $out
}

# write_rows: rows.csv of a bench run: one line per row and corner, in the
# format of the sign-off's figures file (rival,row,corner,value,unit,
# verdict,run,date).
proc clasp::bench::write_rows {path res} {
    package require csv
    set lines [list "rival,row,corner,value,unit,verdict,run,date"]
    dict for {id per} [dict get $res rows] {
        dict for {c v} $per {
            set shown [expr {[string is double -strict $v] ? [format %.6g $v] : $v}]
            lappend lines [csv::join [list [dict get $res rival] $id $c $shown \
                [dict get [clasp::spec::row $id] unit] [clasp::spec::judge $id $v] \
                [dict get $res run] [dict get $res date]]]
        }
    }
    clasp::write_file $path "[join $lines \n]\n"
}

# rows_text: each row of a result, its worst corner and verdict.
proc clasp::bench::rows_text {res} {
    set out ""
    dict for {id per} [dict get $res rows] {
        set r [clasp::spec::row $id]
        set j [clasp::spec::judge_table $id $per]
        set v [verdict_text $j]
        if {[dict get $r kind] eq "stretch"} { append v " (stretch row: gates nothing)" }
        append out "row $id ([dict get $r title]): worst corner [dict get $j worst_corner], [clasp::spec::figure_text $id [dict get $j worst_value]]; specification: [clasp::spec::limit_text $id]; $v\n"
    }
    return $out
}

proc clasp::bench::rows_md {res} {
    set out "| row | worst corner | worst figure | specification | status |\n|---|---|---|---|---|\n"
    dict for {id per} [dict get $res rows] {
        set r [clasp::spec::row $id]
        set j [clasp::spec::judge_table $id $per]
        set title [dict get $r title]
        if {[dict get $r kind] eq "stretch"} { append title " (stretch)" }
        append out "| $title | [dict get $j worst_corner] | [clasp::spec::figure_text $id [dict get $j worst_value]] | [clasp::spec::limit_text $id] | [verdict_text $j] |\n"
    }
    return $out
}

# text: what `bench` prints for a result.
proc clasp::bench::text {res} {
    if {[dict get $res bench] eq "tempco"} { return [table_text $res] }
    return [[dict get $res bench]::table_text $res]
}

# tempco: runs the tempco bench at each corner on cell `cell` (default: the
# rival's name) of the DUT netlist dut, in folder outdir; returns a dict with
# per-corner figures and writes figures.csv and tempco.md into outdir.
proc clasp::bench::tempco {rival corners dut outdir sweep run {cell ""}} {
    if {$cell eq ""} { set cell $rival }
    check_cell $cell $dut
    lassign [tempco_supplies] vdd_tc vdd_current
    set jobs {}
    foreach c $corners {
        set sw [spice_params [dict create tsweep_start [dict get $sweep start] tsweep_stop [dict get $sweep stop] \
            tsweep_step [dict get $sweep signed] vdd_tc $vdd_tc vdd_current $vdd_current]]
        lappend jobs [list $c $c [dict create sweep.spice $sw]]
    }
    set codes [run_parallel [prepare_jobs tempco $cell $dut $outdir $jobs]]
    set figs [dict create]
    foreach c $corners {
        dict set figs $c [corner_figures [file join $outdir $c] [dict get $codes $c] $sweep]
    }
    set res [dict create rival $rival corners $corners figures $figs run $run \
        date [clasp::today] dut $dut sweep $sweep cell $cell bench tempco]
    dict set res worst [worst_rows $figs]
    set rows [dict create]
    foreach {row key} {1 isup_max 2 tc_ppm} {
        dict for {c f} $figs { dict set rows $row $c [dict get $f $key] }
    }
    dict set res rows $rows
    write_csv [file join $outdir figures.csv] $res
    clasp::write_file [file join $outdir tempco.md] [table_md $res]
    return $res
}

# run_parallel: jobs is a flat list {name cmdline dir ...}; at most
# CLASP_JOBS (default 5) run at once; returns dict name -> exit code.
proc clasp::bench::run_parallel {jobs} {
    set limit 5
    if {[info exists ::env(CLASP_JOBS)] && [string is integer -strict $::env(CLASP_JOBS)]
        && $::env(CLASP_JOBS) > 0} { set limit $::env(CLASP_JOBS) }
    set timeout [auto_execok timeout]
    set pending $jobs
    set running {}
    set codes [dict create]
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $pending] > 0 && [llength $running] / 2 < $limit} {
            set pending [lassign $pending name cmd dir]
            set here [pwd]
            cd $dir
            set full $cmd
            if {$timeout ne ""} { set full [list {*}$timeout 900 {*}$cmd] }
            set chan [open "|$full >& ngspice.log" w]
            cd $here
            lappend running $name $chan
        }
        # wait for the oldest running job (all of them run meanwhile)
        set running [lassign $running name chan]
        if {[catch {close $chan} msg opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} {
                dict set codes $name [lindex $ec 2]
            } else {
                dict set codes $name 127
            }
        } else {
            dict set codes $name 0
        }
    }
    return $codes
}

# read_wrdata: ngspice wrdata file of the tempco bench: each line holds
# "temp v(vref) temp isup"; every line must parse.
proc clasp::bench::read_wrdata {path npoints} {
    set text [clasp::read_file $path]
    set temps {}; set vref {}; set isup {}
    set n 0
    foreach line [split [string trim $text] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 4} { clasp::gate_fail "[file tail $path] line $n: unparsed line '$line'" }
        foreach v $f {
            if {![string is double -strict $v]} { clasp::gate_fail "[file tail $path] line $n: unparsed value '$v'" }
        }
        lassign $f t v t2 i
        if {$t != $t2} { clasp::gate_fail "[file tail $path] line $n: two sweep values differ" }
        lappend temps $t; lappend vref $v; lappend isup $i
    }
    if {[llength $temps] != $npoints} {
        clasp::gate_fail "[file tail $path]: [llength $temps] points, the sweep has $npoints"
    }
    return [list $temps $vref $isup]
}

# vref_within: every VREF of a sweep must lie between the rails (within
# 10 mV): a point outside is one ngspice did not converge on (seen: -1788 V
# at one temperature of a DC sweep whose .op at that temperature gives
# 0.708 V), never a figure.  xs: the sweep values, for the message.
proc clasp::bench::vref_within {vrefs vdd what xs} {
    foreach v $vrefs x $xs {
        if {$v < -0.01 || $v > $vdd + 0.01} {
            clasp::gate_fail "$what: VREF $v V at $x lies outside the rails 0..$vdd V (a point ngspice did not converge on)"
        }
    }
}

# read_meas: the CLASP-MEAS lines of an ngspice log: dict "1v2 name" -> value.
proc clasp::bench::read_meas {log} {
    set m [dict create]
    foreach line [split $log \n] {
        if {[regexp {^CLASP-MEAS\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> sup name val]} {
            if {![string is double -strict $val] || [string match -nocase *nan* $val]
                || [string match -nocase *inf* $val]} {
                clasp::gate_fail "ngspice .meas $sup $name is '$val'"
            }
            dict set m "$sup $name" $val
        }
    }
    return $m
}

# corner_figures: reads one corner's run folder and computes the figures:
# VREF at 27 degC and the box-method coefficient at the supply of row 2,
# the greatest supply current at the supply of row 1 over the sweep; keeps
# ngspice's own .meas of the same runs for the tests to compare.
proc clasp::bench::corner_figures {dir code sweep} {
    set c [file tail $dir]
    set log [finished $dir $code "corner $c"]
    set n [dict get $sweep points]
    lassign [read_wrdata [file join $dir tempco_1v2.txt] $n] t12 v12 i12
    lassign [read_wrdata [file join $dir tempco_1v8.txt] $n] t18 v18 i18
    lassign [tempco_supplies] vdd_tc vdd_current
    vref_within $v12 $vdd_tc "corner $c, [file tail $dir]/tempco_1v2.txt" $t12
    vref_within $v18 $vdd_current "corner $c, [file tail $dir]/tempco_1v8.txt" $t18
    lassign [tempco_range] t0 t1
    set box [clasp::measure::box_tc $t12 $v12 $t0 $t1 27]
    set imax [clasp::measure::greatest $i18]
    set meas [read_meas $log]
    foreach k {{1v2 tc_ppm} {1v2 vref_27} {1v2 vref_max} {1v2 vref_min} {1v8 isup_max}} {
        if {![dict exists $meas $k]} { clasp::gate_fail "corner $c: ngspice .meas '$k' missing" }
    }
    return [dict create \
        vref_27 [dict get $box vnom] tc_ppm [dict get $box tc_ppm] \
        vref_max [dict get $box vmax] vref_min [dict get $box vmin] \
        isup_max $imax \
        meas_tc_ppm [dict get $meas {1v2 tc_ppm}] meas_vref_27 [dict get $meas {1v2 vref_27}] \
        meas_vref_max [dict get $meas {1v2 vref_max}] meas_vref_min [dict get $meas {1v2 vref_min}] \
        meas_isup_max [dict get $meas {1v8 isup_max}] points $n]
}

# worst_rows: the worst corner for rows 1 (greatest current) and 2 (greatest
# coefficient), each by the row's sense in the specification.
proc clasp::bench::worst_rows {figs} {
    set out [dict create]
    foreach {row key} {1 isup_max 2 tc_ppm} {
        set per [dict create]
        dict for {c f} $figs { dict set per $c [dict get $f $key] }
        dict set out $row [clasp::measure::worst $per [dict get [clasp::spec::row $row] sense]]
    }
    return $out
}

proc clasp::bench::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,vref_27_v,tc_ppm,isup_max_a,meas_vref_27_v,meas_tc_ppm,meas_isup_max_a,points,order,run,date"]
    dict for {c f} [dict get $res figures] {
        lappend lines [csv::join [list [dict get $res rival] $c \
            [format %.6g [dict get $f vref_27]] [format %.6g [dict get $f tc_ppm]] \
            [format %.6g [dict get $f isup_max]] [dict get $f meas_vref_27] \
            [dict get $f meas_tc_ppm] [dict get $f meas_isup_max] [dict get $f points] \
            [dict get $res sweep order] [dict get $res run] [dict get $res date]]]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::bench::rows_status {res} {
    set out [dict create]
    foreach {row key} {1 isup_max 2 tc_ppm} {
        set per [dict create]
        dict for {c f} [dict get $res figures] { dict set per $c [dict get $f $key] }
        dict set out $row [clasp::spec::judge_corners $row $per]
    }
    return $out
}

# verdict_text: a row's verdict, saying when it is undecided (a corner of the
# row was not run).
proc clasp::bench::verdict_text {j} {
    set v [dict get $j verdict]
    if {[dict get $j undecided]} { append v " (undecided: corners [join [dict get $j missing] {, }] not run)" }
    return $v
}

proc clasp::bench::fmt_current {a} { return [format "%.4g nA" [expr {$a * 1e9}]] }

proc clasp::bench::table_text {res} {
    set out "tempco bench, [dict get $res rival] ([dict get $res run], [dict get $res date])\n"
    lassign [tempco_supplies] v2 v1
    append out [format "%-6s %12s %16s %20s\n" corner "VREF(27C)" "TC ${v2}V ppm/C" "I(${v1}V) max"]
    dict for {c f} [dict get $res figures] {
        append out [format "%-6s %10.4f V %16.1f %20s\n" $c [dict get $f vref_27] \
            [dict get $f tc_ppm] [fmt_current [dict get $f isup_max]]]
    }
    set status [rows_status $res]
    foreach row {1 2} {
        set r [clasp::spec::row $row]
        lassign [dict get $res worst $row] wc wv
        set shown [expr {$row == 1 ? [fmt_current $wv] : [format "%.1f ppm/C" $wv]}]
        set v [verdict_text [dict get $status $row]]
        append out "row $row ([dict get $r title]): worst corner $wc, $shown; specification: [clasp::spec::limit_text $row]; $v\n"
    }
    return $out
}

# corner_table_md: the per-corner figures as a Markdown table.
proc clasp::bench::corner_table_md {res} {
    lassign [tempco_supplies] v2 v1
    set out "| corner | VREF at 27 C (V) | box TC at $v2 V (ppm/C) | greatest I at $v1 V (nA) |\n|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        append out [format "| %s | %.4f | %.1f | %.4g |\n" $c [dict get $f vref_27] [dict get $f tc_ppm] [expr {[dict get $f isup_max]*1e9}]]
    }
    return $out
}

proc clasp::bench::table_md {res} {
    set out "# [dict get $res rival] tempco bench\n\nRun: `[dict get $res run]` on [dict get $res date]; DUT netlist `[file tail [dict get $res dut]]`.\n\n"
    append out [corner_table_md $res]
    set status [rows_status $res]
    append out "\n| row | worst corner | worst figure | specification | status |\n|---|---|---|---|---|\n"
    foreach row {1 2} {
        lassign [dict get $res worst $row] wc wv
        append out "| [dict get [clasp::spec::row $row] title] | $wc | [format %.4g $wv] [dict get [clasp::spec::row $row] unit] | [clasp::spec::limit_text $row] | [verdict_text [dict get $status $row]] |\n"
    }
    return $out
}
