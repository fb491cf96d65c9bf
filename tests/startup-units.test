# Procedure-level tests of the start-up bench (tcl/bench_startup.tcl, row 5
# of the specification and its robustness cases), no ngspice run:
#  - row 5's limits and the corner tables (clasp::spec::judge,
#    judge_corners, worst_of, clasp::bench::startup::latest), with both of
#    the row's words ("does not start", "does not regulate"), in both
#    orders;
#  - settle_time and recovery on synthetic transients, each verdict of a
#    robustness case just inside and just past row 5's limit;
#  - clasp::spec::regulates just inside and just past row 3's limit, VREF at
#    1.0 V above and below VREF at 1.8 V, in both orders of the arguments
#    that can swap;
#  - the continuation's jump test (a steepening branch is not a jump);
#  - the equilibrium proof on constructed .op values: each term (a holding
#    source, the held copy's supply) just past and just inside 1 %, and the
#    .op missing a source;
#  - the zero-current state of constructed cells (pfet gate, nfet gate, both,
#    none) and the flattening of sub-cells (clasp::lvs::flatten), with the
#    errors it must raise;
#  - the robustness cases and their control block written from tcl/spec.tcl.
#
#   tclsh tests/startup-units.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build startup-units]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

# ---- row 5's limits --------------------------------------------------------------
test startup-limit-row5 {row 5's limit is 200 us, at most} -body {
    list [dict get [clasp::spec::row 5] limit] [dict get [clasp::spec::row 5] sense]
} -result {200e-6 max}
test startup-limit-exact-passes {row 5 at exactly 200 us passes} -body {
    clasp::spec::judge 5 200e-6
} -result pass
test startup-limit-just-past-fails {row 5 just past 200 us fails} -body {
    clasp::spec::judge 5 [expr {200e-6 * (1 + 1e-9)}]
} -result fail
test startup-limit-no-start-fails {row 5 "does not start" fails} -body {
    clasp::spec::judge 5 "does not start"
} -result fail
test startup-limit-no-regulation-fails {row 5 "does not regulate" fails} -body {
    clasp::spec::judge 5 "does not regulate"
} -result fail
test startup-limit-words-row5-only {the words are a figure of row 5 only: row 3 "does not regulate" cannot be judged} -body {
    testlib::gate { clasp::spec::judge 3 "does not regulate" }
} -match glob -result {gate: row 3: figure 'does not regulate' is not a finite number}
set past [expr {200e-6 * (1 + 1e-9)}]
proc corner_table {fail_corner fail_temps {word ""}} {
    # every corner at 10 and 20 us; at fail_corner the temperatures in
    # fail_temps just past the limit (or the word)
    set tab [dict create]
    foreach c {tt ff ss sf fs} {
        set temps [dict create -40 [dict create time 20e-6] 125 [dict create time 10e-6]]
        if {$c eq $fail_corner} {
            foreach t $fail_temps { dict set temps $t time [expr {$word eq "" ? $::past : $word}] }
        }
        dict set tab $c [clasp::bench::startup::latest $temps]
    }
    return $tab
}
foreach {name temps} {m40-alone {-40} 125-alone {125}} {
    test startup-limit-corner-$name "at one corner, $name just past the limit (the other temperature passing) makes the corner and the row fail" -body {
        set j [clasp::spec::judge_corners 5 [corner_table tt $temps]]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result {fail tt tt}
    test startup-limit-corner-$name-no-regulation "at one corner, $name does not regulate (the other temperature passing): the corner and the row fail" -body {
        set j [clasp::spec::judge_corners 5 [corner_table ss $temps "does not regulate"]]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner] [dict get $j worst_value]
    } -result {fail ss ss {does not regulate}}
}
foreach w {{does not start} {does not regulate}} {
    test startup-limit-latest-[string map {{ } -} $w] "at one corner, one temperature '$w' makes the corner '$w', in both orders" -body {
        list [clasp::bench::startup::latest [dict create -40 [dict create time $w] 125 [dict create time 10e-6]]] \
             [clasp::bench::startup::latest [dict create 125 [dict create time 10e-6] -40 [dict create time $w]]]
    } -result [list $w $w]
}
test startup-limit-latest-greater {at one corner, the later of two times, in both orders} -body {
    list [clasp::bench::startup::latest [dict create -40 [dict create time 3e-5] 125 [dict create time 1e-5]]] \
         [clasp::bench::startup::latest [dict create 125 [dict create time 1e-5] -40 [dict create time 3e-5]]]
} -result {3e-5 3e-5}
test startup-limit-five-corners-pass {five corners, each at exactly 200 us at one temperature: pass} -body {
    set tab [dict create]
    foreach c {tt ff ss sf fs} { dict set tab $c [clasp::bench::startup::latest [dict create -40 [dict create time 200e-6] 125 [dict create time 1e-5]]] }
    dict get [clasp::spec::judge_corners 5 $tab] verdict
} -result pass
foreach c {tt ff ss sf fs} {
    test startup-limit-five-corners-$c "five corners, $c alone just past the limit: fail, $c the failing and worst corner" -body {
        set j [clasp::spec::judge_corners 5 [corner_table $c {-40}]]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result [list fail $c $c]
}
test startup-limit-five-corners-no-start {five corners, ff alone "does not start": fail, ff the failing and worst corner} -body {
    set tab [dict create tt 2e-5 ff "does not start" ss 3e-5 sf 1e-5 fs 2e-5]
    set j [clasp::spec::judge_corners 5 $tab]
    list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner] [dict get $j worst_value]
} -result {fail ff ff {does not start}}
test startup-limit-worst-of-no-start {worst_of: "does not start" before any number, in both orders} -body {
    list [clasp::spec::worst_of 5 [dict create tt 1e-5 ff "does not start"]] \
         [clasp::spec::worst_of 5 [dict create ff "does not start" tt 1e-5]]
} -result {{ff {does not start}} {ff {does not start}}}
test startup-limit-worst-of-no-regulation {worst_of: "does not regulate" before any number, in both orders} -body {
    list [clasp::spec::worst_of 5 [dict create tt 1e-5 sf "does not regulate"]] \
         [clasp::spec::worst_of 5 [dict create sf "does not regulate" tt 1e-5]]
} -result {{sf {does not regulate}} {sf {does not regulate}}}
test startup-limit-worst-of-numbers {worst_of: the greater time, in both orders} -body {
    list [clasp::spec::worst_of 5 [dict create tt 1e-5 ff 3e-5]] \
         [clasp::spec::worst_of 5 [dict create ff 3e-5 tt 1e-5]]
} -result {{ff 3e-5} {ff 3e-5}}

# ---- settle_time and recovery on synthetic transients (final 1 V, band 1 %) ---
proc settle {times vrefs} { clasp::bench::startup::settle_time $times $vrefs 1.0 0.01 }
test startup-settle-monotonic {monotonic rise: the crossing into the band, interpolated} -body {
    format %.6f [settle {0 1 2 3 4} {0 0.5 0.9 0.995 1.0}]
} -result [format %.6f [expr {2 + 0.09 / 0.095}]]
test startup-settle-overshoot {overshoot: the last entry (4.667), not the first (0.99)} -body {
    format %.6f [settle {0 1 2 3 4 5 6} {0 1.0 1.2 1.05 1.02 1.005 1.0}]
} -result [format %.6f [expr {4 + 0.01 / 0.015}]]
test startup-settle-exit-at-end {VREF leaves the band at the end: does not start} -body {
    settle {0 1 2 3 4} {0 1.0 1.0 1.0 1.05}
} -result {does not start}
test startup-settle-last-point-only {VREF within the band only at the last point: between the last two points} -body {
    format %.6f [settle {0 1 2 3} {0 0.5 0.9 1.0}]
} -result [format %.6f [expr {2 + 0.09 / 0.1}]]
test startup-settle-never-in {VREF never within the band: does not start} -body {
    settle {0 1 2 3} {0 0.2 0.4 0.6}
} -result {does not start}
test startup-settle-garbled {a time that is not a number fails as a gate} -body {
    testlib::gate { settle {0 1 x 3} {0 0.5 0.9 1.0} }
} -match glob -result {gate: *}

# recovery: a dip at 10 us held to 11 us, the supply back at 12 us (t_ref),
# limit 5 us on this scale (row 5's 200 us scaled down); VREF back in the
# band at 12 + 5 us exactly, and 1e-9 later
proc dipcase {back {vdip 1.0} {limit 5e-6}} {
    set times {0 5e-6 10e-6 11e-6 12e-6}
    set vrefs [list 0 1.0 $vdip 0.2 0.2]
    # from 0.2 V at 12 us up to 0.99 V at 12 us + back, then 1.0 V
    lappend times [expr {12e-6 + $back}] [expr {12e-6 + $back + 1e-6}] 40e-6
    lappend vrefs 0.99 1.0 1.0
    clasp::bench::startup::recovery $times $vrefs 1.0 0.01 12e-6 $limit 10e-6
}
test startup-recovery-at-limit {a brown-out back in the band exactly at the limit: recovers} -body {
    set r [dipcase 5e-6]
    list [dict get $r verdict] [format %.4g [dict get $r time]]
} -result {recovers 5e-06}
test startup-recovery-just-past {a brown-out back in the band just past the limit: late, the time shown} -body {
    set r [dipcase [expr {5e-6 * (1 + 1e-6)}]]
    list [dict get $r verdict] [expr {[dict get $r time] > 5e-6}]
} -result {late 1}
test startup-recovery-not-running {VREF outside the band at the dip: not running before the dip} -body {
    dict get [dipcase 5e-6 0.98] verdict
} -result {not running before the dip}
test startup-recovery-just-running {VREF just inside the band at the dip (0.991 V): it ran, recovers} -body {
    dict get [dipcase 5e-6 0.991] verdict
} -result recovers
test startup-recovery-never {VREF never back: does not recover} -body {
    set times {0 5e-6 10e-6 11e-6 12e-6 40e-6}
    set vrefs {0 1.0 1.0 0.2 0.2 0.3}
    dict get [clasp::bench::startup::recovery $times $vrefs 1.0 0.01 12e-6 5e-6 10e-6] verdict
} -result {does not recover}
test startup-recovery-stays {VREF never leaves the band after the supply is back: 0 s} -body {
    set r [clasp::bench::startup::recovery {0 5e-6 10e-6 20e-6} {0 0.995 1.0 1.0} 1.0 0.01 10e-6 5e-6]
    list [dict get $r verdict] [dict get $r time]
} -result {recovers 0.0}
test startup-recovery-ramp-late {a ramp case whose VREF settles after the limit: late (no dip check)} -body {
    set r [clasp::bench::startup::recovery {0 10e-6 20e-6 30e-6} {0 0.5 0.9 1.0} 1.0 0.01 1e-6 5e-6]
    dict get $r verdict
} -result late

# ---- regulation at row 5's supply -------------------------------------------------
# limit: 2 %/V * 0.8 V * VREF(1.4) = 1.6 % of VREF(1.4) = 0.016 V at 1 V
test startup-regulates-at-limit-below {VREF(1.0) 1.6 % of VREF(1.4) below VREF(1.8): regulates} -body {
    clasp::spec::regulates 0.984 1.0 1.0
} -result 1
test startup-regulates-past-limit-below {VREF(1.0) just more than 1.6 % below: does not regulate} -body {
    clasp::spec::regulates [expr {0.984 - 1e-9}] 1.0 1.0
} -result 0
test startup-regulates-at-limit-above {VREF(1.0) 1.6 % above VREF(1.8): regulates} -body {
    clasp::spec::regulates 1.016 1.0 1.0
} -result 1
test startup-regulates-past-limit-above {VREF(1.0) just more than 1.6 % above: does not regulate} -body {
    clasp::spec::regulates [expr {1.016 + 1e-9}] 1.0 1.0
} -result 0
test startup-regulates-swapped-ends {the two ends swapped (VREF(1.8) low): the same verdicts} -body {
    list [clasp::spec::regulates 1.0 1.0 0.984] [clasp::spec::regulates 1.0 1.0 [expr {0.984 - 1e-9}]]
} -result {1 0}
test startup-regulates-garbled {a VREF that is not a number cannot be judged} -body {
    testlib::gate { clasp::spec::regulates 0.7 nan 0.71 }
} -match glob -result {gate: *}

# ---- the continuation's jump test ------------------------------------------------
test startup-jump-steep-branch {a branch that steepens (0.3 to 1.4 % per step, like anvr at tt, -40 C) is not a jump} -body {
    clasp::bench::startup::continuation_jump {0.7485 0.7483 0.7478 0.7468 0.7451 0.7427 0.7393 0.7343 0.7275 0.7192 0.7098} 0.005
} -result -1
test startup-jump-one-step {one step of 5 % amid steps of 0.01 %: a jump, at its index} -body {
    clasp::bench::startup::continuation_jump {0.750 0.7499 0.7498 0.712 0.7119 0.7118} 0.005
} -result 3
test startup-jump-last-step {a jump at the last step (no step after it): found} -body {
    clasp::bench::startup::continuation_jump {0.750 0.7499 0.7498 0.7497 0.60} 0.005
} -result 4
test startup-jump-spike {one point 5 % off between two that agree (a restart that landed on another state): a jump, at that point} -body {
    clasp::bench::startup::continuation_jump {0.750 0.7499 0.7498 0.712 0.7497 0.7496} 0.005
} -result 3
test startup-jump-spike-small {one point 0.4 % off: under the fraction, not a jump} -body {
    clasp::bench::startup::continuation_jump {0.750 0.7499 0.7498 0.7468 0.7497 0.7496} 0.005
} -result -1
test startup-jump-below-fraction {a lone step under 0.5 % of VREF is not a jump} -body {
    clasp::bench::startup::continuation_jump {0.750 0.7499 0.7498 0.7465 0.7464} 0.005
} -result -1

# ---- the equilibrium proof on constructed .op values ------------------------------
set zero3 {{VREF vss {nfet gate}} {PG vdd {pfet gate}} {n1 vss {no gate}}}
proc opvals {supply h1 h2 h3} {
    dict create vdd_held#branch $supply vhold_1#branch $h1 vhold_2#branch $h2 vhold_3#branch $h3
}
# operating current 100 nA: 1 % is 1 nA
foreach {name op verdict node} {
    all-leakage     {-1e-13 1e-13 -2e-13 1e-14}     equilibrium        PG
    hold-just-in    {-1e-13 1e-13 -0.999e-9 1e-14}  equilibrium        PG
    hold-at-limit   {-1e-13 1e-13 -1e-9 1e-14}      {not an equilibrium} PG
    hold-past       {-1e-13 1e-13 -1.001e-9 1e-14}  {not an equilibrium} PG
    supply-just-in  {-0.999e-9 1e-13 -2e-13 1e-14}  equilibrium        supply
    supply-past     {-1.001e-9 1e-13 -2e-13 1e-14}  {not an equilibrium} supply
    last-node-past  {-1e-13 1e-13 -2e-13 1.5e-9}    {not an equilibrium} n1
} {
    test startup-equilibrium-$name "equilibrium proof on constructed .op ($name): $verdict, greatest at $node" -body {
        set e [clasp::bench::startup::equilibrium [opvals {*}$op] $zero3 100e-9]
        list [dict get $e verdict] [dict get $e node_max]
    } -result [list $verdict $node]
}
test startup-equilibrium-missing-source {the .op without one holding source fails as a gate} -body {
    set op [opvals -1e-13 1e-13 -2e-13 1e-14]
    dict unset op vhold_2#branch
    testlib::gate { clasp::bench::startup::equilibrium $op $zero3 100e-9 }
} -match glob -result {gate: equilibrium proof: the .op holds no current of holding source vhold_2 (PG)}
test startup-equilibrium-missing-supply {the .op without the held copy's supply fails as a gate} -body {
    set op [opvals -1e-13 1e-13 -2e-13 1e-14]
    dict unset op vdd_held#branch
    testlib::gate { clasp::bench::startup::equilibrium $op $zero3 100e-9 }
} -match glob -result {gate: *vdd_held*}
test startup-equilibrium-no-operating-current {an operating current of 0 A cannot be judged} -body {
    testlib::gate { clasp::bench::startup::equilibrium [opvals 0 0 0 0] $zero3 0 }
} -match glob -result {gate: *operating supply current*}

# ---- the zero-current state and the flattening ---------------------------------------
proc zero_of {text cell} {
    set f [file join $::build zero-$cell.spice]
    testlib::write $f $text
    clasp::bench::startup::zero_state [clasp::bench::startup::flat_cell $cell $f]
}
test startup-zero-state-kinds {each node where the zero-current state puts it: pfet gate at VDD, nfet gate, gates of both kinds and no gate at VSS} -body {
    zero_of {
.subckt zs VDD VREF VSS
XP1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XP2 mid pg VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XN1 mid ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XN2 ng ng VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XPI x z VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XNI x z VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XNV VREF VREF mid VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends zs
} zs
} -result {{VREF vss {nfet gate}} {pg vdd {pfet gate}} {mid vss {no gate}} {ng vss {nfet gate}} {x vss {no gate}} {z vss {gates of both kinds}}}
test startup-zero-state-mos-capacitor {a MOS capacitor counts by its gate: a pfet used as a capacitor puts its gate at VDD} -body {
    zero_of {
.subckt zc VDD VREF VSS
XC1 VDD c1 VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XN1 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XR1 c1 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends zc
} zc
} -result {{VREF vss {nfet gate}} {c1 vdd {pfet gate}}}
test startup-zero-state-hierarchical {a cell with sub-cells: the sub-cells' inner nodes get the instance's name} -body {
    zero_of {
.subckt top VDD VREF VSS
XA VDD VREF VSS pstage
.ends top
.subckt pstage a b c
XM1 b g a a sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XM2 g g a a sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XM3 g b c c sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends pstage
} top
} -result {{VREF vss {nfet gate}} {g_xa vdd {pfet gate}}}
proc flat_of {text cell} {
    lmap d [clasp::lvs::flatten [clasp::lvs::subckts $text] $cell] {list [dict get $d card] [dict get $d path]}
}
test startup-flatten-m {an instance with m=2 is expanded twice, the copies' inner nodes apart, their ngspice path the one instance} -body {
    flat_of {
.subckt top VDD VREF VSS
XB VREF VSS half m=2
.ends top
.subckt half d s
XM1 d i s s sky130_fd_pr__nfet_01v8 L=1 W=1
XM2 i i s s sky130_fd_pr__nfet_01v8 L=1 W=1
.ends half
} top
} -result {{{XM1_xb_m1 VREF i_xb_m1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1} xb} {{XM2_xb_m1 i_xb_m1 i_xb_m1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1} xb} {{XM1_xb_m2 VREF i_xb_m2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1} xb} {{XM2_xb_m2 i_xb_m2 i_xb_m2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1} xb}}
test startup-flatten-ground {node 0 inside a sub-cell stays the global ground} -body {
    flat_of {
.subckt top VDD VREF VSS
XA VREF sub
.ends top
.subckt sub a
C1 a 0 1p
.ends sub
} top
} -result {{{C1_xa VREF 0 1p} xa}}
foreach {name text msg} {
    params {
.subckt top VDD VREF VSS
XA VREF VSS sub
.ends top
.subckt sub a b w=1
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W={w}
.ends sub
} {*has parameters*}
    instance-params {
.subckt top VDD VREF VSS
XA VREF VSS sub w=2
.ends top
.subckt sub a b
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends sub
} {*instance XA of sub has parameters*}
    node-count {
.subckt top VDD VREF VSS
XA VREF VSS VDD sub
.ends top
.subckt sub a b
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends sub
} {*has 3 nodes, .subckt sub has 2 ports*}
    collision {
.subckt top VDD VREF VSS
XA VREF VSS sub
XM1_xa VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends top
.subckt sub a b
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends sub
} {*two devices named xm1_xa*}
    unparsed {
.subckt top VDD VREF VSS
YFOO VREF VSS
.ends top
} {*unparsed card*}
    control-in-sub {
.subckt top VDD VREF VSS
XA VREF VSS sub
.ends top
.subckt sub a b
.param w=1
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends sub
} {*control card*}
} {
    test startup-flatten-refuses-$name "flattening refuses a cell it cannot expand ($name), as a gate" -body {
        testlib::gate { clasp::lvs::flatten [clasp::lvs::subckts $text] top }
    } -match glob -result "gate: $msg"
}
test startup-flatten-recursion {a sub-cell that instantiates itself stops at depth 20} -body {
    testlib::gate { clasp::lvs::flatten [clasp::lvs::subckts {
.subckt top VDD VREF VSS
XA VREF VSS loop
.ends top
.subckt loop a b
XB a b loop
.ends loop
}] top }
} -match glob -result {gate: subcircuit nesting deeper than 20*}

# ---- the robustness cases, from tcl/spec.tcl ---------------------------------------
set params [clasp::bench::startup::params [dict create tmax 0.5e-6]]
test startup-cases-from-spec {the cases: every ramp and every brown-out level of tcl/spec.tcl, row 5's own ramp read from its transient} -body {
    lmap c [clasp::bench::startup::cases $params] {list [dict get $c name] [dict get $c file]}
} -result {{ramp_1us ramp_1us.txt} {ramp_10us startup.txt} {ramp_1ms ramp_1ms.txt} {ramp_10ms ramp_10ms.txt} {brownout_0v0 brownout_0v0.txt} {brownout_0v3 brownout_0v3.txt} {brownout_0v5 brownout_0v5.txt}}
test startup-cases-brownout-pwl {a brown-out: ramp to 1.0 V in 10 us, the dip at 400 us, 1 us edges, 20 us held, the supply back at 422 us, run 400 us on} -body {
    set c [lindex [clasp::bench::startup::cases $params] 5]
    list [lmap x [dict get $c pwl] {format %.6g $x}] [format %.6g [dict get $c t_ref]] [format %.6g [dict get $c stop]]
} -result {{0 0 1e-05 1 0.0004 1 0.000401 0.3 0.000421 0.3 0.000422 1} 0.000422 0.000822}
test startup-cases-control-block {the control block: one transient per case but row 5's own, each with its file, its .meas, and the end mark last} -body {
    set t [clasp::bench::startup::robust_spice $params]
    list [regexp -all -line {^tran } $t] [regexp -all -line {^wrdata \S+\.txt v\(vref\)$} $t] \
        [regexp -all -line {^meas tran t_settle when dev=band cross=last$} $t] \
        [regexp -all -line {^meas tran v_dip find v\(vref\) at=} $t] \
        [string match "*echo CLASP-BENCH-DONE\n.endc\n" $t]
} -result {6 6 6 3 1}

cleanupTests
