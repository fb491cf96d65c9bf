# Tests of `tclsh clasp.tcl signoff npvr` (tcl/signoff.tcl), each run in a
# copy of the repository (so its report lands in the copy) with its own
# build folder:
#  - the clean run: every step reaches its verdict; DRC 0 errors, LVS clean,
#    extraction, every bench (tempco, supply, psrr, startup) re-run on the
#    extracted netlist at all five corners; rows 1 to 6 judged on the
#    post-layout figures (every row met by npvr's design attempt 7); the
#    layout checks read the GDS back (Magic's DRC, the extraction) and KLayout's
#    deck reads the same GDS; the report
#    names the command and the date; the post-layout figures agree with
#    ngspice's own .meas;
#  - planted faults in copies, each of which signoff must catch with the
#    step that guards it: a spacing cut in the layout (DRC), VREF shorted to
#    a neighbour in the layout (LVS), the extraction's simulation netlist
#    missing (extraction: signoff is incomplete, exits non-zero and leaves
#    the last complete results in place);
#  - bad input: one line on stderr, exit 2.
#
#   tclsh tests/signoff.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build signoff]

proc steps {dir} {
    set out [dict create]
    foreach r [testlib::read_csv [file join $dir steps.csv]] {
        dict set out [dict get $r step] [list [dict get $r status] [dict get $r detail]]
    }
    return $out
}
proc status {steps name} {
    if {![dict exists $steps $name]} { return missing }
    return [lindex [dict get $steps $name] 0]
}
namespace import testlib::rel

# ---- the clean run --------------------------------------------------------
set clean [testlib::copy_repo clean]
set ::env(CLASP_BUILD) [file join $build clean]
file mkdir $::env(CLASP_BUILD)
lassign [testlib::clasp_in $clean signoff npvr] code out err
set sdir [file join $build clean npvr signoff]
set st [steps $sdir]

foreach s {layout gds drc {drc klayout} extraction lvs {bench tempco} {bench supply} {bench psrr} {bench startup} {row 1} {row 3} {row 4} {row 5} {row 6}} {
    test signoff-clean-[string map {{ } -} $s] "clean run: step $s passes" -body {
        status $st $s
    } -result pass
}
test signoff-clean-row-2 {clean run: row 2 passes on the post-layout figures} -body {
    status $st {row 2}
} -result pass
test signoff-clean-exit {clean run: exit 0 exactly when every step passed} -body {
    set allpass 1
    dict for {s vd} $st { if {[lindex $vd 0] ne "pass"} { set allpass 0 } }
    expr {($code == 0) == $allpass ? "consistent" : "exit $code, all passed: $allpass"}
} -result consistent
test signoff-clean-printed {clean run prints DRC 0, LVS clean and five corners of figures} -body {
    set ok {}
    lappend ok [regexp {drc\s+PASS\s+Magic's count 0; 0 error boxes over 0 rules} $out]
    lappend ok [regexp {lvs\s+PASS\s+circuits match uniquely} $out]
    foreach c {tt ff ss sf fs} { lappend ok [regexp "\n$c +\[0-9.\]+ V" $out] }
    set ok
} -result {1 1 1 1 1 1 1}
test signoff-clean-report {the report names the command and the date} -body {
    set r [testlib::slurp [file join $clean reports npvr-signoff.md]]
    list [string match "*`tclsh clasp.tcl signoff npvr`*" $r] \
         [string match "*[clock format [clock seconds] -format %Y-%m-%d]*" $r]
} -result {1 1}
test signoff-clean-figures {figures.csv holds rows 1 to 6 and the stretch rows s4 and s5 at all five corners} -body {
    set have {}
    foreach r [testlib::read_csv [file join $sdir figures.csv]] {
        lappend have "[dict get $r row]/[dict get $r corner]"
    }
    set want {}
    foreach row {1 2 3 4 5 6 s4 s5} { foreach c {tt ff ss sf fs} { lappend want $row/$c } }
    expr {[lsort $have] eq [lsort $want] ? "all" : [lsort $have]}
} -result all
test signoff-clean-meas {post-layout figures agree with ngspice .meas on the same runs (tempco, supply, psrr; start-up times where the cell starts)} -body {
    set bad {}
    foreach {b pairs} {
        tempco {tc_ppm meas_tc_ppm isup_max_a meas_isup_max_a vref_27_v meas_vref_27_v}
        supply {ls_pct_per_v meas_ls_pct_per_v vref_1v0_v meas_vref_1v0_v vref_1v8_v meas_vref_1v8_v}
    } {
        foreach r [testlib::read_csv [file join $sdir bench $b figures.csv]] {
            foreach {a m} $pairs {
                if {[rel [dict get $r $a] [dict get $r $m]] > 1e-3} { lappend bad "$b [dict get $r corner] $a" }
            }
        }
    }
    set n 0
    foreach r [testlib::read_csv [file join $sdir bench psrr figures.csv]] {
        incr n
        foreach {a m} {psrr_1mhz_db meas_psrr_1mhz_db psrr_1hz_db meas_psrr_1hz_db} {
            if {abs([dict get $r $a] - [dict get $r $m]) > 0.05} { lappend bad "psrr [dict get $r corner] [dict get $r vdd_v] $a" }
        }
    }
    foreach r [testlib::read_csv [file join $sdir bench startup figures.csv]] {
        set t [dict get $r settle_s]
        if {[string is double -strict $t] && [rel $t [dict get $r meas_startup_s]] > 1e-2} {
            lappend bad "startup [dict get $r corner] [dict get $r temp_c]"
        }
    }
    list $n $bad
} -result {15 {}}
test signoff-clean-dut {the post-layout benches ran on the extracted netlist} -body {
    set ok {}
    foreach b {tempco supply psrr startup} {
        set d [testlib::slurp [file join $sdir bench $b [expr {$b eq "startup" ? "tt_m40" : "tt"}] cell.spice]]
        lappend ok [expr {[string match "*NGSPICE file created from*" $d] && [regexp {\nC\d+ } $d]}]
    }
    set ok
} -result {1 1 1 1}

# Row 6: the area Magic reports is held against the bounding box KLayout
# reads from the GDS of the same run (klayout.db in the kit tools' Python).
test signoff-clean-area-klayout {row 6 area agrees with the GDS bounding box read by KLayout (1 %)} -body {
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set gds [file join $sdir layout npvr.gds]
    set kl [exec $py -c "import klayout.db as db\nl=db.Layout(); l.read('$gds')\nb=l.cell('npvr').dbbox(); print(b.width()*b.height()/1e6)"]
    set bad {}
    foreach r [testlib::read_csv [file join $sdir figures.csv]] {
        if {[dict get $r row] == 6 && [rel [dict get $r value] $kl] > 0.01} {
            lappend bad "[dict get $r corner]: [dict get $r value] vs $kl"
        }
    }
    list [string is double -strict $kl] $bad
} -result {1 {}}

# ---- planted faults ---------------------------------------------------------
foreach {fault step} {layout-spacing-cut drc layout-short-vref lvs} {
    set fcopy [testlib::patched_copy $fault]
    set docs_before [list [testlib::slurp [file join $fcopy docs npvr.md]] [testlib::slurp [file join $fcopy reports npvr-signoff.md]]]
    lassign [testlib::run_patched $fault signoff npvr] fcode fout ferr fbuild
    test signoff-fault-$fault-docs-kept "planted fault $fault: docs/npvr.md and reports/npvr-signoff.md of the copy stay byte-identical" -body {
        set after [list [testlib::slurp [file join $fcopy docs npvr.md]] [testlib::slurp [file join $fcopy reports npvr-signoff.md]]]
        list [expr {$after eq $docs_before}] [expr {[string length [lindex $docs_before 0]] > 0}] \
            [regexp {docs/npvr.md and reports/npvr-signoff.md are left as they were} $fout]
    } -result {1 1 1}
    test signoff-fault-$fault-no-met "planted fault $fault: the run's own datasheet writes no row as met" -body {
        set d [file join $fbuild npvr signoff datasheet.md]
        if {![file exists $d]} { set d [file join $fbuild npvr signoff.failed datasheet.md] }
        set t [testlib::slurp $d]
        list [expr {$t ne ""}] [regexp {\| met} $t]
    } -result {1 0}
    # the unmet list of the copy's build, right after that signoff, with the
    # copy's own ledger (no test rebuilds the layout in between)
    set saved_build $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) $fbuild
    lassign [testlib::clasp_in $fcopy unmet] ucode uout uerr
    set ::env(CLASP_BUILD) $saved_build
    test signoff-fault-$fault-unmet-exits-1 "planted fault $fault: tclsh clasp.tcl unmet exits 1 on the ledger's $step check after that signoff" -body {
        list $ucode [regexp "FAIL: npvr signoff check $step was clean" $uout]
    } -result {1 1}
    # a run in which a later step could not run (e.g. a bench on the shorted
    # netlist) is kept in signoff.failed; its steps are read there
    set fdir [file join $fbuild npvr signoff]
    if {![file exists [file join $fdir steps.csv]]} { set fdir $fdir.failed }
    set fst [steps $fdir]
    test signoff-fault-$fault "planted fault $fault: step $step fails and signoff exits 1" -body {
        list $fcode [status $fst $step]
    } -result {1 fail}
}
test signoff-fault-short-drc-clean {the VREF short is a legal strip of metal: DRC alone does not see it} -body {
    status $fst drc
} -result pass

# extraction netlist missing: run in the same build folder as the clean run,
# whose results must stay as they were
set before [testlib::slurp [file join $sdir figures.csv]]
set ncopy [testlib::patched_copy extract-no-pex]
set ::env(CLASP_BUILD) [file join $build clean]
lassign [testlib::clasp_in $ncopy signoff npvr] ncode nout nerr
set nst [steps [file join $build clean npvr signoff.failed]]
test signoff-fault-no-pex {extraction netlist missing: extraction fails, no LVS or bench on it, exit 1} -body {
    list $ncode [status $nst extraction] [status $nst lvs] [status $nst {bench tempco}] [status $nst {bench startup}]
} -result {1 error error error error}
test signoff-fault-no-pex-kept {extraction netlist missing: the last complete results stay in place, and the message names where} -body {
    list [expr {[testlib::slurp [file join $sdir figures.csv]] eq $before && $before ne ""}] \
        [regexp "results of this incomplete run: \\S+signoff.failed \\(the last complete run is kept in \\S+signoff\\)" $nout]
} -result {1 1}
# the same fault as the first run of a fresh build: there is no complete run
set ::env(CLASP_BUILD) [file join $build first-no-pex]
file mkdir $::env(CLASP_BUILD)
lassign [testlib::clasp_in $ncopy signoff npvr] n1code n1out n1err
test signoff-fault-no-pex-first {extraction netlist missing on a fresh build: the message says there is no complete run yet, and names the folder kept} -body {
    list $n1code [regexp {results of this incomplete run: \S+signoff.failed \(no complete run yet\)} $n1out] \
        [file exists [file join $build first-no-pex npvr signoff.failed steps.csv]] [file exists [file join $build first-no-pex npvr signoff]]
} -result {1 1 1 0}

# ---- bad input --------------------------------------------------------------
foreach {name argv} {
    norival   {signoff}
    rival     {signoff nosuchrival}
    planned   {signoff npcvr}
    planned-anvr {signoff anvr}
    option    {signoff npvr -fast}
    corner    {signoff npvr -corners {tt zz}}
    extra     {signoff npvr tempco}
} {
    test signoff-badinput-$name "bad input ($name): one line on stderr, exit 2" -body {
        lassign [testlib::clasp {*}$argv] c o e
        list $c [llength [split [string trim $e] \n]]
    } -result {2 1}
}
test signoff-refused-no-staging {a refused signoff (bad input, in a fresh build) leaves no folder behind} -body {
    set b [file join $build refused]
    file mkdir $b
    set saved $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) $b
    foreach argv {{signoff npvr -corners {tt zz}} {signoff npcvr} {signoff npvr -fast}} { testlib::clasp {*}$argv }
    set ::env(PDK) nokit
    testlib::clasp signoff npvr
    set ::env(PDK) sky130A
    set ::env(CLASP_BUILD) $saved
    lsort [glob -nocomplain -tails -directory $b *]
} -result {}
test signoff-nokit {the kit name nokit: one line naming it, exit 2} -body {
    set ::env(PDK) nokit
    lassign [testlib::clasp signoff npvr] c o e
    set ::env(PDK) sky130A
    list $c [string match *nokit* $e]
} -result {2 1}

cleanupTests
