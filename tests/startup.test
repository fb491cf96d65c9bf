# Tests of the start-up bench (tcl/bench_startup.tcl, xschem/tb_startup.sch,
# row 5 of the specification and its robustness cases) on real ngspice
# runs (the procedure-level cases are in tests/startup-units.test):
#  - anvr at the five corners and again on unequal inputs (-tmax 0.25u, the
#    corners fs sf tt in that order): every settling time in figures.csv
#    and robustness.csv is held against ngspice's own .meas of the same run
#    (WHEN |VREF - final| = band, CROSS=LAST, read from the run's
#    ngspice.log) within 1 %; rows.csv against the figures; the worst corner
#    printed for row 5 against an independent pick, in both orders;
#  - anvr's start-up time and its recovery from a brown-out to 0 V at tt,
#    -40 and 125 C against a deck written here (its own numbers: 4 pF, 10 us,
#    1.0 V, the dip), within 10 %;
#  - the conditions of the netlisted bench (the load on VREF, the supply's
#    ramp) read from a run folder and held against tcl/spec.tcl;
#  - test cells of tests/cases at tt: a cell whose VREF overshoots (the time
#    is the last entry into the band), one that does not start, one whose
#    VREF is not a reference value (no regulating state: refused), one whose
#    plain .op at 1.0 V lands in a low DC state while it regulates high (row
#    5 judged against the regulating state; both states printed; a
#    finding), one that does not regulate at 1.0 V ("does not regulate"),
#    one whose start-up path draws current from the zero-current state (not
#    an equilibrium), own-ref.spice (a diode stack: not an equilibrium) and
#    the same reference drawn with sub-cells (the same figures);
#  - npcvr at tt, and the brief's fault of its start-up capacitor: with C1
#    removed the proof shows the zero-current state as an equilibrium at
#    -40 C and row 5 fails; at 125 C the leakage of its pfets makes the
#    state no equilibrium (the listed miss of the brief's proof);
#  - removed or garbled run files (copies of a real anvr run folder) through
#    clasp::bench::startup::run_figures: each fails as a gate, in one line;
#  - the planted bugs (tests/faults/startup-*.patch), each run in a patched
#    copy on the cell that shows it and caught by the checks above;
#  - bad input: a -dut netlist without the cell or with other ports exits 2
#    in one line and leaves no folder; a failed run's message names the
#    folder that holds it after the run.
#
# The bench runs are independent; they go to a build folder each
# (CLASP_BUILD/run-<tag>) and run at most 3 at a time.  The patched copies
# run one after the other through testlib::run_patched meanwhile.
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
# pool: the runs below, at most 3 processes at once: a driver run
# (queue_run: `tclsh clasp.tcl ARGS` from the repository root with
# CLASP_BUILD = BUILD/run-<tag>) or a command in a folder (queue_cmd).
# ::runs: tag -> {exit stdout stderr build-folder}.
set pool_queue {}
set pool_running [dict create]
set runs [dict create]
proc queue_run {tag args} { lappend ::pool_queue [list $tag $::root [list [info nameofexecutable] clasp.tcl {*}$args]] }
proc queue_cmd {tag dir args} { lappend ::pool_queue [list $tag $dir $args] }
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
        set chan [open |[list {*}$argv </dev/null 2>$err] r]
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

# indep_deck: a start-up deck written here for anvr at tt and one
# temperature, apart from the bench: its own numbers (4 pF on VREF, VDD
# ramped 0 to 1.0 V in 10 us; the final value by a DC sweep of a second
# copy from 1.8 V down to 1.0 V; a brown-out to 0 V at 400 us with 1 us
# edges, 20 us low), its own .meas of each settling instant.  The cell's
# netlist is xschem's, netlisted here.
set indep [file join $build indep]
file mkdir $indep
set anvr_cell [clasp::xschem_netlist [file join $root xschem anvr.sch] $indep anvr.spice sim]
clasp::spiceinit $indep
proc indep_deck {temp} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![info exists ::env(PDK_ROOT)]} { set lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice }
    set name indep_[string map {- m} $temp].spice
    testlib::write [file join $::indep $name] "* anvr start-up, written by tests/startup.test
.lib $lib tt
.option gmin=1e-15 abstol=1e-15 reltol=1e-5
.include anvr.spice
.temp $temp
x1 vdd vref 0 anvr
cl vref 0 4p
vdd vdd 0 pwl(0 0 10u 1.0)
x2 vdd2 vref2 0 anvr
vdd2 vdd2 0 dc 1.8
.control
dc vdd2 1.8 1.0 -0.01
meas dc vfin find v(vref2) at=1.0
set vf = \$&vfin
tran 0.1u 400u 0 0.5u
let dev = abs(v(vref) - \$vf)
let band = 0.01 * \$vf
meas tran ts when dev=band cross=last
echo INDEP start \$&ts
alter @vdd\[pwl\] = \[ 0 0 10u 1.0 400u 1.0 401u 0 421u 0 422u 1.0 \]
tran 0.1u 822u 0 0.5u
let dev = abs(v(vref) - \$vf)
let band = 0.01 * \$vf
meas tran tb when dev=band cross=last
let back = tb - 422u
echo INDEP brownout \$&back
.endc
.end
"
    return $name
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set ngspice [clasp::need_tool ngspice]

set cs tests/cases
queue_run anvr-up   bench anvr startup -corners {tt ff ss sf fs}
queue_run anvr-down bench anvr startup -tmax 0.25u -corners {fs sf tt}
foreach t {-40 125} {
    queue_cmd indep-[string map {- m} $t] $indep $ngspice -b [indep_deck $t]
}
queue_run npcvr     bench npcvr startup -corners {tt}
queue_run overshoot bench startup_overshoot startup -dut $cs/startup-overshoot.spice -corners {tt}
queue_run nostart   bench startup_no_start startup -dut $cs/startup-no-start.spice -corners {tt}
queue_run zeroeq    bench startup_zero_eq startup -dut $cs/startup-zero-equilibrium.spice -corners {tt}
queue_run floating  bench startup_floating_plate startup -dut $cs/startup-floating-plate.spice -corners {tt}
queue_run oplow     bench startup_op_low startup -dut $cs/startup-op-low.spice -corners {tt}
queue_run noreg     bench startup_no_regulation startup -dut $cs/startup-no-regulation.spice -corners {tt}
queue_run pathdraws bench startup_path_draws startup -dut $cs/startup-path-draws.spice -corners {tt}
queue_run ownref-hier bench ownref_hier startup -dut $cs/own-ref-hier.spice -corners {tt}
foreach b {tempco supply psrr startup} {
    queue_run ownref-$b bench ownref $b -dut $cs/own-ref.spice -cell ownref -corners {tt}
}
pool_next

# The planted bugs and faults, each in a patched copy (testlib::patched_copy,
# testlib::run_patched), one after the other while the pool runs.
# patched_copies: a copy with several patches applied in turn.
proc patched_copies {name patches} {
    set dir [testlib::copy_repo $name]
    foreach p $patches {
        exec patch -p1 -s -d $dir -i [file join $::root tests faults $p.patch]
    }
    return $dir
}
set faulted [dict create]
foreach {patch cmdargs} [list \
    startup-first-entry        [list bench startup_overshoot startup -dut $cs/startup-overshoot.spice -corners {tt}] \
    startup-no-start-zero      [list bench startup_no_start startup -dut $cs/startup-no-start.spice -corners {tt}] \
    startup-load-removed       [list bench ownref startup -dut $cs/own-ref.spice -cell ownref -corners {tt}] \
    startup-load-tenth         [list bench ownref startup -dut $cs/own-ref.spice -cell ownref -corners {tt}] \
    startup-final-plain-op     [list bench startup_op_low startup -dut $cs/startup-op-low.spice -corners {tt}] \
    startup-regulation-ignored [list bench startup_no_regulation startup -dut $cs/startup-no-regulation.spice -corners {tt}] \
    npcvr-startup-cap-open     [list bench npcvr startup -corners {tt}]] {
    testlib::patched_copy $patch
    dict set faulted $patch [testlib::run_patched $patch {*}$cmdargs]
}
# the proof as it stood before (every node held at 0 V) on npcvr without C1
patched_copies cap-open-all-zero {npcvr-startup-cap-open startup-equilibrium-all-zero}
dict set faulted cap-open-all-zero [testlib::run_patched cap-open-all-zero bench npcvr startup -corners {tt}]
pool_wait

# ---- reading a run -----------------------------------------------------------------
# out_dir: the result folder of a run of `bench name bench` in build folder
# b (view schematic for a rival, dut for -dut).
proc out_dir {b name bench view} { file join $b $name bench $bench $view }
proc run_code {tag} { lindex [dict get $::runs $tag] 0 }
proc run_out {tag} { lindex [dict get $::runs $tag] 1 }
proc run_err {tag} { lindex [dict get $::runs $tag] 2 }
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

# transient: the rows {time vref} of a run folder's transient file, read here.
proc transient {dir {file startup.txt}} {
    set rows {}
    foreach line [split [string trim [testlib::slurp [file join $dir $file]]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# meas_problems: every line of figures.csv in result folder res against the
# run's own files: a settling time (settle_s) must agree with ngspice's
# .meas of the same run within 1 %, and meas_startup_s must be that .meas;
# "does not start" must come with VREF outside the 1 % band of ngspice's
# final value (the continuation's .meas) at the last point of the
# transient; row 5's figure (startup_s) must be the settling time, or
# "does not start", or "does not regulate" exactly where regulates is no.
# Returns the disagreements ({} when none).
proc meas_problems {res} {
    set bad {}
    set rows [testlib::read_csv [file join $res figures.csv]]
    if {[llength $rows] == 0} { return [list "no figures"] }
    foreach r $rows {
        set c [dict get $r corner]; set t [dict get $r temp_c]
        set d [file join $res [job_of $c $t]]
        set m [log_meas $d]
        set st [dict get $r settle_s]
        if {[isnum $st]} {
            set meas [expr {[dict exists $m {tran t_settle}] ? [dict get $m {tran t_settle}] : ""}]
            if {![isnum $meas]} {
                lappend bad "$c $t C: bench $st s, .meas '$meas'"
            } elseif {[rel $st $meas] > 0.01} {
                lappend bad "$c $t C: bench $st s, .meas $meas s"
            } elseif {![isnum [dict get $r meas_startup_s]] || [rel [dict get $r meas_startup_s] $meas] > 1e-9} {
                lappend bad "$c $t C: figures.csv meas_startup_s [dict get $r meas_startup_s], the log's .meas $meas s"
            }
        } elseif {$st eq "does not start"} {
            set final [dict get $m {cont vref_final}]
            set vend [lindex [transient $d] end 1]
            if {abs($vend - $final) <= 0.01 * $final} {
                lappend bad "$c $t C: does not start, but VREF $vend V at the end is within 1 % of $final V"
            }
        } else {
            lappend bad "$c $t C: settle_s '$st'"
        }
        set fig [dict get $r startup_s]
        set want [expr {$st eq "does not start" ? $st : ([dict get $r regulates] eq "no" ? "does not regulate" : $st)}]
        if {$fig ne $want} { lappend bad "$c $t C: startup_s '$fig', expected '$want'" }
    }
    return $bad
}

# robust_problems: every line of robustness.csv in result folder res
# against the run's own files: a time must be ngspice's .meas of the
# settling instant less the instant the supply is back, within 1 % (or
# 0 s where the .meas lies before it); "recovers" exactly when the time is
# at most 200 us; "does not recover" with VREF outside the band at the end
# of that case's transient; a brown-out's VREF at the dip that of the
# .meas.
proc robust_problems {res} {
    set bad {}
    set rows [testlib::read_csv [file join $res robustness.csv]]
    if {[llength $rows] == 0} { return [list "no robustness lines"] }
    foreach r $rows {
        set c [dict get $r corner]; set t [dict get $r temp_c]; set n [dict get $r case]
        set d [file join $res [job_of $c $t]]
        set m [log_meas $d]
        set key [expr {$n eq "ramp_10us" ? "tran t_settle" : "$n t_settle"}]
        set meas [expr {[dict exists $m $key] ? [dict get $m $key] : ""}]
        set v [dict get $r verdict]
        set tm [dict get $r time_s]
        set tref [dict get $r t_ref_s]
        switch -- $v {
            recovers - late {
                if {![isnum $meas]} { lappend bad "$c $t $n: no .meas"; continue }
                set want [expr {max(0.0, $meas - $tref)}]
                if {abs($tm - $want) > 0.01 * max($want, 1e-6)} { lappend bad "$c $t $n: $tm s, .meas gives $want s" }
                if {($v eq "recovers") != ($tm <= 200e-6)} { lappend bad "$c $t $n: '$v' at $tm s" }
            }
            "does not recover" {
                set file [expr {$n eq "ramp_10us" ? "startup.txt" : "$n.txt"}]
                set vend [lindex [transient $d $file] end 1]
                set final [dict get $m {cont vref_final}]
                if {abs($vend - $final) <= 0.01 * $final} { lappend bad "$c $t $n: does not recover, but VREF $vend V at the end" }
            }
            "not running before the dip" {
                set vd [dict get $m "$n v_dip"]
                set final [dict get $m {cont vref_final}]
                if {abs($vd - $final) <= 0.01 * $final} { lappend bad "$c $t $n: not running, but VREF $vd V at the dip" }
            }
            default { lappend bad "$c $t $n: verdict '$v'" }
        }
        if {[string match brownout_* $n] && [rel [dict get $r v_dip_v] [dict get $m "$n v_dip"]] > 1e-4} {
            lappend bad "$c $t $n: v_dip [dict get $r v_dip_v] against the .meas [dict get $m "$n v_dip"]"
        }
    }
    return $bad
}

# meas_worst: an independent pick of row 5's worst corner from each run
# folder's .meas and regulation: per corner a word where a temperature has
# one (does not start: no .meas; does not regulate: figures.csv's
# regulates), else the later .meas; then the word, else the greatest time.
proc meas_worst {res corners} {
    set words {}
    set pairs {}
    foreach c $corners {
        set late ""
        set word ""
        foreach t {-40 125} {
            set v [dict get [log_meas [file join $res [job_of $c $t]]] {tran t_settle}]
            if {![isnum $v]} { set word "does not start"; continue }
            if {[fig $res $c $t regulates] eq "no" && $word eq ""} { set word "does not regulate" }
            if {$late eq "" || $v > $late} { set late $v }
        }
        if {$word ne ""} { lappend words [list $c $word] } else { lappend pairs [list $c $late] }
    }
    return [concat $words [lsort -real -decreasing -index 1 $pairs]]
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
proc findings_of {res} { testlib::read_csv [file join $res findings.csv] }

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
# held.spice and the held copy's supply vdd_held must be in op_all.txt; the
# greatest |current| of them against 1 % of the operating supply current
# (ngspice's .meas of the continuation at 1.0 V, from the log).
proc equilibrium_from_op {dir} {
    set op [dict create]
    foreach line [split [string trim [testlib::slurp [file join $dir op_all.txt]]] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set op [string tolower $k] $v }
    }
    set srcs [regexp -all -inline -line {^vhold_\d+} [testlib::slurp [file join $dir held.spice]]]
    if {[llength $srcs] == 0} { error "no holding sources in $dir/held.spice" }
    set imax [expr {abs([dict get $op vdd_held#branch])}]
    set at supply
    foreach s $srcs {
        set i [expr {abs([dict get $op "$s#branch"])}]
        if {$i > $imax} { set imax $i; set at $s }
    }
    set iop [dict get [log_meas $dir] {cont isup_final}]
    return [list [expr {$imax < 0.01 * $iop ? "equilibrium" : "not an equilibrium"}] $at]
}

# deck_conditions: the load on VREF and the supply's ramp as the netlisted
# bench of a run folder holds them: the capacitors from the net vref to
# ground in tb_startup.spice (their values, or the .param they name in
# bench.spice), and the time of the supply's pwl ramp of source vdd.
proc deck_conditions {dir} {
    set params [dict create]
    foreach {- k v} [regexp -all -inline -line {^\.param\s+(\w+)=(\S+)\s*$} [testlib::slurp [file join $dir bench.spice]]] {
        dict set params [string tolower $k] $v
    }
    set value {{v} {
        upvar params params
        if {[regexp {^\{(\w+)\}$} $v -> p]} {
            if {![dict exists $params [string tolower $p]]} { return "" }
            set v [dict get $params [string tolower $p]]
        }
        return [clasp::lvs::spice_number deck $v]
    }}
    set load 0.0
    set ramp ""
    foreach line [split [testlib::slurp [file join $dir tb_startup.spice]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $w 0]]} {
            set nodes [string tolower [lrange $w 1 2]]
            if {$nodes in {{vref 0} {0 vref} {vref gnd} {gnd vref}}} {
                set load [expr {$load + [apply $value [lindex $w 3]]}]
            }
        }
        if {[string equal -nocase [lindex $w 0] vdd] && [regexp -nocase {pwl\(0 0 (\S+) (\S+)\)} $line -> tr vf]} {
            set ramp [apply $value $tr]
        }
    }
    return [list $load $ramp]
}

# ---- 1. anvr: the bench against ngspice's .meas, two unequal runs ------------------
set up [run_dir anvr-up anvr startup schematic]
set down [run_dir anvr-down anvr startup schematic]
test startup-anvr-up-runs {anvr, default -tmax, corners tt ff ss sf fs: the bench completes} -body {
    run_code anvr-up
} -result 0
test startup-anvr-down-runs {anvr, -tmax 0.25u, corners fs sf tt: the bench completes} -body {
    run_code anvr-down
} -result 0
test startup-anvr-unequal-steps {the -tmax 0.25u run has more row 5 transient points than the default run at each of its corners and temperatures} -body {
    set bad {}
    foreach r [testlib::read_csv [file join $down figures.csv]] {
        set c [dict get $r corner]; set t [dict get $r temp_c]
        if {[fig $up $c $t points] >= [dict get $r points]} { lappend bad "$c $t" }
    }
    list [llength [testlib::read_csv [file join $down figures.csv]]] $bad
} -result {6 {}}
foreach {name res corners} [list up $up {tt ff ss sf fs} down $down {fs sf tt}] {
    test startup-anvr-$name-meas "anvr ($name): every settling time within 1 % of ngspice's .meas of the same run, row 5's figure its word or time" -body {
        meas_problems $res
    } -result {}
    test startup-anvr-$name-robust "anvr ($name): every robustness time within 1 % of ngspice's .meas, each verdict by its time" -body {
        list [llength [testlib::read_csv [file join $res robustness.csv]]] [robust_problems $res]
    } -result [list [expr {[llength $corners] * 2 * 7}] {}]
    test startup-anvr-$name-rows "anvr ($name): rows.csv holds per corner the word or the later temperature's .meas, within 1 %" -body {
        set bad {}
        foreach p [meas_worst $res $corners] {
            lassign $p c late
            set v [dict get [row5 $res $c] value]
            if {[isnum $late]} {
                if {![isnum $v] || [rel $v $late] > 0.01} { lappend bad "$c: $v vs $late" }
            } elseif {$v ne $late} { lappend bad "$c: $v vs $late" }
        }
        set bad
    } -result {}
}
foreach {name res tag corners} [list up $up anvr-up {tt ff ss sf fs} down $down anvr-down {fs sf tt}] {
    test startup-anvr-$name-worst "anvr ($name): the worst corner printed for row 5 is the independent pick" -body {
        regexp {row 5 \([^)]*\): worst corner (\S+),} [run_out $tag] -> wc
        set pick [lindex [meas_worst $res $corners] 0 0]
        expr {$wc eq $pick ? "same" : "$wc vs $pick"}
    } -result same
}
test startup-anvr-regulation-printed {anvr: each temperature that does not regulate is printed as such, with both VREF} -body {
    set bad {}
    foreach r [testlib::read_csv [file join $up figures.csv]] {
        if {[dict get $r regulates] ne "no"} continue
        if {![regexp "does not regulate at 1.0 V: VREF [format %.4f [dict get $r vref_final_v]] V against [format %.4f [dict get $r vref_1v8_v]] V at 1.8 V" [run_out anvr-up]]} {
            lappend bad "[dict get $r corner] [dict get $r temp_c]"
        }
    }
    set bad
} -result {}

# ---- 2. against a deck written here ------------------------------------------------
foreach t {-40 125} {
    set tag indep-[string map {- m} $t]
    test startup-indep-$tag-runs "the deck written here runs at tt, $t C" -body {
        list [run_code $tag] [regexp -line {^INDEP start \S+$} [run_out $tag]] [regexp -line {^INDEP brownout \S+$} [run_out $tag]]
    } -result {0 1 1}
    test startup-indep-$tag-row5 "anvr at tt, $t C: the bench's settling time with 4 pF within 10 % of the deck written here" -body {
        regexp -line {^INDEP start (\S+)$} [run_out $tag] -> mine
        set b [fig $up tt $t settle_s]
        expr {[isnum $mine] && [isnum $b] && [rel $b $mine] <= 0.10 ? "within 10 %" : "bench $b, deck $mine"}
    } -result {within 10 %}
    test startup-indep-$tag-brownout "anvr at tt, $t C: the bench's recovery from a brown-out to 0 V within 10 % of the deck written here" -body {
        regexp -line {^INDEP brownout (\S+)$} [run_out $tag] -> mine
        set b ""
        foreach r [testlib::read_csv [file join $up robustness.csv]] {
            if {[dict get $r corner] eq "tt" && [dict get $r temp_c] eq $t && [dict get $r case] eq "brownout_0v0"} { set b [dict get $r time_s] }
        }
        expr {[isnum $mine] && [isnum $b] && [rel $b $mine] <= 0.10 ? "within 10 %" : "bench $b, deck $mine"}
    } -result {within 10 %}
}

# ---- 3. the conditions of the netlisted bench --------------------------------------
test startup-deck-load-and-ramp {the netlisted bench of a run holds row 4's load on VREF and row 5's ramp, as tcl/spec.tcl gives them} -body {
    lassign [deck_conditions [file join $up [job_of tt -40]]] load ramp
    list [expr {abs($load - [dict get [clasp::spec::row 4] load]) < 1e-18}] \
        [expr {abs($load - [clasp::spec::startup_load]) < 1e-18}] \
        [expr {$ramp ne "" && abs($ramp - [dict get [clasp::spec::row 5] ramp]) < 1e-12}]
} -result {1 1 1}
foreach {patch want} {startup-load-removed 0 startup-load-tenth 4e-13} {
    test startup-fault-$patch-caught "planted ($patch): the load read from the netlisted bench is not row 4's" -body {
        lassign [dict get $faulted $patch] code out err fb
        set d [file join [out_dir $fb ownref startup dut] [job_of tt -40]]
        lassign [deck_conditions $d] load ramp
        list $code [format %.3g $load] [expr {abs($load - [dict get [clasp::spec::row 4] load]) < 1e-18 ? "missed" : "caught"}]
    } -result [list 0 [format %.3g $want] caught]
}

# ---- 4. test cells ------------------------------------------------------------------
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
test startup-overshoot-meas {overshooting cell: each settling time is a number within 1 % of the .meas (the last entry)} -body {
    set n 0
    foreach t {-40 125} { if {[isnum [fig $ovs tt $t settle_s]]} { incr n } }
    list $n [meas_problems $ovs]
} -result {2 {}}
foreach t {-40 125} {
    test startup-overshoot-first-entry-[string map {- m} $t] "overshooting cell, $t C: VREF leaves the band after its first entry, and the bench's time is at least twice the first entry" -body {
        set d [file join $ovs [job_of tt $t]]
        set final [dict get [log_meas $d] {cont vref_final}]
        set rows [transient $d]
        set first [first_entry $rows $final]
        set vmax 0
        foreach r $rows { if {[lindex $r 1] > $vmax} { set vmax [lindex $r 1] } }
        set bench [fig $ovs tt $t settle_s]
        list [expr {$vmax > 1.01 * $final}] [expr {[isnum $first] && $bench >= 2 * $first ? "well after" : "bench $bench s, first entry $first s"}]
    } -result {1 {well after}}
}
test startup-overshoot-no-regulation {overshooting cell (a resistor and a diode, no reference): row 5 at tt "does not regulate"} -body {
    dict get [row5 $ovs tt] value
} -result {does not regulate}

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

test startup-zero-cell-refused {a cell whose VREF is leakage-set (startup-zero-equilibrium.spice): no regulating state to start into; exit 1, one line} -body {
    list [run_code zeroeq] [llength [split [string trim [run_err zeroeq]] \n]] \
        [string match "*no regulating state to start into*" [run_err zeroeq]]
} -result {1 1 1}

set opl [run_dir oplow startup_op_low startup dut]
test startup-op-low-runs {the cell whose plain .op at 1.0 V lands low, at tt: the bench completes} -body {
    run_code oplow
} -result 0
test startup-op-low-two-states {the cell whose plain .op lands low: another DC state at some temperature, the plain .op more than 1 % below the regulating state; both printed} -body {
    set n 0
    set bad {}
    foreach t {-40 125} {
        if {[fig $opl tt $t second_state] ne "yes"} continue
        incr n
        set vp [fig $opl tt $t vref_plain_v]; set vf [fig $opl tt $t vref_final_v]
        if {$vp >= 0.99 * $vf} { lappend bad "$t C: plain $vp V, regulating $vf V" }
        if {![regexp "another DC state at 1.0 V: plain .op VREF [format %.4f $vp] V" [run_out oplow]]} { lappend bad "$t C: not printed" }
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}
test startup-op-low-row5-regulating {the cell whose plain .op lands low: row 5 judged against the regulating state, a time within the limit, not "does not start"} -body {
    set bad {}
    foreach t {-40 125} {
        if {[fig $opl tt $t second_state] ne "yes"} continue
        set v [fig $opl tt $t startup_s]
        if {![isnum $v] || $v > 200e-6} { lappend bad "$t C: $v" }
    }
    list $bad [meas_problems $opl]
} -result {{} {}}
test startup-op-low-finding {the cell whose plain .op lands low: the other state stands in findings.csv} -body {
    set n 0
    foreach f [findings_of $opl] { if {[string match "another DC state*" [dict get $f finding]]} { incr n } }
    expr {$n > 0}
} -result 1

set nrg [run_dir noreg startup_no_regulation startup dut]
test startup-no-regulation-runs {the cell that does not regulate at 1.0 V, at tt: the bench completes} -body {
    run_code noreg
} -result 0
test startup-no-regulation-row5 {the cell that does not regulate at 1.0 V: it settles, but row 5 is "does not regulate" at both temperatures and fails} -body {
    list [fig $nrg tt -40 startup_s] [fig $nrg tt 125 startup_s] [isnum [fig $nrg tt -40 settle_s]] \
        [dict get [row5 $nrg tt] value] [dict get [row5 $nrg tt] verdict]
} -result {{does not regulate} {does not regulate} 1 {does not regulate} fail}
test startup-no-regulation-outside-row3 {the cell that does not regulate: its VREF at 1.0 V is outside row 3's limit of its VREF at 1.8 V, from the run's own continuation} -body {
    set bad {}
    foreach t {-40 125} {
        set d [file join $nrg [job_of tt $t]]
        set lines [split [string trim [testlib::slurp [file join $d cont_all.txt]]] \n]
        set names [regexp -all -inline {\S+} [lindex $lines 0]]
        set i [lsearch -exact $names vref_cont]
        set v18 [lindex [regexp -all -inline {\S+} [lindex $lines 1]] $i]
        set v10 [lindex [regexp -all -inline {\S+} [lindex $lines end]] $i]
        set v14 [lindex [regexp -all -inline {\S+} [lindex $lines 41]] $i]
        if {abs($v10 - $v18) <= 0.02 * 0.8 * $v14} { lappend bad "$t C: $v10 V at 1.0 V, $v18 V at 1.8 V" }
    }
    set bad
} -result {}

# ---- 5. the equilibrium proof --------------------------------------------------------
set pdr [run_dir pathdraws startup_path_draws startup dut]
set own [run_dir ownref-startup ownref startup dut]
test startup-path-draws-runs {the cell whose start-up path draws current from the zero-current state, at tt: the bench completes} -body {
    run_code pathdraws
} -result 0
foreach t {-40 125} {
    test startup-equilibrium-path-draws-[string map {- m} $t] "start-up path drawing current, $t C: not an equilibrium, the greatest current in a holding source (bench, and from op_all.txt)" -body {
        set d [file join $pdr [job_of tt $t]]
        lassign [equilibrium_from_op $d] v at
        list [fig $pdr tt $t equilibrium] $v [string match vhold_* $at] [expr {[fig $pdr tt $t hold_node] ne "supply"}]
    } -result {{not an equilibrium} {not an equilibrium} 1 1}
    test startup-equilibrium-diode-stack-[string map {- m} $t] "diode stack (own-ref.spice), $t C: not an equilibrium (bench, and from op_all.txt)" -body {
        list [fig $own tt $t equilibrium] [lindex [equilibrium_from_op [file join $own [job_of tt $t]]] 0]
    } -result {{not an equilibrium} {not an equilibrium}}
}
test startup-equilibrium-held-nodes {the proof holds every node of the cell but VDD and VSS: one source per node of npcvr's netlist, a pfet gate line at VDD} -body {
    set d [file join [run_dir npcvr npcvr startup schematic] [job_of tt -40]]
    set held [testlib::slurp [file join $d held.spice]]
    set nodes {}
    foreach line [split [string map [list "\n+" " "] [testlib::slurp [file join $d cell.spice]]] \n] {
        if {![regexp -nocase {^\s*x} $line]} continue
        foreach w [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string match sky130_fd_pr__* $w]} break
            if {[string toupper $w] ni {VDD VSS} && $w ni $nodes} { lappend nodes $w }
        }
    }
    list [expr {[regexp -all -line {^vhold_\d+ } $held] == [llength $nodes]}] [regexp -line {^\* hold_\d+ = PG at VDD \(pfet gate\)$} $held]
} -result {1 1}

# ---- 6. npcvr, and the planted fault of its start-up capacitor -----------------------
set npc [run_dir npcvr npcvr startup schematic]
lassign [dict get $faulted npcvr-startup-cap-open] fcode fout ferr fbuild
set npcf [out_dir $fbuild npcvr startup schematic]
test startup-npcvr-runs {npcvr at tt: the bench completes} -body {
    run_code npcvr
} -result 0
test startup-npcvr-starts-m40 {npcvr as drawn settles at tt, -40 C within row 5's 200 us (before the fault is planted)} -body {
    set v [fig $npc tt -40 settle_s]
    expr {[isnum $v] && $v <= 200e-6}
} -result 1
test npcvr-startup-cap-open-runs {C1 removed from npcvr: the bench completes at tt} -body {
    set fcode
} -result 0
test npcvr-startup-cap-open-row5-fails {C1 removed from npcvr: row 5 fails at some corner (tt)} -body {
    list [dict get [row5 $npcf tt] verdict] [regexp {row 5 \([^)]*\):[^\n]*; fail} $fout]
} -result {fail 1}
test npcvr-startup-cap-open-equilibrium-m40 {C1 removed from npcvr: at -40 C the proof shows the zero-current state as an equilibrium (bench, and from op_all.txt), and the transient stays there ("does not start")} -body {
    list [fig $npcf tt -40 equilibrium] [lindex [equilibrium_from_op [file join $npcf [job_of tt -40]]] 0] \
        [fig $npcf tt -40 startup_s]
} -result {equilibrium equilibrium {does not start}}
test npcvr-startup-cap-open-all-zero-equilibrium {C1 removed from npcvr: the equilibrium proof shows the all-zero state as an equilibrium at -40 and 125 C} -body {
    list [fig $npcf tt -40 equilibrium] [fig $npcf tt 125 equilibrium]
} -result {equilibrium equilibrium}
test npcvr-startup-cap-open-later {C1 removed from npcvr: at tt it does not settle at -40 C and settles later than the unfaulted cell at 125 C (or not at all)} -body {
    set m40 [fig $npcf tt -40 settle_s]
    set t125 [fig $npcf tt 125 settle_s]
    list $m40 [expr {![string is double -strict $t125] || $t125 > [fig $npc tt 125 settle_s] ? "later" : "$t125 s"}]
} -result {{does not start} later}
test npcvr-startup-cap-open-vref-end-differs {C1 removed from npcvr: VREF at 400 us at tt and -40 C is under half of the unfaulted npcvr's} -body {
    set a [fig $npc tt -40 vref_end_v]
    set b [fig $npcf tt -40 vref_end_v]
    expr {$b < 0.5 * $a ? "lower" : "$b V vs $a V"}
} -result lower
test startup-fault-equilibrium-all-zero-caught {planted: the proof as it stood before (every node held at 0 V); on npcvr without C1 at -40 C the proof no longer shows the equilibrium} -body {
    lassign [dict get $faulted cap-open-all-zero] code out err fb
    set res [out_dir $fb npcvr startup schematic]
    list $code [expr {[fig $res tt -40 equilibrium] eq "equilibrium" ? "missed" : "caught"}]
} -result {0 caught}

# ---- 7. removed or garbled run files ------------------------------------------------
set params [clasp::bench::startup::params [dict create tmax 0.5e-6]]
set src [file join $up [job_of tt 125]]
lassign [clasp::bench::startup::held_spice anvr [file join $src cell.spice]] - zero_anvr vecs_anvr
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
        none         { }
        truncated    { testlib::drop_last_line [file join $d startup.txt] }
        nohold       { drop_line [file join $d op_all.txt] "vhold_2#branch = " }
        noheldsupply { drop_line [file join $d op_all.txt] "vdd_held#branch = " }
        unparsed     { testlib::edit [file join $d op_all.txt] "vref_op = " "vref_op = 0.46 V " }
        nostartup    { file delete [file join $d startup.txt] }
        noend        { testlib::edit [file join $d ngspice.log] CLASP-BENCH-DONE {} }
        nolog        { file delete [file join $d ngspice.log] }
        noop         { file delete [file join $d op_all.txt] }
        nofinal      { testlib::edit [file join $d ngspice.log] {CLASP-MEAS cont vref_final} {CLASP-XXXX cont vref_final} }
        noplain      { testlib::edit [file join $d ngspice.log] {CLASP-MEAS op vref_plain} {CLASP-XXXX op vref_plain} }
        badline      { testlib::edit [file join $d startup.txt] "e-0" "e-O" }
        nocont       { file delete [file join $d cont_all.txt] }
        contshort    { testlib::drop_last_line [file join $d cont_all.txt] }
        contcolumn   { testlib::edit [file join $d cont_all.txt] "vref_cont" "vref_xxxx" }
        contjump     { jump_cont [file join $d cont_all.txt] }
        robustshort  { testlib::drop_last_line [file join $d brownout_0v3.txt] }
        robustmissing { file delete [file join $d ramp_1ms.txt] }
        nodip        { testlib::edit [file join $d ngspice.log] {CLASP-MEAS brownout_0v5 v_dip} {CLASP-XXXX brownout_0v5 v_dip} }
    }
    return $d
}
# jump_cont: the continuation's VREF at one point in the middle moved by 5 %
proc jump_cont {path} {
    set lines [split [string trim [testlib::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set i [lsearch -exact $names vref_cont]
    set k 40
    set row [regexp -all -inline {\S+} [lindex $lines $k]]
    lset row $i [format %.8e [expr {[lindex $row $i] * 0.95}]]
    lset lines $k " [join $row {  }]"
    testlib::write $path "[join $lines \n]\n"
}
test startup-parse-intact {the undamaged copy of anvr's tt 125 C folder parses, its figures as in figures.csv} -body {
    set f [clasp::bench::startup::run_figures [damaged none] 0 $params $zero_anvr "tt, 125 C" $vecs_anvr]
    list [expr {[rel [dict get $f settle] [fig $up tt 125 settle_s]] < 1e-5}] [dict get $f equilibrium] [dict size [dict get $f robust]]
} -result [list 1 [fig $up tt 125 equilibrium] 7]
test startup-parse-truncated-at-end {the truncation cut: the copy's last time lies before 400 us} -body {
    set rows [transient [damaged truncated]]
    expr {[lindex $rows end 0] < 400e-6}
} -result 1
foreach how {truncated nohold noheldsupply unparsed nostartup noend nolog noop nofinal noplain badline nocont contshort contcolumn contjump robustshort robustmissing nodip} {
    test startup-parse-$how "a damaged run folder ($how) fails as a gate, in one line" -body {
        set code [catch {clasp::bench::startup::run_figures [damaged $how] 0 $params $zero_anvr "tt, 125 C" $vecs_anvr} msg opts]
        list $code [lrange [dict get $opts -errorcode] 0 1] [llength [split $msg \n]]
    } -result {1 {CLASP GATE} 1}
}
test startup-parse-exitcode {a non-zero ngspice exit fails even with complete files} -body {
    set code [catch {clasp::bench::startup::run_figures [damaged none] 1 $params $zero_anvr "tt, 125 C" $vecs_anvr} msg opts]
    list $code [lrange [dict get $opts -errorcode] 0 1]
} -result {1 {CLASP GATE}}

# ---- 8. planted bugs in the bench -------------------------------------------------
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
test startup-fault-final-plain-op-caught {planted: the final value from the plain .op at 1.0 V (as before); on the cell whose plain .op lands low, row 5 is no longer judged against the regulating state} -body {
    lassign [dict get $faulted startup-final-plain-op] code out err fb
    set res [out_dir $fb startup_op_low startup dut]
    set bad 0
    if {![file isdirectory $res]} {
        set bad 1
    } else {
        foreach t {-40 125} {
            if {[fig $opl tt $t second_state] ne "yes"} continue
            set v [fig $res tt $t startup_s]
            set want [fig $opl tt $t startup_s]
            if {![isnum $v] || abs([fig $res tt $t vref_final_v] - [fig $opl tt $t vref_final_v]) > 0.01 * [fig $opl tt $t vref_final_v]} { set bad 1 }
        }
    }
    expr {$bad ? "caught" : "missed"}
} -result caught
test startup-fault-regulation-ignored-caught {planted: the regulation check left out; on the cell that does not regulate, row 5 passes} -body {
    lassign [dict get $faulted startup-regulation-ignored] code out err fb
    set res [out_dir $fb startup_no_regulation startup dut]
    list $code [expr {[dict get [row5 $res tt] value] ne "does not regulate" ? "caught" : "missed"}]
} -result {0 caught}

# ---- 9. a reference of the user's own --------------------------------------------------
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
test startup-own-ref-hier-same {own-ref drawn with sub-cells (own-ref-hier.spice): exit 0, every figure of figures.csv and robustness.csv as the flat own-ref's} -body {
    set a [run_dir ownref-hier ownref_hier startup dut]
    set bad {}
    foreach f {figures.csv robustness.csv} {
        foreach ra [testlib::read_csv [file join $a $f]] rb [testlib::read_csv [file join $own $f]] {
            dict for {k v} $ra {
                if {$k in {rival run date branch_min}} continue
                if {$v ne [dict get $rb $k]} { lappend bad "$f $k: $v vs [dict get $rb $k]" }
            }
        }
    }
    list [run_code ownref-hier] $bad
} -result {0 {}}
foreach {name cmdargs} {
    missing-dut      {bench ownref startup -dut tests/cases/no-such-netlist.spice -cell ownref -corners {tt}}
    cell-without-dut {bench anvr startup -cell ownref -corners {tt}}
    bad-name         {bench 1ownref startup -dut tests/cases/own-ref.spice -cell ownref -corners {tt}}
    bad-cell         {bench ownref startup -dut tests/cases/own-ref.spice -cell own-ref -corners {tt}}
    no-such-cell     {bench ownref startup -dut tests/cases/own-ref.spice -cell nocell -corners {tt}}
} {
    test startup-own-ref-badinput-$name "bad input ($name): exit 2, one line on stderr, no folder" -body {
        set b [file join $build badinput-$name]
        file mkdir $b
        set saved $env(CLASP_BUILD)
        set env(CLASP_BUILD) $b
        lassign [testlib::clasp {*}$cmdargs] code out err
        set env(CLASP_BUILD) $saved
        list $code [llength [split [string trim $err] \n]] [glob -nocomplain -directory $b *]
    } -result {2 1 {}}
}
foreach b {tempco supply psrr startup} {
    test startup-own-ref-ports-swapped-$b "own-ref with VDD and VREF swapped in its .subckt line, $b bench: exit 2, one line, no folder" -body {
        set bd [file join $build swapped-$b]
        file mkdir $bd
        set saved $env(CLASP_BUILD)
        set env(CLASP_BUILD) $bd
        lassign [testlib::clasp bench ownref $b -dut tests/cases/startup-own-ref-ports-swapped.spice -cell ownref -corners {tt}] code out err
        set env(CLASP_BUILD) $saved
        list $code [llength [split [string trim $err] \n]] [string match "*needs 'VDD VREF VSS'*" $err] [glob -nocomplain -directory $bd *]
    } -result {2 1 1 {}}
}

# ---- an .op that ngspice could not solve by its DC methods ---------------------------
# The test cell startup-floating-plate.spice has a capacitor plate on a net
# of its own; ngspice's .op falls back to a "transient op".
test startup-op-fallback-refused {the bench refuses an .op that ngspice reached only by its transient-op fallback (tt, -40 C): exit 1, one line} -body {
    set res [run_dir floating startup_floating_plate startup dut].failed
    set d [file join $res [job_of tt -40]]
    set fallback [string match "*Transient op started*" [testlib::slurp [file join $d ngspice.log]]]
    list [run_code floating] $fallback [llength [split [string trim [run_err floating]] \n]] \
        [string range [testlib::gate {clasp::bench::startup::run_figures $d 0 $params {{VREF vss {}}} "tt, -40 C"}] 0 4]
} -result {1 1 1 gate:}
test startup-failed-run-names-its-folder {a failed run's message names folders that exist after the run, never the private .tmp folder} -body {
    set err [run_err floating]
    set paths [regexp -all -inline {/\S+?(?=[;,)\s])} $err]
    set missing {}
    foreach p $paths { if {![file exists $p]} { lappend missing $p } }
    list [expr {[llength $paths] > 0}] [string match "*.tmp*" $err] $missing
} -result {1 0 {}}

cleanupTests
