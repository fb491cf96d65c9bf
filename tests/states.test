# Tests of the sweeps run both ways (tcl/sweeps.tcl) in the tempco bench
# (rows 1 and 2) and the supply bench (row 3, stretch row s4): other DC
# states, the operating state, and ngspice's transient-op fallback located
# per sweep point.
#
# Procedure level, on curves constructed here (no ngspice):
#  - the 0.5 % of VREF beyond which two runs of a point are two states, just
#    past and just inside, the other state above and below, in the run up
#    and in the run down (both orders); the row 2 figure of the traced
#    operating state against the curve without the other state;
#  - the operating point: two states there cannot be decided, a void point
#    there voids the sweep, 27 C between two points or on one;
#  - a fallback in one run that the other run stands in for within 0.5 %,
#    just inside and just past, each way; fallbacks in both runs;
#  - an excursion that both runs fall into (undecided), a steep stretch and
#    a state that ends (decided);
#  - the notes of the log counted per sweep (with ngspice's progress line
#    that ends in a carriage return), a missing or twice announced sweep;
#  - stretch row s4 on points without an operating state above and below
#    its first point outside row 3's band, points in both orders.
# On real runs of the benches (ngspice, tt; the benches' ngspice in
# compatibility mode "a", clasp::spiceinit, so that each sweep is a
# continuation):
#  - tests/cases/states-low-state.spice, tempco: the run down falls into the
#    loop's low-current state from 125 C down to 95 C; -order up and -order
#    down print the same figures, each figure agrees with ngspice's .meas of
#    the run up (which holds the operating state throughout), the other
#    state is printed and in findings.csv; the run down alone gives a
#    figure more than twice as large;
#  - tests/cases/states-excursion.spice, tempco: drawn (in the kit's mode
#    "hsa", which solved each sweep point afresh) so that both runs fell into
#    the low state at 105 C, leaving row 2 undecided there; as continuations
#    neither run does, and its three tests fail: listed misses (the
#    undecided point is held on constructed curves above);
#  - tests/cases/states-fallback.spice, supply: ngspice falls back in both
#    runs at points below 1.4 V, none of them row 3's: row 3 judged, exit 0;
#    the located fallbacks number the log's notes, sweep by sweep (its first
#    test, a fallback in both runs at 1.4 V seen in mode "hsa", fails: a
#    listed miss);
#  - tests/cases/states-fallback-rescued.spice, supply: a fallback at VDD =
#    0 V in the run up only: rows 3 and s4 judged, exit 0;
#  - the npvr schematic's supply run at tt, copied and given fallbacks
#    (markers and notes) at chosen points: at 0.98 V (s4 rests on it) s4 is
#    "not measured" and has no line in rows.csv, which the unmet list's
#    reader still reads; at 0.50 V (below s4's first point outside the band)
#    nothing changes; at 1.0 V row 3 is void, unless one run alone fell back
#    and the other agrees; a marker without its note, or a note without its
#    marker, voids the whole sweep; a sweep file cut short, a missing .meas
#    and a missing run fail.
# Planted patches of the old behaviour, each in a patched copy:
#  - tests/faults/sweeps-first-run-only.patch (the figures read from the run
#    ngspice ran first): the comparison of -order up and -order down reports
#    the low-state case;
#  - tests/faults/sweeps-refuse-fallback.patch (a corner refused on any
#    transient-op fallback): the rescued-fallback case no longer passes.
#
#   tclsh tests/states.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build states]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl unmet.tcl]

namespace import testlib::rel
namespace import testlib::gate

set f $clasp::spec::state_fraction
test states-fraction {the fraction beyond which two runs are two states is 0.5 % (the project's reading of other states)} -body {
    set f
} -result 0.005

# ---- constructed curves --------------------------------------------------------------
# A temperature sweep -40..125 C in steps of 5 C: VREF = 0.5 V + 0.1 mV/C
# (T - 27 C), a current rising from 100 nA at -40 C to 200 nA at 125 C;
# both runs equal unless changed.  mods: a list of {T run v ?fallback?
# ?current?} (run up or down), each replacing that run's sample.
set clasp::sweeps::xname ""
set clasp::sweeps::xunit C
proc vref_at {t} { expr {0.5 + 1e-4 * ($t - 27)} }
proc isup_at {t} { expr {1e-7 * (1 + ($t + 40) / 165.0)} }
proc tcurve {{mods {}}} {
    set out {}
    for {set t -40} {$t <= 125} {incr t 5} {
        set s [dict create up [list [vref_at $t] [isup_at $t] 0] down [list [vref_at $t] [isup_at $t] 0]]
        foreach m $mods {
            lassign $m mt run v fb i
            if {$mt == $t} {
                dict set s $run [list $v [expr {$i eq "" ? [isup_at $t] : $i}] [expr {$fb eq "" ? 0 : $fb}]]
            }
        }
        lappend out [list $t [dict get $s up] [dict get $s down]]
    }
    return $out
}
proc trace_of {mods} { clasp::sweeps::trace [tcurve $mods] 27 }
proc point_at {tr x} {
    foreach p [dict get $tr points] { if {[dict get $p x] == $x} { return $p } }
    error "no point at $x"
}
# the row 2 figure of a trace (box-method coefficient on the operating state)
proc tc_of {tr} {
    lassign [clasp::sweeps::column $tr] col why
    if {$col eq ""} { return "void: $why" }
    lassign $col xs vs is
    return [dict get [clasp::measure::box_tc $xs $vs -40 125 27] tc_ppm]
}
set clean [trace_of {}]
set delta [dict get $clean delta]
set tc_clean [tc_of $clean]
test states-clean {the constructed curve: one state everywhere, delta 0.5 % of VREF at 30 C, row 2 from the curve} -body {
    list [lsort -unique [lmap p [dict get $clean points] { dict get $p status }]] \
        [expr {abs($delta - $f * [vref_at 30]) < 1e-12}] \
        [expr {abs($tc_clean - 1e-4 * 165 / [vref_at 27] / 165 * 1e6) < 1e-6}]
} -result {ok 1 1}

# The other state at 80 C, just past and just inside 0.5 %, above and below,
# in either run.  Past: two states, the operating state is the curve's (the
# other never averaged in: row 2 as without it).  Inside: one state, which
# takes the run up's value above 27 C.
foreach run {up down} {
    foreach side {above below} {
        set sign [expr {$side eq "above" ? 1 : -1}]
        foreach {where k} {past 1.001 inside 0.999} {
            set v [expr {[vref_at 80] + $sign * $k * $delta}]
            test states-limit-$where-$side-$run "0.5 % limit: a state $where 0.5 % $side the curve in the run $run at 80 C" -body {
                set tr [trace_of [list [list 80 $run $v]]]
                set p [point_at $tr 80]
                set other [llength [dict get $p others]]
                set op [dict get $p v]
                set tc [tc_of $tr]
                list [dict get $p status] $other \
                    [expr {$op == ($other ? [vref_at 80] : ($run eq "up" ? $v : [vref_at 80]))}] \
                    [expr {$other ? abs($tc - $tc_clean) < 1e-9 : 1}]
            } -result [list ok [expr {$where eq "past"}] 1 1]
        }
    }
}
# An other state far below and far above: row 2 on the operating state is
# the curve's either way; the run with the other state, alone, is not.
foreach {name v} {low 0.05 high 0.9} {
    foreach run {up down} {
        test states-other-$name-$run "another state $name ($v V) in the run $run at 80 C: row 2 as the curve's; the run $run alone differs" -body {
            set tr [trace_of [list [list 80 $run $v]]]
            set alone {}
            foreach p [tcurve [list [list 80 $run $v]]] {
                lappend alone [lindex $p [expr {$run eq "up" ? 1 : 2}] 0]
            }
            set xs [lmap p [tcurve] { lindex $p 0 }]
            set tca [dict get [clasp::measure::box_tc $xs $alone -40 125 27] tc_ppm]
            list [expr {abs([tc_of $tr] - $tc_clean) < 1e-9}] [expr {$tca > 2 * $tc_clean}] \
                [dict get [point_at $tr 80] others]
        } -result [list 1 1 [list [list $v [isup_at 80] $run]]]
    }
}
# Row 1 (the greatest supply current) on the operating state: another state
# at 80 C with a greater current than any of the operating state's, and one
# at 125 C with a lesser current than the least, in either run: the figure
# is the operating state's greatest (200 nA at 125 C), not the other
# states' greatest nor anyone's least.
proc row1_of {tr} {
    lassign [clasp::sweeps::column $tr] col why
    if {$col eq ""} { return "void: $why" }
    clasp::measure::greatest [lindex $col 2]
}
foreach run {up down} {
    test states-row1-$run "row 1 on the operating state, other states with 500 nA (80 C) and 1 pA (125 C) in the run $run: 200 nA" -body {
        set tr [trace_of [list [list 80 $run 0.05 0 5e-7] [list 125 $run 0.9 0 1e-12]]]
        list [format %.4g [row1_of $tr]] [llength [dict get [point_at $tr 80] others]] [llength [dict get [point_at $tr 125] others]]
    } -result {2e-07 1 1}
}

# ---- the operating point -------------------------------------------------------------
# 27 C falls between 25 and 30 C (step 5): both are the operating point.  Two
# states there (beyond 0.5 % of the greater) cannot be decided; inside, one.
foreach at {25 30} {
    foreach {where k} {past 1.001 inside 0.999} {
        test states-anchor-$where-$at "the operating point: the run down at $at C $where 0.5 % of the greater VREF above the run up" -body {
            set vu [vref_at $at]
            # vd - vu = f * vd exactly at the limit
            set vd [expr {$vu / (1 - $f * $k)}]
            set tr [trace_of [list [list $at down $vd]]]
            set st [lsort -unique [lmap p [dict get $tr points] { dict get $p status }]]
            list $st [string match "*cannot be decided*" [dict get [point_at $tr 100] reason]]
        } -result [expr {$where eq "past" ? {undecided 1} : {ok 0}}]
    }
}
test states-anchor-void {a fallback in both runs at the operating point voids the whole sweep} -body {
    set tr [trace_of {{25 up 0.5 1} {25 down 0.5 1}}]
    list [lsort -unique [lmap p [dict get $tr points] { dict get $p status }]] [lindex [clasp::sweeps::column $tr] 1]
} -result {void {the operating point (25 C) is void: ngspice fell back to its transient op in both runs}}
test states-anchors {the operating point 27 C: one point when the sweep has it, the two around it otherwise, outside the sweep a failure} -body {
    list [clasp::sweeps::anchors {-40 -35 25 27 30} 27] [clasp::sweeps::anchors {-40 25 30 125} 27] \
        [string range [gate {clasp::sweeps::anchors {30 40} 27}] 0 4] [string range [gate {clasp::sweeps::anchors {-40 20} 27}] 0 4]
} -result {3 {1 2} gate: gate:}

# ---- fallbacks ---------------------------------------------------------------------------
# A fallback in one run at 80 C: stands on the other run when the two agree
# within 0.5 % (just inside), void just past; each way.
foreach run {up down} {
    foreach {where k want} {inside 0.999 ok past 1.001 void} {
        test states-fallback-$where-$run "a fallback in the run $run at 80 C, $where 0.5 % of the other run: $want" -body {
            set v [expr {[vref_at 80] + $k * $delta}]
            set tr [trace_of [list [list 80 $run $v 1]]]
            set p [point_at $tr 80]
            list [dict get $p status] [dict get $p fell] [expr {$want eq "ok" ? [dict get $p v] == [vref_at 80] : 1}] \
                [expr {$want eq "ok" ? abs([tc_of $tr] - $tc_clean) < 1e-9 : [string match "void:*80 C void*" [tc_of $tr]]}]
        } -result [list $want $run 1 1]
    }
}
test states-fallback-both {fallbacks in both runs at 80 C void the point and row 2, even when the two agree} -body {
    set tr [trace_of [list [list 80 up [vref_at 80] 1] [list 80 down [vref_at 80] 1]]]
    list [dict get [point_at $tr 80] status] [tc_of $tr]
} -result {void {void: 80 C void: ngspice fell back to its transient op in both runs}}
test states-fallback-unlocated {a sweep whose fallbacks cannot be located: every sample is taken as a fallback, every point void} -body {
    set up {}; set down {}
    foreach p [tcurve] { lappend up [list [lindex $p 0] [lindex $p 1 0] 1e-7 1.0] }
    foreach p [lreverse [tcurve]] { lappend down [list [lindex $p 0] [lindex $p 2 0] 1e-7 1.0] }
    set tr [clasp::sweeps::trace [clasp::sweeps::pair $up $down 0] 27]
    lsort -unique [lmap p [dict get $tr points] { dict get $p status }]
} -result void

# ---- excursions, steep stretches, states that end -------------------------------------------
test states-excursion-both-runs {both runs in another state at 105 C, back on the curve at 110 C: undecided, row 2 not measured} -body {
    set tr [trace_of {{105 up 0.03} {105 down 0.03}}]
    list [dict get [point_at $tr 105] status] [string match "void: 105 C undecided*" [tc_of $tr]] [dict get [point_at $tr 110] status]
} -result {undecided 1 ok}
test states-excursion-three {both runs in another state at 105 to 115 C, back at 120 C (within the three points looked at): each undecided} -body {
    set tr [trace_of {{105 up 0.03} {105 down 0.03} {110 up 0.03} {110 down 0.03} {115 up 0.03} {115 down 0.03}}]
    lmap x {105 110 115 120} { dict get [point_at $tr $x] status }
} -result {undecided undecided undecided ok}
test states-excursion-four {both runs in another state at 105 to 120 C, back at 125 C (past the three points looked at): taken as the operating state moving there and back (the window's limit)} -body {
    set mods {}
    foreach t {105 110 115 120} { lappend mods [list $t up 0.03] [list $t down 0.03] }
    set tr [trace_of $mods]
    lmap x {100 105 120 125} { list [dict get [point_at $tr $x] status] [dict get [point_at $tr $x] v] }
} -result [list [list ok [vref_at 100]] {ok 0.03} {ok 0.03} [list ok [vref_at 125]]]
test states-state-ends {both runs in another state from 105 C on, never back: the operating state ended there and is that state (row 2 judged on it)} -body {
    set mods {}
    foreach t {105 110 115 120 125} { lappend mods [list $t up 0.03] [list $t down 0.03] }
    set tr [trace_of $mods]
    list [lsort -unique [lmap p [dict get $tr points] { dict get $p status }]] [expr {[tc_of $tr] > 10 * $tc_clean}]
} -result {ok 1}
test states-disputed-off-course {two states at 80 C, neither within 0.5 % of the course, the course met again at 85 C: undecided} -body {
    set tr [trace_of {{80 up 0.3} {80 down 0.7}}]
    dict get [point_at $tr 80] status
} -result undecided
# A steep, curved stretch (VREF falling as the square of the distance below
# 0 C), where a straight line through two points misses by more than 0.5 %:
# decided, one state per point.
test states-steep {a steep curved stretch below 0 C: every point decided on the curve} -body {
    set mods {}
    for {set t -40} {$t < 0} {incr t 5} {
        set v [expr {[vref_at $t] - 2e-4 * $t * $t}]
        lappend mods [list $t up $v] [list $t down $v]
    }
    set tr [trace_of $mods]
    lsort -unique [lmap p [dict get $tr points] { dict get $p status }]
} -result ok

# ---- pairing and reading ----------------------------------------------------------------------
test states-pair-order {the run down given for the run up (descending): refused} -body {
    set up [lmap p [tcurve] { list [lindex $p 0] 0.5 1e-7 1.0 }]
    string range [gate {clasp::sweeps::pair [lreverse $up] $up}] 0 4
} -result gate:
test states-pair-points {runs with different points: refused} -body {
    set up [lmap p [tcurve] { list [lindex $p 0] 0.5 1e-7 1.0 }]
    set down [lreverse $up]
    lset down 3 0 999
    list [string range [gate {clasp::sweeps::pair $up $down}] 0 4] [string range [gate {clasp::sweeps::pair $up [lrange $down 1 end]}] 0 4]
} -result {gate: gate:}
test states-marker {the marker: 1 A is a DC point; 1 A -/+ 2e-9 A and 1e-5 A are fallbacks, 1 A -/+ 5e-10 A are not} -body {
    clasp::sweeps::fallbacks_of {{0 0 0 1.0} {1 0 0 0.999999998} {2 0 0 1e-5} {3 0 0 0.9999999995} {4 0 0 1.000000002} {5 0 0 1.0000000005}}
} -result {0 1 1 0 1 0}

# ---- the notes of a log --------------------------------------------------------------------------
set log1 "Note: Compatibility modes\nCLASP-SWEEP 1.2 up\nNote: Transient op started\nNote: Transient op finished successfully\n Reference value :  4.00000e+01\rCLASP-SWEEP 1.2 down\nCLASP-MEAS 1.2_down tc_ppm 5\n Reference value :  1.00000e+01\rNote: Transient op started\nNote: Transient op started\nCLASP-BENCH-DONE\n"
test states-notes {notes counted per sweep, a CLASP-SWEEP line after a carriage return read} -body {
    set n [clasp::sweeps::notes $log1 {{1.2 up} {1.2 down}} t]
    list [dict get $n {1.2 up}] [dict get $n {1.2 down}] [dict get $n ""] [dict get $n end]
} -result {1 2 0 0}
test states-notes-missing {a sweep the log does not announce: a failure} -body {
    string range [gate {clasp::sweeps::notes $log1 {{1.2 up} {1.2 down} {1.8 up}} t}] 0 4
} -result gate:
test states-notes-twice {a sweep announced twice: a failure} -body {
    string range [gate {clasp::sweeps::notes "$log1\nCLASP-SWEEP 1.2 up\n" {{1.2 up}} t}] 0 4
} -result gate:
test states-notes-stray {notes before the first sweep and after the end are counted apart} -body {
    set n [clasp::sweeps::notes "Note: Transient op started\n$log1 Note: Transient op started\n" {{1.2 up}} t]
    list [dict get $n ""] [dict get $n end]
} -result {1 1}

# ---- stretch row s4 on points without an operating state ---------------------------------------------
# A supply sweep 0..1.8 V in steps of 0.1 V: VREF 0.5 V from 0.6 V up, below
# falling as 0.5 V * v / 0.6 V (first point outside the band at 0.5 V; s4
# 0.6 V); statuses ok except the points given.
proc s4_of {bad order} {
    set vs {}; set rs {}; set st {}
    for {set i 0} {$i <= 18} {incr i} {
        set v [expr {$i / 10.0}]
        lappend vs $v
        lappend rs [expr {$v >= 0.6 - 1e-9 ? 0.5 : 0.5 * $v / 0.6}]
        lappend st [expr {[lsearch -real $bad $v] >= 0 ? "VDD $v V void: fell back" : "ok"}]
    }
    if {$order eq "down"} { set vs [lreverse $vs]; set rs [lreverse $rs]; set st [lreverse $st] }
    clasp::bench::supply::least_operating_supply $vs $rs $st
}
foreach order {up down} {
    foreach {bad want} {
        {}      {0.6 {} {}}
        {0.9}   {{} {VDD 0.9 V void: fell back} 0.9}
        {0.6}   {{} {VDD 0.6 V void: fell back} 0.6}
        {0.5}   {{} {VDD 0.5 V void: fell back} 0.5}
        {0.4}   {0.6 {} {}}
        {0.2 0.3} {0.6 {} {}}
        {1.4}   {{} {VDD 1.4 V void: fell back} 1.4}
        {1.8}   {{} {VDD 1.8 V void: fell back} 1.8}
    } {
        test states-s4-[join [concat void $bad] -]-$order "s4 with points void at {$bad} V, points $order: [expr {[lindex $want 0] eq {} ? {not measured} : [lindex $want 0]}]" -body {
            set r [s4_of $bad $order]
            lset r 0 [expr {[lindex $r 0] eq "" ? "" : [format %g [lindex $r 0]]}]
            set r
        } -result $want
    }
}

# ---- real runs ----------------------------------------------------------------------------------
set cs tests/cases
proc run_dir {name bench} {
    global build
    set d [file join $build $name bench $bench dut]
    if {![file isdirectory $d]} { set d $d.failed }
    return $d
}
proc keep {name bench as} {
    global build
    set src [file join $build $name bench $bench dut]
    if {![file isdirectory $src]} { set src $src.failed }
    file delete -force [file join $build $as]
    file rename $src [file join $build $as]
    return [file join $build $as]
}
proc figs_of {dir} {
    set out [dict create]
    foreach r [testlib::read_csv [file join $dir figures.csv]] { dict set out [dict get $r corner] $r }
    return $out
}
proc findings_of {dir} { testlib::read_csv [file join $dir findings.csv] }

set low_up [testlib::clasp bench states_low_state tempco -dut $cs/states-low-state.spice -corners {tt} -order up]
set low_up_dir [keep states_low_state tempco low-up]
set low_down [testlib::clasp bench states_low_state tempco -dut $cs/states-low-state.spice -corners {tt} -order down]
set low_down_dir [keep states_low_state tempco low-down]
set exc [testlib::clasp bench states_excursion tempco -dut $cs/states-excursion.spice -corners {tt}]
set exc_dir [keep states_excursion tempco exc]
set fb [testlib::clasp bench states_fallback supply -dut $cs/states-fallback.spice -corners {tt}]
set fb_dir [keep states_fallback supply fb]
set resc [testlib::clasp bench states_fallback_rescued supply -dut $cs/states-fallback-rescued.spice -corners {tt}]
set resc_dir [keep states_fallback_rescued supply resc]
set np [testlib::clasp bench npvr supply -corners {tt}]
set np_dir [file join $build np]
file rename [file join $build npvr bench supply schematic] $np_dir

# same_figures: the figures two runs of the bench print (the corner's table
# line and the row lines) and write (figures.csv's figures), "" when the
# same, else what differs.
proc printed_lines {out} {
    set keep {}
    foreach l [split $out \n] { if {[regexp {^(tt |row [12] )} $l]} { lappend keep [regsub {; (pass|fail).*$} $l {}] } }
    return $keep
}
proc same_figures {runa dira runb dirb} {
    set bad {}
    if {[printed_lines [lindex $runa 1]] ne [printed_lines [lindex $runb 1]]} {
        lappend bad "printed: [printed_lines [lindex $runa 1]] vs [printed_lines [lindex $runb 1]]"
    }
    set a [dict get [figs_of $dira] tt]
    set b [dict get [figs_of $dirb] tt]
    foreach k {vref_27_v tc_ppm isup_max_a} {
        if {[dict get $a $k] ne [dict get $b $k]} { lappend bad "$k [dict get $a $k] vs [dict get $b $k]" }
    }
    return $bad
}

test states-low-runs {the low-state cell: both orders run to the end (exit 0)} -body {
    list [lindex $low_up 0] [lindex $low_down 0]
} -result {0 0}
test states-low-same-figures {the low-state cell: -order up and -order down print and write the same figures} -body {
    same_figures $low_up $low_up_dir $low_down $low_down_dir
} -result {}
test states-low-order-in-log {the low-state cell: each run's log announces its first sweep the way -order asks} -body {
    lmap d [list $low_up_dir $low_down_dir] {
        regexp -line {^CLASP-SWEEP (\S+ \S+)} [testlib::slurp [file join $d tt ngspice.log]] -> w
        set w
    }
} -result {{1.2 up} {1.2 down}}
test states-low-meas {the low-state cell: each figure agrees with ngspice's .meas of the run up within 0.1 % (it holds the operating state throughout)} -body {
    set r [dict get [figs_of $low_up_dir] tt]
    set bad {}
    foreach {k m} {tc_ppm meas_tc_ppm vref_27_v meas_vref_27_v isup_max_a meas_isup_max_a} {
        if {[rel [dict get $r $k] [dict get $r $m]] > 1e-3} { lappend bad "$k [dict get $r $k] vs [dict get $r $m]" }
    }
    set bad
} -result {}
test states-low-run-down-alone {the low-state cell: the run down alone (its .meas and the bench's figure on it) gives over twice the coefficient} -body {
    set r [dict get [figs_of $low_up_dir] tt]
    list [expr {[dict get $r meas_tc_ppm_down] > 2 * [dict get $r tc_ppm]}] [expr {[rel [dict get $r down_tc_ppm] [dict get $r meas_tc_ppm_down]] < 1e-3}]
} -result {1 1}
# The other states' temperatures were measured on 2026-12-18 with the
# benches' ngspice in compatibility mode "a" (clasp::spiceinit): the run
# down, a continuation from 125 C, stays in the low state from 125 C down to
# 95 C.  (In the kit's mode "hsa", which solved each point afresh, the run
# down fell into it at 110, 115 and 125 C only.)
test states-low-findings {the low-state cell: findings.csv holds the other state at 95 to 125 C (1.2 V), each with both states' VREF and current} -body {
    set got {}
    foreach r [findings_of $low_up_dir] {
        if {[regexp {^another DC state: VREF \S+ V at \S+ [pn]A \(run down\), beside the operating state VREF \S+ V at \S+ nA \(run up\)} [dict get $r finding]]} {
            lappend got [dict get $r condition]
        }
    }
    list $got [llength [findings_of $low_up_dir]]
} -result {{{1.2 V, 95 C} {1.2 V, 100 C} {1.2 V, 105 C} {1.2 V, 110 C} {1.2 V, 115 C} {1.2 V, 120 C} {1.2 V, 125 C}} 7}
test states-low-printed {the low-state cell: the bench prints the other states with their temperatures} -body {
    regexp -all -line {^  tt, 1\.2 V, (95|100|105|110|115|120|125) C: another DC state: VREF} [lindex $low_down 1]
} -result 7

test states-excursion-exit {the excursion cell: the bench exits 1 in one line naming row 2 at tt, 105 C, undecided} -body {
    lassign $exc code out err
    list $code [llength [split [string trim $err] \n]] [regexp {row 2 not measured at tt \(105 C undecided:} $err] [regexp {row 1} $err]
} -result {1 1 1 0}
test states-excursion-rows {the excursion cell: rows.csv (kept in the failed run) holds row 1 at tt and no row 2} -body {
    lmap r [testlib::read_csv [file join $exc_dir rows.csv]] { list [dict get $r row] [dict get $r corner] }
} -result {{1 tt}}
test states-excursion-findings {the excursion cell: the findings name 80 C (another state) and 105 C (undecided)} -body {
    lmap r [findings_of $exc_dir] { list [dict get $r condition] [lindex [split [dict get $r finding] :(] 0] }
} -result {{{1.2 V, 80 C} {another DC state}} {{1.2 V, 105 C} {operating state undecided }}}

test states-fallback-exit {the fallback cell: the bench exits 1 naming row 3 at tt, 1.4 V void by fallbacks in both runs} -body {
    lassign $fb code out err
    list $code [regexp {row 3 not measured at tt \(VDD 1\.4 V void: ngspice fell back to its transient op in both runs\)} $err]
} -result {1 1}
# Measured 2026-12-18 with the benches' ngspice in mode "a": the fallback
# cell falls back in both runs at 0.69, 0.77 and 1.19 V and in the run up
# at 1.47 V (where the run down differs); no point of row 3 (1.0, 1.4,
# 1.8 V) is void, so row 3 is judged and the bench exits 0.  (The test
# above, a fallback in both runs at 1.4 V, was measured in the kit's mode
# "hsa" and no longer happens: a listed miss.)
test states-fallback-below-row3 {the fallback cell: points void by fallbacks in both runs below 1.4 V and none at 1.0, 1.4 or 1.8 V: row 3 judged, exit 0, each void point a finding} -body {
    lassign $fb code out err
    set void {}
    foreach r [findings_of $fb_dir] {
        if {[string match "void point (ngspice fell back to its transient op in both runs)*" [dict get $r finding]]} {
            lappend void [dict get $r condition]
        }
    }
    set rows [lmap r [testlib::read_csv [file join $fb_dir rows.csv]] { dict get $r row }]
    list $code [expr {[llength $void] > 0}] [lsearch -inline -all -regexp $void {VDD (1|1\.4|1\.8) V$}] [expr {3 in $rows}]
} -result {0 1 {} 1}
test states-fallback-located {the fallback cell: each run's located fallbacks number its notes in the log} -body {
    set d [file join $fb_dir tt]
    set notes [clasp::sweeps::notes [testlib::slurp [file join $d ngspice.log]] {{supply up} {supply down}} t]
    set out {}
    foreach w {up down} {
        set run [clasp::sweeps::read_run [file join $d supply_$w.txt] 181]
        set n [tcl::mathop::+ 0 {*}[clasp::sweeps::fallbacks_of $run]]
        lappend out [expr {$n > 0 && $n == [dict get $notes "supply $w"]}]
    }
    set out
} -result {1 1}

# rescued: the checks that the old behaviour (a corner refused on any
# fallback) breaks; "" when they hold
proc rescued_ok {run dir} {
    lassign $run code out err
    if {$code != 0} { return "exit $code: $err" }
    set rows [lmap r [testlib::read_csv [file join $dir rows.csv]] { dict get $r row }]
    if {[lsort $rows] ne {3 s4}} { return "rows $rows" }
    if {[dict get [dict get [figs_of $dir] tt] fallbacks] != 1} { return "fallbacks [dict get [dict get [figs_of $dir] tt] fallbacks]" }
    if {![regexp {tt, 27 C, VDD 0 V: ngspice fell back to its transient op in the run up; the other run agrees} $out]} { return "no line for the fallback" }
    return ""
}
test states-rescued {the rescued cell: a fallback at VDD = 0 V in the run up only; rows 3 and s4 judged, exit 0, the fallback printed} -body {
    rescued_ok $resc $resc_dir
} -result {}

# ---- the npvr schematic's supply run, given fallbacks -------------------------------------------
set pnp [clasp::bench::supply::params {vstep 0.01 order up}]
set np_clean [clasp::bench::supply::corner_figures [file join $np_dir tt] 0 $pnp]
# the least operating supply (s4) of the clean run, against which the
# planted cases below are held (0.97 V for npvr design attempt 7, 0.8 V for
# attempt 9 at tt on 2026-12-18)
set np_vop [format %g [dict get $np_clean v_op]]
test states-npvr-clean {npvr at tt: both runs agree everywhere, no fallback; s4 a supply point above 0 V and at most 1.0 V (the cell regulates at 1.0 V at 27 C)} -body {
    list [lindex $np 0] [dict get $np_clean states] [dict get $np_clean unsettled] [dict get $np_clean fallbacks] [expr {$np_vop > 0 && $np_vop <= 1.0}]
} -result {0 0 0 0 1}
# planted: a copy of the tt folder with the marker set to 1e-5 A at the
# given points of the given runs and, for each, a note in that run's part of
# the log (notes: 0 leaves the notes out; extra: notes without a marker);
# vref: the run's VREF at the point changed by that fraction.
proc planted {name points {notes 1} {vref 0} {extra {}}} {
    global np_dir build
    set d [file join $build planted-$name tt]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $np_dir tt] $d
    set log [testlib::slurp [file join $d ngspice.log]]
    foreach {run v} $points {
        set path [file join $d supply_$run.txt]
        set out {}
        foreach line [split [string trim [testlib::slurp $path]] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {abs([lindex $w 0] - $v) < 1e-6} {
                lset w 5 1.00000000e-05
                lset w 1 [format %.8e [expr {[lindex $w 1] * (1 + $vref)}]]
            }
            lappend out " [join $w {  }] "
        }
        testlib::write $path "[join $out \n]\n"
        if {$notes} {
            set log [string map [list "CLASP-SWEEP supply $run\n" "CLASP-SWEEP supply $run\nNote: Transient op started\nNote: Transient op finished successfully\n"] $log]
        }
    }
    foreach run $extra {
        set log [string map [list "CLASP-SWEEP supply $run\n" "CLASP-SWEEP supply $run\nNote: Transient op started\n"] $log]
    }
    testlib::write [file join $d ngspice.log] $log
    return $d
}
proc pf {d} { clasp::bench::supply::corner_figures $d 0 $::pnp }
test states-npvr-s4-void {npvr, fallbacks planted at 0.98 V in both runs (s4 rests on it): row 3 as before, s4 not measured with that reason} -body {
    set f [pf [planted s4 {up 0.98 down 0.98}]]
    list [expr {[dict get $f ls_pct] == [dict get $np_clean ls_pct]}] [dict get $f v_op] [dict get $f void s4] [dict exists $f void 3] \
        [llength [lsearch -all -glob [lmap x [dict get $f findings] { dict get $x finding }] {stretch row s4 (Operation at 0.8 V) not measured*}]]
} -result {1 {} {VDD 0.98 V void: ngspice fell back to its transient op in both runs} 0 1}
test states-npvr-s4-void-rows {npvr with s4 void at tt: rows.csv holds row 3 and no s4 line, the unmet list's reader reads it, and the bench prints s4 not measured with the reason} -body {
    set f [pf [planted s4 {up 0.98 down 0.98}]]
    set res [clasp::bench::per_corner_result supply npvr npvr dut.spice [dict create tt $f] $pnp "test" {3 ls_pct s4 v_op}]
    set out [file join $build planted-s4 rows.csv]
    clasp::bench::write_rows $out $res
    set read [clasp::unmet::read_figures $out npvr]
    list [dict keys $read] [regexp {row s4 \(Operation at 0.8 V\): not measured at tt \(VDD 0.98 V void} [clasp::bench::rows_text $res]] \
        [regexp {row s4 \(Operation at 0.8 V\): not measured at tt} [clasp::bench::supply::table_text $res]]
} -result {3 1 1}
test states-npvr-below-s4 {npvr, fallbacks planted at 0.50 V in both runs (below s4's first point outside the band): row 3 and s4 as before} -body {
    set f [pf [planted below {up 0.5 down 0.5}]]
    list [expr {[dict get $f ls_pct] == [dict get $np_clean ls_pct]}] [format %g [dict get $f v_op]] [dict get $f void] [dict get $f unsettled]
} -result [list 1 $np_vop {} 1]
test states-npvr-row3-void {npvr, fallbacks planted at 1.0 V in both runs: row 3 void, s4 too} -body {
    set f [pf [planted row3 {up 1.0 down 1.0}]]
    list [dict get $f ls_pct] [dict get $f void 3] [dict get $f v_op]
} -result {{} {VDD 1 V void: ngspice fell back to its transient op in both runs} {}}
foreach run {up down} {
    test states-npvr-row3-one-run-$run "npvr, a fallback planted at 1.0 V in the run $run alone, VREF unchanged: row 3 and s4 as before" -body {
        set f [pf [planted one-$run [list $run 1.0]]]
        # the point stands on the other run's sample, which agrees with it
        # within ngspice's tolerance (the runs are continuations, each from
        # its own end): row 3 within 1e-3 of the clean figure
        list [expr {[rel [dict get $f ls_pct] [dict get $np_clean ls_pct]] < 1e-3}] [format %g [dict get $f v_op]] [dict get $f fallbacks] [dict get $f void]
    } -result [list 1 $np_vop 1 {}]
    test states-npvr-row3-one-run-differs-$run "npvr, a fallback planted at 1.0 V in the run $run alone, its VREF 1 % off: row 3 void" -body {
        set f [pf [planted differs-$run [list $run 1.0] 1 0.01]]
        string match "VDD 1 V void: ngspice fell back to its transient op in the run $run, and the run * differs from it by *" [dict get $f void 3]
    } -result 1
}
test states-npvr-marker-without-note {npvr, a marker planted at 0.5 V without its note in the log: the fallbacks cannot be located, rows 3 and s4 void} -body {
    set f [pf [planted nonote {up 0.5} 0]]
    list [dict get $f ls_pct] [string match "*cannot be located*the log has 0 transient-op fallbacks in the run up, the marker locates 1*" [dict get $f void 3]] [dict exists $f void s4]
} -result {{} 1 1}
test states-npvr-note-without-marker {npvr, a note in the log of the run down without a marker: the fallbacks cannot be located, row 3 void} -body {
    set f [pf [planted nomarker {} 1 0 down]]
    string match "*cannot be located*the log has 1 transient-op fallbacks in the run down, the marker locates 0*" [dict get $f void 3]
} -result 1
foreach {how script pattern} {
    cut      {testlib::drop_last_line [file join $d supply_down.txt]}                         {*supply_down.txt: 180 points, the sweep has 181*}
    nodown   {file delete [file join $d supply_down.txt]}                                     {*missing file*supply_down.txt*}
    nomeas   {testlib::edit [file join $d ngspice.log] {CLASP-MEAS supply_down ls_pct} {}}    {*.meas 'supply_down ls_pct' missing*}
    noannounce {testlib::edit [file join $d ngspice.log] {CLASP-SWEEP supply up} {}}          {*announces no sweep 'supply up'*}
    marker   {testlib::edit [file join $d supply_up.txt] {1.00000000e+00 } {1.0000000O+00 }} {*unparsed value*}
} {
    test states-npvr-garbled-$how "npvr's run folder garbled ($how): a failure in one line" -body {
        set d [planted g-$how {}]
        eval $script
        set code [catch {pf $d} msg opts]
        list $code [lrange [dict get $opts -errorcode] 0 1] [llength [split $msg \n]] [string match $pattern $msg]
    } -result {1 {CLASP GATE} 1 1}
}

# ---- planted patches of the old behaviour ------------------------------------------------------------
test states-fault-first-run-only {old behaviour planted (the figures from the run ngspice ran first): the comparison of the two orders reports the low-state cell} -body {
    testlib::patched_copy sweeps-first-run-only
    set a [testlib::run_patched sweeps-first-run-only bench states_low_state tempco -dut $cs/states-low-state.spice -corners {tt} -order up]
    set fa [file join [lindex $a 3] states_low_state bench tempco dut]
    file rename $fa $fa-up
    set b [testlib::run_patched sweeps-first-run-only bench states_low_state tempco -dut $cs/states-low-state.spice -corners {tt} -order down]
    set bad [same_figures $a $fa-up $b $fa]
    list [lindex $a 0] [lindex $b 0] [expr {[llength $bad] > 0}]
} -result {0 0 1}
test states-fault-refuse-fallback {old behaviour planted (a corner refused on any transient-op fallback): the rescued cell no longer passes} -body {
    testlib::patched_copy sweeps-refuse-fallback
    set r [testlib::run_patched sweeps-refuse-fallback bench states_fallback_rescued supply -dut $cs/states-fallback-rescued.spice -corners {tt}]
    set d [file join [lindex $r 3] states_fallback_rescued bench supply dut]
    if {![file isdirectory $d]} { set d $d.failed }
    set why [rescued_ok $r $d]
    list [expr {$why ne ""}] [string match "*fell back to a transient op*" $why]
} -result {1 1}

cleanupTests
