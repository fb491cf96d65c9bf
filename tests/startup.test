# Tests of the start-up bench (tcl/bench_startup.tcl, xschem/tb_startup.sch,
# row 5 of the specification) on real ngspice runs:
#  - anvr at the five corners, run twice on unequal inputs (default -tmax
#    0.5u with the corners {tt ff ss sf fs}; -tmax 0.25u with {fs sf ss ff
#    tt}): every start-up time in figures.csv is held against ngspice's own
#    .meas of the same run (WHEN |VREF - final| = band, CROSS=LAST), read
#    from the run's ngspice.log, within 1 % (a factor of 2 is 100 %); the
#    worst corner printed for row 5 against an independent pick (the
#    greatest .meas) in both orders;
#  - test cells of tests/cases at tt: startup-overshoot.spice, whose VREF
#    enters the 1 % band during the ramp, leaves it and comes back (the
#    bench's time must be the last entry, as the .meas, not the first), and
#    startup-no-start.spice, which does not start ("does not start", a fail
#    in rows.csv, never a number);
#  - the equilibrium proof: startup-zero-equilibrium.spice (a test cell whose
#    all-zero state is an equilibrium) and own-ref.spice (a diode stack whose
#    all-zero state is not), at -40 and 125 C, each verdict also recomputed
#    from the run's op_all.txt;
#  - limit cases of row 5 (clasp::spec::judge, judge_corners, worst_of,
#    clasp::bench::startup::latest) and settle_time on synthetic transients;
#  - removed or garbled run files (copies of a real anvr run folder) through
#    clasp::bench::startup::run_figures: each fails as a gate, in one line;
#  - the planted bugs tests/faults/startup-first-entry.patch and
#    startup-no-start-zero.patch, each run in a patched copy on the test cell
#    that shows it and caught by the same comparison as above;
#  - the planted fault tests/faults/npcvr-startup-cap-open.patch (C1 of npcvr
#    removed), run at tt beside the unfaulted npcvr (design attempt 5), which
#    starts within row 5's limit: with C1 removed row 5 fails (no start at
#    -40 C, a later one at 125 C) and VREF at 400 us differs; the brief's proof
#    that the all-zero state is an equilibrium is asserted and fails (a
#    listed miss);
#  - a reference of the user's own (tests/cases/own-ref.spice) through the
#    tempco, supply, psrr and startup benches at tt; bad input; swapped
#    ports;
#  - an .op that ngspice could not solve by its DC methods (the test cell
#    startup-floating-plate.spice) must be refused (it is not: a listed miss).
#
# The bench runs are independent; they go to a build folder each
# (CLASP_BUILD/run-<tag>) and run at most 3 at a time.  Once the first three
# have started, the three patched copies run one after the other through
# testlib::run_patched (the pool starts no further run meanwhile).
#
#   tclsh tests/startup.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build startup]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

namespace import testlib::rel

# ---- the runs --------------------------------------------------------------------
# pool: the bench runs below, at most 3 driver processes at once, each from
# the repository root with CLASP_BUILD = BUILD/run-<tag>.  pool_next starts
# them as slots free up; pool_wait returns when every run has ended.  ::runs: tag -> {exit stdout
# stderr build-folder}.
set pool_queue {}
set pool_running [dict create]
set runs [dict create]
proc queue_run {tag args} { lappend ::pool_queue [list $tag $::root $args] }
proc pool_next {} {
    global pool_queue pool_running build
    while {[llength $pool_queue] > 0 && [dict size $pool_running] < 3} {
        set pool_queue [lassign $pool_queue job]
        lassign $job tag dir argv
        set b [file join $build run-$tag]
        file mkdir $b
        set err [file join $build run-$tag.stderr]
        set saved $::env(CLASP_BUILD)
        set ::env(CLASP_BUILD) $b
        set here [pwd]
        cd $dir
        set chan [open |[list [info nameofexecutable] clasp.tcl {*}$argv </dev/null 2>$err] r]
        cd $here
        set ::env(CLASP_BUILD) $saved
        fconfigure $chan -blocking 0
        dict set pool_running $chan [dict create tag $tag out "" err $err build $b]
        fileevent $chan readable [list pool_read $chan]
    }
    if {[llength $pool_queue] == 0 && [dict size $pool_running] == 0} { set ::pool_done 1 }
}
proc pool_read {chan} {
    global pool_running runs
    set data [read $chan]
    dict with pool_running $chan { append out $data }
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    set r [dict get $pool_running $chan]
    dict unset pool_running $chan
    dict set runs [dict get $r tag] [list $code [dict get $r out] \
        [testlib::slurp [dict get $r err]] [dict get $r build]]
    pool_next
}
proc pool_wait {} {
    if {![info exists ::pool_done]} { vwait ::pool_done }
}

set cs tests/cases
queue_run anvr-up   bench anvr startup -corners {tt ff ss sf fs}
queue_run anvr-down bench anvr startup -tmax 0.25u -corners {fs sf ss ff tt}
queue_run npcvr     bench npcvr startup -corners {tt}
queue_run overshoot bench startup_overshoot startup -dut $cs/startup-overshoot.spice -corners {tt}
queue_run nostart   bench startup_no_start startup -dut $cs/startup-no-start.spice -corners {tt}
queue_run zeroeq    bench startup_zero_eq startup -dut $cs/startup-zero-equilibrium.spice -corners {tt}
queue_run floating  bench startup_floating_plate startup -dut $cs/startup-floating-plate.spice -corners {tt}
foreach b {tempco supply psrr startup} {
    queue_run ownref-$b bench ownref $b -dut $cs/own-ref.spice -cell ownref -corners {tt}
}
pool_next

# The planted bugs and fault, each in a patched copy (testlib::patched_copy,
# testlib::run_patched), one after the other while the pool runs.
set faulted [dict create]
foreach {patch cmdargs} [list \
    startup-first-entry    [list bench startup_overshoot startup -dut $cs/startup-overshoot.spice -corners {tt}] \
    startup-no-start-zero  [list bench startup_no_start startup -dut $cs/startup-no-start.spice -corners {tt}] \
    npcvr-startup-cap-open [list bench npcvr startup -corners {tt}]] {
    testlib::patched_copy $patch
    dict set faulted $patch [testlib::run_patched $patch {*}$cmdargs]
}
pool_wait

# ---- reading a run -----------------------------------------------------------------
# out_dir: the result folder of a run of `bench name bench` in build folder
# b (view schematic for a rival, dut for -dut); "" when the run kept none.
proc out_dir {b name bench view} { file join $b $name bench $bench $view }
proc run_code {tag} { lindex [dict get $::runs $tag] 0 }
proc run_out {tag} { lindex [dict get $::runs $tag] 1 }
proc run_dir {tag name bench view} { out_dir [lindex [dict get $::runs $tag] 3] $name $bench $view }

# log_meas: the CLASP-MEAS entries of a run folder's ngspice.log, read here
# (not through the bench's reader): dict "kind name" -> value ("" where the
# .meas printed no value).
proc log_meas {dir} {
    set m [dict create]
    foreach {- k n v} [regexp -all -inline -line {^CLASP-MEAS[ \t]+(\S+)[ \t]+(\S+)[ \t]*(\S*)[ \t]*$} \
        [testlib::slurp [file join $dir ngspice.log]]] {
        dict set m "$k $n" $v
    }
    return $m
}
proc isnum {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}
proc job_of {corner temp} { return "${corner}_[string map {- m} $temp]" }

# transient: the rows {time vref} of a run folder's startup.txt, read here.
proc transient {dir} {
    set rows {}
    foreach line [split [string trim [testlib::slurp [file join $dir startup.txt]]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# meas_problems: every line of figures.csv in result folder res against the
# run's own files: a start-up time must agree with ngspice's .meas of the
# same run (read from its ngspice.log) within 1 %, and figures.csv's
# meas_startup_s must be that .meas; "does not start" must come with VREF
# outside the 1 % band of ngspice's final value at the last point of the
# transient (startup.txt).
# Returns the disagreements ({} when none).
proc meas_problems {res} {
    set bad {}
    set rows [testlib::read_csv [file join $res figures.csv]]
    if {[llength $rows] == 0} { return [list "no figures"] }
    foreach r $rows {
        set c [dict get $r corner]; set t [dict get $r temp_c]
        set d [file join $res [job_of $c $t]]
        set m [log_meas $d]
        set tm [dict get $r startup_s]
        if {[isnum $tm]} {
            set meas [expr {[dict exists $m {tran t_settle}] ? [dict get $m {tran t_settle}] : ""}]
            if {![isnum $meas]} {
                lappend bad "$c $t C: bench $tm s, .meas '$meas'"
            } elseif {[rel $tm $meas] > 0.01} {
                lappend bad "$c $t C: bench $tm s, .meas $meas s"
            } elseif {![isnum [dict get $r meas_startup_s]] || [rel [dict get $r meas_startup_s] $meas] > 1e-9} {
                lappend bad "$c $t C: figures.csv meas_startup_s [dict get $r meas_startup_s], the log's .meas $meas s"
            }
        } elseif {$tm eq "does not start"} {
            set final [dict get $m {op vref_final}]
            set vend [lindex [transient $d] end 1]
            if {abs($vend - $final) <= 0.01 * $final} {
                lappend bad "$c $t C: does not start, but VREF $vend V at the end is within 1 % of $final V"
            }
        } else {
            lappend bad "$c $t C: start-up '$tm'"
        }
    }
    return $bad
}

# meas_worst: an independent pick of row 5's worst corner from the .meas of
# each run folder: per corner the later of its temperatures, then the
# greatest over the corners (every .meas must be a number).
proc meas_worst {res corners} {
    set pairs {}
    foreach c $corners {
        set late ""
        foreach t {-40 125} {
            set v [dict get [log_meas [file join $res [job_of $c $t]]] {tran t_settle}]
            if {![isnum $v]} { error "$c $t C: .meas '$v'" }
            if {$late eq "" || $v > $late} { set late $v }
        }
        lappend pairs [list $c $late]
    }
    return [lsort -real -decreasing -index 1 $pairs]
}

# rows_of: rows.csv of a result folder as a list of dicts
proc rows_of {res} { testlib::read_csv [file join $res rows.csv] }
proc row5 {res corner} {
    foreach r [rows_of $res] {
        if {[dict get $r row] eq "5" && [dict get $r corner] eq $corner} { return $r }
    }
    error "no row 5 at $corner in [file join $res rows.csv]"
}
proc fig {res corner temp key} {
    foreach r [testlib::read_csv [file join $res figures.csv]] {
        if {[dict get $r corner] eq $corner && [dict get $r temp_c] eq $temp} { return [dict get $r $key] }
    }
    error "no figures at $corner $temp C in $res"
}

# no_start_problems: what is wrong with a result folder of a cell that does
# not start at tt: rows.csv must hold row 5 at tt as "does not start" and
# fail (never a number), figures.csv "does not start" at each temperature,
# and the printed table must say "does not start".
proc no_start_problems {res out} {
    set bad {}
    set r [row5 $res tt]
    if {[dict get $r value] ne "does not start"} { lappend bad "rows.csv value '[dict get $r value]'" }
    if {[isnum [dict get $r value]]} { lappend bad "rows.csv holds a number" }
    if {[dict get $r verdict] ne "fail"} { lappend bad "rows.csv verdict '[dict get $r verdict]'" }
    foreach t {-40 125} {
        if {[fig $res tt $t startup_s] ne "does not start"} { lappend bad "figures.csv $t C: '[fig $res tt $t startup_s]'" }
        if {![regexp -line "^tt +$t C .*does not start\$" $out]} { lappend bad "printed table at $t C" }
    }
    if {![regexp {row 5 \([^)]*\): worst corner tt, does not start;[^\n]*; fail} $out]} { lappend bad "printed row 5" }
    return $bad
}

# equilibrium_from_op: the equilibrium verdict recomputed from a run
# folder's op_all.txt and held.spice: every holding source vhold_N of
# held.spice must be in op_all.txt; the greatest |current| of them against
# 1 % of the operating supply current (-i(vdd_op)).
proc equilibrium_from_op {dir} {
    set op [dict create]
    foreach line [split [string trim [testlib::slurp [file join $dir op_all.txt]]] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set op [string tolower $k] $v }
    }
    set srcs [regexp -all -inline -line {^vhold_\d+} [testlib::slurp [file join $dir held.spice]]]
    if {[llength $srcs] == 0} { error "no holding sources in $dir/held.spice" }
    set imax 0.0
    foreach s $srcs {
        set i [expr {abs([dict get $op "$s#branch"])}]
        if {$i > $imax} { set imax $i }
    }
    set iop [expr {-[dict get $op vdd_op#branch]}]
    return [expr {$imax < 0.01 * $iop ? "equilibrium" : "not an equilibrium"}]
}

# ---- 1. anvr: the bench against ngspice's .meas, two unequal runs ------------------
set up [run_dir anvr-up anvr startup schematic]
set down [run_dir anvr-down anvr startup schematic]
test startup-anvr-up-runs {anvr, default -tmax, corners tt ff ss sf fs: the bench completes} -body {
    run_code anvr-up
} -result 0
test startup-anvr-down-runs {anvr, -tmax 0.25u, corners fs sf ss ff tt: the bench completes} -body {
    run_code anvr-down
} -result 0
test startup-anvr-unequal-steps {the -tmax 0.25u run has more transient points than the default run at every corner and temperature} -body {
    set bad {}
    foreach r [testlib::read_csv [file join $up figures.csv]] {
        set c [dict get $r corner]; set t [dict get $r temp_c]
        if {[fig $down $c $t points] <= [dict get $r points]} { lappend bad "$c $t" }
    }
    list [llength [testlib::read_csv [file join $up figures.csv]]] $bad
} -result {10 {}}
foreach {name res} [list up $up down $down] {
    test startup-anvr-$name-meas "anvr ($name): every start-up time within 1 % of ngspice's .meas of the same run" -body {
        meas_problems $res
    } -result {}
    test startup-anvr-$name-rows "anvr ($name): rows.csv holds per corner the later temperature's .meas, within 1 %" -body {
        set bad {}
        foreach p [meas_worst $res {tt ff ss sf fs}] {
            lassign $p c late
            set v [dict get [row5 $res $c] value]
            if {![isnum $v] || [rel $v $late] > 0.01} { lappend bad "$c: $v vs $late" }
        }
        set bad
    } -result {}
}
foreach {name res tag} [list up $up anvr-up down $down anvr-down] {
    test startup-anvr-$name-worst "anvr ($name): the worst corner printed for row 5 is the greatest .meas" -body {
        regexp {row 5 \([^)]*\): worst corner (\S+),} [run_out $tag] -> wc
        set pick [lindex [meas_worst $res {tt ff ss sf fs}] 0 0]
        expr {$wc eq $pick ? "same" : "$wc vs $pick"}
    } -result same
}

# ---- 2. a cell that overshoots, a cell that does not start -------------------------
set ovs [run_dir overshoot startup_overshoot startup dut]
# first_entry: the first time VREF (rising from 0 V) reaches the lower edge of
# the band, final * (1 - 1 %), interpolated between the two points around it.
proc first_entry {rows final} {
    set lo [expr {$final * 0.99}]
    set pt ""; set pv ""
    foreach r $rows {
        lassign $r t v
        if {$pv ne "" && $pv < $lo && $v >= $lo} { return [expr {$pt + ($lo - $pv) / ($v - $pv) * ($t - $pt)}] }
        set pt $t; set pv $v
    }
    return ""
}
test startup-overshoot-runs {the overshooting test cell at tt: the bench completes} -body {
    run_code overshoot
} -result 0
test startup-overshoot-meas {overshooting cell: each start-up time is a number within 1 % of the .meas (the last entry)} -body {
    set n 0
    foreach t {-40 125} { if {[isnum [fig $ovs tt $t startup_s]]} { incr n } }
    list $n [meas_problems $ovs]
} -result {2 {}}
foreach t {-40 125} {
    test startup-overshoot-first-entry-[string map {- m} $t] "overshooting cell, $t C: VREF leaves the band after its first entry, and the bench's time is at least twice the first entry" -body {
        set d [file join $ovs [job_of tt $t]]
        set final [dict get [log_meas $d] {op vref_final}]
        set rows [transient $d]
        set first [first_entry $rows $final]
        set vmax 0
        foreach r $rows { if {[lindex $r 1] > $vmax} { set vmax [lindex $r 1] } }
        set bench [fig $ovs tt $t startup_s]
        list [expr {$vmax > 1.01 * $final}] [expr {[isnum $first] && $bench >= 2 * $first ? "well after" : "bench $bench s, first entry $first s"}]
    } -result {1 {well after}}
}
test startup-overshoot-settles {overshooting cell: row 5 at tt is a number within 400 us in rows.csv} -body {
    set v [dict get [row5 $ovs tt] value]
    expr {[isnum $v] && $v <= 400e-6}
} -result 1

set nst [run_dir nostart startup_no_start startup dut]
test startup-nostart-runs {the test cell that does not start, at tt: the bench completes} -body {
    run_code nostart
} -result 0
test startup-nostart-fails {a cell that does not start: printed "does not start", rows.csv a fail, never a number} -body {
    no_start_problems $nst [run_out nostart]
} -result {}
test startup-nostart-vref-end {a cell that does not start: VREF outside the band at 400 us in the run's own files} -body {
    meas_problems $nst
} -result {}

# ---- 3. the equilibrium proof -------------------------------------------------------
set zeq [run_dir zeroeq startup_zero_eq startup dut]
set own [run_dir ownref-startup ownref startup dut]
test startup-equilibrium-zero-cell-runs {the test cell whose all-zero state is an equilibrium, at tt: the bench completes} -body {
    run_code zeroeq
} -result 0
test startup-equilibrium-zero-cell-held {the equilibrium proof holds VREF and the internal node n1 of the test cell} -body {
    regexp -all -line {^vhold_\d+ } [testlib::slurp [file join $zeq [job_of tt -40] held.spice]]
} -result 2
foreach t {-40 125} {
    test startup-equilibrium-zero-cell-[string map {- m} $t] "test cell with its current only from VDD to VSS, $t C: the all-zero state is an equilibrium (bench, and from op_all.txt)" -body {
        list [fig $zeq tt $t equilibrium] [equilibrium_from_op [file join $zeq [job_of tt $t]]]
    } -result {equilibrium equilibrium}
    test startup-equilibrium-diode-stack-[string map {- m} $t] "diode stack (own-ref.spice), $t C: the all-zero state is not an equilibrium (bench, and from op_all.txt)" -body {
        list [fig $own tt $t equilibrium] [equilibrium_from_op [file join $own [job_of tt $t]]]
    } -result {{not an equilibrium} {not an equilibrium}}
}

# ---- 4. limit cases -------------------------------------------------------------------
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
set past [expr {200e-6 * (1 + 1e-9)}]
proc corner_table {fail_corner fail_temps} {
    # every corner at 10 and 20 us; at fail_corner the temperatures in
    # fail_temps just past the limit
    set tab [dict create]
    foreach c {tt ff ss sf fs} {
        set temps [dict create -40 [dict create time 20e-6] 125 [dict create time 10e-6]]
        if {$c eq $fail_corner} {
            foreach t $fail_temps { dict set temps $t time $::past }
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
}
test startup-limit-latest-no-start {at one corner, one temperature that does not start makes the corner "does not start", in both orders} -body {
    list [clasp::bench::startup::latest [dict create -40 [dict create time "does not start"] 125 [dict create time 10e-6]]] \
         [clasp::bench::startup::latest [dict create 125 [dict create time 10e-6] -40 [dict create time "does not start"]]]
} -result {{does not start} {does not start}}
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
test startup-limit-worst-of-numbers {worst_of: the greater time, in both orders} -body {
    list [clasp::spec::worst_of 5 [dict create tt 1e-5 ff 3e-5]] \
         [clasp::spec::worst_of 5 [dict create ff 3e-5 tt 1e-5]]
} -result {{ff 3e-5} {ff 3e-5}}

# settle_time on synthetic transients (final 1 V, band 1 %)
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

# ---- 5. removed or garbled run files ------------------------------------------------
set params [clasp::bench::startup::params [dict create tmax 0.5e-6]]
set src [file join $up [job_of tt -40]]
set nheld_anvr [regexp -all -line {^vhold_\d+ } [testlib::slurp [file join $src held.spice]]]
# drop_line: removes the one line of a file that starts with prefix (an
# error when no line or more than one does).
proc drop_line {path prefix} {
    set lines [split [testlib::slurp $path] \n]
    set keep [lsearch -all -inline -not -glob $lines "$prefix*"]
    if {[llength $lines] - [llength $keep] != 1} { error "drop_line: not one line '$prefix' in $path" }
    testlib::write $path [join $keep \n]
}
proc damaged {how} {
    global build src
    set d [file join $build damaged-$how]
    file delete -force $d
    file copy $src $d
    switch -- $how {
        none      { }
        truncated { testlib::drop_last_line [file join $d startup.txt] }
        nohold    { drop_line [file join $d op_all.txt] "vhold_2#branch = " }
        unparsed  { testlib::edit [file join $d op_all.txt] "vref_op = " "vref_op = 0.46 V " }
        nostartup { file delete [file join $d startup.txt] }
        noend     { testlib::edit [file join $d ngspice.log] CLASP-BENCH-DONE {} }
        nolog     { file delete [file join $d ngspice.log] }
        noop      { file delete [file join $d op_all.txt] }
        nofinal   { testlib::edit [file join $d ngspice.log] {CLASP-MEAS op vref_final} {CLASP-XXXX op vref_final} }
        badline   { testlib::edit [file join $d startup.txt] "e-0" "e-O" }
    }
    return $d
}
test startup-parse-intact {the undamaged copy of anvr's tt -40 C folder parses, its time as in figures.csv} -body {
    set f [clasp::bench::startup::run_figures [damaged none] 0 $params $nheld_anvr "tt, -40 C"]
    # the nodes of anvr's cell but VDD and VSS, counted here from the cell's
    # netlist: the words of each device line before its kit model
    set nodes {}
    foreach line [split [string map [list "\n+" " "] [testlib::slurp [file join $src cell.spice]]] \n] {
        if {![regexp -nocase {^\s*x} $line]} continue
        foreach w [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string match sky130_fd_pr__* $w]} break
            if {[string toupper $w] ni {VDD VSS} && $w ni $nodes} { lappend nodes $w }
        }
    }
    list [expr {$nheld_anvr == [llength $nodes] ? "all held" : "$nheld_anvr held, nodes: $nodes"}] \
        [expr {[rel [dict get $f time] [fig $up tt -40 startup_s]] < 1e-5}]
} -result {{all held} 1}
test startup-parse-truncated-at-end {the truncation cut: the copy's last time lies before 400 us} -body {
    set rows [transient [damaged truncated]]
    expr {[lindex $rows end 0] < 400e-6}
} -result 1
foreach how {truncated nohold unparsed nostartup noend nolog noop nofinal badline} {
    test startup-parse-$how "a damaged run folder ($how) fails as a gate, in one line" -body {
        set code [catch {clasp::bench::startup::run_figures [damaged $how] 0 $params $nheld_anvr "tt, -40 C"} msg opts]
        list $code [lrange [dict get $opts -errorcode] 0 1] [llength [split $msg \n]]
    } -result {1 {CLASP GATE} 1}
}
test startup-parse-exitcode {a non-zero ngspice exit fails even with complete files} -body {
    set code [catch {clasp::bench::startup::run_figures [damaged none] 1 $params $nheld_anvr "tt, -40 C"} msg opts]
    list $code [lrange [dict get $opts -errorcode] 0 1]
} -result {1 {CLASP GATE}}

# ---- 6. planted bugs in the bench -------------------------------------------------
test startup-fault-first-entry-caught {planted: settle_time takes the first entry; on the overshooting cell the comparison with the .meas catches it} -body {
    lassign [dict get $faulted startup-first-entry] code out err fb
    set res [out_dir $fb startup_overshoot startup dut]
    list $code [expr {[llength [meas_problems $res]] > 0 ? "caught" : "missed"}]
} -result {0 caught}
test startup-fault-no-start-zero-caught {planted: "does not start" turned into 0 s; on the cell that does not start the check of rows.csv catches it} -body {
    lassign [dict get $faulted startup-no-start-zero] code out err fb
    set res [out_dir $fb startup_no_start startup dut]
    list $code [expr {[llength [no_start_problems $res $out]] > 0 ? "caught" : "missed"}]
} -result {0 caught}

# ---- 7. npcvr, and the planted fault of its start-up capacitor -----------------------
set npc [run_dir npcvr npcvr startup schematic]
lassign [dict get $faulted npcvr-startup-cap-open] fcode fout ferr fbuild
set npcf [out_dir $fbuild npcvr startup schematic]
test startup-npcvr-runs {npcvr at tt: the bench completes} -body {
    run_code npcvr
} -result 0
test startup-npcvr-starts {npcvr as drawn (design attempt 5) starts at tt at -40 and 125 C, within row 5's 200 us: row 5 passes there before the fault is planted} -body {
    set r [row5 $npc tt]
    list [dict get $r verdict] [expr {[fig $npc tt -40 startup_s] <= 200e-6}] [expr {[fig $npc tt 125 startup_s] <= 200e-6}]
} -result {pass 1 1}
test npcvr-startup-cap-open-runs {C1 removed from npcvr: the bench completes at tt} -body {
    set fcode
} -result 0
test npcvr-startup-cap-open-row5-fails {C1 removed from npcvr: row 5 fails at some corner (tt)} -body {
    list [dict get [row5 $npcf tt] verdict] [regexp {row 5 \([^)]*\):[^\n]*; fail} $fout]
} -result {fail 1}
test npcvr-startup-cap-open-all-zero-equilibrium {C1 removed from npcvr: the equilibrium proof shows the all-zero state as an equilibrium at -40 and 125 C} -body {
    list [fig $npcf tt -40 equilibrium] [fig $npcf tt 125 equilibrium]
} -result {equilibrium equilibrium}
test npcvr-startup-cap-open-later {C1 removed from npcvr: at tt it does not start at -40 C and starts later than the unfaulted cell at 125 C (or not at all)} -body {
    set m40 [fig $npcf tt -40 startup_s]
    set t125 [fig $npcf tt 125 startup_s]
    list $m40 [expr {![string is double -strict $t125] || $t125 > [fig $npc tt 125 startup_s] ? "later" : "$t125 s"}]
} -result {{does not start} later}
test npcvr-startup-cap-open-vref-end-differs {C1 removed from npcvr: VREF at 400 us at tt and -40 C is under half of the unfaulted npcvr's} -body {
    set a [fig $npc tt -40 vref_end_v]
    set b [fig $npcf tt -40 vref_end_v]
    expr {$b < 0.5 * $a ? "lower" : "$b V vs $a V"}
} -result lower

# ---- 8. a reference of the user's own --------------------------------------------------
foreach {b ids} {tempco {1 2} supply {3 s4} psrr {4 s5} startup {5}} {
    test startup-own-ref-$b "own-ref.spice through the $b bench at tt: exit 0, rows.csv with its rows at tt" -body {
        set res [run_dir ownref-$b ownref $b dut]
        set got {}
        foreach r [rows_of $res] {
            if {[dict get $r rival] eq "ownref" && [dict get $r corner] eq "tt"
                && [dict get $r verdict] in {pass fail}} { lappend got [dict get $r row] }
        }
        list [run_code ownref-$b] [lsort $got]
    } -result [list 0 [lsort $ids]]
}
foreach {name cmdargs} {
    missing-dut      {bench ownref startup -dut tests/cases/no-such-netlist.spice -cell ownref -corners {tt}}
    cell-without-dut {bench anvr startup -cell ownref -corners {tt}}
    bad-name         {bench 1ownref startup -dut tests/cases/own-ref.spice -cell ownref -corners {tt}}
    bad-cell         {bench ownref startup -dut tests/cases/own-ref.spice -cell own-ref -corners {tt}}
} {
    test startup-own-ref-badinput-$name "bad input ($name): exit 2, one line on stderr" -body {
        lassign [testlib::clasp {*}$cmdargs] code out err
        list $code [llength [split [string trim $err] \n]]
    } -result {2 1}
}
foreach b {tempco supply psrr startup} {
    test startup-own-ref-ports-swapped-$b "own-ref with VDD and VREF swapped in its .subckt line, $b bench: refused in one line" -body {
        lassign [testlib::clasp bench ownref $b -dut tests/cases/startup-own-ref-ports-swapped.spice -cell ownref -corners {tt}] code out err
        list $code [llength [split [string trim $err] \n]] [string match "*needs 'VDD VREF VSS'*" $err]
    } -result {1 1 1}
}

# ---- an .op that ngspice could not solve by its DC methods ---------------------------
# The test cell startup-floating-plate.spice has a capacitor plate on a net
# of its own; ngspice's .op falls back to a "transient op".  The whole run
# stopped at 125 C on a negative operating current; the -40 C folder of the
# same run is read here.
test startup-op-fallback-refused {the bench refuses an .op that ngspice reached only by its transient-op fallback (tt, -40 C)} -body {
    set res [run_dir floating startup_floating_plate startup dut]
    if {![file isdirectory $res]} { set res $res.failed }
    set d [file join $res [job_of tt -40]]
    set fallback [string match "*Transient op started*" [testlib::slurp [file join $d ngspice.log]]]
    set n [regexp -all -line {^vhold_\d+ } [testlib::slurp [file join $d held.spice]]]
    list $fallback [string range [testlib::gate {clasp::bench::startup::run_figures $d 0 $params $n "tt, -40 C"}] 0 4]
} -result {1 gate:}

cleanupTests
