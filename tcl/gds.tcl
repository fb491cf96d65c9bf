# Read-back of a GDS file: what would be taped out, loaded into Magic again.
#
#   clasp::gds::readback cell gds outdir
#       checks that gds exists, is not empty and ends with a complete ENDLIB
#       record (endlib_check), then in one fresh Magic process
#       (layout/gds_readback.tcl) reads only that GDS, loads the top cell
#       named cell and writes it and every cell below it as .mag files into
#       outdir, so that clasp::drc::run and clasp::lvs::extract run on outdir
#       as on a layout folder.  Prints the port labels of the read-back top
#       cell with their positions.  Returns
#       {magdir <outdir> bbox {x1 y1 x2 y2} cells <n> log <path>
#        ports {{name index layer x y} ...} duplicate_ports {names}}
#       (um; x y is the centre of the label).  duplicate_ports: the port
#       names that the top cell carries on more than one label; they are
#       reported, not failed here (two labels of one name on unconnected
#       pieces are failed by the extraction's warnings, clasp::lvs::magic_step).
#       The work is done in outdir.tmp<pid> and published as outdir only when
#       every check passed; a failed run is kept in outdir.failed.
#   clasp::gds::endlib_check path
#       walks the GDSII records of a file: the first must be HEADER, each
#       record's length whole and even, the last ENDLIB, with nothing but
#       zero bytes after it.  Returns the number of records; a missing,
#       empty or cut-short file fails with one line.
#   clasp::gds::mag_labels text
#       the labels of a .mag text: {{name index layer x y} ...}, index -1 for
#       a label that is not a port.
#   clasp::gds::duplicate_ports labels
#       the port names that stand on more than one label in a label list.
#   clasp::gds::read_log text cell
#       the cells and the box printed by the Magic script; a read warning, the
#       script's error line, a missing or repeated line, or a box under
#       0.5 um on a side fails.

namespace eval clasp::gds {}

proc clasp::gds::script {} {
    return [file join $::clasp::root layout gds_readback.tcl]
}

proc clasp::gds::endlib_check {path} {
    if {![file exists $path]} { clasp::gate_fail "GDS missing: $path" }
    set size [file size $path]
    if {$size == 0} { clasp::gate_fail "GDS is empty: $path" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set pos 0
    set n 0
    set last -1
    while {$pos < $size} {
        if {$pos + 4 > $size} {
            clasp::gate_fail "GDS cut short: [expr {$size - $pos}] bytes left at byte $pos where a record header (4 bytes) should stand, no ENDLIB record ($path)"
        }
        binary scan $data "@${pos}Su cu cu" len type dtype
        if {$n == 0 && $type != 0} {
            clasp::gate_fail "GDS does not start with a HEADER record (record type [format 0x%02x $type]): $path"
        }
        if {$len < 4 || $len % 2} {
            clasp::gate_fail "GDS damaged: record [expr {$n + 1}] at byte $pos has length $len, no ENDLIB record reached ($path)"
        }
        if {$pos + $len > $size} {
            clasp::gate_fail "GDS cut short: record [expr {$n + 1}] at byte $pos (type [format 0x%02x $type]) needs $len bytes, [expr {$size - $pos}] left, no ENDLIB record ($path)"
        }
        incr n
        set last $type
        incr pos $len
        if {$type == 4} { break }
    }
    if {$last != 4} {
        clasp::gate_fail "GDS cut short: no ENDLIB record at its end ($n records, $size bytes, last record type [format 0x%02x $last]): $path"
    }
    if {$pos < $size} {
        set tail [string range $data $pos end]
        if {[string trim $tail "\x00"] ne ""} {
            clasp::gate_fail "GDS has [expr {$size - $pos}] bytes after its ENDLIB record that are not padding: $path"
        }
    }
    return $n
}

proc clasp::gds::mag_labels {text} {
    set scale 0.01   ;# um per internal unit at magscale 1 1 (sky130A: 1 lambda = 10 nm)
    set section ""
    set labels {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)\s*$} $line -> num den]} {
            set scale [expr {0.01 * $num / double($den)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {$section ne "labels"} { continue }
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            rlabel - flabel {
                set k [lindex $w 0]
                set i 2
                if {[lindex $w $i] eq "s"} { incr i }
                set coords [lrange $w $i [expr {$i + 3}]]
                set ok [expr {[llength $coords] == 4 && [llength $w] >= $i + 6}]
                foreach c $coords { if {![string is integer -strict $c]} { set ok 0 } }
                if {!$ok} { clasp::gate_fail "unparsed label line in .mag: '$line'" }
                lassign $coords x1 y1 x2 y2
                lappend labels [list [lindex $w end] -1 [lindex $w 1] \
                    [format %.3f [expr {($x1 + $x2) / 2.0 * $scale}]] \
                    [format %.3f [expr {($y1 + $y2) / 2.0 * $scale}]]]
            }
            port {
                if {[llength $labels] == 0 || ![string is integer -strict [lindex $w 1]]} {
                    clasp::gate_fail "unparsed port line in .mag: '$line'"
                }
                lset labels end 1 [lindex $w 1]
            }
        }
    }
    return $labels
}

proc clasp::gds::duplicate_ports {labels} {
    set count [dict create]
    set isport [dict create]
    foreach l $labels {
        lassign $l name idx
        dict incr count $name
        if {$idx >= 0} { dict set isport $name 1 }
    }
    set dup {}
    dict for {name n} $count {
        if {$n > 1 && [dict exists $isport $name]} { lappend dup $name }
    }
    return [lsort $dup]
}

proc clasp::gds::read_log {text cell} {
    set err [regexp -all -line -inline {^CLASP-GDS-ERROR.*$} $text]
    if {[llength $err]} { clasp::gate_fail "GDS read-back of $cell: [lindex $err 0]" }
    # the read: every line from the read's start up to CLASP-GDS-READ-DONE;
    # a warning or error Magic printed while reading fails (a label on a
    # layer Magic does not read is dropped with a warning, for instance)
    set i [string first "\nCLASP-GDS-READ-DONE" $text]
    if {$i < 0} { clasp::gate_fail "GDS read-back of $cell: the log has no CLASP-GDS-READ-DONE line (the read did not end)" }
    set j [string first "gds_readback.tcl\" from command line." $text]
    set read [string range $text [expr {$j < 0 ? 0 : $j}] $i]
    foreach line [split $read \n] {
        # printed by every `gds read` of Magic 8.3.629 (it says the read
        # cannot be undone, nothing about the file)
        if {[string trim $line] eq "Warning: Calma reading is not undoable!  I hope that's OK."} { continue }
        if {[regexp -nocase {warning|error} $line]} {
            clasp::gate_fail "GDS read-back of $cell: Magic's read printed '[string trim $line]'"
        }
    }
    set out [dict create]
    foreach {key n} {CLASP-GDS-CELLS cells CLASP-GDS-BBOX bbox} {
        set lines [regexp -all -line -inline "^$key\\s.*\$" $text]
        if {[llength $lines] != 1} {
            clasp::gate_fail "GDS read-back of $cell: the log holds [llength $lines] $key lines, expected 1"
        }
        dict set out $n [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    }
    set cl [dict get $out cells]
    if {![string is integer -strict [lindex $cl 0]] || [lindex $cl 0] < 1
        || [lindex $cl 0] != [llength $cl] - 1 || [lindex $cl 1] ne $cell} {
        clasp::gate_fail "GDS read-back of $cell: unparsed cells line 'CLASP-GDS-CELLS $cl'"
    }
    set bb [dict get $out bbox]
    set ok [expr {[llength $bb] == 4}]
    foreach v $bb { if {![string is double -strict $v]} { set ok 0 } }
    if {!$ok} { clasp::gate_fail "GDS read-back of $cell: unparsed box line 'CLASP-GDS-BBOX $bb'" }
    lassign $bb x1 y1 x2 y2
    # an unread or empty cell loads with a box of a grid unit or so
    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} {
        clasp::gate_fail "GDS read-back of $cell: the cell read is empty or tiny (box $bb um)"
    }
    return [dict create cells [lrange $cl 1 end] bbox $bb]
}

proc clasp::gds::readback {cell gds outdir} {
    set gds [file normalize $gds]
    set outdir [file normalize $outdir]
    endlib_check $gds
    file mkdir [file dirname $outdir]
    set stage [clasp::stage_dir $outdir]
    if {[catch {readback_in $cell $gds $stage} res opts]} {
        file delete -force $outdir.failed
        file rename -force $stage $outdir.failed
        set msg [string map [list $stage $outdir.failed] [lindex [split $res \n] 0]]
        return -options $opts $msg
    }
    clasp::publish $stage $outdir
    dict set res magdir $outdir
    dict set res log [file join $outdir magic-readback.log]
    # the ports and any port name on more than one label go into the
    # caller's step detail (tcl/signoff.tcl), and into ports.txt here
    set lines {}
    foreach p [dict get $res ports] {
        lassign $p name idx layer x y
        lappend lines [format "read-back port %-6s index %s on %s at (%s, %s) um" $name $idx $layer $x $y]
    }
    if {[llength [dict get $res duplicate_ports]]} {
        lappend lines "read-back ports on more than one label: [join [dict get $res duplicate_ports] {, }]"
    }
    clasp::write_file [file join $outdir ports.txt] "[join $lines \n]\n"
    return $res
}

# readback_in: the read-back into folder dir (the caller's stage folder).
proc clasp::gds::readback_in {cell gds dir} {
    set params {}
    foreach k {cell gds outdir} v [list $cell $gds $dir] {
        append params [list set clasp_readback($k) $v] \n
    }
    clasp::write_file [file join $dir readback-params.tcl] $params
    set log [file join $dir magic-readback.log]
    set rc [catch {clasp::magic_run [script] $log $dir {} 600} msg opts]
    set text [expr {[file exists $log] ? [clasp::read_file $log] : ""}]
    # the script's own error line says more than a missing end mark
    set err [regexp -all -line -inline {^CLASP-GDS-ERROR.*$} $text]
    if {[llength $err]} { clasp::gate_fail "GDS read-back of $cell: [lindex $err 0] (see $log)" }
    if {$rc} { return -options $opts $msg }
    set r [read_log $text $cell]
    set mags [glob -nocomplain -directory $dir -tails *.mag]
    foreach c [dict get $r cells] {
        set f [file join $dir $c.mag]
        if {![file exists $f] || [file size $f] == 0} { clasp::gate_fail "GDS read-back of $cell wrote no $c.mag (see $log)" }
    }
    if {[llength $mags] != [llength [dict get $r cells]]} {
        clasp::gate_fail "GDS read-back of $cell: [llength $mags] .mag files in $dir, the log names [llength [dict get $r cells]] cells"
    }
    set top [clasp::read_file [file join $dir $cell.mag]]
    if {![regexp {^magic\s*\n} $top] || ![regexp -line {^<< end >>\s*$} $top]} {
        clasp::gate_fail "GDS read-back of $cell: $cell.mag is not a complete Magic file"
    }
    set labels [mag_labels $top]
    set ports [lsort -integer -index 1 [lsearch -all -inline -not -index 1 -exact $labels -1]]
    return [dict create bbox [dict get $r bbox] cells [llength [dict get $r cells]] \
        ports $ports duplicate_ports [duplicate_ports $labels]]
}
