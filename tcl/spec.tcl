# The specification of the study, as data, and the judge that holds a figure
# against it.  The rows are those of the CLASP study brief, section "binding
# and stretch rows of the specification"; tests/spec.test reads the brief at
# run time and fails when any limit, unit, sense or condition here differs
# from it.  No limit is ever revised here.
#
# Each row is a dict:
#   id        binding rows 1..6 as numbered in the brief; stretch rows s1..s5
#             in the brief's order
#   kind      binding | stretch (stretch rows are measured and printed and
#             gate nothing)
#   title     short name of the row
#   limit     the specification's limit, in base units (A, ppm/degC, %/V,
#             dB, s, mm2, %, V)
#   unit      unit of limit and of every figure judged against it
#   sense     max: the figure must be at most the limit; min: at least
#   supply    V: one value, a range {lo hi}, or "" where the brief states none
#   temps     degC: {lo hi} when temp_kind is range, the list of
#             temperatures when it is points, "" where the brief states none
#   temp_kind range | points | ""
#   corners   model-library sections every figure of the row is taken at
#             ("post-layout, all five corners" for binding rows); {} where
#             the brief states none
#   freq      Hz where the brief states one (0 = DC), else ""
#   load      F where the brief states a load, else ""
#   settle    fraction of the final value (start-up row), else ""
#   ramp      s, supply ramp of the start-up bench, else ""
#   step      the CLASP step that measures the row: bench | layout | mc
#   bench     name of the bench that measures the row ("" if step is not
#             bench)

if {[info commands ::clasp::measure::worst] eq ""} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval clasp::spec {
    variable rows [dict create]
    variable order {}
}

proc clasp::spec::Def {id args} {
    variable rows
    variable order
    set d [dict create id $id kind "" title "" limit "" unit "" sense "" \
        supply "" temps "" temp_kind "" corners {} freq "" load "" settle "" \
        ramp "" step bench bench ""]
    foreach {k v} $args {
        if {![dict exists $d $k]} { error "spec row $id: unknown field $k" }
        dict set d $k $v
    }
    dict set rows $id $d
    lappend order $id
}

# ---- binding rows (post-layout, all five corners) --------------------------
clasp::spec::Def 1 kind binding title "Supply current" \
    limit 1e-6 unit A sense max \
    supply 1.8 temps {-40 125} temp_kind range corners {tt ff ss sf fs} \
    step bench bench tempco
clasp::spec::Def 2 kind binding title "Box-method temperature coefficient" \
    limit 150 unit ppm/degC sense max \
    supply 1.2 temps {-40 125} temp_kind range corners {tt ff ss sf fs} \
    step bench bench tempco
clasp::spec::Def 3 kind binding title "Line sensitivity" \
    limit 2 unit %/V sense max \
    supply {1.0 1.8} temps {27} temp_kind points corners {tt ff ss sf fs} \
    step bench bench supply
clasp::spec::Def 4 kind binding title "PSRR" \
    limit 20 unit dB sense min \
    freq 1e6 load 4e-12 corners {tt ff ss sf fs} \
    step bench bench psrr
clasp::spec::Def 5 kind binding title "Start-up" \
    limit 200e-6 unit s sense max \
    supply 1.0 temps {-40 125} temp_kind points corners {tt ff ss sf fs} \
    settle 0.01 ramp 10e-6 step bench bench startup
# The area does not depend on the corner; the header of the binding rows
# ("all five corners") holds for it too, so a figures file gives it at each
# of the five corners.
clasp::spec::Def 6 kind binding title "Area including capacitors" \
    limit 0.012 unit mm2 sense max corners {tt ff ss sf fs} \
    step layout

# ---- stretch rows (measured and printed, gate nothing) ---------------------
clasp::spec::Def s1 kind stretch title "Monte Carlo sigma(VREF)/VREF" \
    limit 1 unit % sense max supply 1.0 step mc
# "Every Monte Carlo sample starts" is held as the share of samples that
# start: at least 100 %.
clasp::spec::Def s2 kind stretch title "Every Monte Carlo sample starts" \
    limit 100 unit % sense min step mc
clasp::spec::Def s3 kind stretch title "Worst Monte Carlo temperature coefficient" \
    limit 150 unit ppm/degC sense max step mc
# "Operation at 0.8 V" is held as the lowest supply at which the reference
# operates: at most 0.8 V.
clasp::spec::Def s4 kind stretch title "Operation at 0.8 V" \
    limit 0.8 unit V sense max supply 0.8 step bench bench supply
clasp::spec::Def s5 kind stretch title "PSRR at DC" \
    limit 10 unit dB sense min freq 0 step bench bench psrr

# ---- the project's conditions where the brief states none -------------------
# These are CLASP's own choices, not the brief's; tests/spec.test holds that
# the brief states none of them (so that none hides a limit of the brief).
namespace eval clasp::spec {
    # Row 4 and stretch row s5 (PSRR): the brief names no supply.  The PSRR
    # bench runs at each of these supplies, at 27 degC; a row's figure at a
    # corner is the least PSRR over them.
    variable psrr_supplies {1.0 1.2 1.8}
    variable psrr_temp 27
    # Stretch row s5 "PSRR at DC" is read at 1 Hz, the first point of the AC
    # sweep.  Read against a sweep from 1e-4 Hz on the npvr schematic (tt,
    # 1.0 V, 2026-12-17): 10.14 dB at 1e-4 Hz, 10.19 dB at 1 Hz, 13.3 dB at
    # 10 Hz; the bench prints the 10 Hz figure beside the 1 Hz one, so a
    # pole that comes down towards 1 Hz shows.
    variable psrr_dc_freq 1
    # The supply sweep runs VDD from 0 to 1.8 V (the brief's bench text).
    variable supply_sweep {0 1.8}
    # Start-up, the equilibrium proof: the all-zero state (every node of the
    # cell but VDD and VSS held at 0 V by a source, VDD at row 5's supply) is
    # an equilibrium when every holding source carries less than this
    # fraction of the cell's operating supply current (from the .op of the
    # free cell at the same supply and temperature).
    variable equilibrium_fraction 0.01
    # The start-up transient runs to 400 us, twice row 5's limit, so that a
    # cell that is late shows how late.
    variable startup_stop 400e-6
    # A start-up figure that is not a time: VREF not within the settling band
    # of row 5 by the end of the transient.  It is a miss, never a number.
    variable no_start "does not start"
    # A start-up figure for a cell that does not regulate at row 5's supply
    # (1.0 V) at that temperature: its VREF at 1.0 V lies outside row 3's
    # limit of its VREF at 1.8 V, i.e. |VREF(1.0) - VREF(1.8)| > 2 %/V *
    # 0.8 V * VREF(1.4) on the regulating branch (the same reading as
    # stretch row s4's).  A miss, never a number.
    variable no_regulation "does not regulate"
    # Row 5's load on VREF: the start-up bench puts the load of row 4 (4 pF)
    # on VREF, since the specification names no other load and a reference
    # starts into the load it drives.  (npcvr keeps its own 4 pF inside the
    # cell as well.)
    variable startup_load_row 4
    # The regulating state at 1.0 V that row 5 settles to: found by
    # continuation from the operating point at the top of the supply sweep
    # (1.8 V), stepped down to row 5's supply in this step (V), at the
    # start-up's temperature.
    variable continuation_step 0.01
    # A step of that continuation that moves VREF by more than this fraction
    # of VREF, and by more than four times the steps beside it, is not one
    # branch (ngspice restarted a point by gmin stepping and landed
    # elsewhere): the run fails there rather than read a final value off
    # another state.  (The line sensitivity that row 3 allows moves VREF by
    # 0.02 % per 10 mV step; a cell falling out of regulation, e.g. anvr at
    # tt, -40 C, 2026-12-18, moves by 0.3 to 1.4 % per step, steps of like
    # size.)
    variable continuation_jump 0.005
    # A plain .op at row 5's supply that lands more than this fraction away
    # from the regulating state, in VREF or in the supply current, is another
    # DC state: both are printed and it stands as a finding.
    variable state_tolerance 0.01
    # Start-up robustness, printed beside row 5 and gating nothing until the
    # specification says so (the brief names none of these): every case at
    # row 5's temperatures and at every corner, with row 5's load.
    #  - supply ramps from 0 to row 5's supply in each of these times (s);
    #    the 10 us ramp is row 5's own transient;
    #  - brown-outs: the cell started by row 5's ramp and running at
    #    startup_stop (VREF within row 5's band) has VDD dropped to each of
    #    these levels (V) in brownout_edge, held there brownout_hold, and
    #    raised back to row 5's supply in brownout_edge.
    # A case recovers when VREF is within row 5's band of the regulating
    # value, and stays there to the end of its transient (startup_stop after
    # the supply is back), within row 5's limit (200 us) of the instant the
    # supply is back at row 5's supply (the ramp's end, the dip's end).
    variable startup_ramps {1e-6 10e-6 1e-3 10e-3}
    variable brownout_levels {0 0.3 0.5}
    variable brownout_hold 20e-6
    variable brownout_edge 1e-6
    # A robustness figure that is not a time.
    variable no_recovery "does not recover"
    variable not_running "not running before the dip"

    # ---- sweeps run both ways (tcl/sweeps.tcl) ----
    # The tempco and supply benches run each sweep both ways.  Two runs of a
    # sweep point whose VREF differ by more than this fraction of VREF at the
    # operating point are two DC states of the cell there (the project's
    # reading: 0.5 %); the rows are judged on the operating state.
    variable state_fraction 0.005
    # The operating point from which the operating state is traced (27 degC,
    # the room temperature of row 3; 1.8 V, the top of the supply sweep):
    # the temperature sweeps from 27 degC, the supply sweep from 1.8 V.
    variable operating_temp 27
    variable operating_supply 1.8
    # What a bench prints for a figure that a void or undecided sweep point
    # leaves without a value (a stretch row; a binding row so left is a gate
    # failure of the bench).
    variable not_measured "not measured"
}

# line_sensitivity: row 3's figure, in %/V, from VREF at the ends of the
# row's supply range (lo = 1.0 V, hi = 1.8 V) and at its middle (1.4 V):
#   LS = |VREF(hi) - VREF(lo)| / VREF((lo + hi) / 2) / (hi - lo) * 100 %/V
# The magnitude is taken: a VREF that falls with the supply is as far off as
# one that rises.
proc clasp::spec::line_sensitivity {vref_lo vref_mid vref_hi} {
    lassign [dict get [row 3] supply] lo hi
    foreach v [list $vref_lo $vref_mid $vref_hi] { finite 3 $v }
    if {$vref_mid <= 0} { clasp::gate_fail "row 3: VREF at the middle of the supply range is $vref_mid V" }
    return [expr {abs($vref_hi - $vref_lo) / $vref_mid / ($hi - $lo) * 100.0}]
}

# Stretch row s4, "Operation at 0.8 V", as CLASP reads it: the figure is the
# least supply V_op of the supply sweep such that at every sweep point v from
# V_op up to 1.8 V, VREF(v) lies within row 3's limit of VREF(1.8 V):
#   |VREF(v) - VREF(1.8)| <= 2 %/V * (1.8 V - v) * VREF(1.4 V)
# i.e. the line sensitivity from any supply in [V_op, 1.8 V] up to 1.8 V
# stays within row 3's limit.  Met when V_op is at most 0.8 V.  (The
# computation is clasp::bench::supply::operating_supply.)

# is_no_start: whether value is one of the words a row with a settling
# band (row 5) may carry instead of a time: "does not start" or "does not
# regulate".  Each is a miss.
proc clasp::spec::is_no_start {id value} {
    variable no_start
    variable no_regulation
    return [expr {$value in [list $no_start $no_regulation] && [dict get [row $id] settle] ne ""}]
}

# startup_load: row 5's load on VREF (F): row 4's load (see above).
proc clasp::spec::startup_load {} {
    variable startup_load_row
    return [dict get [row $startup_load_row] load]
}

# regulates: whether a cell regulates at supply v_lo given VREF on its
# regulating branch at v_lo, at the middle of row 3's range and at its top
# (row 3's supplies): |VREF(lo) - VREF(hi)| <= limit3 * (hi - lo) *
# VREF(mid), the reading of stretch row s4 (tcl/bench_supply.tcl).
proc clasp::spec::regulates {vref_lo vref_mid vref_hi {v_lo ""}} {
    lassign [dict get [row 3] supply] lo hi
    if {$v_lo eq ""} { set v_lo $lo }
    foreach v [list $vref_lo $vref_mid $vref_hi] { finite 3 $v }
    set lim [expr {[dict get [row 3] limit] / 100.0}]
    return [expr {abs($vref_lo - $vref_hi) <= $lim * ($hi - $v_lo) * $vref_mid + 1e-15}]
}

# ---- access ---------------------------------------------------------------
# rows ?kind?: row ids in the brief's order, all or of one kind.
proc clasp::spec::rows {{kind ""}} {
    variable rows
    variable order
    if {$kind ni {"" binding stretch}} {
        clasp::usage_error "unknown row kind '$kind' (known: binding, stretch)"
    }
    set out {}
    foreach id $order {
        if {$kind eq "" || [dict get $rows $id kind] eq $kind} { lappend out $id }
    }
    return $out
}

proc clasp::spec::row {id} {
    variable rows
    if {![dict exists $rows $id]} {
        clasp::usage_error "unknown specification row '$id' (known: [join [rows] {, }])"
    }
    return [dict get $rows $id]
}

# benches: names of every bench that some row needs, in row order.
proc clasp::spec::benches {} {
    set out {}
    foreach id [rows] {
        set b [dict get [row $id] bench]
        if {$b ne "" && $b ni $out} { lappend out $b }
    }
    return $out
}

# text: the row's limit as a phrase, e.g. "at most 150 ppm/degC".
proc clasp::spec::limit_text {id} {
    set r [row $id]
    set word [expr {[dict get $r sense] eq "max" ? "at most" : "at least"}]
    return "$word [dict get $r limit] [dict get $r unit]"
}

proc clasp::spec::figure_text {id value} {
    if {[is_no_start $id $value]} { return $value }
    return "[format %.4g $value] [dict get [row $id] unit]"
}

# ---- the judge --------------------------------------------------------------
# finite: a figure must be a finite number; anything else cannot be judged,
# and that is a failure (never a pass, never a zero).  The words allowed are
# "does not start" and "does not regulate" for row 5 (each a miss).
proc clasp::spec::finite {id value} {
    set base [lindex [split $id] 0]
    if {[dict exists [set [namespace current]::rows] $base] && [is_no_start $base $value]} {
        return $value
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        clasp::gate_fail "row $id: figure '$value' is not a finite number"
    }
    return $value
}

# judge: pass | fail for one figure.  A figure equal to the limit passes
# ("at most" / "at least").
proc clasp::spec::judge {id value} {
    set r [row $id]
    finite $id $value
    if {[is_no_start $id $value]} { return fail }
    set limit [dict get $r limit]
    switch -- [dict get $r sense] {
        max { return [expr {$value <= $limit ? "pass" : "fail"}] }
        min { return [expr {$value >= $limit ? "pass" : "fail"}] }
    }
    error "row $id: bad sense '[dict get $r sense]'"
}

# worst_of: the worst entry of a dict item -> figure for row id: a "does not
# start" or "does not regulate" (the first in the dict's order) before any
# number, else
# clasp::measure::worst by the row's sense.  Returns {item value}.
proc clasp::spec::worst_of {id figs} {
    set numbers [dict create]
    dict for {k v} $figs {
        if {[is_no_start $id $v]} { return [list $k $v] }
        dict set numbers $k $v
    }
    return [clasp::measure::worst $numbers [dict get [row $id] sense]]
}

# judge_table: a row's verdict over a table corner -> figure.  A row with
# corners (every binding row) is judged by judge_corners; a stretch row,
# which the brief judges at no named corner, by its worst figure over the
# corners given, in the same result form (never undecided).
proc clasp::spec::judge_table {id figs} {
    if {[llength [dict get [row $id] corners]]} { return [judge_corners $id $figs] }
    if {[dict size $figs] == 0} { clasp::gate_fail "row $id: no figures" }
    set failing {}
    dict for {c v} $figs {
        finite "$id ($c)" $v
        if {[judge $id $v] eq "fail"} { lappend failing $c }
    }
    lassign [worst_of $id $figs] wc wv
    return [dict create verdict [expr {[llength $failing] ? "fail" : "pass"}] undecided 0 \
        missing {} extra {} worst_corner $wc worst_value $wv failing $failing]
}

# judge_corners: figs is a dict corner -> figure.  The verdict is fail when
# any corner fails, and also when a corner of the row is missing or a corner
# that is not the row's is given (an undecided table is never a pass).
# Returns a dict:
#   verdict       pass | fail
#   undecided     1 when corners were missing or extra, else 0
#   missing       corners of the row with no figure
#   extra         corners given that are not the row's
#   worst_corner  corner of the worst figure (clasp::measure::worst over the
#   worst_value   row's corners that have a figure; "" when none has)
#   failing       corners whose figure fails, in the row's corner order
proc clasp::spec::judge_corners {id figs} {
    set r [row $id]
    set corners [dict get $r corners]
    if {[llength $corners] == 0} {
        clasp::gate_fail "row $id is not judged per corner"
    }
    if {[catch {dict size $figs}]} {
        clasp::gate_fail "row $id: corner table is not a dict: '$figs'"
    }
    set missing {}
    set extra {}
    set have [dict create]
    foreach c $corners {
        if {[dict exists $figs $c]} {
            dict set have $c [finite "$id ($c)" [dict get $figs $c]]
        } else {
            lappend missing $c
        }
    }
    foreach c [dict keys $figs] {
        if {$c ni $corners} {
            finite "$id ($c)" [dict get $figs $c]
            lappend extra $c
        }
    }
    set failing {}
    dict for {c v} $have {
        if {[judge $id $v] eq "fail"} { lappend failing $c }
    }
    set wc ""
    set wv ""
    if {[dict size $have] > 0} {
        lassign [worst_of $id $have] wc wv
        # the worst corner must fail exactly when some corner fails
        if {([judge $id $wv] eq "fail") != ([llength $failing] > 0)} {
            clasp::gate_fail "row $id: worst corner $wc ($wv) disagrees with the per-corner verdicts (failing: $failing)"
        }
    }
    set undecided [expr {[llength $missing] + [llength $extra] > 0}]
    set verdict [expr {$undecided || [llength $failing] > 0 ? "fail" : "pass"}]
    return [dict create verdict $verdict undecided $undecided missing $missing \
        extra $extra worst_corner $wc worst_value $wv failing $failing]
}
