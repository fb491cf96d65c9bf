# Runs every tests/*.test as a process of its own, at most 4 at a time
# (env CLASP_TEST_JOBS may set fewer), collects each file's tcltest counts and
# prints, as its last line, "N passed, N failed".
#
#   tclsh tests/all.tcl          (from anywhere; `make test` runs it)
#
# A file that crashes, times out (env CLASP_TEST_TIMEOUT, seconds, default
# 1800), exits non-zero with no failed test, or prints no tcltest summary
# counts as one failed test.  A skipped test counts as failed (no test of
# this project is skipped).  A test named in tests/listed-misses.txt that
# fails is reported as a listed miss and not counted as failed; a listed miss
# that passes is reported as such; a listed miss that did not run at all
# counts as failed (a failing case stays in).  Exit 1 when failed > 0.

set root [file dirname [file dirname [file normalize [info script]]]]
set tests [file join $root tests]

set jobs 4
if {[info exists env(CLASP_TEST_JOBS)]} {
    if {![string is integer -strict $env(CLASP_TEST_JOBS)] || $env(CLASP_TEST_JOBS) < 1} {
        puts stderr "all.tcl: CLASP_TEST_JOBS must be a positive integer"; exit 2
    }
    set jobs [expr {min(4, $env(CLASP_TEST_JOBS))}]
}
set timeout_s 1800
if {[info exists env(CLASP_TEST_TIMEOUT)]} {
    if {![string is integer -strict $env(CLASP_TEST_TIMEOUT)] || $env(CLASP_TEST_TIMEOUT) < 1} {
        puts stderr "all.tcl: CLASP_TEST_TIMEOUT must be a positive integer"; exit 2
    }
    set timeout_s $env(CLASP_TEST_TIMEOUT)
}

set failed 0
set passed 0
set problems {}

# ---- listed misses ------------------------------------------------------------------------
set listed [dict create]
set lpath [file join $tests listed-misses.txt]
if {![file exists $lpath]} {
    lappend problems "missing file: $lpath"
    incr failed
} else {
    set f [open $lpath]; set text [read $f]; close $f
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason] || [dict exists $listed $name]} {
            lappend problems "listed-misses.txt line $n: needs one test name and a reason"
            incr failed
            continue
        }
        dict set listed $name $reason
    }
}

# ---- the pool -------------------------------------------------------------------------------
set queue [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $queue] == 0} { puts "no test files in $tests"; puts "0 passed, 1 failed"; exit 1 }
set running [dict create]   ;# chan -> {file start output}
set results [dict create]   ;# file -> {exit output}
set env(TCLTEST_OPTIONS) {-verbose {body pass error}}
set tclsh [info nameofexecutable]

proc start_next {} {
    global queue running jobs tclsh root timeout_s
    while {[dict size $running] < $jobs && [llength $queue] > 0} {
        set file [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set here [pwd]
        cd $root
        set chan [open |[list $tclsh $file < /dev/null 2>@1] r]
        cd $here
        fconfigure $chan -blocking 0 -translation auto
        set timer [after [expr {$timeout_s * 1000}] [list timed_out $chan]]
        dict set running $chan [dict create file $file out "" timer $timer timedout 0]
        fileevent $chan readable [list reader $chan]
    }
    if {[dict size $running] == 0 && [llength $queue] == 0} { set ::done 1 }
}

proc timed_out {chan} {
    global running
    if {![dict exists $running $chan]} return
    dict set running $chan timedout 1
    foreach p [pid $chan] { catch {exec kill -TERM $p} }
}

proc reader {chan} {
    global running results
    append data [read $chan]
    dict with running $chan { append out $data }
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} res opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "killed ([lindex $ec 2])" }
            default     { set code 0 }
        }
    }
    set r [dict get $running $chan]
    after cancel [dict get $r timer]
    if {[dict get $r timedout]} { set code "timed out after $::timeout_s s" }
    dict set results [dict get $r file] [dict create exit $code out [dict get $r out]]
    dict unset running $chan
    start_next
}

set t0 [clock milliseconds]
start_next
if {![info exists done]} { vwait done }

# ---- counts -----------------------------------------------------------------------------
set seen_pass {}
set seen_fail {}
foreach file [lsort [dict keys $results]] {
    set r [dict get $results $file]
    set out [dict get $r out]
    set code [dict get $r exit]
    set name [file tail $file]
    set sums [regexp -all -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $out]
    set fnames {}
    foreach {- t} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] { if {$t ni $fnames} { lappend fnames $t } }
    set pnames {}
    foreach {- t} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $out] { lappend pnames $t }
    lappend seen_pass {*}$pnames
    lappend seen_fail {*}$fnames
    if {[llength $sums] != 5} {
        puts "$name: FAILED: no single tcltest summary (exit $code)"
        set keep [lsearch -all -inline -not -glob [split [string trimright $out \n] \n] "++++ *"]
        foreach l [lrange $keep end-30 end] { puts "    $l" }
        incr failed
        continue
    }
    lassign [lrange $sums 1 end] tot pas ski fai
    set lm [lmap t $fnames { expr {[dict exists $listed $t] ? $t : [continue]} }]
    set real_fail [expr {$fai - [llength $lm]}]
    if {$real_fail < 0} { set real_fail 0 }
    incr passed $pas
    incr failed [expr {$real_fail + $ski}]
    set note ""
    if {$ski > 0} { append note " ($ski skipped: counted as failed)" }
    if {[llength $lm]} { append note " ([llength $lm] listed misses)" }
    if {$code ne "0" && $real_fail == 0} {
        append note " (exit $code with no failed test: counted as failed)"
        incr failed
    }
    puts "$name: Total $tot Passed $pas Skipped $ski Failed $fai$note"
    if {$real_fail > 0 || ($code ne "0" && $real_fail == 0 && $fai == 0)} {
        # the failed tests' reports, without the lines of passed tests
        foreach l [split [string trimright $out \n] \n] {
            if {![string match "++++ *" $l]} { puts "    $l" }
        }
    }
}
if {$passed + $failed == 0} {
    lappend problems "no test ran"
    incr failed
}

dict for {t reason} $listed {
    if {$t in $seen_fail} {
        puts "listed miss: $t ($reason)"
    } elseif {$t in $seen_pass} {
        puts "listed miss now passes: $t ($reason)"
    } else {
        puts "listed miss not run: $t ($reason): counted as failed"
        incr failed
    }
}
foreach p $problems { puts "all.tcl: $p" }
puts "time: [expr {([clock milliseconds] - $t0) / 1000}] s for [dict size $results] files, $jobs at a time"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
