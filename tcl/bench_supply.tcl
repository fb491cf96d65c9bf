# The supply bench (xschem/tb_supply.sch): VDD swept from 0 to 1.8 V and back
# at 27 degC, both runs in one ngspice process per corner (tcl/sweeps.tcl).
# Row 3 (line sensitivity from 1.0 to 1.8 V, clasp::spec::line_sensitivity)
# and stretch row s4 (operation at 0.8 V, as tcl/spec.tcl defines it) per
# corner, on the operating state traced from 1.8 V.  ngspice's own .meas of
# VREF at 1.0, 1.4 and 1.8 V and of the line sensitivity, of each run, are
# kept beside the figures for the tests.
#
# What each figure rests on: row 3 on the points at 1.0, 1.4 and 1.8 V (or
# the two points around each when the step does not reach it); s4 on every
# point from 1.8 V down to the first point outside row 3's band (below it
# nothing changes the least operating supply).  A void or undecided point
# that a figure rests on leaves that figure "not measured": for row 3 a gate
# failure of the bench, for s4 printed with the reason and a finding.
#
#   tclsh clasp.tcl bench <rival> supply ?-corners ...? ?-vstep 0.01? ?-order up|down?

namespace eval clasp::bench::supply {}

proc clasp::bench::supply::options {} {
    return {
        {vstep.arg 0.01 "supply step, V"}
        {order.arg up "which way ngspice runs first: up (0 to 1.8 V) or down (each sweep runs both ways; the figures do not depend on it)"}
    }
}

# params: the sweep; the step must divide 0..1.8 V so that both ends are
# points and be at most 0.1 V.  order: the way ngspice runs first.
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
        up   { set first 1 }
        down { set first -1 }
        default { clasp::usage_error "bad -order '$order' (up or down)" }
    }
    return [dict create step $step order $order lo $v0 hi $v1 first $first \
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
            vsweep_lo [dict get $params lo] vsweep_hi [dict get $params hi] \
            vsweep_step [dict get $params step] vsweep_nstep [expr {-[dict get $params step]}] \
            sweep_first [dict get $params first] \
            ls_lo $lo ls_mid [expr {($lo + $hi) / 2.0}] ls_hi $hi]]
        lappend jobs [list $c $c [dict create bench.spice $text]]
    }
    return [clasp::bench::run_per_corner supply $rival $cell $dut $corners $outdir $params $run $jobs {3 ls_pct s4 v_op}]
}

# read_sweep: one run of the supply sweep (supply_up.txt or supply_down.txt:
# wrdata of v(vref), the supply current and the transient-op marker, "vdd
# vref vdd isup vdd mk" a line); the sweep must hold the run's points from
# 0 to 1.8 V.  Returns {vdds vrefs isups}.
proc clasp::bench::supply::read_sweep {path params} {
    set run [clasp::sweeps::read_run $path [dict get $params points]]
    clasp::bench::check_span $path $run {*}$clasp::spec::supply_sweep
    return [clasp::bench::run_column $run]
}

# operating_supply: stretch row s4's figure (see tcl/spec.tcl): the least
# sweep point V_op such that every point v in [V_op, hi] has
# |VREF(v) - VREF(hi)| <= limit3 * (hi - v) * VREF(mid), limit3 being row
# 3's limit in %/V.  Points may come in any order.  Returns V_op in V (hi
# itself when the point just below hi already falls outside).
proc clasp::bench::supply::operating_supply {vdds vrefs} {
    set ok [lmap v $vdds { list ok }]
    lassign [least_operating_supply $vdds $vrefs $ok] vop why x
    return $vop
}

# least_operating_supply: operating_supply on points with a status each (ok,
# or the reason the point has no operating state): scanning down from hi,
# the first point that is not ok before the first point outside the band
# leaves s4 without a figure.  Returns {V_op "" ""} or {"" reason x}, x the
# sweep value of the point without an operating state.
proc clasp::bench::supply::least_operating_supply {vdds vrefs status} {
    clasp::measure::numbers operating_supply $vdds
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set lim [expr {[dict get [clasp::spec::row 3] limit] / 100.0}]
    set pts {}
    foreach a $vdds b $vrefs s $status {
        if {$s eq "ok"} { clasp::measure::numbers operating_supply [list $b] }
        lappend pts [list $a $b $s]
    }
    set pts [lsort -real -index 0 $pts]
    # VREF at hi and at mid (a point, or the two around it)
    foreach {name x} [list hi $hi mid $mid] {
        set val ""
        set why ""
        for {set k 0} {$k < [llength $pts]} {incr k} {
            lassign [lindex $pts $k] a b s
            if {abs($a - $x) < 1e-9} {
                if {$s ne "ok"} { set why [list $s $a] } else { set val $b }
                break
            }
            if {$a > $x} {
                if {$k == 0} break
                lassign [lindex $pts [expr {$k - 1}]] a0 b0 s0
                if {$s0 ne "ok"} { set why [list $s0 $a0] } elseif {$s ne "ok"} { set why [list $s $a] } else {
                    set val [expr {$b0 + ($b - $b0) * ($x - $a0) / double($a - $a0)}]
                }
                break
            }
        }
        if {$val eq "" && $why eq ""} { clasp::gate_fail "s4: $x V lies outside the sweep" }
        if {$val eq ""} { return [list "" {*}$why] }
        set v$name $val
    }
    if {$vmid <= 0} { clasp::gate_fail "s4: VREF at $mid V is $vmid V" }
    set vop $hi
    foreach p [lreverse $pts] {
        lassign $p v r s
        if {$v > $hi + 1e-9} continue
        if {$s ne "ok"} { return [list "" $s $v] }
        if {abs($r - $vhi) > $lim * ($hi - $v) * $vmid + 1e-15} { break }
        set vop $v
    }
    return [list $vop "" ""]
}

# corner_figures: one corner's run folder: VREF at 1.0, 1.4 and 1.8 V, row
# 3's line sensitivity, s4's least operating supply, the supply current at
# 1.8 V, on the operating state; ngspice's own .meas of each run (meas_*:
# the run up, meas_*_down: the run down) and the same figures computed here
# on each run alone (up_*, down_*).  A figure left without a value by a
# void or undecided point is "" and its row is in "void" (row -> reason).
proc clasp::bench::supply::corner_figures {dir code params} {
    set c [file tail $dir]
    set log [clasp::bench::completed $dir $code "corner $c"]
    set n [dict get $params points]
    set notes [clasp::sweeps::notes $log {{supply up} {supply down}} "corner $c"]
    set clasp::sweeps::xname "VDD "
    set clasp::sweeps::xunit V
    lassign [clasp::bench::sweep_pair $dir supply supply $n $notes "" "corner $c" $clasp::spec::supply_sweep] pairs runs located why
    set tr [clasp::sweeps::trace $pairs $clasp::spec::operating_supply]
    set temp [lindex [dict get [clasp::spec::row 3] temps] 0]
    set cond "$temp C"
    set findings {}
    if {!$located} {
        set tr [dict replace $tr points [lmap p [dict get $tr points] {
            dict replace $p status void reason "its transient-op fallbacks cannot be located: $why" whole 1
        }]]
        lappend findings [dict create corner $c condition "$cond, VDD 0 to 1.8 V" finding \
            "the transient-op fallbacks of the supply sweep cannot be located ($why); every point of it is void and rows 3 and s4 are not measured"]
    } else {
        set findings [clasp::sweeps::findings $tr $c $cond "rows 3 and s4"]
    }
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set out [dict create points $n void [dict create] trace [dict create $cond $tr] fallbacks 0 states 0 unsettled 0]
    foreach p [dict get $tr points] {
        dict incr out fallbacks [llength [dict get $p fell]]
        if {[llength [dict get $p others]]} { dict incr out states }
        if {[dict get $p status] ne "ok"} { dict incr out unsettled }
    }
    # row 3 and the current at 1.8 V on the operating state
    set why3 ""
    foreach {k x key} [list vref_lo $lo v vref_mid $mid v vref_hi $hi v isup_hi $hi i] {
        lassign [clasp::sweeps::at $tr $x $key] val why
        dict set out $k $val
        if {$val eq "" && $why3 eq ""} { set why3 $why }
    }
    if {$why3 eq ""} {
        dict set out ls_pct [clasp::spec::line_sensitivity [dict get $out vref_lo] [dict get $out vref_mid] [dict get $out vref_hi]]
    } else {
        dict set out ls_pct ""
        dict set out void 3 $why3
    }
    # s4 on the operating state
    set xs {}; set vs {}; set st {}
    foreach p [dict get $tr points] {
        lappend xs [dict get $p x]
        lappend vs [expr {[dict get $p status] eq "ok" ? [dict get $p v] : 0}]
        lappend st [expr {[dict get $p status] eq "ok" ? "ok" : [clasp::sweeps::point_reason $p]}]
    }
    lassign [least_operating_supply $xs $vs $st] vop why4 x4
    dict set out v_op $vop
    if {$vop eq ""} {
        dict set out void s4 $why4
        lappend findings [dict create corner $c condition "$cond, [clasp::sweeps::xtext $x4]" finding \
            "stretch row s4 (Operation at 0.8 V) $clasp::spec::not_measured: the least operating supply rests on a point without an operating state ($why4)"]
    }
    dict set out findings $findings
    # each run alone, and ngspice's own .meas of it
    set meas [clasp::bench::read_meas $log]
    foreach d {up down} {
        set sfx [expr {$d eq "up" ? "" : "_down"}]
        lassign [clasp::bench::run_column [dict get $runs $d]] vdd vref isup
        set a [clasp::measure::value_at $vdd $vref $lo]
        set b [clasp::measure::value_at $vdd $vref $mid]
        set e [clasp::measure::value_at $vdd $vref $hi]
        dict set out ${d}_vref_lo $a
        dict set out ${d}_vref_mid $b
        dict set out ${d}_vref_hi $e
        dict set out ${d}_ls_pct [clasp::spec::line_sensitivity $a $b $e]
        lassign [clasp::bench::need_meas $meas [list "supply_$d vref_lo" "supply_$d vref_mid" "supply_$d vref_hi" "supply_$d ls_pct"] "corner $c"] \
            m_lo m_mid m_hi m_ls
        dict set out meas_vref_lo$sfx $m_lo
        dict set out meas_vref_mid$sfx $m_mid
        dict set out meas_vref_hi$sfx $m_hi
        dict set out meas_ls_pct$sfx $m_ls
    }
    return $out
}

proc clasp::bench::supply::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,vref_1v0_v,vref_1v4_v,vref_1v8_v,ls_pct_per_v,v_op_v,isup_1v8_a,meas_vref_1v0_v,meas_vref_1v4_v,meas_vref_1v8_v,meas_ls_pct_per_v,meas_vref_1v0_down_v,meas_vref_1v4_down_v,meas_vref_1v8_down_v,meas_ls_pct_per_v_down,up_ls_pct_per_v,down_ls_pct_per_v,other_states,unsettled_points,fallbacks,points,order,run,date"]
    dict for {c f} [dict get $res figures] {
        set vals [list [dict get $res rival] $c]
        foreach k {vref_lo vref_mid vref_hi ls_pct v_op isup_hi} { lappend vals [clasp::bench::fmt6 [dict get $f $k]] }
        foreach k {meas_vref_lo meas_vref_mid meas_vref_hi meas_ls_pct meas_vref_lo_down meas_vref_mid_down meas_vref_hi_down meas_ls_pct_down} {
            lappend vals [dict get $f $k]
        }
        foreach k {up_ls_pct down_ls_pct} { lappend vals [clasp::bench::fmt6 [dict get $f $k]] }
        foreach k {states unsettled fallbacks points} { lappend vals [dict get $f $k] }
        lappend vals [dict get $res params order] [dict get $res run] [dict get $res date]
        lappend lines [csv::join $vals]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

# traces: dict corner -> condition -> trace of a result.
proc clasp::bench::supply::traces {res} {
    set out [dict create]
    dict for {c f} [dict get $res figures] { dict set out $c [dict get $f trace] }
    return $out
}

proc clasp::bench::supply::table_text {res} {
    set nm $clasp::spec::not_measured
    set out "supply bench, [dict get $res rival] ([dict get $res run], [dict get $res date]); VDD swept both ways, [dict get $res params order] first\n"
    append out [format "%-6s %10s %10s %10s %12s %8s %14s\n" corner "VREF(1.0)" "VREF(1.4)" "VREF(1.8)" "LS %/V" "V_op" "I(1.8 V)"]
    dict for {c f} [dict get $res figures] {
        set i [dict get $f isup_hi]
        append out [format "%-6s %10s %10s %10s %12s %8s %14s\n" $c \
            [clasp::bench::figure_or "%.4f V" [dict get $f vref_lo]] [clasp::bench::figure_or "%.4f V" [dict get $f vref_mid]] \
            [clasp::bench::figure_or "%.4f V" [dict get $f vref_hi]] [clasp::bench::figure_or %.3f [dict get $f ls_pct]] \
            [clasp::bench::figure_or "%.2f V" [dict get $f v_op]] [expr {$i eq "" ? $nm : [clasp::bench::fmt_current $i]}]]
    }
    append out [clasp::bench::rows_text $res]
    append out [clasp::bench::states_text [traces $res]]
    return $out
}

proc clasp::bench::supply::table_md {res} {
    set out "# [dict get $res rival] supply bench\n\nRun: `[dict get $res run]` on [dict get $res date]; cell [dict get $res cell] of `[file tail [dict get $res dut]]`. VDD swept from 0 to 1.8 V and back at 27 C in one ngspice process per corner ([dict get $res params order] first); the figures are taken on the operating state, traced from 1.8 V. Row 3: |VREF(1.8) - VREF(1.0)| / VREF(1.4) / 0.8 V in %/V. Stretch row on 0.8 V operation: the least supply from which VREF stays within row 3's limit of VREF(1.8) up to 1.8 V (tcl/spec.tcl).\n\n"
    append out "| corner | VREF 1.0 V (V) | VREF 1.4 V (V) | VREF 1.8 V (V) | line sensitivity (%/V) | least operating supply (V) | I at 1.8 V (nA) | other states | void or undecided points | transient-op fallbacks |\n|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        set i [dict get $f isup_hi]
        append out "| $c | [clasp::bench::figure_or %.4f [dict get $f vref_lo]] | [clasp::bench::figure_or %.4f [dict get $f vref_mid]] | [clasp::bench::figure_or %.4f [dict get $f vref_hi]] | [clasp::bench::figure_or %.3f [dict get $f ls_pct]] | [clasp::bench::figure_or %.2f [dict get $f v_op]] | [expr {$i eq "" ? $clasp::spec::not_measured : [format %.4g [expr {$i * 1e9}]]}] | [dict get $f states] | [dict get $f unsettled] | [dict get $f fallbacks] |\n"
    }
    append out "\n[clasp::bench::rows_md $res]"
    append out [clasp::bench::states_md [traces $res]]
    return $out
}
