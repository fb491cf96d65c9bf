# Tests of the dispatcher clasp.tcl and of bad input: each bad call prints
# one line on stderr and exits 2; a run that fails overwrites nothing an
# earlier successful run wrote.
#
#   tclsh tests/cli.test         (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    clasp-test-cli-[pid]-[clock clicks]]
set ::env(CLASP_BUILD) [file join $tmp build]
file mkdir $::env(CLASP_BUILD)

# run: `tclsh clasp.tcl argv...` from the repository root with environment
# overrides (a value of "" unsets the variable).  Returns {exit stdout stderr}.
proc run {argv {envover {}}} {
    set out [file join $::tmp out.txt]
    set err [file join $::tmp err.txt]
    set saved [array get ::env]
    foreach {k v} $envover { if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v } }
    set here [pwd]
    cd $::root
    set code 0
    if {[catch {exec [info nameofexecutable] clasp.tcl {*}$argv >$out 2>$err </dev/null} res opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "crash: $res"}]
    }
    cd $here
    foreach k [array names ::env] { if {![dict exists $saved $k]} { unset ::env($k) } }
    dict for {k v} $saved { if {![info exists ::env($k)] || $::env($k) ne $v} { set ::env($k) $v } }
    set f [open $out]; set o [read $f]; close $f
    set f [open $err]; set e [read $f]; close $f
    return [list $code $o $e]
}
# bad: exit code, number of stderr lines, and whether stderr matches re
proc bad {argv re {envover {}}} {
    lassign [run $argv $envover] code out err
    set lines [llength [lsearch -all -inline -not [split [string trimright $err \n] \n] {}]]
    list $code $lines [regexp -nocase -- $re $err]
}

test cli-1 {no arguments: usage, exit 2} -body { bad {} {usage} } -result {2 1 1}
test cli-2 {unknown command: exit 2} -body { bad {frobnicate} {unknown command 'frobnicate'} } -result {2 1 1}
test cli-3 {a command of the brief not built yet (mc): exit 2} -body { bad {mc npcvr -vdd 1.0 -runs 40 -seed 7} {not built} } -result {2 1 1}
test cli-4 {compare, not built yet: exit 2} -body { bad {compare} {not built} } -result {2 1 1}
test cli-5 {unknown rival: exit 2} -body { bad {bench xyz tempco} {unknown rival 'xyz'} } -result {2 1 1}
test cli-6 {a rival whose layout is not built (layout anvr): exit 2, one line saying so} -body {
    bad {layout anvr} {^clasp: the layout of rival 'anvr' is not built yet \(it stands on the unmet list\)\n?$}
} -result {2 1 1}
test cli-6b {signoff of a rival whose layout is not built (npcvr): exit 2, one line saying so} -body {
    bad {signoff npcvr} {^clasp: the layout of rival 'npcvr' is not built yet \(it stands on the unmet list\)\n?$}
} -result {2 1 1}
test cli-6c {the layout check comes before the tools and the kit (signoff anvr with PDK=nokit)} -body {
    bad {signoff anvr} {layout of rival 'anvr' is not built} {PDK nokit}
} -result {2 1 1}
test cli-6d {the rival lists: anvr, npvr, npcvr drawn; npvr alone laid out} -body {
    source [file join $root tcl common.tcl]
    list $clasp::rivals_built $clasp::rivals_layout $clasp::rivals_all
} -result {{anvr npvr npcvr} npvr {anvr npvr npcvr}}
test cli-7 {unknown option: exit 2 with the usage} -body { bad {bench npvr tempco -bogus 1} {usage} } -result {2 1 1}
test cli-8 {bad number (-tstep abc): exit 2} -body { bad {bench npvr tempco -tstep abc} {abc} } -result {2 1 1}
test cli-9 {unknown bench: exit 2} -body { bad {bench npvr nobench} {unknown bench 'nobench'} } -result {2 1 1}
test cli-10 {unknown corner: exit 2} -body { bad {bench npvr tempco -corners {tt xx}} {unknown corner 'xx'} } -result {2 1 1}
test cli-11 {a kit that is not on this machine (PDK=nokit): exit 2} -body {
    bad {bench npvr tempco -corners tt} {nokit} {PDK nokit}
} -result {2 1 1}
test cli-12 {signoff with PDK=nokit: exit 2} -body {
    bad {signoff npvr} {nokit} {PDK nokit}
} -result {2 1 1}
test cli-13 {signoff of an unknown rival: exit 2} -body { bad {signoff xyz} {unknown rival} } -result {2 1 1}
test cli-14 {unmet with an unknown option: exit 2 with the usage} -body { bad {unmet -bogus 1} {usage} } -result {2 1 1}

# a PATH that holds tclsh alone: every EDA tool is missing
set onlytcl [file join $tmp onlytcl]
file mkdir $onlytcl
file link -symbolic [file join $onlytcl tclsh] [info nameofexecutable]
test cli-15 {a missing tool (no xschem, no ngspice on PATH): exit 2 naming it} -body {
    bad {bench npvr tempco -corners tt} {required tool '(xschem|ngspice)' not found} [list PATH $onlytcl]
} -result {2 1 1}
test cli-16 {signoff with a missing tool: exit 2 naming it} -body {
    bad {signoff npvr} {required tool '[a-z]+' not found} [list PATH $onlytcl]
} -result {2 1 1}

# ---- a failed run overwrites nothing ------------------------------------------------------
# snapshot: path -> file content of every file under dir (the tools' scratch
# HOME, <build>/home, excepted: it is not an output).
proc snapshot {dir} {
    set out [dict create]
    set todo [list $dir]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach p [glob -nocomplain -directory $d * .*] {
            set t [file tail $p]
            if {$t in {. ..}} continue
            if {$d eq $dir && $t eq "home"} continue
            if {[file isdirectory $p]} { lappend todo $p; continue }
            set f [open $p rb]; dict set out $p [read $f]; close $f
        }
    }
    return $out
}
# changed: files of before that are gone or differ in after
proc changed {before after} {
    set out {}
    dict for {p c} $before {
        if {![dict exists $after $p] || [dict get $after $p] ne $c} { lappend out $p }
    }
    return $out
}
# a kit whose model library is garbage: every other part links to the real kit
proc broken_kit {} {
    set real [file join [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
    set kit [file join $::tmp brokenpdk sky130A]
    file mkdir [file join $kit libs.tech combined]
    foreach p [glob -directory $real *] {
        if {[file tail $p] ne "libs.tech"} { file link -symbolic [file join $kit [file tail $p]] $p }
    }
    foreach p [glob -directory [file join $real libs.tech] *] {
        if {[file tail $p] ne "combined"} { file link -symbolic [file join $kit libs.tech [file tail $p]] $p }
    }
    foreach p [glob -directory [file join $real libs.tech combined] *] {
        if {[file tail $p] ne "sky130.lib.spice"} { file link -symbolic [file join $kit libs.tech combined [file tail $p]] $p }
    }
    set f [open [file join $kit libs.tech combined sky130.lib.spice] w]
    puts $f "* damaged copy made by tests/cli.test\n.lib tt\nthis line is not spice\n.endl tt"
    close $f
    return [file dirname $kit]
}

test cli-failed-run-1 {a bench run that fails (damaged model library) leaves the earlier run's files byte-identical} -body {
    set b [file join $tmp keep]
    file mkdir $b
    lassign [run {bench npvr tempco -corners tt -tstep 15} [list CLASP_BUILD $b]] c1 o1 e1
    if {$c1 != 0} { error "the first (good) run failed: exit $c1: $e1" }
    set before [snapshot $b]
    if {[dict size $before] == 0} { error "the good run wrote no file" }
    lassign [run {bench npvr tempco -corners tt -tstep 15} [list CLASP_BUILD $b PDK_ROOT [broken_kit]]] c2 o2 e2
    list [expr {$c2 != 0}] [changed $before [snapshot $b]]
} -result {1 {}}

test cli-failed-run-2 {a bench run with bad input leaves the earlier run's files byte-identical} -body {
    set b [file join $tmp keep]
    set before [snapshot $b]
    if {[dict size $before] == 0} { error "no earlier run to keep" }
    set codes {}
    foreach {argv envover} [list {bench npvr tempco -corners tt -tstep abc} {} \
                                 {bench npvr tempco -corners tt} {PDK nokit} \
                                 {bench npvr tempco -corners tt} [list PATH $onlytcl]] {
        lappend codes [lindex [run $argv [list CLASP_BUILD $b {*}$envover]] 0]
    }
    list $codes [changed $before [snapshot $b]]
} -result {{2 2 2} {}}

# ---- the test runner tests/all.tcl -------------------------------------------------------
# harness: a folder <tmp>/hN/tests holding a copy of tests/all.tcl, the given
# listed misses and the given test files (name -> text); runs the copy and
# returns {exit output}.
proc harness {listed files} {
    set d [file join $::tmp h[incr ::hn] tests]
    file mkdir $d
    file copy [file join $::root tests all.tcl] $d
    set f [open [file join $d listed-misses.txt] w]; puts -nonewline $f $listed; close $f
    dict for {name text} $files { set f [open [file join $d $name] w]; puts $f $text; close $f }
    set log [file join $d .. out.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $d all.tcl] </dev/null >$log 2>@1} res opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "crash: $res"}]
    }
    set f [open $log]; set out [read $f]; close $f
    return [list $code $out]
}
set hn 0
set tpl {package require tcltest
namespace import ::tcltest::*
%BODY%
cleanupTests}
proc tfile {body} { string map [list %BODY% $body] $::tpl }
set hfiles [dict create \
    a.test [tfile {test demo-a1 {} {expr 1} 1; test demo-a2 {} {expr 2} 2; test demo-fail-listed {} {expr 1} 2}] \
    b.test [tfile {test demo-pass-listed {} {expr 1} 1}] \
    c.test "error {this file crashes before its summary}" \
    d.test [tfile {test demo-d1 {} {expr 1} 2}] \
    e.test {puts "e.test:\tTotal\t1\tPassed\t0\tSkipped\t1\tFailed\t0"}]
set hlisted "# listed misses\ndemo-fail-listed fails on purpose\ndemo-pass-listed passes now\n"

test cli-all-1 {all.tcl: a crash, a failed test and a skip count as failed; listed misses do not; last line N passed, N failed} -body {
    lassign [harness $hlisted $hfiles] code out
    set last [lindex [split [string trimright $out \n] \n] end]
    list $code $last [regexp {listed miss: demo-fail-listed \(fails on purpose\)} $out] \
        [regexp {listed miss now passes: demo-pass-listed \(passes now\)} $out] \
        [regexp {c.test: FAILED: no single tcltest summary} $out]
} -result {1 {3 passed, 3 failed} 1 1 1}

test cli-all-2 {all.tcl: a listed miss that fails does not fail the run} -body {
    lassign [harness $hlisted [dict filter $hfiles key a.test b.test]] code out
    list $code [lindex [split [string trimright $out \n] \n] end]
} -result {0 {3 passed, 0 failed}}

test cli-all-3 {all.tcl: a listed miss that did not run counts as failed} -body {
    lassign [harness "demo-gone was removed\n" [dict filter $hfiles key b.test]] code out
    list $code [lindex [split [string trimright $out \n] \n] end] [regexp {listed miss not run: demo-gone} $out]
} -result {1 {1 passed, 1 failed} 1}

test cli-all-4 {all.tcl: a listed miss without a reason counts as failed} -body {
    lassign [harness "demo-pass-listed\n" [dict filter $hfiles key b.test]] code out
    list $code [lindex [split [string trimright $out \n] \n] end]
} -result {1 {1 passed, 1 failed}}

test cli-all-5 {all.tcl: a file that exits non-zero after a clean summary counts as failed} -body {
    lassign [harness "" [dict create x.test "[tfile {test demo-x {} {expr 1} 1}]\nexit 3"]] code out
    list $code [lindex [split [string trimright $out \n] \n] end]
} -result {1 {1 passed, 1 failed}}

set failed $::tcltest::numTests(Failed)
file delete -force $tmp
cleanupTests
exit [expr {$failed > 0}]
