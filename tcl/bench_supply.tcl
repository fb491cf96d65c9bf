# The supply bench (xschem/tb_supply.sch): VDD swept from 0 to 1.8 V at
# 27 degC, one ngspice process per corner.  Row 3 (line sensitivity from 1.0
# to 1.8 V, clasp::spec::line_sensitivity) and stretch row s4 (operation at
# 0.8 V, as tcl/spec.tcl defines it) per corner.  ngspice's own .meas of
# VREF at 1.0, 1.4 and 1.8 V and of the line sensitivity are kept beside
# the figures for the tests.
#
#   tclsh clasp.tcl bench <rival> supply ?-corners ...? ?-vstep 0.01? ?-order up|down?

namespace eval clasp::bench::supply {}

proc clasp::bench::supply::options {} {
    return {
        {vstep.arg 0.01 "supply step, V"}
        {order.arg up "sweep order: up (0 to 1.8 V) or down (1.8 to 0 V)"}
    }
}

# params: the sweep; the step must divide 0..1.8 V so that both ends are
# points and be at most 0.1 V.
proc clasp::bench::supply::params {opts} {
    set step [dict get $opts vstep]
    clasp::number -vstep $step 0.001 0.1
    lassign $clasp::spec::supply_sweep v0 v1
    set n [expr {($v1 - $v0) / double($step)}]
    if {abs($n - round($n)) > 1e-6} {
        clasp::usage_error "-vstep $step does not divide the sweep $v0..$v1 V"
    }
    set order [dict get $opts order]
    switch -- $order {
        up   { set start $v0; set stop $v1; set signed $step }
        down { set start $v1; set stop $v0; set signed [expr {-$step}] }
        default { clasp::usage_error "bad -order '$order' (up or down)" }
    }
    return [dict create step $step order $order start $start stop $stop signed $signed \
        points [expr {int(round($n)) + 1}] run " -vstep $step -order $order"]
}

proc clasp::bench::supply::run {rival cell dut corners outdir params run} {
    clasp::bench::check_cell $cell $dut
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set temp [lindex [dict get [clasp::spec::row 3] temps] 0]
    set jobs {}
    foreach c $corners {
        set text ".temp $temp\n"
        append text [clasp::bench::spice_params [dict create \
            vsweep_start [dict get $params start] vsweep_stop [dict get $params stop] \
            vsweep_step [dict get $params signed] \
            ls_lo $lo ls_mid [expr {($lo + $hi) / 2.0}] ls_hi $hi]]
        lappend jobs [list $c $c [dict create bench.spice $text]]
    }
    return [clasp::bench::run_per_corner supply $rival $cell $dut $corners $outdir $params $run $jobs {3 ls_pct s4 v_op}]
}

# read_sweep: supply.txt (wrdata of v(vref) and the supply current: "vdd
# vref vdd isup" a line); the two sweep columns must agree and the sweep
# must hold the run's points from 0 to 1.8 V.  Returns {vdds vrefs isups}.
proc clasp::bench::supply::read_sweep {path params} {
    set vdd {}; set vref {}; set isup {}
    set n 0
    foreach r [clasp::bench::read_columns $path 4] {
        incr n
        lassign $r a v b i
        if {$a != $b} { clasp::gate_fail "[file tail $path] line $n: two sweep values differ" }
        lappend vdd $a; lappend vref $v; lappend isup $i
    }
    if {[llength $vdd] != [dict get $params points]} {
        clasp::gate_fail "[file tail $path]: [llength $vdd] points, the sweep has [dict get $params points]"
    }
    lassign $clasp::spec::supply_sweep v0 v1
    set lo [clasp::measure::least $vdd]
    set hi [clasp::measure::greatest $vdd]
    if {abs($lo - $v0) > 1e-6 || abs($hi - $v1) > 1e-6} {
        clasp::gate_fail "[file tail $path]: the sweep covers $lo..$hi V, the bench needs $v0..$v1 V"
    }
    return [list $vdd $vref $isup]
}

# operating_supply: stretch row s4's figure (see tcl/spec.tcl): the least
# sweep point V_op such that every point v in [V_op, hi] has
# |VREF(v) - VREF(hi)| <= limit3 * (hi - v) * VREF(mid), limit3 being row
# 3's limit in %/V.  Points may come in any order.  Returns V_op in V (hi
# itself when the point just below hi already falls outside).
proc clasp::bench::supply::operating_supply {vdds vrefs} {
    clasp::measure::numbers operating_supply $vdds
    clasp::measure::numbers operating_supply $vrefs
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set lim [expr {[dict get [clasp::spec::row 3] limit] / 100.0}]
    set vhi [clasp::measure::value_at $vdds $vrefs $hi]
    set vmid [clasp::measure::value_at $vdds $vrefs [expr {($lo + $hi) / 2.0}]]
    if {$vmid <= 0} { clasp::gate_fail "s4: VREF at [expr {($lo + $hi) / 2.0}] V is $vmid V" }
    set pairs {}
    foreach a $vdds b $vrefs { if {$a <= $hi + 1e-9} { lappend pairs [list $a $b] } }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set vop $hi
    foreach p $pairs {
        lassign $p v r
        if {abs($r - $vhi) > $lim * ($hi - $v) * $vmid + 1e-15} { break }
        set vop $v
    }
    return $vop
}

# corner_figures: one corner's run folder: VREF at 1.0, 1.4 and 1.8 V, row
# 3's line sensitivity, s4's least operating supply, the supply current at
# 1.8 V, and ngspice's own .meas of the same run.
proc clasp::bench::supply::corner_figures {dir code params} {
    set c [file tail $dir]
    set log [clasp::bench::finished $dir $code "corner $c"]
    lassign [read_sweep [file join $dir supply.txt] $params] vdd vref isup
    foreach a $vdd v $vref {
        if {$v < -0.01 || $v > $a + 0.01} {
            clasp::gate_fail "corner $c, supply.txt: VREF $v V at VDD $a V lies outside the rails (a point ngspice did not converge on)"
        }
    }
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set v_lo [clasp::measure::value_at $vdd $vref $lo]
    set v_mid [clasp::measure::value_at $vdd $vref $mid]
    set v_hi [clasp::measure::value_at $vdd $vref $hi]
    set ls [clasp::spec::line_sensitivity $v_lo $v_mid $v_hi]
    set vop [operating_supply $vdd $vref]
    set meas [clasp::bench::read_meas $log]
    lassign [clasp::bench::need_meas $meas {{supply vref_lo} {supply vref_mid} {supply vref_hi} {supply ls_pct}} "corner $c"] \
        m_lo m_mid m_hi m_ls
    return [dict create vref_lo $v_lo vref_mid $v_mid vref_hi $v_hi ls_pct $ls v_op $vop \
        isup_hi [clasp::measure::value_at $vdd $isup $hi] \
        meas_vref_lo $m_lo meas_vref_mid $m_mid meas_vref_hi $m_hi meas_ls_pct $m_ls \
        points [llength $vdd]]
}

proc clasp::bench::supply::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,vref_1v0_v,vref_1v4_v,vref_1v8_v,ls_pct_per_v,v_op_v,isup_1v8_a,meas_vref_1v0_v,meas_vref_1v4_v,meas_vref_1v8_v,meas_ls_pct_per_v,points,order,run,date"]
    dict for {c f} [dict get $res figures] {
        set vals [list [dict get $res rival] $c]
        foreach k {vref_lo vref_mid vref_hi ls_pct v_op isup_hi} { lappend vals [format %.6g [dict get $f $k]] }
        foreach k {meas_vref_lo meas_vref_mid meas_vref_hi meas_ls_pct points} { lappend vals [dict get $f $k] }
        lappend vals [dict get $res params order] [dict get $res run] [dict get $res date]
        lappend lines [csv::join $vals]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::bench::supply::table_text {res} {
    set out "supply bench, [dict get $res rival] ([dict get $res run], [dict get $res date])\n"
    append out [format "%-6s %10s %10s %10s %12s %8s %14s\n" corner "VREF(1.0)" "VREF(1.4)" "VREF(1.8)" "LS %/V" "V_op" "I(1.8 V)"]
    dict for {c f} [dict get $res figures] {
        append out [format "%-6s %8.4f V %8.4f V %8.4f V %12.3f %6.2f V %14s\n" $c \
            [dict get $f vref_lo] [dict get $f vref_mid] [dict get $f vref_hi] [dict get $f ls_pct] \
            [dict get $f v_op] [clasp::bench::fmt_current [dict get $f isup_hi]]]
    }
    append out [clasp::bench::rows_text $res]
    return $out
}

proc clasp::bench::supply::table_md {res} {
    set out "# [dict get $res rival] supply bench\n\nRun: `[dict get $res run]` on [dict get $res date]; cell [dict get $res cell] of `[file tail [dict get $res dut]]`. VDD swept from 0 to 1.8 V at 27 C. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).\n\n"
    append out "| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) |\n|---|---|---|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        append out [format "| %s | %.4f | %.4f | %.4f | %.3f | %.2f | %.4g |\n" $c [dict get $f vref_lo] \
            [dict get $f vref_mid] [dict get $f vref_hi] [dict get $f ls_pct] [dict get $f v_op] \
            [expr {[dict get $f isup_hi] * 1e9}]]
    }
    append out "\n[clasp::bench::rows_md $res]"
    return $out
}
