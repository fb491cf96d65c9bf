# Tests of the PSRR bench (tcl/bench_psrr.tcl, xschem/tb_psrr.sch): row 4
# (PSRR at 1 MHz with 4 pF on VREF, at a corner the least over the supplies
# 1.0, 1.2 and 1.8 V) and stretch row s5 (PSRR at DC, read at 1 Hz, the
# least over the same supplies).
#  - the bench is run twice on the npvr schematic, on unequal AC sweeps with
#    the corners in two orders: 10 points per decade (61 points), corners
#    tt ff ss sf fs, and 7 points per decade (43 points), corners
#    fs sf ss ff tt; with 7 points per decade 1 MHz is still the 43rd point
#    (10^(42/7) Hz), which the test checks in every AC file;
#  - at every corner and supply of both runs the PSRR the bench computes at
#    1 MHz and at 1 Hz (in Tcl, from v(vref) and v(vdd) written by ngspice)
#    is held against ngspice's own .meas of vdb(vdd) - vdb(vref) at the
#    same frequency within 0.05 dB;
#  - the worst corner `bench` prints for row 4 and for s5 is held against a
#    pick of the least .meas made here (least over the supplies, then over
#    the corners), in both corner orders; rows.csv is held against
#    figures.csv and the .meas;
#  - the comparisons themselves are shown to report a figure doubled, with
#    its sign flipped, and a pick of the greatest for the least;
#  - limit cases of rows 4 and s5 on each side, a five-corner table with
#    one corner just past the limit, and copies of the real run in which
#    one AC file at one corner and one supply is edited to put that supply
#    just past the limit (or just inside it), read with
#    clasp::bench::psrr::corner_figures;
#  - removed or garbled ngspice output fails with one line (errorcode
#    CLASP GATE);
#  - bad input to `bench npvr psrr` is one line on stderr and exit 2;
#  - the planted bug tests/faults/psrr-sign-flipped.patch (PSRR taken as
#    -20 log10 |VDD/VREF|) is applied to a copy, the bench is run there at
#    two corners, and the comparison used above must report the mismatch.
#
#   tclsh tests/psrr.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build psrr]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

set t_start [clock milliseconds]
set supplies $clasp::spec::psrr_supplies

# ---- the two runs -------------------------------------------------------------
set r10 [testlib::clasp bench npvr psrr -ppd 10 -corners {tt ff ss sf fs}]
set schem [file join $build npvr bench psrr schematic]
set csv10 [testlib::read_csv [file join $schem figures.csv]]
set rows10 [testlib::read_csv [file join $schem rows.csv]]
file rename $schem [file join $build ppd10]
set r7 [testlib::clasp bench npvr psrr -ppd 7 -corners {fs sf ss ff tt}]
set csv7 [testlib::read_csv [file join $schem figures.csv]]
set rows7 [testlib::read_csv [file join $schem rows.csv]]
file rename $schem [file join $build ppd7]

# ---- comparison procedures (used on the real runs and on the planted bug) ----
proc num {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}
# mismatches: for each line of a figures.csv (list of dicts, one a corner
# and supply), the bench's figure fig against ngspice's .meas meas; an
# absolute difference above tol dB, or a value that is not a number, is
# listed as "corner vdd: fig vs meas".
proc mismatches {csv fig meas tol} {
    set bad {}
    foreach r $csv {
        set a [dict get $r $fig]
        set b [dict get $r $meas]
        if {![num $a] || ![num $b] || abs($a - $b) > $tol} {
            lappend bad "[dict get $r corner] [dict get $r vdd_v]: $a vs $b"
        }
    }
    return $bad
}
# per_corner: dict corner -> the least (sense min) or greatest (sense max)
# value of key over the supplies of that corner, by lsort.
proc per_corner {csv key sense} {
    set by [dict create]
    foreach r $csv { dict lappend by [dict get $r corner] [dict get $r $key] }
    set order [expr {$sense eq "max" ? "-decreasing" : "-increasing"}]
    set out [dict create]
    dict for {c vs} $by { dict set out $c [lindex [lsort -real $order $vs] 0] }
    return $out
}
# pick: the corner of the least (min) or greatest (max) entry of a dict
# corner -> value, by lsort.
proc pick {d sense} {
    set pairs {}
    dict for {c v} $d { lappend pairs [list $c $v] }
    set order [expr {$sense eq "max" ? "-decreasing" : "-increasing"}]
    return [lindex [lsort -real $order -index 1 $pairs] 0 0]
}
proc printed_worst {out id} {
    if {![regexp "row $id \\(\[^)\]*\\): worst corner (\\S+)," $out -> wc]} { return "(no line for row $id)" }
    return $wc
}
proc errcode {opts} {
    expr {[dict exists $opts -errorcode] ? [lrange [dict get $opts -errorcode] 0 1] : "NONE"}
}

# ---- the runs complete, with their AC sweeps -------------------------------------
test psrr-runs-ppd10 {the run with -ppd 10 (corners tt ff ss sf fs) exits 0} -body {
    lindex $r10 0
} -result 0
test psrr-runs-ppd7 {the run with -ppd 7 (corners fs sf ss ff tt) exits 0} -body {
    lindex $r7 0
} -result 0

foreach {name csv npoints corners} [list ppd10 $csv10 61 {tt ff ss sf fs} ppd7 $csv7 43 {fs sf ss ff tt}] {
    test psrr-$name-points "$name: figures.csv has the corners in the order run, each at the three supplies with $npoints points" -body {
        set got {}
        set bad {}
        foreach r $csv {
            if {[lindex $got end] ne [dict get $r corner]} { lappend got [dict get $r corner] }
            if {[dict get $r points] != $npoints} { lappend bad "[dict get $r corner] [dict get $r vdd_v]" }
        }
        set sup [lsort -unique -real [lmap r $csv { dict get $r vdd_v }]]
        list $got $bad [expr {$sup == $::supplies}] [llength $csv]
    } -result [list $corners {} 1 15]
    test psrr-$name-ends "$name: every AC file starts at 1 Hz and ends at 1 MHz (within 1e-6 of it)" -body {
        set bad {}
        foreach c $corners {
            foreach i {1 2 3} {
                set lines [split [string trim [testlib::slurp [file join $::build $name $c psrr_$i.txt]]] \n]
                set f0 [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0]
                set f1 [lindex [regexp -all -inline {\S+} [lindex $lines end]] 0]
                if {abs($f0 - 1) > 1e-6 || abs($f1 - 1e6) > 1 || [llength $lines] != $npoints} {
                    lappend bad "$c $i: $f0 .. $f1, [llength $lines] lines"
                }
            }
        }
        set bad
    } -result {}
    foreach {fig meas label} {psrr_1mhz_db meas_psrr_1mhz_db {1 MHz} psrr_1hz_db meas_psrr_1hz_db {1 Hz}} {
        test psrr-$name-$fig "$name: PSRR at $label agrees with ngspice .meas within 0.05 dB at every corner and supply" -body {
            mismatches $csv $fig $meas 0.05
        } -result {}
    }
}
# The two runs hold the same frequency points 1 Hz and 1 MHz: their figures
# there agree.
test psrr-ppd10-ppd7-agree {-ppd 10 and -ppd 7 give the same PSRR at 1 Hz and 1 MHz within 0.05 dB} -body {
    set bad {}
    foreach a $csv10 {
        foreach b $csv7 {
            if {[dict get $a corner] ne [dict get $b corner] || [dict get $a vdd_v] != [dict get $b vdd_v]} continue
            foreach k {psrr_1mhz_db psrr_1hz_db} {
                if {abs([dict get $a $k] - [dict get $b $k]) > 0.05} { lappend bad "[dict get $a corner] [dict get $a vdd_v] $k" }
            }
        }
    }
    set bad
} -result {}

# ---- the comparisons report a factor of 2, a sign flip, max for min ---------
proc scaled {csv key factor} {
    lmap r $csv { dict set r $key [expr {[dict get $r $key] * $factor}] }
}
test psrr-compare-catches-factor-2 {a PSRR doubled at 1 MHz or at 1 Hz is reported at every corner and supply} -body {
    list [llength [mismatches [scaled $csv10 psrr_1mhz_db 2] psrr_1mhz_db meas_psrr_1mhz_db 0.05]] \
         [llength [mismatches [scaled $csv7 psrr_1hz_db 2] psrr_1hz_db meas_psrr_1hz_db 0.05]]
} -result {15 15}
test psrr-compare-catches-sign {a PSRR with its sign flipped is reported at every corner and supply} -body {
    list [llength [mismatches [scaled $csv7 psrr_1mhz_db -1] psrr_1mhz_db meas_psrr_1mhz_db 0.05]] \
         [llength [mismatches [scaled $csv10 psrr_1hz_db -1] psrr_1hz_db meas_psrr_1hz_db 0.05]]
} -result {15 15}
test psrr-compare-catches-swapped-sense {on these runs the greatest over the supplies differs from the least at every corner, and the corner of the greatest row-4 and s5 figure differs from that of the least} -body {
    set out {}
    foreach csv [list $csv10 $csv7] {
        foreach k {meas_psrr_1mhz_db meas_psrr_1hz_db} {
            set lo [per_corner $csv $k min]
            set hi [per_corner $csv $k max]
            set same 0
            dict for {c v} $lo { if {$v == [dict get $hi $c]} { incr same } }
            lappend out $same [expr {[pick $lo min] ne [pick $lo max]}]
        }
    }
    set out
} -result {0 1 0 1 0 1 0 1}

# ---- worst corner and rows.csv --------------------------------------------------
foreach {name csv rows out corners} [list ppd10 $csv10 $rows10 [lindex $r10 1] {tt ff ss sf fs} \
                                          ppd7 $csv7 $rows7 [lindex $r7 1] {fs sf ss ff tt}] {
    foreach {id key} {4 meas_psrr_1mhz_db s5 meas_psrr_1hz_db} {
        test psrr-$name-worst-[expr {$id eq "4" ? "row4" : $id}] "$name: the worst corner printed for row $id is that of the least .meas (least over the supplies, then over the corners)" -body {
            set wc [printed_worst $out $id]
            set p [pick [per_corner $csv $key min] min]
            expr {$wc eq $p ? "same" : "$wc vs $p"}
        } -result same
    }
    test psrr-$name-rows-corners "$name: rows.csv has rows 4 and s5 once at each corner run" -body {
        set got {}
        foreach r $rows { lappend got "[dict get $r row] [dict get $r corner]" }
        set want {}
        foreach id {4 s5} { foreach c $corners { lappend want "$id $c" } }
        expr {[lsort $got] eq [lsort $want] ? "same" : "$got"}
    } -result same
    foreach {id fig meas} {4 psrr_1mhz_db meas_psrr_1mhz_db s5 psrr_1hz_db meas_psrr_1hz_db} {
        test psrr-$name-rows-[expr {$id eq "4" ? "row4" : $id}] "$name: rows.csv row $id at each corner is the least $fig over the supplies in figures.csv, and within 0.05 dB of the least .meas" -body {
            set least [per_corner $csv $fig min]
            set mleast [per_corner $csv $meas min]
            set bad {}
            foreach r $rows {
                if {[dict get $r row] ne $id} continue
                set c [dict get $r corner]
                if {[dict get $r value] != [dict get $least $c] || abs([dict get $r value] - [dict get $mleast $c]) > 0.05} {
                    lappend bad "$c: [dict get $r value] vs [dict get $least $c] / [dict get $mleast $c]"
                }
            }
            set bad
        } -result {}
    }
    test psrr-$name-rows-verdicts "$name: each verdict in rows.csv is the value held against the row's limit here" -body {
        set bad {}
        foreach r $rows {
            set lim [dict get [clasp::spec::row [dict get $r row]] limit]
            set want [expr {[dict get $r value] >= $lim ? "pass" : "fail"}]
            if {[dict get $r verdict] ne $want} { lappend bad "[dict get $r row] [dict get $r corner]" }
        }
        set bad
    } -result {}
}

# ---- limit cases -------------------------------------------------------------------
foreach {name id value want} {
    row4-at     4  20      pass
    row4-past   4  19.999  fail
    s5-at       s5 10      pass
    s5-past     s5 9.999   fail
} {
    test psrr-limit-$name "row $id: $value dB is judged $want" -body {
        clasp::spec::judge $id $value
    } -result $want
}
# five corners, one alone just past the limit (ss), the others over it; the
# same table with ss at the limit; each in two orders
foreach {name table} {
    fwd {tt 25 ff 20.5 ss 19.999 sf 60 fs 31}
    rev {fs 31 sf 60 ss 19.999 ff 20.5 tt 25}
} {
    test psrr-corners-one-past-$name "row 4, five corners ($name order), ss alone at 19.999 dB: fails and names ss" -body {
        set j [clasp::spec::judge_corners 4 $table]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result {fail ss ss}
    test psrr-corners-at-limit-$name "row 4, five corners ($name order), ss at 20 dB instead: passes, worst ss" -body {
        set j [clasp::spec::judge_corners 4 [dict replace $table ss 20]]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner]
    } -result {pass {} ss}
}
# The worst corner that `bench` prints (rows_text) for rows 4 and s5, on
# unequal tables in two orders: the least figure.
foreach {name r4 s5} {
    fwd {tt 40 ff 22 ss 65 sf 19 fs 30} {tt 10.4 ff 12 ss 9.5 sf 11 fs 10.1}
    rev {fs 30 sf 19 ss 65 ff 22 tt 40} {fs 10.1 sf 11 ss 9.5 ff 12 tt 10.4}
} {
    test psrr-printed-worst-$name "rows printed for unequal tables ($name order): worst corner sf for row 4, ss for s5; each fails there alone" -body {
        set out [clasp::bench::rows_text [dict create rows [dict create 4 $r4 s5 $s5]]]
        set j4 [clasp::spec::judge_corners 4 $r4]
        set j5 [clasp::spec::judge_table s5 $s5]
        list [printed_worst $out 4] [printed_worst $out s5] [dict get $j4 failing] [dict get $j5 failing]
    } -result {sf ss sf ss}
}

# ---- one supply alone failing at one corner, from the real run ------------------
set p10 [clasp::bench::psrr::params {ppd 10}]
set p7 [clasp::bench::psrr::params {ppd 7}]
# set_psrr: in an AC file, the point at frequency f gets v(vref) real with
# |v(vref)| = 10^(-db/20) |v(vdd)|, so that its PSRR is db.
proc set_psrr {path f db} {
    set out {}
    set hit 0
    foreach line [split [string trim [testlib::slurp $path]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {abs([lindex $w 0] - $f) <= 1e-6 * $f} {
            set md [expr {hypot([lindex $w 4], [lindex $w 5])}]
            set w [lreplace $w 1 2 [format %.15e [expr {pow(10, -$db / 20.0) * $md}]] 0.0]
            incr hit
        }
        lappend out " [join $w {  }] "
    }
    if {$hit != 1} { error "set_psrr: $hit points at $f Hz in $path" }
    testlib::write $path "[join $out \n]\n"
}
# edited_run: a copy of the run with -ppd 10 (all five corners) in which
# the AC file of supply slot i at corner c has PSRR db at frequency f;
# returns dict corner -> corner_figures, the corners in the order given.
proc edited_run {tag c i f db order} {
    global build p10
    set d [file join $build edited-$tag]
    file delete -force $d
    file mkdir $d
    foreach k {tt ff ss sf fs} { file copy [file join $build ppd10 $k] [file join $d $k] }
    set_psrr [file join $d $c psrr_$i.txt] $f $db
    set figs [dict create]
    foreach k $order { dict set figs $k [clasp::bench::psrr::corner_figures [file join $d $k] 0 $p10] }
    return $figs
}
proc table {figs key} {
    set t [dict create]
    dict for {c f} $figs { dict set t $c [dict get $f $key] }
    return $t
}
foreach {tag c i f db id verdict order} {
    ss-1v2-past  ss 2 1e6 19.999 4  fail {tt ff ss sf fs}
    ss-1v2-past  ss 2 1e6 19.999 4  fail {fs sf ss ff tt}
    ss-1v2-over  ss 2 1e6 20.001 4  pass {tt ff ss sf fs}
    ss-1v2-over  ss 2 1e6 20.001 4  pass {fs sf ss ff tt}
    tt-1v0-past  tt 1 1e6 19.999 4  fail {fs sf ss ff tt}
    fs-1v8-past  fs 3 1    9.999 s5 fail {tt ff ss sf fs}
    fs-1v8-past  fs 3 1    9.999 s5 fail {fs sf ss ff tt}
    fs-1v8-over  fs 3 1    10.001 s5 pass {fs sf ss ff tt}
} {
    set v [lindex $supplies [expr {$i - 1}]]
    set key [expr {$id eq "4" ? "least_hf" : "least_dc"}]
    set want [list $verdict [expr {$verdict eq "fail" ? $c : ""}] $c $v ok]
    test psrr-one-supply-$tag-[lindex $order 0] "copy of the -ppd 10 run, PSRR at $f Hz set to $db dB at $c, $v V alone (corners read as $order): row $id $verdict, worst $c at $v V" -body {
        set figs [edited_run $tag $c $i $f $db $order]
        set j [clasp::spec::judge_table $id [table $figs $key]]
        set fc [dict get $figs $c]
        list [dict get $j verdict] [dict get $j failing] [dict get $j worst_corner] \
            [dict get $fc ${key}_vdd] [expr {abs([dict get $fc $key] - $db) < 1e-6 ? "ok" : [dict get $fc $key]}]
    } -result $want
}

# ---- removed or garbled ngspice output -------------------------------------------
proc rewrite_line {path n body} {
    set lines [split [string trim [testlib::slurp $path]] \n]
    set w [regexp -all -inline {\S+} [lindex $lines $n]]
    set lines [lreplace $lines $n $n " [join [apply [list w $body] $w] {  }] "]
    testlib::write $path "[join $lines \n]\n"
}
proc damaged {run how} {
    global build
    set d [file join $build damaged-$run-$how tt]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $build $run tt] $d
    set a1 [file join $d psrr_1.txt]
    set a2 [file join $d psrr_2.txt]
    set log [file join $d ngspice.log]
    switch -- $how {
        none        {}
        nolog       { file delete $log }
        emptylog    { close [open $log w] }
        noend       { testlib::edit $log {CLASP-BENCH-DONE} {} }
        noac        { file delete $a2 }
        no-1mhz     { testlib::drop_last_line $a1 }
        moved-1mhz  { rewrite_line $a1 end { lreplace [lreplace $w 0 0 9.5e5] 3 3 9.5e5 } }
        moved-1hz   { rewrite_line $a2 0 { lreplace [lreplace $w 0 0 1.1] 3 3 1.1 } }
        nomeas-hf   { testlib::edit $log {CLASP-MEAS 2 psrr_hf} {CLASP-XXXX 2 psrr_hf} }
        nomeas-dc   { testlib::edit $log {CLASP-MEAS 3 psrr_dc} {} }
        meas-word   { regsub {CLASP-MEAS 1 psrr_hf \S+} [testlib::slurp $log] {CLASP-MEAS 1 psrr_hf abc} t; testlib::write $log $t }
        meas-nan    { regsub {CLASP-MEAS 1 psrr_hf \S+} [testlib::slurp $log] {CLASP-MEAS 1 psrr_hf nan} t; testlib::write $log $t }
        unparsed    { rewrite_line $a2 5 { lreplace $w 1 1 3.0e-O1 } }
        value-nan   { rewrite_line $a1 10 { lreplace $w 2 2 nan } }
        columns     { rewrite_line $a2 20 { lrange $w 0 4 } }
        freq-differ { rewrite_line $a1 30 { lreplace $w 3 3 [expr {[lindex $w 3] * 1.01}] } }
        zero        { rewrite_line $a1 end { lreplace $w 1 2 0.0 0.0 } }
    }
    return $d
}
test psrr-parse-intact-ppd10 {the undamaged copy of the -ppd 10 run at tt parses: 61 points at each supply} -body {
    set f [clasp::bench::psrr::corner_figures [damaged ppd10 none] 0 $p10]
    lmap v $supplies { dict get $f supplies $v points }
} -result {61 61 61}
test psrr-parse-intact-ppd7 {the undamaged copy of the -ppd 7 run at tt parses: 43 points at each supply} -body {
    set f [clasp::bench::psrr::corner_figures [damaged ppd7 none] 0 $p7]
    lmap v $supplies { dict get $f supplies $v points }
} -result {43 43 43}
# each damaged case: {exit code, errorcode, one line, message matches}
foreach {run how pattern} {
    ppd10 nolog       {*wrote no log*}
    ppd10 emptylog    {*did not finish*}
    ppd7  noend       {*did not finish*}
    ppd10 noac        {*missing file*psrr_2.txt*}
    ppd10 no-1mhz     {*psrr_1.txt: 60 points, the AC sweep has 61*}
    ppd7  no-1mhz     {*psrr_1.txt: 42 points, the AC sweep has 43*}
    ppd10 moved-1mhz  {*psrr_1.txt: no point at 1e6 Hz*}
    ppd7  moved-1mhz  {*psrr_1.txt: no point at 1e6 Hz*}
    ppd10 moved-1hz   {*psrr_2.txt: no point at 1 Hz*}
    ppd10 nomeas-hf   {*.meas '2 psrr_hf' missing*}
    ppd7  nomeas-dc   {*.meas '3 psrr_dc' missing*}
    ppd10 meas-word   {*1 psrr_hf is 'abc'*}
    ppd10 meas-nan    {*1 psrr_hf*nan*}
    ppd10 unparsed    {*psrr_2.txt line 6: unparsed value '3.0e-O1'*}
    ppd10 value-nan   {*psrr_1.txt line 11: unparsed value 'nan'*}
    ppd10 columns     {*psrr_2.txt line 21: unparsed line*}
    ppd10 freq-differ {*psrr_1.txt line 31: two frequency values differ*}
    ppd10 zero        {*psrr_1.txt line 61: a magnitude of zero*}
} {
    set params [expr {$run eq "ppd10" ? $p10 : $p7}]
    test psrr-parse-$run-$how "damaged copy of the $run run at tt ($how) fails with one line" -body {
        set code [catch {clasp::bench::psrr::corner_figures [damaged $run $how] 0 $params} msg opts]
        list $code [errcode $opts] [llength [split $msg \n]] [string match $pattern $msg]
    } -result {1 {CLASP GATE} 1 1}
}
test psrr-parse-exitcode {a non-zero ngspice exit fails even with complete output, with one line} -body {
    set code [catch {clasp::bench::psrr::corner_figures [damaged ppd10 none] 1 $p10} msg opts]
    list $code [errcode $opts] [llength [split $msg \n]]
} -result {1 {CLASP GATE} 1}

# ---- bad input ------------------------------------------------------------------
foreach {name argv} {
    ppd-zero       {bench npvr psrr -ppd 0}
    ppd-word       {bench npvr psrr -ppd abc}
    ppd-fraction   {bench npvr psrr -ppd 2.5}
    ppd-negative   {bench npvr psrr -ppd -3}
    ppd-large      {bench npvr psrr -ppd 1001}
    supply-vstep   {bench npvr psrr -vstep 0.01}
    supply-order   {bench npvr psrr -order up}
    tempco-option  {bench npvr psrr -tstep 5}
} {
    test psrr-badinput-$name "bad input ($argv): one line on stderr, exit 2" -body {
        lassign [testlib::clasp {*}$argv] code out err
        list $code [llength [split [string trim $err] \n]]
    } -result {2 1}
}

# -ppd 010: Tcl's expr reads a leading zero as octal (8) while ngspice reads
# 10; the bench must either refuse it (exit 2, one line) or run it (exit 0),
# not run ngspice and then fail on its own point count.  Run at tt only.
test psrr-badinput-ppd-leading-zero {-ppd 010 at tt: refused with one line and exit 2, or run to the end with exit 0} -body {
    lassign [testlib::clasp bench npvr psrr -ppd 010 -corners tt] code out err
    if {($code == 2 && [llength [split [string trim $err] \n]] == 1) || $code == 0} { return ok }
    return "exit $code: [string trim $err]"
} -result ok

# ---- planted bug: PSRR with its sign flipped ----------------------------------------
test psrr-fault-sign-flipped {with the planted bug, the bench run at tt and ff in a patched copy exits 0 and the comparison with ngspice .meas reports every supply at both corners, at 1 MHz and at 1 Hz} -body {
    testlib::patched_copy psrr-sign-flipped
    set f [testlib::run_patched psrr-sign-flipped bench npvr psrr -corners {tt ff}]
    set fcsv [testlib::read_csv [file join [lindex $f 3] npvr bench psrr schematic figures.csv]]
    set out [list [lindex $f 0]]
    foreach {fig meas} {psrr_1mhz_db meas_psrr_1mhz_db psrr_1hz_db meas_psrr_1hz_db} {
        set bad [mismatches $fcsv $fig $meas 0.05]
        lappend out [llength $bad] [lsort -unique [lmap b $bad { lindex $b 0 }]]
    }
    set out
} -result {0 6 {ff tt} 6 {ff tt}}

puts "psrr.test: [expr {([clock milliseconds] - $t_start) / 1000.0}] s"
cleanupTests
