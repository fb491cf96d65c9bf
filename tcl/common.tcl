# Shared procedures of the CLASP driver: errors and exit codes, option and
# number parsing, kit and tool look-up, build and run folders, and the wrappers
# that run the EDA tools in batch.  Each step (bench, layout, signoff, ...)
# lives in a file of its own beside this one.

package require Tcl 8.6
package require cmdline

namespace eval clasp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Rivals of the study brief.  rivals_built: drawn in xschem (the cell
    # xschem/<rival>.sch and its benches); bench and size take these.
    # rivals_layout: those that also have a Magic layout (layout/<rival>.tcl);
    # layout and signoff take only these.  What is missing stands on the
    # unmet list.
    variable rivals_built  {anvr npvr npcvr}
    variable rivals_layout {npvr}
    variable rivals_all    {anvr npvr npcvr}
    namespace eval cmd {}
}

# Commands of the study brief and this project, each with the file that
# implements it; "" marks a command that is not built yet.
proc clasp::commands {} {
    return [dict create \
        size    size.tcl \
        bench   bench.tcl \
        mc      "" \
        layout  layout.tcl \
        signoff signoff.tcl \
        compare "" \
        unmet   unmet.tcl]
}

# ---- errors -------------------------------------------------------------
# usage_error: bad input (exit 2).  gate_fail: a gate missed or a step could
# not run to its end (exit 1).  Both print one line on stderr via run_main.
proc clasp::usage_error {msg} {
    return -code error -errorcode {CLASP USAGE} $msg
}
proc clasp::gate_fail {msg} {
    return -code error -errorcode {CLASP GATE} $msg
}

proc clasp::run_main {proc argv} {
    if {[catch {$proc $argv} result opts]} {
        set code [dict get $opts -errorcode]
        set line [lindex [split $result \n] 0]
        switch -glob -- $code {
            {CLASP USAGE*} { puts stderr "clasp: $line"; return 2 }
            {CLASP GATE*}  { puts stderr "clasp: FAIL: $line"; return 1 }
            default {
                puts stderr "clasp: internal error: $line"
                if {[info exists ::env(CLASP_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
                return 1
            }
        }
    }
    if {[string is integer -strict $result]} { return $result }
    return 0
}

# ---- options and numbers --------------------------------------------------
# getopts: wraps cmdline::getoptions so that an unknown option or a missing
# value is a one-line usage error naming the option.  optlist is in
# cmdline's format.
proc clasp::getopts {argsVar optlist usage} {
    upvar 1 $argsVar arglist
    set names {}
    set takes {}
    foreach o $optlist {
        lassign [split [lindex $o 0] .] n kind
        lappend names $n
        if {$kind eq "arg"} { lappend takes $n }
    }
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set a [lindex $arglist $i]
        if {[string index $a 0] ne "-" || [string is double -strict $a]} { break }
        set n [string range $a 1 end]
        if {$n ni $names} { usage_error "unknown option '$a' (usage: $usage)" }
        if {$n ni $takes} { continue }
        if {$i + 1 >= [llength $arglist]} { usage_error "option '$a' needs a value (usage: $usage)" }
        incr i
    }
    if {[catch {cmdline::getoptions arglist $optlist $usage} res]} {
        set first [lindex [split $res \n] 0]
        usage_error "$first (usage: $usage)"
    }
    return $res
}

# rejoin_braces: a shell splits `-corners {tt ff ss sf fs}` (as the study
# brief writes it) into five words "{tt" "ff" ... "fs}"; this joins such
# words back into one braced value.  An opening brace that never closes is a
# usage error.
proc clasp::rejoin_braces {argv} {
    set out {}
    set acc ""
    foreach a $argv {
        if {$acc eq ""} {
            if {[string index $a 0] eq "\{" && ![info complete $a]} {
                set acc $a
            } elseif {[string index $a 0] eq "\{" && [string index $a end] eq "\}"} {
                lappend out [string range $a 1 end-1]
            } else {
                lappend out $a
            }
        } else {
            append acc " " $a
            if {[info complete $acc]} {
                lappend out [string range $acc 1 end-1]
                set acc ""
            }
        }
    }
    if {$acc ne ""} { usage_error "unbalanced braces in '$acc'" }
    return $out
}

proc clasp::number {name value {min ""} {max ""}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        usage_error "bad number for $name: '$value'"
    }
    if {$min ne "" && $value < $min} { usage_error "$name must be at least $min, got $value" }
    if {$max ne "" && $value > $max} { usage_error "$name must be at most $max, got $value" }
    return $value
}

# rival: checks a rival's name for a command that needs its schematic (view
# schematic: bench, size) or its layout as well (view layout: layout,
# signoff); a rival or a layout that is not built is a usage error.
proc clasp::rival {name {view schematic}} {
    variable rivals_built
    variable rivals_layout
    variable rivals_all
    if {$view ni {schematic layout}} { error "clasp::rival: bad view '$view'" }
    if {$name ni $rivals_all} {
        usage_error "unknown rival '$name' (known: [join $rivals_all {, }])"
    }
    if {$name ni $rivals_built} {
        usage_error "rival '$name' is not built yet (it stands on the unmet list)"
    }
    if {$view eq "layout" && $name ni $rivals_layout} {
        usage_error "the layout of rival '$name' is not built yet (it stands on the unmet list)"
    }
    return $name
}

# The five process corners of the specification, by section name of the kit's
# model library.
proc clasp::corners_all {} { return {tt ff ss sf fs} }

proc clasp::corners {list} {
    if {[catch {llength $list} n] || $n == 0} { usage_error "bad corner list '$list'" }
    set seen {}
    foreach c $list {
        if {$c ni [corners_all]} {
            usage_error "unknown corner '$c' (known: [join [corners_all] {, }])"
        }
        if {$c in $seen} { usage_error "corner '$c' given twice" }
        lappend seen $c
    }
    return $seen
}

# layout_checks: the signoff steps that check the layout (the GDS) before
# the benches; with every bench they are the checks a row's verdict rests
# on (tcl/signoff.tcl judges no row, and tcl/unmet.tcl reads no row, when
# one did not pass).
proc clasp::layout_checks {} { return {layout gds drc {drc klayout} extraction lvs} }

# ---- kit and tools ------------------------------------------------------
proc clasp::kit_root {} {
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set dir [file join $pdkroot $pdk]
    if {![file isdirectory [file join $dir libs.tech]]} {
        usage_error "process kit '$pdk' not found under $pdkroot (CLASP needs sky130A: set PDK=sky130A)"
    }
    if {![string match sky130* $pdk]} {
        usage_error "process kit '$pdk' is not a sky130 kit (CLASP needs sky130A)"
    }
    return $dir
}

proc clasp::kit_file {args} {
    set f [file join [kit_root] {*}$args]
    if {![file exists $f]} { usage_error "kit file missing: $f" }
    return $f
}

proc clasp::need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { usage_error "required tool '$name' not found on PATH" }
    return [lindex $p 0]
}

# ---- folders ------------------------------------------------------------
proc clasp::build_dir {} {
    variable root
    if {[info exists ::env(CLASP_BUILD)] && $::env(CLASP_BUILD) ne ""} {
        set d $::env(CLASP_BUILD)
    } else {
        set d [file join $root build]
    }
    file mkdir $d
    return [file normalize $d]
}

# stage_dir: a fresh private folder for one run; publish moves it to its final
# place only once the run succeeded, so a failed run never overwrites what an
# earlier run wrote.
proc clasp::stage_dir {final} {
    set tmp "$final.tmp[pid]"
    file delete -force $tmp
    file mkdir $tmp
    return $tmp
}

proc clasp::publish {tmp final} {
    set old "$final.old[pid]"
    if {[file exists $final]} { file rename -force $final $old }
    file rename -force $tmp $final
    file delete -force $old
    return $final
}

proc clasp::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc clasp::read_file {path} {
    if {![file exists $path]} { gate_fail "missing file: $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc clasp::today {} { return [clock format [clock seconds] -format %Y-%m-%d] }

# ---- running tools ------------------------------------------------------
# run_tool: runs a command line (a list), stdout+stderr into logfile, from
# folder dir, with environment overrides.  Returns the exit code; never
# throws on a non-zero exit (the caller reads the reports, since several of
# these tools exit 0 on failure).  A limit on wall time only guards against a
# hung tool: reaching it is a failure, never a pass.
proc clasp::run_tool {cmdline logfile dir {envover {}} {limit_s 900}} {
    set saved [array get ::env]
    foreach {k v} $envover { set ::env($k) $v }
    set timeout [auto_execok timeout]
    set full $cmdline
    if {$timeout ne ""} { set full [list {*}$timeout $limit_s {*}$cmdline] }
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$full >& $logfile </dev/null} res opts]
    cd $here
    restore_env $saved
    if {$code == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    if {[lindex $ec 0] eq "CHILDKILLED"} { return 128 }
    # exec could not start the program at all
    return 127
}

# restore_env: puts the environment back to saved (an [array get ::env]),
# one variable at a time.  "array unset ::env" is not used: in tclsh 8.6.16
# it cuts ::env off from the process environment, and the next run_tool's
# overrides then no longer reach the programs it starts (seen here: the
# second run got the first run's values).
proc clasp::restore_env {saved} {
    foreach k [array names ::env] {
        if {![dict exists $saved $k]} { unset ::env($k) }
    }
    dict for {k v} $saved {
        if {![info exists ::env($k)] || $::env($k) ne $v} { set ::env($k) $v }
    }
}

# scratch HOME for tools that write into it (xschem writes ~/.xschem)
proc clasp::scratch_home {} {
    set h [file join [build_dir] home]
    file mkdir [file join $h .xschem]
    return $h
}

# xschem_netlist: netlists schematic sch in batch into outdir/name.
# kind: sim (simulation netlist, cell wrapped as .subckt), lvs (LVS netlist,
# .subckt with *.PININFO), top (a test bench: full deck).
proc clasp::xschem_netlist {sch outdir name kind} {
    variable root
    set xschem [need_tool xschem]
    if {![file exists $sch]} { usage_error "schematic missing: $sch" }
    set rc [kit_file libs.tech xschem xschemrc]
    set tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    # a schematic outside xschem/ (a design attempt) finds the symbols beside it
    set schdir [file dirname [file normalize $sch]]
    if {$schdir ne [file normalize [file join $root xschem]]} { append tcl ":$schdir" }
    switch -- $kind {
        sim { append tcl "; set top_is_subckt 1" }
        lvs { append tcl "; set top_is_subckt 1; set lvs_netlist 1" }
        top { }
        default { error "xschem_netlist: bad kind $kind" }
    }
    file mkdir $outdir
    set out [file join $outdir $name]
    file delete -force $out
    set log [file join $outdir $name.xschem.log]
    run_tool [list $xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $outdir -N $name [file normalize $sch]] \
        $log $outdir [list HOME [scratch_home]] 120
    # xschem exits 0 even when a symbol is missing: read the netlist.
    if {![file exists $out] || [file size $out] == 0} {
        gate_fail "xschem wrote no netlist for [file tail $sch] (see $log)"
    }
    set text [read_file $out]
    if {[string match {*IS MISSING*} $text]} {
        gate_fail "xschem netlist of [file tail $sch] has a missing symbol (see $out)"
    }
    return $out
}

# magic_run: runs a Magic Tcl script in batch with the kit's rcfile, one
# process per step.  The script must print the line CLASP-MAGIC-DONE as its
# last act; Magic exits 0 even after a Tcl error, so a log without that line
# is a failure.
proc clasp::magic_run {script logfile dir {envover {}} {limit_s 900}} {
    set magic [need_tool magic]
    set rc [kit_file libs.tech magic sky130A.magicrc]
    set code [run_tool [list $magic -dnull -noconsole -rcfile $rc $script] $logfile $dir $envover $limit_s]
    set log [expr {[file exists $logfile] ? [read_file $logfile] : ""}]
    if {![string match "*CLASP-MAGIC-DONE*" $log]} {
        gate_fail "Magic script [file tail $script] did not finish (exit $code, see $logfile)"
    }
    return $code
}

# ---- simulator options -----------------------------------------------------
# Every ngspice run of CLASP loads the kit's models through model_lines, which
# also sets the simulator's options explicitly.  ngspice's default gmin (1e-12
# S across every junction) and abstol (1e-12 A) are as large as the branch
# currents of a picoampere cell; at the values below a tenfold smaller gmin
# moved no judged figure by more than 1 % of that figure (tests/gmin.test
# re-runs a bench at gmin/10 and holds this).  The model library is
# libs.tech/combined/sky130.lib.spice, the one the kit's xschemrc selects.
namespace eval clasp {
    variable sim_options [dict create gmin 1e-15 abstol 1e-15 reltol 1e-5]
}

# model_lines: the deck lines that load the kit's models at one section of
# the library (a corner name, or a *_mm section for mismatch) and set the
# simulator options above.  library: combined (every bench and sign-off run)
# or ngspice (libs.tech/ngspice/sky130.lib.spice, read only where `size`
# prints what that library gives beside the combined one).
proc clasp::model_lines {section {library combined}} {
    variable sim_options
    if {$library ni {combined ngspice}} { error "model_lines: unknown library '$library'" }
    set lib [kit_file libs.tech $library sky130.lib.spice]
    set opts {}
    dict for {k v} $sim_options { lappend opts $k=$v }
    return ".lib $lib $section\n.option [join $opts { }]\n"
}

# .spiceinit for ngspice with the kit's combined models: the kit's spinit
# with its compatibility mode "hsa" replaced by "a", and one thread per run.
# Why: in the HSPICE mode ("hs") ngspice solves each point of a DC sweep
# afresh instead of from the point before, restarting most of them by gmin
# stepping, so a sweep is no continuation and the state a point lands in
# rests on the gmin stepping's path (measured 2026-12-18 on the schematic
# benches of anvr, npvr and npcvr at tt: 23 to 255 restarts per deck with
# "hsa", 0 to 2 with "a"; every written VREF, current and PSRR value of the
# same decks within 2.2e-4 of each other, most within 1e-5).  The kit sets
# "hsa" for the BSIM reading of W with nf > 1 fingers; every cell CLASP
# simulates has nf = 1 (xschem's cells, Magic's extraction writes none), and
# clasp::bench::check_cell refuses a netlist with nf other than 1.  The
# kit's line must be there: a spinit without it is refused (this change
# would then say nothing).
namespace eval clasp { variable compat_mode a }
proc clasp::spiceinit {dir} {
    variable compat_mode
    set text [read_file [kit_file libs.tech combined spinit]]
    set n [regsub -all -line {^set ngbehavior=hsa\s*$} $text "set ngbehavior=$compat_mode" text]
    if {$n != 1} { gate_fail "the kit's spinit ([kit_file libs.tech combined spinit]) has no line 'set ngbehavior=hsa'" }
    append text "\n* CLASP: ngbehavior=$compat_mode (not the kit's hsa): DC sweeps run as continuations (tcl/common.tcl, clasp::spiceinit)\nset num_threads=1\n"
    write_file [file join $dir .spiceinit] $text
}
