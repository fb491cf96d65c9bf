# layout: the Magic layout of one rival, drawn at run time.
#
#   tclsh clasp.tcl layout <rival>
#
# Netlists xschem/<rival>.sch for LVS (the device sizes are read from it),
# runs layout/<rival>.tcl in one Magic process, and publishes the .mag files
# and the GDS to <build>/<rival>/layout.  A failed run leaves an earlier run's
# folder in place (it is kept in <build>/<rival>/layout.failed).  Prints the
# paths, the bounding box and the area; the area is not judged here (the
# specification's area row is judged where the rows are judged).

namespace eval clasp::layout {}

proc clasp::cmd::layout {args} {
    set usage "layout <rival>"
    foreach a $args {
        if {[string match -* $a]} { clasp::usage_error "unknown option '$a' (usage: tclsh clasp.tcl $usage)" }
    }
    if {[llength $args] != 1} {
        clasp::usage_error "expected one rival, got [llength $args] arguments (usage: tclsh clasp.tcl $usage)"
    }
    set rival [clasp::rival [lindex $args 0] layout]
    foreach tool {xschem magic} { clasp::need_tool $tool }
    clasp::kit_root
    foreach f [list [file join $::clasp::root xschem $rival.sch] [file join $::clasp::root layout $rival.tcl]] {
        if {![file exists $f]} { clasp::usage_error "file missing: $f" }
    }
    set final [file join [clasp::build_dir] $rival layout]
    file mkdir [file dirname $final]
    set stage [clasp::stage_dir $final]
    if {[catch {clasp::layout::build $rival $stage} res opts]} {
        file delete -force $final.failed
        file rename -force $stage $final.failed
        set code [dict get $opts -errorcode]
        if {![string match {CLASP *} $code]} { return -options $opts $res }
        return -code error -errorcode $code "[lindex [split $res \n] 0] (this run is kept in $final.failed)"
    }
    clasp::publish $stage $final
    # the paths the build returned point into the stage folder
    set res [clasp::layout::relocate $res $stage $final]
    puts "cell:    [dict get $res cell]"
    puts "mag:     [dict get $res mag]"
    puts "gds:     [dict get $res gds]"
    puts "netlist: [dict get $res netlist]"
    puts [format "bbox:    %.3f x %.3f um" [dict get $res width_um] [dict get $res height_um]]
    puts [format "area:    %.6f mm2 (bounding box)" [dict get $res area_mm2]]
    return 0
}

# relocate: the path values of a build result moved from folder from to to.
proc clasp::layout::relocate {res from to} {
    foreach k {mag gds dir netlist log} {
        if {![dict exists $res $k]} { continue }
        set p [dict get $res $k]
        if {$p eq $from} {
            dict set res $k $to
        } elseif {[string first "$from/" $p] == 0} {
            dict set res $k [file join $to [string range $p [string length "$from/"] end]]
        }
    }
    return $res
}

# bbox_line: the width and height (um) from the CLASP-LAYOUT-BBOX line of a
# Magic log; a missing, repeated or unparsed line fails.
proc clasp::layout::bbox_line {text} {
    set lines [regexp -all -line -inline {^CLASP-LAYOUT-BBOX.*$} $text]
    if {[llength $lines] != 1} {
        clasp::gate_fail "layout log holds [llength $lines] CLASP-LAYOUT-BBOX lines, expected 1"
    }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    if {[llength $words] != 4} { clasp::gate_fail "unparsed bounding box line: [lindex $lines 0]" }
    foreach v $words {
        if {![string is double -strict $v]} { clasp::gate_fail "unparsed bounding box line: [lindex $lines 0]" }
    }
    lassign $words x1 y1 x2 y2
    # to 0.001 um (the layout grid is 0.005 um)
    set w [expr {round(($x2 - $x1) * 1000.0) / 1000.0}]
    set h [expr {round(($y2 - $y1) * 1000.0) / 1000.0}]
    if {$w <= 0 || $h <= 0} { clasp::gate_fail "empty bounding box: [lindex $lines 0]" }
    return [list $w $h]
}

# build: netlists xschem/<rival>.sch (kind lvs) into outdir, runs
# layout/<rival>.tcl in Magic with outdir as its output folder, and checks
# that the .mag and the .gds were written and are not empty.  Returns
# {cell mag gds dir netlist log width_um height_um area_mm2}.
proc clasp::layout::build {rival outdir} {
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set sch [file join $::clasp::root xschem $rival.sch]
    set script [file join $::clasp::root layout $rival.tcl]
    foreach f [list $sch $script] {
        if {![file exists $f]} { clasp::usage_error "file missing: $f" }
    }
    set netlist [clasp::xschem_netlist $sch $outdir $rival.sch.spice lvs]
    set log [file join $outdir magic-layout.log]
    set rc [catch {clasp::magic_run $script $log $outdir \
        [list CLASP_NETLIST $netlist CLASP_OUTDIR $outdir CLASP_CELL $rival] 600} msg opts]
    set text [expr {[file exists $log] ? [clasp::read_file $log] : ""}]
    # the script's own error line says more than a missing end mark
    set err [regexp -all -line -inline {^CLASP-LAYOUT-ERROR.*$} $text]
    if {[llength $err]} { clasp::gate_fail "[lindex $err 0] (see $log)" }
    if {$rc} { return -options $opts $msg }
    set mag [file join $outdir $rival.mag]
    set gds [file join $outdir $rival.gds]
    foreach f [list $mag $gds] {
        if {![file exists $f] || [file size $f] == 0} {
            clasp::gate_fail "layout of $rival wrote no [file extension $f] file (see $log)"
        }
    }
    lassign [bbox_line $text] w h
    return [dict create cell $rival mag $mag gds $gds dir $outdir netlist $netlist log $log \
        width_um $w height_um $h area_mm2 [expr {$w * $h / 1.0e6}]]
}
