#!/usr/bin/env tclsh
# CLASP: driver for the three-way study of subthreshold CMOS voltage references
# on SKY130 1.8 V devices. This file only dispatches: each step lives in tcl/<step>.tcl.
#
#   tclsh clasp.tcl size|bench|mc|layout|signoff|compare|unmet ...
#
# Exit codes: 0 done (and every gate of the step passed), 1 a gate failed or a
# step could not complete, 2 bad input (unknown command, rival, bench, option,
# bad number, missing tool, missing kit).

set clasp_root [file dirname [file normalize [info script]]]
source [file join $clasp_root tcl common.tcl]

proc main {argv} {
    set argv [clasp::rejoin_braces $argv]
    set commands [clasp::commands]
    if {[llength $argv] == 0} {
        clasp::usage_error "usage: tclsh clasp.tcl [join [dict keys $commands] |] ..."
    }
    set cmd [lindex $argv 0]
    if {![dict exists $commands $cmd]} {
        clasp::usage_error "unknown command '$cmd' (known: [join [dict keys $commands] {, }])"
    }
    set file [dict get $commands $cmd]
    if {$file eq ""} {
        clasp::usage_error "command '$cmd' is not built yet (it stands on the unmet list)"
    }
    source [file join $::clasp_root tcl $file]
    return [clasp::cmd::$cmd {*}[lrange $argv 1 end]]
}

exit [clasp::run_main main $argv]
