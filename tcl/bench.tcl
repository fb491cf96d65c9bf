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
#
# The tempco and supply benches run each sweep both ways in one ngspice
# process and judge their rows on the cell's operating state, the state
# continuous with its operating point (27 degC; 1.8 V); a sweep point where
# the two runs find two states, and one where ngspice fell back to its
# transient op, are read as tcl/sweeps.tcl describes.  A binding row that a
# void or undecided sweep point leaves without a figure stops the bench
# (exit 1, the run kept in <view>.failed with its tables and findings); a
# stretch row so left is printed "not measured" with the reason and gets no
# line in rows.csv.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] sweeps.tcl]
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
                {order.arg up "which way ngspice runs first: up (-40 to 125) or down (each sweep runs both ways; the figures do not depend on it)"}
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
    # a binding row that a void or undecided sweep point left without a
    # figure: the bench could not measure it (tables and findings are kept)
    set missed {}
    if {[dict exists $res void]} {
        dict for {id per} [dict get $res void] {
            if {[dict get [clasp::spec::row $id] kind] ne "binding"} continue
            dict for {c why} $per { lappend missed "row $id not measured at $c ($why)" }
        }
    }
    if {[llength $missed]} { clasp::gate_fail [join $missed "; "] }
    return $res
}

# sweep: validated temperature sweep -40..125 degC, run both ways; the step
# must divide the span so that both ends are points of the sweep.  order:
# the way ngspice runs first (up: -40 to 125; down), nothing else.
proc clasp::bench::sweep {step order} {
    clasp::number -tstep $step 0.1 165
    lassign [tempco_range] t0 t1
    set n [expr {($t1 - $t0) / double($step)}]
    if {abs($n - round($n)) > 1e-9} {
        clasp::usage_error "-tstep $step does not divide the span $t0..$t1 degC"
    }
    switch -- $order {
        up   { set first 1 }
        down { set first -1 }
        default { clasp::usage_error "bad -order '$order' (up or down)" }
    }
    return [dict create step $step order $order lo $t0 hi $t1 first $first \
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
    # the benches run ngspice without the HSPICE reading of W with several
    # fingers (clasp::spiceinit): a transistor of nf other than 1 would be
    # simulated at another width
    dict for {n d} $subs {
        foreach card [dict get $d cards] {
            if {[regexp -nocase {(?:^|\s)nf\s*=\s*([^\s]+)} $card -> nf] && !([string is double -strict $nf] && $nf == 1)} {
                clasp::gate_fail "DUT netlist $dut: a device with nf=$nf ([lindex $card 0]); the benches take nf=1 only (draw fingers as devices)"
            }
        }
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
    set res [per_corner_result $bench $rival $cell $dut $figs $params $run $rowkeys]
    ${bench}::write_csv [file join $outdir figures.csv] $res
    clasp::write_file [file join $outdir $bench.md] [${bench}::table_md $res]
    return $res
}

# per_corner_result: the result dict of a bench from its figures per corner
# (dict corner -> corner_figures): each row's figure per corner from the key
# rowkeys names, except at a corner whose figures hold the row in "void"
# (row -> reason): that corner goes to the result's "void" (row -> corner ->
# reason) instead; the corners' findings are gathered.
proc clasp::bench::per_corner_result {bench rival cell dut figs params run rowkeys} {
    set rows [dict create]
    set void [dict create]
    set findings {}
    foreach {row key} $rowkeys {
        dict for {c f} $figs {
            if {[dict exists $f void $row]} {
                dict set void $row $c [dict get $f void $row]
            } else {
                dict set rows $row $c [dict get $f $key]
            }
        }
    }
    dict for {c f} $figs {
        if {[dict exists $f findings]} { lappend findings {*}[dict get $f findings] }
    }
    return [dict create rival $rival cell $cell bench $bench corners [dict keys $figs] figures $figs \
        rows $rows void $void findings $findings run $run date [clasp::today] dut $dut params $params]
}

# completed: the log of one job must exist and hold the bench's end mark,
# and ngspice must have exited 0; returns the log text.  (The tempco and
# supply benches locate each transient-op fallback themselves:
# tcl/sweeps.tcl.)
proc clasp::bench::completed {dir code what} {
    set logf [file join $dir ngspice.log]
    if {![file exists $logf]} { clasp::gate_fail "$what: ngspice wrote no log" }
    set log [clasp::read_file $logf]
    if {$code != 0 || ![string match *CLASP-BENCH-DONE* $log]} {
        clasp::gate_fail "$what: ngspice did not finish the bench (exit $code, see $logf)"
    }
    return $log
}

# finished: completed, and ngspice must not have fallen back to a transient
# op anywhere in the run (the psrr and start-up benches); returns the log
# text.
proc clasp::bench::finished {dir code what} {
    set logf [file join $dir ngspice.log]
    set log [completed $dir $code $what]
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

# row_ids: the rows of a result that have a figure or a void corner, in the
# specification's order.
proc clasp::bench::row_ids {res} {
    set out {}
    foreach id [clasp::spec::rows] {
        if {[dict exists $res rows $id] || [dict exists $res void $id]} { lappend out $id }
    }
    return $out
}

# void_text: "; not measured at tt (why), ..." for the corners of a row that
# a void or undecided sweep point left without a figure, or "".
proc clasp::bench::void_text {res id} {
    if {![dict exists $res void $id]} { return "" }
    set parts {}
    dict for {c why} [dict get $res void $id] { lappend parts "$c ($why)" }
    return "; $clasp::spec::not_measured at [join $parts {, }]"
}

# rows_text: each row of a result, its worst corner and verdict, and the
# corners where it was not measured.
proc clasp::bench::rows_text {res} {
    set out ""
    foreach id [row_ids $res] {
        set r [clasp::spec::row $id]
        set stretch [expr {[dict get $r kind] eq "stretch" ? " (stretch row: gates nothing)" : ""}]
        if {![dict exists $res rows $id] || [dict size [dict get $res rows $id]] == 0} {
            append out "row $id ([dict get $r title]): $clasp::spec::not_measured[string range [void_text $res $id] [string length "; $clasp::spec::not_measured"] end]; specification: [clasp::spec::limit_text $id]$stretch\n"
            continue
        }
        set j [clasp::spec::judge_table $id [dict get $res rows $id]]
        set v [verdict_text $j]
        append v $stretch
        append out "row $id ([dict get $r title]): worst corner [dict get $j worst_corner], [clasp::spec::figure_text $id [dict get $j worst_value]][void_text $res $id]; specification: [clasp::spec::limit_text $id]; $v\n"
    }
    return $out
}

proc clasp::bench::rows_md {res} {
    set out "| row | worst corner | worst figure | specification | status |\n|---|---|---|---|---|\n"
    foreach id [row_ids $res] {
        set r [clasp::spec::row $id]
        set title [dict get $r title]
        if {[dict get $r kind] eq "stretch"} { append title " (stretch)" }
        set vt [string map {| /} [void_text $res $id]]
        if {![dict exists $res rows $id] || [dict size [dict get $res rows $id]] == 0} {
            append out "| $title | | $clasp::spec::not_measured | [clasp::spec::limit_text $id] | [string range $vt 2 end] |\n"
            continue
        }
        set j [clasp::spec::judge_table $id [dict get $res rows $id]]
        append out "| $title | [dict get $j worst_corner] | [clasp::spec::figure_text $id [dict get $j worst_value]] | [clasp::spec::limit_text $id] | [verdict_text $j]$vt |\n"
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
# per-corner figures and writes figures.csv and tempco.md into outdir.  Each
# supply's temperature sweep runs both ways in one ngspice process per
# corner (tcl/sweeps.tcl).
proc clasp::bench::tempco {rival corners dut outdir sweep run {cell ""}} {
    if {$cell eq ""} { set cell $rival }
    check_cell $cell $dut
    lassign [tempco_supplies] vdd_tc vdd_current
    set jobs {}
    foreach c $corners {
        set sw [spice_params [dict create tsweep_lo [dict get $sweep lo] tsweep_hi [dict get $sweep hi] \
            tsweep_step [dict get $sweep step] tsweep_nstep [expr {-[dict get $sweep step]}] \
            sweep_first [dict get $sweep first] vdd_tc $vdd_tc vdd_current $vdd_current]]
        lappend jobs [list $c $c [dict create sweep.spice $sw]]
    }
    set codes [run_parallel [prepare_jobs tempco $cell $dut $outdir $jobs]]
    set figs [dict create]
    foreach c $corners {
        dict set figs $c [corner_figures [file join $outdir $c] [dict get $codes $c] $sweep]
    }
    set res [dict create rival $rival corners $corners figures $figs run $run \
        date [clasp::today] dut $dut sweep $sweep cell $cell bench tempco]
    set rows [dict create]
    set void [dict create]
    set findings {}
    foreach {row key} {1 isup_max 2 tc_ppm} {
        dict for {c f} $figs {
            if {[dict exists $f void $row]} {
                dict set void $row $c [dict get $f void $row]
            } else {
                dict set rows $row $c [dict get $f $key]
            }
        }
    }
    dict for {c f} $figs { lappend findings {*}[dict get $f findings] }
    dict set res rows $rows
    dict set res void $void
    dict set res findings $findings
    dict set res worst [worst_rows $res]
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
    # ngspice's output line-buffered, so that its notes (stderr) and the
    # deck's echo lines (stdout) reach the log in the order written
    set stdbuf [auto_execok stdbuf]
    set pending $jobs
    set running {}
    set codes [dict create]
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $pending] > 0 && [llength $running] / 2 < $limit} {
            set pending [lassign $pending name cmd dir]
            set here [pwd]
            cd $dir
            set full $cmd
            if {$stdbuf ne ""} { set full [list {*}$stdbuf -oL {*}$full] }
            if {$timeout ne ""} { set full [list {*}$timeout 900 {*}$full] }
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
    # (ngspice ends its progress line with a carriage return: split at both)
    foreach line [split $log "\r\n"] {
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

# supply_label: the label of a supply in the tempco deck's file names, its
# CLASP-SWEEP lines and .meas keys (ngspice prints the value as %g: "1.2").
proc clasp::bench::supply_label {v} { return [format %g $v] }

# sweep_pair: the two runs of one sweep of a run folder, read and paired
# (tcl/sweeps.tcl): files <prefix>_up.txt and <prefix>_down.txt, the
# fallbacks located against the log's notes of the sweep (label: the words
# of its CLASP-SWEEP lines before up/down).  VREF of every sample that is no
# fallback must lie between the rails 0..vmax (vmax "" : the sweep value
# itself, for the supply sweep); span {lo hi}: the values each run must
# cover (clasp::bench::check_span).  Returns {pairs runs located why}: runs is
# dict up|down -> the run's points; located 0 with why when the fallbacks
# cannot be located (every point of the sweep is then void).
proc clasp::bench::sweep_pair {dir prefix label npoints notes vmax what {span ""}} {
    set runs [dict create]
    set flags [dict create]
    foreach d {up down} {
        set path [file join $dir ${prefix}_$d.txt]
        set run [clasp::sweeps::read_run $path $npoints]
        if {$span ne ""} { check_span $path $run {*}$span }
        dict set runs $d $run
        set fb [clasp::sweeps::fallbacks_of $run]
        dict set flags $d $fb
        set vs {}; set xs {}
        foreach p $run b $fb {
            if {$b} continue
            lappend xs [lindex $p 0]; lappend vs [lindex $p 1]
        }
        set where "$what, [file tail $dir]/${prefix}_$d.txt"
        if {$vmax ne ""} {
            vref_within $vs $vmax $where [lmap x $xs { clasp::sweeps::xtext $x }]
        } else {
            foreach v $vs x $xs {
                if {$v < -0.01 || $v > $x + 0.01} {
                    clasp::gate_fail "$where: VREF $v V at [clasp::sweeps::xtext $x] lies outside the rails 0..$x V (a point ngspice did not converge on)"
                }
            }
        }
    }
    set located 1
    set why ""
    foreach d {up down} {
        set found [tcl::mathop::+ 0 {*}[dict get $flags $d]]
        set logged [expr {[dict exists $notes "$label $d"] ? [dict get $notes "$label $d"] : 0}]
        if {$found != $logged} {
            set located 0
            lappend why "the log has $logged transient-op fallbacks in the run $d, the marker locates $found"
        }
    }
    set stray [expr {[dict get $notes ""] + ([dict exists $notes end] ? [dict get $notes end] : 0)}]
    if {$stray > 0} {
        set located 0
        lappend why "the log has $stray transient-op fallbacks outside every sweep"
    }
    set pairs [clasp::sweeps::pair [dict get $runs up] [dict get $runs down] $located $what]
    return [list $pairs $runs $located [join $why {; }]]
}

# check_span: a run must cover the sweep lo..hi.
proc clasp::bench::check_span {path run lo hi} {
    set xs [lmap p $run { lindex $p 0 }]
    set a [clasp::measure::least $xs]
    set b [clasp::measure::greatest $xs]
    if {abs($a - $lo) > 1e-6 || abs($b - $hi) > 1e-6} {
        clasp::gate_fail "[file tail $path]: the sweep covers $a..$b, the bench needs $lo..$hi"
    }
}

# run_column: one run's points as {xs vs is}.
proc clasp::bench::run_column {run} {
    set xs {}; set vs {}; set is {}
    foreach p $run { lappend xs [lindex $p 0]; lappend vs [lindex $p 1]; lappend is [lindex $p 2] }
    return [list $xs $vs $is]
}

# corner_figures: reads one corner's run folder and computes the figures on
# the operating state (tcl/sweeps.tcl): VREF at 27 degC and the box-method
# coefficient at the supply of row 2 over the sweep, the greatest supply
# current at the supply of row 1.  Keeps ngspice's own .meas of each run
# (meas_*: the run up, meas_*_down: the run down) and the same figures
# computed here on each run alone (up_*, down_*), for the tests.  A row
# that a void or undecided point leaves without a figure is in "void" (row
# -> reason) and its figure is "".
proc clasp::bench::corner_figures {dir code sweep} {
    set c [file tail $dir]
    set log [completed $dir $code "corner $c"]
    set n [dict get $sweep points]
    lassign [tempco_supplies] vdd_tc vdd_current
    lassign [tempco_range] t0 t1
    set labels {}
    foreach v [list $vdd_tc $vdd_current] {
        foreach d {up down} { lappend labels "[supply_label $v] $d" }
    }
    set notes [clasp::sweeps::notes $log $labels "corner $c"]
    set meas [read_meas $log]
    set clasp::sweeps::xname ""
    set clasp::sweeps::xunit C
    set out [dict create points $n void [dict create] findings {} fallbacks 0 states 0 unsettled 0]
    foreach {v row key} [list $vdd_tc 2 tc $vdd_current 1 cur] {
        set lab [supply_label $v]
        set what "corner $c, $lab V"
        lassign [sweep_pair $dir tempco_$lab $lab $n $notes $v $what [list $t0 $t1]] pairs runs located why
        set tr [clasp::sweeps::trace $pairs $clasp::spec::operating_temp]
        if {!$located} {
            set tr [dict replace $tr points [lmap p [dict get $tr points] {
                dict replace $p status void reason "its transient-op fallbacks cannot be located: $why" whole 1
            }]]
            dict lappend out findings [dict create corner $c condition "$lab V, -40 to 125 C" finding \
                "the transient-op fallbacks of this sweep cannot be located ($why); every point of it is void and row $row is not measured"]
        }
        dict set out trace $lab $tr
        foreach p [dict get $tr points] {
            dict incr out fallbacks [llength [dict get $p fell]]
            if {[llength [dict get $p others]]} { dict incr out states }
            if {[dict get $p status] ne "ok"} { dict incr out unsettled }
        }
        if {$located} {
            dict lappend out findings {*}[clasp::sweeps::findings $tr $c "$lab V" "row $row"]
        }
        # each run alone, for the comparison with its .meas
        foreach d {up down} {
            set sfx [expr {$d eq "up" ? "" : "_down"}]
            lassign [run_column [dict get $runs $d]] xs vs is
            if {$key eq "tc"} {
                set box [clasp::measure::box_tc $xs $vs $t0 $t1 $clasp::spec::operating_temp]
                dict set out ${d}_tc_ppm [dict get $box tc_ppm]
                dict set out ${d}_vref_27 [dict get $box vnom]
                foreach {k m} {tc_ppm tc_ppm vref_27 vref_27 vref_max vref_max vref_min vref_min} {
                    dict set out meas_$k$sfx [lindex [need_meas $meas [list "${lab}_$d $m"] "corner $c"] 0]
                }
            } else {
                dict set out ${d}_isup_max [clasp::measure::greatest $is]
                dict set out meas_isup_max$sfx [lindex [need_meas $meas [list "${lab}_$d isup_max"] "corner $c"] 0]
            }
        }
        # the row on the operating state
        lassign [clasp::sweeps::column $tr] col why
        if {$col eq ""} {
            dict set out void $row $why
            if {$key eq "tc"} {
                foreach k {vref_27 tc_ppm vref_max vref_min} { dict set out $k "" }
            } else {
                dict set out isup_max ""
            }
            continue
        }
        lassign $col xs vs is
        if {$key eq "tc"} {
            set box [clasp::measure::box_tc $xs $vs $t0 $t1 $clasp::spec::operating_temp]
            dict set out vref_27 [dict get $box vnom]
            dict set out tc_ppm [dict get $box tc_ppm]
            dict set out vref_max [dict get $box vmax]
            dict set out vref_min [dict get $box vmin]
        } else {
            dict set out isup_max [clasp::measure::greatest $is]
        }
    }
    return $out
}

# worst_rows: the worst corner for rows 1 (greatest current) and 2 (greatest
# coefficient), each by the row's sense in the specification, over the
# corners where the row was measured ({"" ""} when none was).
proc clasp::bench::worst_rows {res} {
    set out [dict create]
    foreach row {1 2} {
        if {![dict exists $res rows $row] || [dict size [dict get $res rows $row]] == 0} {
            dict set out $row {"" ""}
            continue
        }
        dict set out $row [clasp::measure::worst [dict get $res rows $row] [dict get [clasp::spec::row $row] sense]]
    }
    return $out
}

# fmt6: a figure as written into figures.csv ("" stays "").
proc clasp::bench::fmt6 {v} { return [expr {$v eq "" ? "" : [format %.6g $v]}] }

proc clasp::bench::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,vref_27_v,tc_ppm,isup_max_a,meas_vref_27_v,meas_tc_ppm,meas_isup_max_a,meas_vref_27_down_v,meas_tc_ppm_down,meas_isup_max_down_a,up_vref_27_v,up_tc_ppm,up_isup_max_a,down_vref_27_v,down_tc_ppm,down_isup_max_a,other_states,unsettled_points,fallbacks,points,order,run,date"]
    dict for {c f} [dict get $res figures] {
        set vals [list [dict get $res rival] $c]
        foreach k {vref_27 tc_ppm isup_max} { lappend vals [fmt6 [dict get $f $k]] }
        foreach k {meas_vref_27 meas_tc_ppm meas_isup_max meas_vref_27_down meas_tc_ppm_down meas_isup_max_down} {
            lappend vals [dict get $f $k]
        }
        foreach k {up_vref_27 up_tc_ppm up_isup_max down_vref_27 down_tc_ppm down_isup_max} {
            lappend vals [fmt6 [dict get $f $k]]
        }
        foreach k {states unsettled fallbacks points} { lappend vals [dict get $f $k] }
        lappend vals [dict get $res sweep order] [dict get $res run] [dict get $res date]
        lappend lines [csv::join $vals]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::bench::rows_status {res} {
    set out [dict create]
    foreach row {1 2} {
        set per [expr {[dict exists $res rows $row] ? [dict get $res rows $row] : {}}]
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
# states_text: the lines of a bench result's traces that say more than a
# figure: another state, an undecided or void point, a fallback the other
# run stood in for; "corner, condition: text" each, "" when there are none.
# traces: dict corner -> dict condition -> trace.
proc clasp::bench::states_text {traces} {
    set out ""
    dict for {c per} $traces {
        dict for {cond tr} $per {
            foreach l [clasp::sweeps::other_lines $tr $cond] {
                append out "  $c, [lindex $l 0]: [lindex $l 1]\n"
            }
        }
    }
    if {$out eq ""} { return "" }
    return "sweep points beyond one plain state (the rows are judged on the operating state; tcl/sweeps.tcl):\n$out"
}

# tempco_traces: dict corner -> condition ("1.2 V") -> trace of a result.
proc clasp::bench::tempco_traces {res} {
    set out [dict create]
    dict for {c f} [dict get $res figures] {
        dict for {lab tr} [dict get $f trace] { dict set out $c "$lab V" $tr }
    }
    return $out
}

proc clasp::bench::figure_or {fmt v} {
    if {$v eq ""} { return $clasp::spec::not_measured }
    return [format $fmt $v]
}

proc clasp::bench::table_text {res} {
    set out "tempco bench, [dict get $res rival] ([dict get $res run], [dict get $res date]); each sweep run both ways, [dict get $res sweep order] first\n"
    lassign [tempco_supplies] v2 v1
    append out [format "%-6s %12s %16s %20s\n" corner "VREF(27C)" "TC ${v2}V ppm/C" "I(${v1}V) max"]
    dict for {c f} [dict get $res figures] {
        set i [dict get $f isup_max]
        append out [format "%-6s %12s %16s %20s\n" $c [figure_or "%.4f V" [dict get $f vref_27]] \
            [figure_or "%.1f" [dict get $f tc_ppm]] [expr {$i eq "" ? $clasp::spec::not_measured : [fmt_current $i]}]]
    }
    set status [rows_status $res]
    foreach row {1 2} {
        set r [clasp::spec::row $row]
        lassign [dict get $res worst $row] wc wv
        if {$wc eq ""} {
            set shown $clasp::spec::not_measured
        } else {
            set shown [expr {$row == 1 ? [fmt_current $wv] : [format "%.1f ppm/C" $wv]}]
        }
        set v [verdict_text [dict get $status $row]]
        append out "row $row ([dict get $r title]): worst corner $wc, $shown[void_text $res $row]; specification: [clasp::spec::limit_text $row]; $v\n"
    }
    append out [states_text [tempco_traces $res]]
    return $out
}

# corner_table_md: the per-corner figures as a Markdown table.
proc clasp::bench::corner_table_md {res} {
    lassign [tempco_supplies] v2 v1
    set out "| corner | VREF at 27 C (V) | box TC at $v2 V (ppm/C) | greatest I at $v1 V (nA) | other states | void or undecided points | transient-op fallbacks |\n|---|---|---|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        set i [dict get $f isup_max]
        append out "| $c | [figure_or %.4f [dict get $f vref_27]] | [figure_or %.1f [dict get $f tc_ppm]] | [expr {$i eq "" ? $clasp::spec::not_measured : [format %.4g [expr {$i * 1e9}]]}] | [dict get $f states] | [dict get $f unsettled] | [dict get $f fallbacks] |\n"
    }
    return $out
}

# states_md: states_text as a Markdown section ("" when there is nothing).
proc clasp::bench::states_md {traces} {
    set t [states_text $traces]
    if {$t eq ""} { return "" }
    set lines [split [string trimright $t \n] \n]
    set out "\n## Sweep points beyond one plain state\n\nThe rows are judged on the operating state, the state continuous with the operating point (tcl/sweeps.tcl).\n\n"
    foreach l [lrange $lines 1 end] { append out "- [string trim $l]\n" }
    return $out
}

proc clasp::bench::table_md {res} {
    set out "# [dict get $res rival] tempco bench\n\nRun: `[dict get $res run]` on [dict get $res date]; DUT netlist `[file tail [dict get $res dut]]`. Each temperature sweep run both ways in one ngspice process per corner ([dict get $res sweep order] first); the rows are judged on the operating state.\n\n"
    append out [corner_table_md $res]
    set status [rows_status $res]
    append out "\n| row | worst corner | worst figure | specification | status |\n|---|---|---|---|---|\n"
    foreach row {1 2} {
        lassign [dict get $res worst $row] wc wv
        set shown [expr {$wc eq "" ? $clasp::spec::not_measured : "[format %.4g $wv] [dict get [clasp::spec::row $row] unit]"}]
        append out "| [dict get [clasp::spec::row $row] title] | $wc | $shown | [clasp::spec::limit_text $row] | [verdict_text [dict get $status $row]][string map {| /} [void_text $res $row]] |\n"
    }
    append out [states_md [tempco_traces $res]]
    return $out
}
