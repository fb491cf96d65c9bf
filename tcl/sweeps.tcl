# sweeps: the DC sweeps of the tempco bench (rows 1 and 2) and the supply
# bench (row 3, stretch row s4), each run both ways in one ngspice process,
# and the operating state read from the two runs.  Pure procedures: tcl/bench.tcl and tcl/bench_supply.tcl read the
# run folders with them; tests/states.test holds them on constructed curves.
#
# Both ways.  Each sweep runs up (low end to high end) and down, in the same
# deck; the bench option -order only says which of the two ngspice runs
# first.  Neither run depends on the other (ngspice starts each DC sweep with
# a fresh operating point; the two runs are the same whichever ran first,
# seen 2026-12-18 on npvr at ss: both files identical byte for byte), so the
# figures do not depend on -order.
#
# States.  At each sweep point the two runs give one sample each.  Two
# samples whose VREF differ by more than clasp::spec::state_fraction (0.5 %)
# of VREF at the operating point are two DC states of the cell at that point
# (a "disputed" point); closer samples are one state.  A state is never an
# average of samples: it takes the VREF and supply current of one run, the
# run that leaves the operating point in that direction (the sweep up above
# the operating point, the sweep down below it) when that run has it, else
# the other.
#
# The operating state.  The rows are judged on the state the cell is in
# when it gets to each sweep point from its operating point (27 degC for
# the temperature sweeps, 1.8 V for the supply sweep), traced point by point
# away from it:
#  - at the operating point (or, when 27 degC falls between two sweep points,
#    at both of them) the two runs must find one state; there it is the
#    operating state.  Two states there cannot be decided: every point of
#    the sweep is undecided (a gate failure of the rows that rest on it,
#    never a guess), and a void point there voids the whole sweep;
#  - at each next point away from it, the operating state is the state that
#    lies within 0.5 % of VREF of the operating state's course, predicted
#    by a straight line through the last two points where the operating
#    state was decided (the last one alone next to the operating point);
#  - when no state lies within 0.5 % of the prediction, the course is looked
#    for at the next three points (a straight line extrapolated further
#    strays from a curved course).  When a state there lies within 0.5 % of
#    the prediction, the course is met again: the operating state here is
#    the state that lies between the last decided point's VREF and that
#    state's, or within 0.5 % outside them (a steep, curved stretch, which
#    a straight line misses, passes; an excursion into another state that
#    both runs fell into, e.g. after ngspice's gmin stepping, does not: the
#    operating state was not found here);
#  - when the course is not met again, the operating state moved (a steep
#    stretch, or the state ended): it is the one state found here, and with
#    two states the point is undecided;
#  - two states within 0.5 % of the course, or none or two between the
#    points where it was left and met again, leave the point undecided.
# So the operating state at a disputed point is the one continuous with the
# operating point through its decided neighbours, whichever run found it and
# whichever run ngspice ran first; every state that is not the operating
# state is another state, printed with its sweep point, VREF and supply
# current, and a finding.
#
# ngspice's transient-op fallback.  When Newton, gmin stepping and source
# stepping all fail at a sweep point, ngspice 45 runs a short transient and
# takes its end as that point ("Note: Transient op started" and "Note:
# Transient op finished successfully" in the log, which names neither the
# point nor the sweep value: measured 2026-12-18).  The benches locate each
# fallback by a marker that is no part of the cell: 1 V across 1 ohm into
# 1 H.  At a DC solution the inductor is a short and carries 1 A exactly; the
# transient does not always start from 0 A and, with a time constant of 1 s,
# moves the marker little in its 10 us, so at a fallback point the marker
# carries less than 1 A (seen 2026-12-18: 1e-5 A with a floating capacitor
# plate, 0.092 A and 0.998 A at two points of another cell).  A point is a
# fallback when the marker differs from 1 A by more than 1e-9 A (the linear
# marker loop solves to 1 A within rounding at a DC solution).  Each
# fallback also leaves one "Transient op started" note in the log, so the
# located fallbacks of each sweep must
# number the "Transient op started" notes of the log between that sweep's
# CLASP-SWEEP line and the next (the benches run ngspice with its output
# line-buffered, so ngspice's notes on stderr and the deck's echo lines on
# stdout reach the log in the order they were written); when they do not,
# the fallbacks of that sweep cannot be located and every point of it (both
# runs) is void.  A fallback sample is no DC solution and never a state: a
# point that fell back in one run stands on the other run's sample when the
# two agree within 0.5 %, and is void when they do not or when both runs fell
# back.  A void point voids the figures that rest on it.

namespace eval clasp::sweeps {
    # |marker - 1 A| above this: the point is ngspice's transient op
    variable marker_tol 1e-9
    # two sweep values of one point (the two runs' files) agree within this
    # fraction (ngspice steps the sweep by repeated addition)
    variable x_tol 1e-6
    # how many points past an off-course state the operating state's course
    # is looked for (an excursion)
    variable return_window 3
}

# fraction: the fraction of VREF at the operating point beyond which two
# samples of a point are two states (tcl/spec.tcl).
proc clasp::sweeps::fraction {} {
    if {![info exists ::clasp::spec::state_fraction]} { error "clasp::spec::state_fraction is not set" }
    return $::clasp::spec::state_fraction
}

# read_run: one run's wrdata file (x v(vref) x isup x mk a line, every value
# a finite number, the three sweep columns equal) with npoints points;
# returns a list of points {x v i mk} in the order ngspice ran them.
proc clasp::sweeps::read_run {path npoints} {
    set rows [clasp::bench::read_columns $path 6]
    set out {}
    set n 0
    foreach r $rows {
        incr n
        lassign $r x v x2 i x3 mk
        if {$x != $x2 || $x != $x3} { clasp::gate_fail "[file tail $path] line $n: the sweep columns differ" }
        lappend out [list $x $v $i $mk]
    }
    if {[llength $out] != $npoints} {
        clasp::gate_fail "[file tail $path]: [llength $out] points, the sweep has $npoints"
    }
    return $out
}

# fallbacks_of: the fallback flag (1 or 0) of each point of a run, by its
# marker.
proc clasp::sweeps::fallbacks_of {run} {
    variable marker_tol
    set out {}
    foreach p $run {
        lappend out [expr {abs([lindex $p 3] - 1.0) > $marker_tol}]
    }
    return $out
}

# notes: the "Transient op started" notes of an ngspice log, counted per
# sweep: dict label -> count, the label being the words after CLASP-SWEEP
# (e.g. "1.2 up", "supply down"); notes before the first CLASP-SWEEP line
# count under "" and notes after CLASP-BENCH-DONE under "end".  Every label
# in labels must have its CLASP-SWEEP line, once.
proc clasp::sweeps::notes {log labels what} {
    set counts [dict create "" 0]
    set seen {}
    set cur ""
    # ngspice ends its progress line (" Reference value : ...") with a
    # carriage return, so a line of the log may hold two: split at both
    foreach line [split $log "\r\n"] {
        if {[regexp {^CLASP-SWEEP\s+(\S+)\s+(\S+)\s*$} $line -> a b]} {
            set cur "$a $b"
            if {$cur in $seen} { clasp::gate_fail "$what: the log announces the sweep '$cur' twice" }
            lappend seen $cur
            dict set counts $cur 0
            continue
        }
        if {[string match CLASP-BENCH-DONE* $line]} { set cur end; dict set counts end 0; continue }
        if {[string match "*Transient op started*" $line]} { dict incr counts $cur }
    }
    foreach l $labels {
        if {$l ni $seen} { clasp::gate_fail "$what: the log announces no sweep '$l' (CLASP-SWEEP line missing)" }
    }
    return $counts
}

# pair: the two runs of one sweep, paired point by point: up ascending, down
# descending over the same points.  Returns the points ascending, each
# {x up down} with up and down as {v i fallback}.  located: 1 when the
# fallbacks of the sweep were located, 0 when every sample is to be taken as
# a fallback (the sweep is void).
proc clasp::sweeps::pair {up down {located 1} {what sweep}} {
    variable x_tol
    if {[llength $up] != [llength $down]} {
        clasp::gate_fail "$what: the run up has [llength $up] points, the run down [llength $down]"
    }
    set fu [fallbacks_of $up]
    set fd [fallbacks_of $down]
    set n [llength $up]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $up $k] xu vu iu
        lassign [lindex $down [expr {$n - 1 - $k}]] xd vd id
        if {abs($xu - $xd) > $x_tol * max(1.0, abs($xu))} {
            clasp::gate_fail "$what: point [expr {$k + 1}] of the run up is at $xu, of the run down at $xd"
        }
        if {$k > 0 && $xu <= [lindex $out end 0]} {
            clasp::gate_fail "$what: the run up does not ascend at $xu"
        }
        set bu [expr {$located ? [lindex $fu $k] : 1}]
        set bd [expr {$located ? [lindex $fd [expr {$n - 1 - $k}]] : 1}]
        lappend out [list $xu [list $vu $iu $bu] [list $vd $id $bd]]
    }
    return $out
}

# classify: one paired point {x up down} against delta (volts): dict
#   kind    ok (one state) | disputed (two states) | void
#   states  list of states, each {v i dirs} (dirs: the runs that found it,
#           the first one the run whose values the state takes)
#   fell    the runs that fell back at this point
#   reason  for a void point, why
# prefer: the run whose values a state takes when both runs found it (up or
# down).
proc clasp::sweeps::classify {pt delta prefer} {
    lassign $pt x su sd
    lassign $su vu iu bu
    lassign $sd vd id bd
    set fell {}
    if {$bu} { lappend fell up }
    if {$bd} { lappend fell down }
    set d [expr {abs($vu - $vd)}]
    set agree [expr {$d <= $delta}]
    set other [expr {$prefer eq "up" ? "down" : "up"}]
    set S [dict create up [list $vu $iu] down [list $vd $id]]
    if {!$bu && !$bd} {
        if {$agree} {
            return [dict create kind ok states [list [list {*}[dict get $S $prefer] [list $prefer $other]]] fell {} reason ""]
        }
        return [dict create kind disputed states [list [list $vu $iu up] [list $vd $id down]] fell {} reason ""]
    }
    if {$bu && $bd} {
        return [dict create kind void states {} fell $fell \
            reason "ngspice fell back to its transient op in both runs"]
    }
    set good [expr {$bu ? "down" : "up"}]
    set bad [expr {$bu ? "up" : "down"}]
    if {$agree} {
        return [dict create kind ok states [list [list {*}[dict get $S $good] [list $good]]] fell $fell reason ""]
    }
    return [dict create kind void states {} fell $fell \
        reason "ngspice fell back to its transient op in the run $bad, and the run $good differs from it by [vfmt $d] (more than [vfmt $delta])"]
}

proc clasp::sweeps::vfmt {v} { return "[format %.4g [expr {$v * 1e3}]] mV" }

# anchors: the indices of the operating point in a list of ascending sweep
# values: the point at x0 when the sweep has it, else the two points around
# it.  x0 must lie within the sweep.
proc clasp::sweeps::anchors {xs x0} {
    variable x_tol
    set n [llength $xs]
    for {set k 0} {$k < $n} {incr k} {
        set x [lindex $xs $k]
        if {abs($x - $x0) <= $x_tol * max(1.0, abs($x0))} { return [list $k] }
        if {$x > $x0} {
            if {$k == 0} { clasp::gate_fail "the operating point $x0 lies below the sweep ([lindex $xs 0]..[lindex $xs end])" }
            return [list [expr {$k - 1}] $k]
        }
    }
    clasp::gate_fail "the operating point $x0 lies above the sweep ([lindex $xs 0]..[lindex $xs end])"
}

# trace: the operating state of a paired sweep (pair's result) traced from
# the operating point x0 (see the header).  Returns a dict:
#   delta   the 0.5 % of VREF at the operating point, in V ("" when the
#           operating point is void)
#   points  one dict per point, ascending: x, kind (classify's), status (ok |
#           void | undecided), v, i, dir (the operating state and the run it
#           comes from, when status is ok), others (the states that are not
#           the operating state), fell, reason (when not ok)
proc clasp::sweeps::trace {pairs x0} {
    set xs {}
    foreach p $pairs { lappend xs [lindex $p 0] }
    set an [anchors $xs $x0]
    # delta from the operating point: the relative agreement of its runs
    set f [fraction]
    set vmax 0.0
    foreach k $an {
        lassign [lindex $pairs $k] x su sd
        foreach s [list $su $sd] {
            lassign $s v i b
            if {!$b && abs($v) > $vmax} { set vmax [expr {abs($v)}] }
        }
    }
    set delta [expr {$f * $vmax}]
    set cls {}
    foreach p $pairs { lappend cls [classify $p $delta [prefer_at [lindex $p 0] $x0]] }
    set pts {}
    foreach p $pairs c $cls {
        lappend pts [dict create x [lindex $p 0] kind [dict get $c kind] status "" v "" i "" dir "" \
            others [dict get $c states] fell [dict get $c fell] reason [dict get $c reason]]
    }
    # the operating point itself
    set bad ""
    foreach k $an {
        set c [lindex $cls $k]
        set x [lindex $xs $k]
        switch -- [dict get $c kind] {
            void { set bad [list void "the operating point ([xtext $x]) is void: [dict get $c reason]"] }
            disputed {
                if {$bad eq ""} {
                    set bad [list undecided "the operating state at the operating point ([xtext $x]) cannot be decided: the runs found [states_text [dict get $c states]]"]
                }
            }
        }
    }
    if {$bad eq "" && $vmax == 0} { set bad [list undecided "VREF is 0 V at the operating point"] }
    if {$bad ne ""} {
        lassign $bad st why
        set out {}
        foreach p $pts {
            dict set p status $st
            dict set p reason $why
            dict set p whole 1
            lappend out $p
        }
        return [dict create delta [expr {$vmax > 0 ? $delta : ""}] points $out]
    }
    foreach k $an {
        set st [lindex [dict get [lindex $cls $k] states] 0]
        set p [lindex $pts $k]
        dict set p status ok
        dict set p v [lindex $st 0]
        dict set p i [lindex $st 1]
        dict set p dir [lindex $st 2 0]
        dict set p others {}
        lset pts $k $p
    }
    # away from it, each way
    set n [llength $pts]
    foreach {start step} [list [lindex $an end] 1 [lindex $an 0] -1] {
        set hist {}
        if {[llength $an] == 2} {
            set order [expr {$step > 0 ? $an : [lreverse $an]}]
        } else {
            set order $an
        }
        foreach k $order { lappend hist [list [lindex $xs $k] [dict get [lindex $pts $k] v]] }
        for {set k [expr {$start + $step}]} {$k >= 0 && $k < $n} {incr k $step} {
            set p [lindex $pts $k]
            set c [lindex $cls $k]
            set x [dict get $p x]
            if {[dict get $c kind] eq "void"} {
                dict set p status void
                lset pts $k $p
                continue
            }
            set pred [predict $hist $x]
            set states [dict get $c states]
            set near [near_states $states $pred $delta]
            set pick ""
            set why ""
            if {[llength $near] == 1} {
                set pick [lindex $near 0]
            } elseif {[llength $near] > 1} {
                set why "two states lie within [vfmt $delta] of the operating state's course ([format %.4f $pred] V): [states_text $states]"
            } else {
                set back [returns $pts $cls $hist $k $step $delta]
                if {$back eq ""} {
                    if {[llength $states] == 1} {
                        set pick [lindex $states 0]
                    } else {
                        set why "neither state continues the operating state's course ([format %.4f $pred] V): [states_text $states]"
                    }
                } else {
                    lassign $back xb vb
                    lassign [lindex $hist end] xl vl
                    set lo [expr {min($vl, $vb) - $delta}]
                    set hi [expr {max($vl, $vb) + $delta}]
                    set near {}
                    foreach s $states { if {[lindex $s 0] >= $lo && [lindex $s 0] <= $hi} { lappend near $s } }
                    if {[llength $near] == 1} {
                        set pick [lindex $near 0]
                    } else {
                        set why "the runs found [states_text $states], off the operating state's course, which runs from VREF [format %.4f $vl] V at [xtext $xl] to [format %.4f $vb] V at [xtext $xb], where the runs find it again: the operating state was not found here"
                    }
                }
            }
            if {$pick eq ""} {
                dict set p status undecided
                dict set p reason $why
            } else {
                dict set p status ok
                dict set p v [lindex $pick 0]
                dict set p i [lindex $pick 1]
                dict set p dir [lindex $pick 2 0]
                set rest {}
                foreach s $states { if {$s ne $pick} { lappend rest $s } }
                dict set p others $rest
                set hist [lrange [concat $hist [list [list $x [lindex $pick 0]]]] end-1 end]
            }
            lset pts $k $p
        }
    }
    return [dict create delta $delta points $pts]
}

# prefer_at: the run whose values a state found by both runs takes at x: the
# run that leaves the operating point x0 in that direction.
proc clasp::sweeps::prefer_at {x x0} {
    return [expr {$x >= $x0 ? "up" : "down"}]
}

# predict: the operating state's course at x, from hist (the last one or two
# decided points, {x v}, nearest last): a straight line through two, the
# value itself for one.
proc clasp::sweeps::predict {hist x} {
    if {[llength $hist] == 1} { return [lindex $hist 0 1] }
    lassign [lindex $hist end-1] x0 v0
    lassign [lindex $hist end] x1 v1
    if {$x1 == $x0} { return $v1 }
    return [expr {$v1 + ($v1 - $v0) * ($x - $x1) / double($x1 - $x0)}]
}

# near_states: the states within delta of v.
proc clasp::sweeps::near_states {states v delta} {
    set out {}
    foreach s $states { if {abs([lindex $s 0] - $v) <= $delta} { lappend out $s } }
    return $out
}

# returns: whether one of the return_window points beyond k (in direction
# step) has a state within delta of the course predicted from hist: {x v}
# of the first such point and state, where the runs find the operating
# state again ("" when none does).
proc clasp::sweeps::returns {pts cls hist k step delta} {
    variable return_window
    set n [llength $pts]
    set last [expr {$k + $step * $return_window}]
    for {set j [expr {$k + $step}]} {$j >= 0 && $j < $n && ($step > 0 ? $j <= $last : $j >= $last)} {incr j $step} {
        set c [lindex $cls $j]
        if {[dict get $c kind] eq "void"} continue
        set x [dict get [lindex $pts $j] x]
        set pred [predict $hist $x]
        foreach s [dict get $c states] {
            if {abs([lindex $s 0] - $pred) <= $delta} { return [list $x [lindex $s 0]] }
        }
    }
    return ""
}

# the name and unit of the sweep values, for messages: set by the caller
# (xname "", xunit C for a temperature sweep; "VDD ", V for the supply)
namespace eval clasp::sweeps { variable xname ""; variable xunit "" }
proc clasp::sweeps::xtext {x} {
    variable xname
    variable xunit
    return "$xname[format %g [expr {abs($x) < 1e-12 ? 0.0 : $x}]] $xunit"
}

# states_text: "VREF 0.3872 V at 4.12 nA (run up), VREF ..." for a list of
# states.
proc clasp::sweeps::states_text {states} {
    set out {}
    foreach s $states {
        lassign $s v i dirs
        lappend out "VREF [format %.4f $v] V at [current_text $i] (run [join $dirs { and }])"
    }
    return [join $out ", "]
}

proc clasp::sweeps::current_text {a} {
    set m [expr {abs($a)}]
    if {$m >= 1e-6} { return "[format %.4g [expr {$a * 1e6}]] uA" }
    if {$m >= 1e-9} { return "[format %.4g [expr {$a * 1e9}]] nA" }
    return "[format %.4g [expr {$a * 1e12}]] pA"
}

# ---- what the figures rest on ------------------------------------------------------
# column: the operating state's values of a trace: {xs vs is}; every point
# must be decided, else the reason of the first one that is not, as
# {"" reason} (the caller voids the figure).
proc clasp::sweeps::column {tr} {
    set xs {}; set vs {}; set is {}
    foreach p [dict get $tr points] {
        if {[dict get $p status] ne "ok"} {
            return [list "" [point_reason $p]]
        }
        lappend xs [dict get $p x]; lappend vs [dict get $p v]; lappend is [dict get $p i]
    }
    return [list [list $xs $vs $is] ""]
}

# point_reason: why a point has no operating state, with its sweep value.
proc clasp::sweeps::point_reason {p} {
    if {[dict exists $p whole]} { return [dict get $p reason] }
    set w [expr {[dict get $p status] eq "void" ? "void" : "undecided"}]
    return "[xtext [dict get $p x]] $w: [dict get $p reason]"
}

# at: the operating state's VREF (key v) or current (key i) at x, read at
# the point at x or interpolated between the two points around it; returns
# {value ""} or {"" reason} when a point it rests on is not decided.
proc clasp::sweeps::at {tr x {key v}} {
    variable x_tol
    set pts [dict get $tr points]
    set n [llength $pts]
    for {set k 0} {$k < $n} {incr k} {
        set p [lindex $pts $k]
        set xk [dict get $p x]
        if {abs($xk - $x) <= $x_tol * max(1.0, abs($x))} {
            if {[dict get $p status] ne "ok"} { return [list "" [point_reason $p]] }
            return [list [dict get $p $key] ""]
        }
        if {$xk > $x} {
            if {$k == 0} { clasp::gate_fail "[xtext $x] lies outside the sweep" }
            set q [lindex $pts [expr {$k - 1}]]
            foreach r [list $q $p] {
                if {[dict get $r status] ne "ok"} { return [list "" [point_reason $r]] }
            }
            set xa [dict get $q x]; set ya [dict get $q $key]; set yb [dict get $p $key]
            return [list [expr {$ya + ($yb - $ya) * ($x - $xa) / double($xk - $xa)}] ""]
        }
    }
    clasp::gate_fail "[xtext $x] lies outside the sweep"
}

# ---- what a sweep found, as text and findings ---------------------------------------------
# other_lines: one line per point with another state, an undecided operating
# state, a void point, or a fallback that the other run stood in for; each
# line "condition: text".  cond: the sweep's fixed condition (e.g. "1.2 V").
proc clasp::sweeps::other_lines {tr cond} {
    set out {}
    set w [whole_of $tr $cond]
    if {$w ne ""} {
        lassign $w where st why
        return [list [list $where "every point $st: $why"]]
    }
    foreach p [dict get $tr points] {
        set where "$cond, [xtext [dict get $p x]]"
        set fell [dict get $p fell]
        switch -- [dict get $p status] {
            ok {
                if {[llength [dict get $p others]]} {
                    lappend out [list $where "another DC state: [states_text [dict get $p others]], beside the operating state VREF [format %.4f [dict get $p v]] V at [current_text [dict get $p i]] (run [dict get $p dir])"]
                }
                if {[llength $fell]} {
                    lappend out [list $where "ngspice fell back to its transient op in the run [join $fell { and }]; the other run agrees with it within 0.5 % and stands for the point"]
                }
            }
            void { lappend out [list $where "void: [dict get $p reason]"] }
            undecided { lappend out [list $where "operating state undecided: [dict get $p reason]"] }
        }
    }
    return $out
}

# whole_of: {condition status reason} when the whole sweep shares one void or
# undecided status (its operating point, or its fallbacks not located), else "".
proc clasp::sweeps::whole_of {tr cond} {
    set pts [dict get $tr points]
    if {[llength $pts] == 0 || ![dict exists [lindex $pts 0] whole]} { return "" }
    set a [lindex $pts 0]
    set b [lindex $pts end]
    return [list "$cond, [xtext [dict get $a x]] to [xtext [dict get $b x]]" [dict get $a status] [dict get $a reason]]
}

# findings: the findings of a trace (clasp::bench::write_findings items):
# another state at a point, an undecided operating state, a void point; one
# per point.  A fallback that the other run stood in for voids nothing and is
# printed only.  rows: the rows that rest on the sweep, for the text.
proc clasp::sweeps::findings {tr corner cond rows} {
    set out {}
    set w [whole_of $tr $cond]
    if {$w ne ""} {
        lassign $w where st why
        return [list [dict create corner $corner condition $where finding \
            "every point of the sweep $st ($why); $rows not measured"]]
    }
    foreach p [dict get $tr points] {
        set where "$cond, [xtext [dict get $p x]]"
        switch -- [dict get $p status] {
            ok {
                if {[llength [dict get $p others]]} {
                    lappend out [dict create corner $corner condition $where finding \
                        "another DC state: [states_text [dict get $p others]], beside the operating state VREF [format %.4f [dict get $p v]] V at [current_text [dict get $p i]] (run [dict get $p dir]); $rows judged on the operating state"]
                }
            }
            void {
                lappend out [dict create corner $corner condition $where finding \
                    "void point ([dict get $p reason]); the figures of $rows that rest on it are not measured"]
            }
            undecided {
                lappend out [dict create corner $corner condition $where finding \
                    "operating state undecided ([dict get $p reason]); the figures of $rows that rest on it are not measured"]
            }
        }
    }
    return $out
}
