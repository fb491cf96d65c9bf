# Tests of the supply bench (tcl/bench_supply.tcl, xschem/tb_supply.sch):
# row 3 (line sensitivity from 1.0 to 1.8 V) and stretch row s4 (operation
# at 0.8 V, as tcl/spec.tcl reads it).
#  - the bench is run twice on the npvr schematic, on unequal sweeps with
#    the corners in two orders: steps of 0.01 V (181 points), the run up
#    first, corners tt ff ss sf fs, and steps of 0.02 V (91 points), the
#    run down first, corners fs sf ss ff tt (each sweep runs both ways);
#  - at every corner of both runs the figures the bench computes (VREF at
#    1.0, 1.4 and 1.8 V, the line sensitivity) are held against ngspice's
#    own .meas (FIND at 1.0, 1.4 and 1.8 V and the line sensitivity
#    computed inside ngspice) within 0.1 %, for the .meas of each way;
#  - the worst corner `bench` prints for row 3 is held against a pick of
#    the greatest .meas line sensitivity made here, in both corner orders;
#    rows.csv is held against figures.csv, the .meas and a least operating
#    supply computed here from supply.txt;
#  - the comparisons themselves are shown to report a figure doubled, with
#    its sign flipped, and a pick of the least for the greatest;
#  - limit cases of rows 3 and s4 on each side, a five-corner table with
#    one corner just past the limit, and the least operating supply on
#    synthetic sweeps written here and in tests/cases/supply-*.txt, in both
#    sweep orders;
#  - removed or garbled ngspice output fails with one line (errorcode
#    CLASP GATE);
#  - bad input to `bench npvr supply` is one line on stderr and exit 2;
#  - the planted bug tests/faults/supply-ls-vref-lo-twice.patch (the line
#    sensitivity divided by VREF(1.0 V) twice) is applied to a copy, the
#    bench is run there at two corners, and the comparison used above must
#    report the mismatch.
#
#   tclsh tests/supply.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build supply]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

namespace import testlib::rel

set t_start [clock milliseconds]

# ---- the two runs -------------------------------------------------------------
set up [testlib::clasp bench npvr supply -vstep 0.01 -order up -corners {tt ff ss sf fs}]
set schem [file join $build npvr bench supply schematic]
set upcsv [testlib::read_csv [file join $schem figures.csv]]
set uprows [testlib::read_csv [file join $schem rows.csv]]
file rename $schem [file join $build up]
set down [testlib::clasp bench npvr supply -vstep 0.02 -order down -corners {fs sf ss ff tt}]
set downcsv [testlib::read_csv [file join $schem figures.csv]]
set downrows [testlib::read_csv [file join $schem rows.csv]]
file rename $schem [file join $build down]

# ---- comparison procedures (used on the real runs and on the planted bug) ----
# num: whether v is a finite number.
proc num {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}
# mismatches: for each line of a figures.csv (list of dicts), the bench's
# figure fig against ngspice's .meas meas; a relative difference above tol,
# or a value that is not a number, is listed as "corner: fig vs meas".
proc mismatches {csv fig meas tol} {
    set bad {}
    foreach r $csv {
        set a [dict get $r $fig]
        set b [dict get $r $meas]
        if {![num $a] || ![num $b] || [rel $a $b] > $tol} {
            lappend bad "[dict get $r corner]: $a vs $b"
        }
    }
    return $bad
}
# meas_pick: the corner of the greatest (sense max) or least (sense min)
# value of key, by lsort over the figures.csv lines.
proc meas_pick {csv key sense} {
    set pairs {}
    foreach r $csv { lappend pairs [list [dict get $r corner] [dict get $r $key]] }
    set order [expr {$sense eq "max" ? "-decreasing" : "-increasing"}]
    return [lindex [lsort -real $order -index 1 $pairs] 0 0]
}
# printed_worst: the worst corner `bench` printed for a row.
proc printed_worst {out id} {
    if {![regexp "row $id \\(\[^)\]*\\): worst corner (\\S+)," $out -> wc]} { return "(no line for row $id)" }
    return $wc
}
# my_vop: the least operating supply computed here from a supply.txt, by
# the definition in tcl/spec.tcl: from 1.8 V downwards, the last point
# before the first one with |VREF(v) - VREF(1.8)| > 2 %/V * (1.8 - v) * VREF(1.4).
proc my_vop {path} {
    set pts {}
    foreach line [split [string trim [testlib::slurp $path]] \n] {
        lappend pts [lrange [regexp -all -inline {\S+} $line] 0 1]
    }
    set pts [lsort -real -decreasing -index 0 $pts]
    foreach p $pts {
        if {abs([lindex $p 0] - 1.8) < 1e-6} { set v18 [lindex $p 1] }
        if {abs([lindex $p 0] - 1.4) < 1e-6} { set v14 [lindex $p 1] }
    }
    set vop 1.8
    foreach p $pts {
        lassign $p v r
        if {$v > 1.8 + 1e-9} continue
        if {abs($r - $v18) > 0.02 * (1.8 - $v) * $v14 + 1e-15} break
        set vop $v
    }
    return $vop
}

# ---- the runs complete, with their sweeps ------------------------------------------
test supply-runs-up {the run up (-vstep 0.01, corners tt ff ss sf fs) exits 0} -body {
    lindex $up 0
} -result 0
test supply-runs-down {the run down (-vstep 0.02, corners fs sf ss ff tt) exits 0} -body {
    lindex $down 0
} -result 0

foreach {name csv npoints order corners} [list up $upcsv 181 up {tt ff ss sf fs} down $downcsv 91 down {fs sf ss ff tt}] {
    test supply-$name-points "$name: figures.csv has the corners in the order run, each with $npoints points, order $order" -body {
        set got {}
        set bad {}
        foreach r $csv {
            lappend got [dict get $r corner]
            if {[dict get $r points] != $npoints || [dict get $r order] ne $order} { lappend bad [dict get $r corner] }
        }
        list $got $bad
    } -result [list $corners {}]
    test supply-$name-sweep-direction "$name: at tt supply_up.txt starts at 0 V, supply_down.txt at 1.8 V, and the log announces the run $order first" -body {
        set firsts {}
        foreach d {up down} {
            lappend firsts [lindex [regexp -all -inline {\S+} [lindex [split [testlib::slurp [file join $build $name tt supply_$d.txt]] \n] 0]] 0]
        }
        regexp -line {^CLASP-SWEEP supply (\S+)} [testlib::slurp [file join $build $name tt ngspice.log]] -> w
        list [expr {[lindex $firsts 0] == 0.0}] [expr {[lindex $firsts 1] == 1.8}] $w
    } -result [list 1 1 $order]
    foreach {fig meas} {ls_pct_per_v meas_ls_pct_per_v vref_1v0_v meas_vref_1v0_v vref_1v4_v meas_vref_1v4_v vref_1v8_v meas_vref_1v8_v
                        ls_pct_per_v meas_ls_pct_per_v_down vref_1v0_v meas_vref_1v0_down_v vref_1v4_v meas_vref_1v4_down_v vref_1v8_v meas_vref_1v8_down_v
                        up_ls_pct_per_v meas_ls_pct_per_v down_ls_pct_per_v meas_ls_pct_per_v_down} {
        set tname [expr {$meas eq "meas_$fig" ? "supply-$name-$fig" : "supply-$name-$fig-vs-$meas"}]
        test $tname "$name: $fig agrees with ngspice .meas $meas within 0.1 % at every corner" -body {
            mismatches $csv $fig $meas 1e-3
        } -result {}
    }
    test supply-$name-one-state "$name: both ways find one state at every point of every corner, and no fallback" -body {
        lmap r $csv { list [dict get $r corner] [dict get $r other_states] [dict get $r unsettled_points] [dict get $r fallbacks] }
    } -match regexp -result {^(\{\S+ 0 0 0\} ?)+$}
}

# ---- the comparisons report a factor of 2, a sign flip, min for max ---------
proc scaled {csv key factor} {
    lmap r $csv { dict set r $key [expr {[dict get $r $key] * $factor}] }
}
test supply-compare-catches-factor-2 {a line sensitivity or a VREF doubled is reported at every corner} -body {
    list [llength [mismatches [scaled $upcsv ls_pct_per_v 2] ls_pct_per_v meas_ls_pct_per_v 1e-3]] \
         [llength [mismatches [scaled $downcsv vref_1v4_v 2] vref_1v4_v meas_vref_1v4_v 1e-3]]
} -result {5 5}
test supply-compare-catches-sign {a line sensitivity with its sign flipped is reported at every corner} -body {
    llength [mismatches [scaled $downcsv ls_pct_per_v -1] ls_pct_per_v meas_ls_pct_per_v 1e-3]
} -result 5
test supply-compare-catches-swapped-sense {on these runs the least .meas line sensitivity is at another corner than the greatest} -body {
    list [expr {[meas_pick $upcsv meas_ls_pct_per_v min] ne [meas_pick $upcsv meas_ls_pct_per_v max]}] \
         [expr {[meas_pick $downcsv meas_ls_pct_per_v min] ne [meas_pick $downcsv meas_ls_pct_per_v max]}]
} -result {1 1}

# ---- worst corner and rows.csv --------------------------------------------------
foreach {name csv rows out corners} [list up $upcsv $uprows [lindex $up 1] {tt ff ss sf fs} \
                                          down $downcsv $downrows [lindex $down 1] {fs sf ss ff tt}] {
    test supply-$name-worst-row3 "$name: the worst corner printed for row 3 is the greatest .meas line sensitivity" -body {
        set wc [printed_worst $out 3]
        set pick [meas_pick $csv meas_ls_pct_per_v max]
        expr {$wc eq $pick ? "same" : "$wc vs $pick"}
    } -result same
    test supply-$name-rows-corners "$name: rows.csv has rows 3 and s4 once at each corner run" -body {
        set got {}
        foreach r $rows { lappend got "[dict get $r row] [dict get $r corner]" }
        set want {}
        foreach id {3 s4} { foreach c $corners { lappend want "$id $c" } }
        expr {[lsort $got] eq [lsort $want] ? "same" : "$got"}
    } -result same
    test supply-$name-rows-row3 "$name: rows.csv row 3 is the bench's line sensitivity (figures.csv) and agrees with the .meas within 0.1 %" -body {
        set bad {}
        foreach r $rows {
            if {[dict get $r row] ne "3"} continue
            set c [dict get $r corner]
            foreach f $csv {
                if {[dict get $f corner] ne $c} continue
                if {[dict get $r value] != [dict get $f ls_pct_per_v]
                    || [rel [dict get $r value] [dict get $f meas_ls_pct_per_v]] > 1e-3} {
                    lappend bad "$c: [dict get $r value] vs [dict get $f ls_pct_per_v] / [dict get $f meas_ls_pct_per_v]"
                }
            }
        }
        set bad
    } -result {}
    test supply-$name-rows-s4 "$name: rows.csv s4 is the bench's least operating supply (figures.csv) and the one computed here from supply.txt" -body {
        set bad {}
        foreach r $rows {
            if {[dict get $r row] ne "s4"} continue
            set c [dict get $r corner]
            set mine [my_vop [file join $::build $name $c supply_down.txt]]
            foreach f $csv {
                if {[dict get $f corner] ne $c} continue
                if {[dict get $r value] != [dict get $f v_op_v] || abs([dict get $r value] - $mine) > 1e-6} {
                    lappend bad "$c: [dict get $r value] vs [dict get $f v_op_v] / $mine"
                }
            }
        }
        set bad
    } -result {}
    test supply-$name-rows-verdicts "$name: each verdict in rows.csv is the value held against the row's limit here" -body {
        set bad {}
        foreach r $rows {
            set lim [dict get [clasp::spec::row [dict get $r row]] limit]
            set want [expr {[dict get $r value] <= $lim ? "pass" : "fail"}]
            if {[dict get $r verdict] ne $want} { lappend bad "[dict get $r row] [dict get $r corner]" }
        }
        set bad
    } -result {}
}

# ---- limit cases -------------------------------------------------------------------
foreach {name id value want} {
    row3-at     3  2       pass
    row3-past   3  2.0001  fail
    s4-at       s4 0.8     pass
    s4-past     s4 0.8001  fail
} {
    test supply-limit-$name "row $id: $value is judged $want" -body {
        clasp::spec::judge $id $value
    } -result $want
}
# five corners, one alone just past the limit (ss), the others under it;
# the same table with ss at the limit; each in two orders
foreach {name table} {
    fwd {tt 1.5 ff 1.8 ss 2.0001 sf 0.4 fs 1.99}
    rev {fs 1.99 sf 0.4 ss 2.0001 ff 1.8 tt 1.5}
} {
    test supply-corners-one-past-$name "row 3, five corners ($name order), ss alone at 2.0001 %/V: fails and names ss" -body {
        set j [clasp::spec::judge_corners 3 $table]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result {fail ss ss}
    test supply-corners-at-limit-$name "row 3, five corners ($name order), ss at 2 %/V instead: passes, worst ss" -body {
        set j [clasp::spec::judge_corners 3 [dict replace $table ss 2]]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result {pass {} ss}
}
# The worst corner that `bench` prints (rows_text) for rows 3 and s4, on
# unequal tables in two orders: the greatest figure.
foreach {name r3 s4} {
    fwd {tt 1.2 ff 0.7 ss 1.9 sf 0.3 fs 1.1} {tt 0.6 ff 0.75 ss 0.5 sf 0.9 fs 0.55}
    rev {fs 1.1 sf 0.3 ss 1.9 ff 0.7 tt 1.2} {fs 0.55 sf 0.9 ss 0.5 ff 0.75 tt 0.6}
} {
    test supply-printed-worst-$name "rows printed for unequal tables ($name order): worst corner ss for row 3, sf for s4; s4 fails at sf alone" -body {
        set out [clasp::bench::rows_text [dict create rows [dict create 3 $r3 s4 $s4]]]
        set j [clasp::spec::judge_table s4 $s4]
        list [printed_worst $out 3] [printed_worst $out s4] [dict get $j verdict] [dict get $j failing]
    } -result {ss sf fail sf}
}

# ---- least operating supply on synthetic sweeps -----------------------------------
# synth: a sweep 0..1.8 V in steps of step, up or down; VREF is 0.5 V from
# 0.6 V up and falls as 0.5 * v / 0.6 below (outside the band at 0.5 V:
# 0.083 V off, the band there is 0.013 V); mods: v -> VREF at single points.
proc synth {step order {mods {}}} {
    set n [expr {int(round(1.8 / $step))}]
    set vs {}; set rs {}
    for {set i 0} {$i <= $n} {incr i} {
        set v [format %.6g [expr {$i * $step}]]
        set r [expr {$v >= 0.6 - 1e-9 ? 0.5 : 0.5 * $v / 0.6}]
        dict for {mv mr} $mods { if {abs($v - $mv) < 1e-9} { set r $mr } }
        lappend vs $v; lappend rs $r
    }
    if {$order eq "down"} { set vs [lreverse $vs]; set rs [lreverse $rs] }
    return [list $vs $rs]
}
# At 0.8 V the band is 2 %/V * 1.0 V * 0.5 V = 0.01 V.
foreach {name step mods want} {
    base-0v1           0.1  {}                   0.6
    base-0v05          0.05 {}                   0.6
    inside-above-0v8   0.1  {0.8 0.50999}        0.6
    outside-above-0v8  0.1  {0.8 0.51001}        0.9
    inside-below-0v8   0.05 {0.8 0.49001}        0.6
    outside-below-0v8  0.05 {0.8 0.48999}        0.85
    outside-at-0v7     0.1  {0.7 0.52}           0.8
    isolated-at-1v0    0.1  {1.0 0.45}           1.1
    outside-below-1v8  0.1  {1.7 0.51}           1.8
} {
    foreach order {up down} {
        test supply-vop-$name-$order "least operating supply, steps of $step V swept $order, VREF changed at {$mods}: $want V" -body {
            lassign [synth $step $order $mods] vs rs
            set v [clasp::bench::supply::operating_supply $vs $rs]
            expr {abs($v - $want) < 1e-9 ? "ok" : $v}
        } -result ok
    }
}
test supply-vop-judged {the least operating supply of the synthetic sweeps is judged on each side of s4's 0.8 V} -body {
    set out {}
    foreach mods {{0.7 0.52} {0.8 0.51001}} {
        lassign [synth 0.1 up $mods] vs rs
        lappend out [clasp::spec::judge s4 [clasp::bench::supply::operating_supply $vs $rs]]
    }
    set out
} -result {pass fail}
# The fixtures tests/cases/supply-sweep-*.txt are runs in the form of
# supply_up.txt and supply_down.txt (vdd vref vdd isup vdd marker, the
# marker 1 A: no fallback), 19 points 0..1.8 V in steps of 0.1 V, VREF as
# in synth above: -inside-0v8-up.txt ascending with VREF(0.8) = 0.50999,
# -outside-0v8-down.txt descending with VREF(0.8) = 0.51001.
set p19up [clasp::bench::supply::params {vstep 0.1 order up}]
set p19down [clasp::bench::supply::params {vstep 0.1 order down}]
foreach {file params want verdict} [list supply-sweep-inside-0v8-up.txt $p19up 0.6 pass \
                                         supply-sweep-outside-0v8-down.txt $p19down 0.9 fail] {
    test supply-vop-fixture-[file rootname $file] "tests/cases/$file read as a sweep: least operating supply $want V, s4 $verdict" -body {
        lassign [clasp::bench::supply::read_sweep [file join $root tests cases $file] $params] vs rs
        set v [clasp::bench::supply::operating_supply $vs $rs]
        list [expr {abs($v - $want) < 1e-9 ? "ok" : $v}] [clasp::spec::judge s4 $v]
    } -result [list ok $verdict]
}

# ---- removed or garbled ngspice output -------------------------------------------
set pup [clasp::bench::supply::params {vstep 0.01 order up}]
set pdown [clasp::bench::supply::params {vstep 0.02 order down}]
# rewrite: applies script to each supply.txt line (as a list of words, in
# the variable w) and keeps what it returns; "" drops the line.
proc rewrite {path body} {
    set out {}
    foreach line [split [string trim [testlib::slurp $path]] \n] {
        set w [regexp -all -inline {\S+} $line]
        set new [apply [list w $body] $w]
        if {$new ne ""} { lappend out " [join $new {  }] " }
    }
    testlib::write $path "[join $out \n]\n"
}
proc damaged {run how} {
    global build
    set d [file join $build damaged-$run-$how tt]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $build $run tt] $d
    set s [file join $d supply_up.txt]
    set log [file join $d ngspice.log]
    switch -- $how {
        none        {}
        nolog       { file delete $log }
        emptylog    { close [open $log w] }
        noend       { testlib::edit $log {CLASP-BENCH-DONE} {} }
        nosweep     { file delete $s }
        cut-1v5     {
            if {$run eq "up"} {
                rewrite $s { expr {[lindex $w 0] <= 1.5 + 1e-9 ? $w : ""} }
            } else {
                rewrite $s { expr {[lindex $w 0] >= 1.5 - 1e-9 ? $w : ""} }
            }
        }
        ends-1v5    {
            foreach f [list $s [file join $d supply_down.txt]] {
                rewrite $f { lmap k {0 1 2 3 4 5} v $w { expr {$k in {0 2 4} ? [format %.8e [expr {$v * 1.5 / 1.8}]] : $v} } }
            }
        }
        nodown      { file delete [file join $d supply_down.txt] }
        cut-down    { testlib::drop_last_line [file join $d supply_down.txt] }
        nosweepline { testlib::edit $log {CLASP-SWEEP supply down} {} }
        nomeas-down { testlib::edit $log {CLASP-MEAS supply_down vref_hi} {CLASP-XXXX supply_down vref_hi} }
        nomeas-ls   { testlib::edit $log {CLASP-MEAS supply_up ls_pct} {CLASP-XXXX supply_up ls_pct} }
        nomeas-mid  { testlib::edit $log {CLASP-MEAS supply_up vref_mid} {} }
        meas-word   { regsub {CLASP-MEAS supply_up ls_pct \S+} [testlib::slurp $log] {CLASP-MEAS supply_up ls_pct abc} t; testlib::write $log $t }
        meas-nan    { regsub {CLASP-MEAS supply_up ls_pct \S+} [testlib::slurp $log] {CLASP-MEAS supply_up ls_pct nan} t; testlib::write $log $t }
        unparsed    { testlib::edit $s {e-01} {e-O1} }
        value-nan   { rewrite $s { expr {abs([lindex $w 0] - 1.0) < 1e-9 ? [lreplace $w 1 1 nan] : $w} } }
        columns     { rewrite $s { expr {abs([lindex $w 0] - 1.0) < 1e-9 ? [lrange $w 0 4] : $w} } }
        columns-differ { rewrite $s { expr {abs([lindex $w 0] - 1.0) < 1e-9 ? [lreplace $w 2 2 1.01000000e+00] : $w} } }
    }
    return $d
}
# errcode: the first two words of a caught error's errorcode (NONE when the
# script returned normally).
proc errcode {opts} {
    expr {[dict exists $opts -errorcode] ? [lrange [dict get $opts -errorcode] 0 1] : "NONE"}
}
test supply-parse-intact-up {the undamaged copy of the run up at tt parses: 181 points} -body {
    dict get [clasp::bench::supply::corner_figures [damaged up none] 0 $pup] points
} -result 181
test supply-parse-intact-down {the undamaged copy of the run down at tt parses: 91 points} -body {
    dict get [clasp::bench::supply::corner_figures [damaged down none] 0 $pdown] points
} -result 91
# each damaged case: {exit code, errorcode, one line, message matches}
foreach {run how pattern} {
    up   nolog          {*wrote no log*}
    up   emptylog       {*did not finish*}
    up   noend          {*did not finish*}
    up   nosweep        {*missing file*supply_up.txt*}
    up   nodown         {*missing file*supply_down.txt*}
    up   cut-1v5        {*151 points, the sweep has 181*}
    down cut-1v5        {*16 points, the sweep has 91*}
    down cut-down       {*supply_down.txt: 90 points, the sweep has 91*}
    up   ends-1v5       {*covers 0*..1.5*, the bench needs 0..1.8*}
    up   nosweepline    {*announces no sweep 'supply down'*}
    up   nomeas-ls      {*.meas 'supply_up ls_pct' missing*}
    down nomeas-mid     {*.meas 'supply_up vref_mid' missing*}
    up   nomeas-down    {*.meas 'supply_down vref_hi' missing*}
    up   meas-word      {*supply_up ls_pct is 'abc'*}
    up   meas-nan       {*supply_up ls_pct*nan*}
    up   unparsed       {*unparsed value*e-O1*}
    up   value-nan      {*unparsed value 'nan'*}
    up   columns        {*unparsed line*}
    down columns-differ {*sweep columns differ*}
} {
    set params [expr {$run eq "up" ? $pup : $pdown}]
    test supply-parse-$run-$how "damaged copy of the run $run at tt ($how) fails with one line" -body {
        set code [catch {clasp::bench::supply::corner_figures [damaged $run $how] 0 $params} msg opts]
        list $code [errcode $opts] [llength [split $msg \n]] [string match $pattern $msg]
    } -result {1 {CLASP GATE} 1 1}
}
test supply-parse-exitcode {a non-zero ngspice exit fails even with complete output, with one line} -body {
    set code [catch {clasp::bench::supply::corner_figures [damaged up none] 1 $pup} msg opts]
    list $code [errcode $opts] [llength [split $msg \n]]
} -result {1 {CLASP GATE} 1}

# ---- bad input ------------------------------------------------------------------
foreach {name argv} {
    vstep-word     {bench npvr supply -vstep abc}
    vstep-zero     {bench npvr supply -vstep 0}
    vstep-negative {bench npvr supply -vstep -0.01}
    vstep-split    {bench npvr supply -vstep 0.007}
    vstep-large    {bench npvr supply -vstep 0.2}
    order          {bench npvr supply -order sideways}
    order-empty    {bench npvr supply -order {}}
    psrr-option    {bench npvr supply -ppd 10}
    tempco-option  {bench npvr supply -tstep 5}
} {
    test supply-badinput-$name "bad input ($argv): one line on stderr, exit 2" -body {
        lassign [testlib::clasp {*}$argv] code out err
        list $code [llength [split [string trim $err] \n]]
    } -result {2 1}
}

# ---- planted bug: the line sensitivity divided by VREF(1.0 V) twice -------------
test supply-fault-ls-vref-lo-twice {with the planted bug, the bench run at tt and ss in a patched copy exits 0 and the comparison with ngspice .meas reports both corners} -body {
    testlib::patched_copy supply-ls-vref-lo-twice
    set f [testlib::run_patched supply-ls-vref-lo-twice bench npvr supply -corners {tt ss}]
    set fcsv [testlib::read_csv [file join [lindex $f 3] npvr bench supply schematic figures.csv]]
    set bad [mismatches $fcsv ls_pct_per_v meas_ls_pct_per_v 1e-3]
    list [lindex $f 0] [lmap b $bad { lindex [split $b :] 0 }]
} -result {0 {tt ss}}

puts "supply.test: [expr {([clock milliseconds] - $t_start) / 1000.0}] s"
cleanupTests
