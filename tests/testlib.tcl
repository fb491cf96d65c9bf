# Shared procedures of the CLASP tests: a fresh build folder per test file,
# running the driver as a separate process, patched copies of the
# repository for planted faults, and small file edits for damaged-input cases.

package require csv

namespace eval testlib {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build ""
    namespace export gate failcode rel
}

# fresh_build: a new, empty build folder for one test file, set as
# CLASP_BUILD for the driver and for every process the test starts.
proc testlib::fresh_build {area} {
    variable build
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set build [file join $tmp clasp-test-$area-[pid]]
    file delete -force $build
    file mkdir $build
    set ::env(CLASP_BUILD) $build
    return $build
}

# clasp: runs `tclsh clasp.tcl args...` from the repository root; returns
# {exit-code stdout stderr}.
proc testlib::clasp {args} {
    variable root
    return [clasp_in $root {*}$args]
}

proc testlib::clasp_in {dir args} {
    set out [file join $::env(CLASP_BUILD) clasp-[clock clicks].out]
    set err $out.err
    set here [pwd]
    cd $dir
    set code [catch {exec [info nameofexecutable] clasp.tcl {*}$args >$out 2>$err </dev/null} msg opts]
    cd $here
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    set o [slurp $out]; set e [slurp $err]
    file delete $out $err
    return [list $code $o $e]
}

# patched_copy: a copy of the repository's sources with tests/faults/NAME.patch
# applied; the driver run in it (clasp_in) writes into its own build folder
# CLASP_BUILD/fault-NAME.  A patch that does not apply is an error.
proc testlib::patched_copy {name} {
    set dir [copy_repo $name]
    variable root
    set patch [file join $root tests faults $name.patch]
    if {![file exists $patch]} { error "planted fault $name: no patch $patch" }
    exec patch -p1 -s -d $dir -i $patch
    return $dir
}

# copy_repo: a copy of the repository's sources in CLASP_BUILD/copy-NAME (a
# run in it writes its reports into the copy, never into the repository).
proc testlib::copy_repo {name} {
    variable root
    variable build
    set dir [file join $build copy-$name]
    file delete -force $dir
    file mkdir $dir
    foreach item {clasp.tcl tcl xschem layout tests ledger reports docs} {
        if {[file exists [file join $root $item]]} {
            file copy [file join $root $item] [file join $dir $item]
        }
    }
    return $dir
}

# run_patched: runs the driver in a patched copy with its own build folder;
# returns {exit-code stdout stderr build-folder}.
proc testlib::run_patched {name args} {
    variable build
    set dir [file join $build copy-$name]
    set saved $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) [file join $build fault-$name]
    file mkdir $::env(CLASP_BUILD)
    set r [clasp_in $dir {*}$args]
    set ::env(CLASP_BUILD) $saved
    return [list {*}$r [file join $build fault-$name]]
}

proc testlib::slurp {path} {
    if {![file exists $path]} { return "" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc testlib::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# edit: replaces the first occurrence of old by new in a file; an edit that
# finds nothing to replace is an error (the damaged case would be no damage).
proc testlib::edit {path old new} {
    set t [slurp $path]
    set i [string first $old $t]
    if {$i < 0} { error "edit: '$old' not found in $path" }
    write $path [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}

proc testlib::drop_last_line {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[llength $lines] < 2} { error "drop_last_line: $path has under 2 lines" }
    write $path "[join [lrange $lines 0 end-1] \n]\n"
}

# read_csv: a CSV file with a header line, as a list of dicts.
proc testlib::read_csv {path} {
    set rows {}
    set lines [split [string trim [slurp $path]] \n]
    if {[llength $lines] < 1} { error "read_csv: $path is empty or missing" }
    set head [csv::split [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [csv::split $line] { dict set d $k $v }
        lappend rows $d
    }
    return $rows
}

# run_mutant: a copy of the repository's sources with the planted bug
# tests/faults/PATCH applied, in which the test file TESTFILE is run; returns
# the names of the tests that failed there.  A patch that does not apply, or
# a run that prints no tcltest summary, is an error (never a pass).
proc testlib::run_mutant {patch testfile} {
    variable root
    variable build
    set name [file rootname $patch]
    set dir [copy_repo mutant-$name]
    set src [file join $root tests faults $patch]
    if {![file exists $src]} { error "planted fault missing: $src" }
    if {[catch {exec patch -p1 -s -d $dir -i $src} out]} { error "patch $patch did not apply: $out" }
    set saved $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) [file join $build mutant-build-$name]
    set here [pwd]
    cd $dir
    catch {exec [info nameofexecutable] [file join tests $testfile] 2>@1} log
    cd $here
    set ::env(CLASP_BUILD) $saved
    if {![regexp {Total\t\d+} $log]} {
        error "the patched copy printed no tcltest summary: [string range $log 0 400]"
    }
    set failed {}
    foreach {- n} [regexp -all -inline -line {^==== (\S+) FAILED$} $log] { lappend failed $n }
    return [lsort -unique $failed]
}

# gate: runs script in the caller; "pass" when it returns, "gate: <message>"
# when it fails a gate (errorcode CLASP GATE); any other error propagates.
proc testlib::gate {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        if {[string match {CLASP GATE*} [dict get $opts -errorcode]]} { return "gate: $msg" }
        return -options $opts $msg
    }
    return pass
}

# failcode: {code errorcode} of running script in the caller.
proc testlib::failcode {script} {
    set c [catch {uplevel 1 $script} r o]
    list $c [dict get $o -errorcode]
}

# rel: relative difference of two numbers.
proc testlib::rel {a b} { expr {abs($a - $b) / max(abs($a), abs($b), 1e-30)} }
