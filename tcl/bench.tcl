# bench: xschem test benches netlisted in batch and run by ngspice on the
# kit's combined sky130.lib.spice, one ngspice process (one model load, one
# thread) per corner, corners in parallel.
#
#   tclsh clasp.tcl bench <rival> tempco ?-corners {tt ff ss sf fs}? ?-tstep 5? ?-order up|down?
#
# The bench schematic xschem/<rival>_tb_<bench>.sch instantiates
# <rival>_dut.sym, whose netlist is `.include dut.spice`: the same bench runs
# the schematic view (netlisted from xschem/<rival>.sch) or the extracted view
# (from signoff), with one port order.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval clasp::bench {}

# Benches built so far (the unmet list names the others of the study brief).
proc clasp::bench::names {} { return {tempco} }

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

proc clasp::cmd::bench {args} {
    set usage "bench <rival> <bench> ?-corners {tt ff ss sf fs}? ?-tstep 5? ?-order up|down?"
    if {[llength $args] < 2} { clasp::usage_error "usage: tclsh clasp.tcl $usage" }
    set rival [clasp::rival [lindex $args 0]]
    set bench [lindex $args 1]
    if {$bench ni [clasp::bench::names]} {
        set planned {supply psrr startup}
        if {$bench in $planned} {
            clasp::usage_error "bench '$bench' is not built yet (it stands on the unmet list)"
        }
        clasp::usage_error "unknown bench '$bench' (known: [join [clasp::bench::names] {, }])"
    }
    set rest [lrange $args 2 end]
    set opts [clasp::getopts rest {
        {corners.arg {tt ff ss sf fs} "process corners"}
        {tstep.arg 5 "temperature step, degC"}
        {order.arg up "sweep order: up (-40 to 125) or down (125 to -40)"}
    } $usage]
    if {[llength $rest] > 0} { clasp::usage_error "unexpected argument '[lindex $rest 0]' (usage: $usage)" }
    set corners [clasp::corners [dict get $opts corners]]
    set sweep [clasp::bench::sweep [dict get $opts tstep] [dict get $opts order]]

    set final [file join [clasp::build_dir] $rival bench $bench schematic]
    set stage [clasp::stage_dir $final]
    set dut [clasp::xschem_netlist [file join $clasp::root xschem $rival.sch] \
        [file join $stage netlist] $rival.spice sim]
    set run "tclsh clasp.tcl bench $rival $bench -corners {$corners} -tstep [dict get $sweep step] -order [dict get $sweep order]"
    if {[catch {clasp::bench::tempco $rival $corners $dut $stage $sweep $run} res opts2]} {
        # keep the failed run's folder for reading, beside the last good one
        file delete -force $final.failed
        file rename -force $stage $final.failed
        return -options $opts2 $res
    }
    clasp::publish $stage $final
    puts [clasp::bench::table_text $res]
    puts "figures: [file join $final figures.csv]"
    puts "table:   [file join $final tempco.md]"
    return 0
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

# check_dut: the DUT netlist must define .subckt <rival> VDD VREF VSS, the
# port order of the bench.
proc clasp::bench::check_dut {rival dut} {
    set text [clasp::read_file $dut]
    set ports ""
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$rival\\s+(.*)$" $line -> ports]} { break }
    }
    if {$ports eq ""} { clasp::gate_fail "DUT netlist $dut has no .subckt $rival" }
    set ports [string toupper [string trim $ports]]
    if {$ports ne "VDD VREF VSS"} {
        clasp::gate_fail "DUT netlist $dut has ports '$ports', the bench needs 'VDD VREF VSS'"
    }
}

# tempco: runs the tempco bench at each corner with the given DUT netlist in
# folder outdir; returns a dict with per-corner figures and writes
# figures.csv and tempco.md into outdir.
proc clasp::bench::tempco {rival corners dut outdir sweep run} {
    set ngspice [clasp::need_tool ngspice]
    check_dut $rival $dut
    set tb [clasp::xschem_netlist [file join $clasp::root xschem ${rival}_tb_tempco.sch] \
        [file join $outdir netlist] tb_tempco.spice top]
    set jobs {}
    foreach c $corners {
        set d [file join $outdir $c]
        file mkdir $d
        file copy -force $tb [file join $d tb_tempco.spice]
        file copy -force $dut [file join $d dut.spice]
        clasp::write_file [file join $d corner.spice] [clasp::model_lines $c]
        lassign [tempco_supplies] vdd_tc vdd_current
        set sw ""
        foreach {k v} [list tsweep_start [dict get $sweep start] tsweep_stop [dict get $sweep stop] \
                           tsweep_step [dict get $sweep signed] vdd_tc $vdd_tc vdd_current $vdd_current] {
            append sw ".param $k=$v\n.csparam $k=$k\n"
        }
        clasp::write_file [file join $d sweep.spice] $sw
        clasp::spiceinit $d
        lappend jobs $c [list $ngspice -b tb_tempco.spice] $d
    }
    set codes [run_parallel $jobs]
    set figs [dict create]
    foreach c $corners {
        dict set figs $c [corner_figures [file join $outdir $c] [dict get $codes $c] $sweep]
    }
    set res [dict create rival $rival corners $corners figures $figs run $run \
        date [clasp::today] dut $dut sweep $sweep]
    dict set res worst [worst_rows $figs]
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

# read_meas: the CLASP-MEAS lines of an ngspice log: dict "1v2 name" -> value.
proc clasp::bench::read_meas {log} {
    set m [dict create]
    foreach line [split $log \n] {
        if {[regexp {^CLASP-MEAS\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> sup name val]} {
            if {![string is double -strict $val]} { clasp::gate_fail "ngspice .meas $sup $name is '$val'" }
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
    set logf [file join $dir ngspice.log]
    set c [file tail $dir]
    if {![file exists $logf]} { clasp::gate_fail "corner $c: ngspice wrote no log" }
    set log [clasp::read_file $logf]
    if {$code != 0 || ![string match *CLASP-BENCH-DONE* $log]} {
        clasp::gate_fail "corner $c: ngspice did not finish the bench (exit $code, see $logf)"
    }
    set n [dict get $sweep points]
    lassign [read_wrdata [file join $dir tempco_1v2.txt] $n] t12 v12 i12
    lassign [read_wrdata [file join $dir tempco_1v8.txt] $n] t18 v18 i18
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
